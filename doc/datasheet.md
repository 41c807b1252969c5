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
| vin | analog in | 1 | input, 0 to 1.2 V against gnd_sense; the figures hold with the input driven through at most 1 kohm, as the benches drive it, and a source of higher impedance, such as a resistive divider, must be buffered |
| gnd_sense | analog in | 1 | ground of the input; both plates sample it in test mode |
| vref | analog in | 1 | 1.2 V reference, decoupled on chip (ref_decap) |
| vdd, vss | supply | 1 each | 1.62 to 1.98 V |
| clk | in | 1 | 16 MHz, 16 cycles a conversion, both edges used |
| rst_n | in | 1 | asynchronous reset, released through a two-stage synchroniser |
| code | out | 10 | result of the last conversion, held from cycle 0 to the next |
| eoc | out | 1 | high for cycles 0 to 2 after each conversion |
| raw | out | 11 | the eleven decisions of the last conversion, the first in bit 0 |
| trim_weight1 to trim_weight6 | in | 12 each | W1 to W6 in 1/8 unit |
| trim_weight3_lower | in | 12 | W3 once step 1 has lowered the N plate, in 1/8 unit |
| trim_offset | in | 6 | offset code 0 to 63, 1 unit a code on the N plate, 32 untrimmed |
| trim_offset_extend | in | 1 | adds 16 units to the offset code through the P plate's extension group (offset codes 64 to 79) |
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

1. Offset: conversions in test mode with no forced step give the residue.
   The offset code becomes 32 plus the residue in units.
2. Weights, from bit 6 up to bit 1, each forced high and then low at the
   dither codes 0, 2, 4 and 6, with the lower bits resolving the residue.
   W_k is half the difference of the two mean residues. Bit 3 is measured a
   second time with the lowered start, which gives trim_weight3_lower.
3. The offset code is lowered by 4 units once the weights are measured, so
   that 0 V reads a few codes above 0 at every corner.

The offset code runs from 0 to 79. Codes up to 63 go to trim_offset with
trim_offset_extend low. A code from 64 to 79 sets trim_offset_extend and
puts the code less 16 on trim_offset. The weight table file lists every pin
and the offset code.

W7 to W10 follow the fine sub-DAC, so they must be whole units. They are
parameters of the controller, set from the extracted arrays (56, 32, 16
and 8 eighths). W6 comes before the fine sub-DAC takes the fraction of the
running sum, so it is trimmed with the others.

A tester averages more conversions than the transistor runs can afford.
The model's own trim, which stands for the production test, repeats each
forced case 32 times at each dither code (1792 conversions for the weights,
about 1.8 ms at 1 MS/s), so that the comparator's noise averages out of the
weights. The transistor runs take each case once.

## Performance

Figures of the sign-off run of the clean-clone CI run at commit ed2ee38,
and of `make yield` (100 mismatch samples a corner, model, doc/yield.md).
Those marked † come from one dc bench run at ff_hot with a 0.25 ns maximum
step (RADIX_SAR_STEP_NS=0.25, at c09a64c, extracted arrays).
"Extracted arrays" means the transistors on the schematic with both drawn
capacitor arrays extracted; "model" means the behavioural model with its
parameters from block runs at the same corner and mismatch sample.

