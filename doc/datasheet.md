# bao-radix-sar datasheet

bao-radix-sar is a 10-bit, 1 MS/s successive-approximation ADC for the
housekeeping inputs of a SKY130 power-management chip. It converts one input
from 0 to 1.2 V against a ground-sense pin, with a 1.2 V reference and a
16 MHz clock from outside. A pseudo-differential array of cap_mim_m3_1 units
takes eleven decisions at a radix near 1.85, and the controller sums the
decisions with trimmed weights into the code. A production tester measures
the large weights through a test mode and programs them, in 1/8 LSB, on the
trim pins, so capacitor mismatch, the arrays' wiring and the comparator's
offset against common mode are calibrated away.

## Pins

| pin | direction | width | function |
|---|---|---|---|
| vin | analog in | 1 | input, 0 to 1.2 V against gnd_sense |
| gnd_sense | analog in | 1 | ground of the input; both plates sample it in test mode |
| vref | analog in | 1 | 1.2 V reference, decoupled on chip (ref_decap) |
| vdd, vss | supply | 1 each | 1.62 to 1.98 V |
| clk | in | 1 | 16 MHz, 16 cycles a conversion, both edges used |
| rst_n | in | 1 | asynchronous reset, released through a two-stage synchroniser |
| code | out | 10 | result of the last conversion, held from cycle 0 to the next |
| eoc | out | 1 | high for cycles 0 to 2 after each conversion |
| raw | out | 11 | the eleven decisions of the last conversion, the first in bit 0 |
| trim_weight1 to trim_weight5 | in | 12 each | W1 to W5 in 1/8 unit |
| trim_weight3_lower | in | 12 | W3 once step 1 has lowered the N plate, in 1/8 unit |
| trim_offset | in | 6 | offset code, 32 nominal, 1 unit a code |
| test_en | in | 1 | test mode: both plates sample gnd_sense |
| test_bit | in | 4 | the step forced in test mode (0: none) |
| test_force | in | 1 | the forced step's direction (1: down) |
| test_dither | in | 3 | the fine sub-DAC's code in test mode |
| test_lower | in | 1 | test mode with a lowered start: Dp1 stays at ground and Dn1 falls with the shift |

The trim and test inputs are sampled once a conversion, at the rising edge
of cycle 0.

## Timing

| cycle | action |
|---|---|
| 0 to 3 | track: the switches close on the rising edge of cycle 0, the DAC returns to its sampling levels on the falling edge; code and eoc of the last conversion are presented |
| 4 | the switches open on the rising edge; the shift and the offset groups (and in test mode Dp1 to Dp4) rise on the falling edge |
| 5 to 15 | decisions 0 to 10 on rising edges; step k on the falling edge after decision k-1; the result loads on the falling edge of cycle 15 |

Each DAC step has 31 ns to settle and the comparator 31 ns to decide.

## Calibration

`make trim CORNER=tt` runs the procedure on the transistors and writes
`build/trim/weight_table_tt.txt`:

1. Offset: conversions in test mode with no forced step give the residue;
   trim_offset becomes 32 plus the residue in units.
2. Weights, from bit 5 up to bit 1, each forced high and then low at the
   dither codes 0, 2, 4 and 6, with the lower bits resolving the residue.
   W_k is half the difference of the two mean residues. Bit 3 is measured a
   second time with the lowered start, which gives trim_weight3_lower.
3. The offset code is lowered by 4 units once the weights are measured, so
   that 0 V reads a few codes above 0 at every corner.

W6 to W10 are parameters of the controller, set from the extracted arrays
(96, 56, 32, 16 and 8 eighths).

A tester averages more conversions than the transistor runs can afford;
the model's own trim repeats each case eight times, so that the comparator's
noise dithers the mean.