| parameter | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| DNL after trim, worst of 8 mismatch samples | within 0.5 LSB | 0.27 LSB | 0.29 LSB | 0.38 LSB | model |
| DNL after trim, mean + 3 sigma of 100 samples | within 0.5 LSB | 0.35 LSB | 0.40 LSB | 0.45 LSB | model |
| missing codes after trim | none | 0 | 0 | 0 | model |
| SNDR, -1 dBFS, 10.01 kHz, 4096 samples | at least 57 dB | 58.89 dB | 59.21 dB | 58.63 dB | model |
| SNDR, mean - 3 sigma of 100 samples | at least 57 dB | 57.77 dB | 57.82 dB | 57.23 dB | model |
| SFDR, same record | 72 dB (stretch) | 69.1 dB | 69.2 dB | 73.4 dB | model |
| end-point error of each of eight DC levels' mean of four trimmed codes a quarter LSB apart | within 2 LSB | 0.32 LSB | 0.38 LSB | 0.69 LSB † | extracted arrays |
| test-mode weights W1 to W4 against the array | within 1 LSB | 0.21 LSB | 0.21 LSB | 0.41 LSB | extracted arrays |
| model codes against the transistors' at the same eight inputs | within 1 LSB | 0.25 LSB | 0.5 LSB | 0.75 LSB † | model and extracted arrays |
| gain error after trim | reported | -3.39 % | -5.13 % | -2.39 % † | extracted arrays |
| offset before trim, code 32 | reported | 22.75 LSB | 24.25 LSB | 21.75 LSB | extracted arrays |
| offset codes, mean and sigma over 100 samples, lifted | 0 to 79 | 50.7, 3.15 | 51.6, 3.17 | 49.4, 3.60 | model |
| code at 0 V and at 1.2 V after trim | 1 to 1022 | 3, 992 | 2, 973 | 3, 1003 † | extracted arrays |
| comparator threshold on the floating plates, spread over 0.2 to 0.7 V and either previous decision | at most 0.35 mV | 0.068 mV | 0.061 mV | 0.175 mV | extracted arrays |
| comparator offset sigma (30 samples) | at most 6 mV | 4.18 mV | | | schematic |
| comparator noise, a .noise estimate | at most 0.25 mV rms | 0.168 mV | | 0.228 mV | schematic |
| comparator resolve time, 0.6 mV, 0.15 to 0.7 V | at most 10 ns | | 8.0 ns | | schematic |

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and
capacitors) and ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors).
Over the whole range a ramp of 1024 points a code gives DNL from -0.15 to
+0.19 LSB and INL from -0.12 to +0.53 LSB at tt, and a 65536-sample sine
58.90 dB of SNDR (model, block runs of the CI run at ed2ee38;
`doc/linearity.md` and `doc/spectrum.md` hold every corner).

![DNL and INL](dnl_inl.png)

![Spectrum](spectrum.png)

![Trimmed weights and SNDR at each corner](corners.png)

## Power

At tt, 1 MS/s:

| block | power | from |
|---|---|---|
| analog supply (comparator, switches, drivers' gates, clock buffer) | 15.5 uW | power bench, extracted arrays |
| reference (DAC charge) | 10.9 uW | power bench, extracted arrays |
| controller registers | 34.2 uW | flow bench, routed layout, typical Liberty |
| controller logic | 51.5 uW | flow bench |
| controller clock tree | 28.0 uW | flow bench |
| total | 140.2 uW, against 150 uW | |

The controller's power is OpenROAD's report for the routed netlist with the
switching activity of eight conversions from a simulation of that netlist.

## Layout

The two capacitor arrays are drawn by `scripts/draw_cdac.py`: one 1 x 1 um
cap_mim_m3_1 unit a site, a ring of dummies, the four largest steps
common-centroid and the top plates shielded from the bottom-plate routes.
They are DRC clean in KLayout and Magic and match their schematics in
netgen. The P array holds 916 units on a 25 x 37 grid, among them the
offset extension's 16 units in the last three rows beside the fine sub-DAC,
and the N array 928 on 27 x 35. The rest of the converter is not drawn.

| cdac_p | cdac_n |
|---|---|
| ![cdac_p](cdac_p.png) | ![cdac_n](cdac_n.png) |

## Rows not met

Every row of the specification is met at tt, ss_cold and ff_hot. Not met:

| row | figure | reason |
|---|---|---|
| sfdr (stretch, at least 72 dB) | 69.1 and 69.2 dB at tt and ss_cold | not analysed; 72.8 and 71.6 dB before W6 was trimmed, and the figure moves by 1 to 2 dB with the noise's draw in the trim |
| dnl_fine (stretch, at most 0.3 LSB) | 0.38 LSB at ff_hot, worst of 8 samples; 3, 4 and 33 of 100 samples over 0.3 LSB at tt, ss_cold and ff_hot | the trim's resolution (seven weights in eighths, four dither codes) at every corner, the floating plates' memory at ff_hot (design notes, Limits of dnl_fine) |
| single samples of `make yield` (100 a corner) | 0.619 LSB at ss_cold (sample 42420081); 56.71 and 56.77 dB at tt and ff_hot (sample 42420098) | the comparator's offset dips by 1.6 mV at 0.3 V of common mode in the first; step 7's groups draw 3.6 sigma high in the second, and W7 is fixed (design notes, DNL over mismatch) |
| switch_droop, switch_droop_p_plate at the crossing ff, 1.62 V, 125 C, low resistors and capacitors (project's rows, outside the CI corners) | 0.250 and 0.278 LSB against 0.25 | the input switch's LVT devices leak more at low supply; a longer or standard-Vt device would raise the on-resistance at ss_cold (design notes, Sampling switch) |

The model takes the comparator's threshold from the offset bench with
1 kohm sources, with that sample's mismatch, and adds the floating plates'
share after a high or a low decision from the threshold bench's curves at
each corner (radix_sar/threshold_curves.py).
