# Design notes

Failures met while the converter was built, each with its cause and the fix
that stands in the design.

## Controller and co-simulation

**Co-simulation hung at start.** The first wrapper passed the controller's
outputs to ngspice as one vector of 56 bits, and the ivlng bridge hung before
the first time step. The bridge handles ports of up to 32 bits. The wrapper
now splits the outputs into two vectors of 30 and 26 bits, in port order.

**Trim and test files were not read.** A plusarg written as `+trim=FILE` in
`sim_args` was taken by ngspice as a parameter assignment. The wrapper reads
`+trim:FILE`, `+tests:FILE` and `+records:FILE` instead. ngspice also lowers
the case of every `sim_args` string, so the data files that the benches write
have lower-case names.

**A controller error was lost in the simulator's output.** A `$fatal` message
from vvp landed on the line of ngspice's progress output, where the bench
scripts did not find it. The wrapper starts every such message on a line of
its own.

**Flip-flops with a set state.** The Dp groups rest at vref, so a register
that holds them directly resets to one. The controller holds them inverted
(`dp_grounded`), so every flip-flop resets to zero and the kit's reset
flip-flop serves throughout.

**Power of the routed controller.** Through the stock flow (flow bench,
typical corner, a VCD of eight conversions of the routed netlist) the
controller first drew 141.9 uW: 58.3 uW in registers, 54.7 uW in logic and
28.9 uW in the clock tree. Smaller clock buffers without dummy loads had
already taken it from 182 uW. About 69 flip-flops were clocked every cycle,
at about 0.65 uW each from their clock pins. Every register now sits behind
one of eight kit clock gates: the sum (idle in cycles 4 and 15), a control
group (sample switches, shift, trim, cmp_en, eoc), steps 1 to 5, steps 6 to
10 with the fine code, the settings, the result, the cycle counter and the
reset synchroniser, which is clocked only until it releases the reset. The
decisions are written into their own bit at each step instead of shifting,
so that the two step halves can be gated apart. Each gate's enable is
decoded from the cycle ahead of the one that it clocks, because the gate
latches its enable in the low phase before the rising edge.

| change | power | setup slack | hold slack |
|---|---|---|---|
| as first routed | 141.9 uW | 7.476 ns | 0.050 ns |
| gates for the sum, the control group, both step halves and the sample switches | 119.7 uW | 8.120 ns | 0.129 ns |
| sample switches on the control gate, counter behind a gate that never shuts | 111.1 uW | 8.094 ns | 0.072 ns |
| synchroniser on its own gate | 108.8 uW | 7.528 ns | 0.156 ns |
| settings split over four gates (dropped) | 113.7 uW | 8.846 ns | 0.095 ns |

The counter's gate is there because a branch of the tree left on clk was
padded with delay buffers to match the gated branches (15 of them, about
9 uW, with the counter ungated). Logic is now the largest share (49 uW);
about 10 uW of it are placement buffers on the cycle decode that drives the
weight multiplexer.

## Sampling switch

**Dead band at the slow corner.** A transmission gate of standard-Vt devices
did not conduct near 0.85 V at ss, 1.62 V and -40 C, where the two thresholds
with body effect add up to about 2 V. Both devices are LVT.

**Leakage of the LVT NMOS at ff and 125 C.** At 0.15 um the off device leaked
about 3 nA/um and moved a held plate by several LSB in 700 ns. Its length is
0.25 um. Droop of a plate held by one switch is now 0.0009, 0.0009 and
0.173 LSB (tt, ss_cold, ff_hot; sample_switch bench, schematic).

**The P plate droops more than one switch.** The P plate carries the input
switch and the test switch to gnd_sense, and held high it drooped 0.315 LSB
at ff_hot against the plan's 0.25 LSB. An LVT NMOS alone as the test switch
still gave 0.307 LSB: the leak is the test switch's subthreshold current
toward gnd_sense, not the PMOS junction. The test switch only ever passes
gnd_sense, near 0 V, so it is now a standard-Vt NMOS alone (its own block,
test_switch).

**Test switch against the offset trim.** A standard-Vt NMOS of w 2 um,
l 0.5 um dipped top_p to -0.63 V at the entry to test mode (weights bench,
tt), and one of w 8 um held it at -0.33 V but left its own pedestal on the
P plate: the test-mode residue at 0 V read 7 units below the one with a
transmission gate, the trim took those 7 units into the offset code, and the
trimmed converter read 11 codes at 0 V at ff_hot (dc bench, schematic). The
offset that the trim measures must be the one that normal mode sees, so the
test switch has the same width and length as the input switch's NMOS
(w 4 um, l 0.25 um, standard-Vt): its residue is within 1 unit of the
transmission gate's at ff_hot (trim_offset run of the dc bench), the P plate
droops 0.178 LSB at ff_hot and top_p dips to -0.43 V for about 3 ns there
while the switch is closed.

**Pedestal bow.** The PMOS channel charge reaches the plate at turn-off only
while the input is above its threshold, so the sampled pedestal bends with
the input. The PMOS is 12 um wide, which keeps the bow at 1.55, 1.01 and
1.69 LSB (tt, ss_cold, ff_hot). The bow is a smooth gain and offset term
that the trim and the gain report absorb.

**Dummy against the bend.** A half-width PMOS dummy on the plate side,
with source and drain on the plate and its gate on the switch's enable, turns
on as the switch opens and takes back the half of the PMOS channel charge
that landed on the plate, above the same threshold. The bend of the pedestal
fell to 0.18, 0.38 and 0.95 LSB (tt, ss_cold, ff_hot; sample_switch bench,
schematic). A single-finger dummy gave 0.22, 0.03 and 1.29 LSB; the
two-finger one is kept for the lower worst case. A narrower main PMOS was tried first: at 4 um the bend fell to
0.43 LSB at tt, but the on-resistance at 1.2 V and ss_cold rose to 5.3 kohm,
over the 2.5 kohm budget. At ff_hot the bend that remains rises between
0.4 V and 1 V and is not from the PMOS; it is open.

**On-resistance at the slow corner.** Three sizes were tried against the
plan's 1.5 kohm at ss_cold mid-rail, and the widest that kept the bow and the
plate junction small gave 2.36 kohm (708 ohm at tt, 500 ohm at ff_hot). The
budget is 2.5 kohm. With 1 kohm of source the track time constant is then
9.5 ns, and the 219 ns of tracking still give 23 time constants, far more
than the 8 that 11 bits need.

**The sampled charge, not the held voltage.** The sample_switch bench
judged the held voltage of one plate, but the converter compares charges
after the plates have moved to the final common mode, so a bend that the
held voltage hides can still reach the codes. The pedestal bench samples
13 levels from 0 to 1.2 V onto the P plate with the input switch, the test
switch and the comparator's input pair attached as in sar_core, refers the
sampled charge to 0.4 V, and prints its bend from the end-point line in LSB,
with and without the comparator. At tt the sampled charge bent by 2.06 LSB:
1.76 from the switch and 0.30 from the comparator's gates (pedestal bench,
schematic arrays, before the isolation). The half-width dummy that cut the
held voltage's bend to 0.18 LSB leaves the sampled charge's bend as it is
(2.01 LSB without it), because at the final common mode both plates'
dummies hold the same channel.

**Comparator gates held apart while sampling.** plate_isolation joins each
plate to its comparator input through an LVT NMOS only on the comparator
enable, 31 ns after the sampling switches open, and holds the gates at
gnd_sense through a long standard-Vt NMOS while the plates sample. The
gates' charge at the input is then out of the sampled charge: the bend fell
from 2.06 to 1.74 LSB at tt, and is 0.63 LSB at ss_cold (pedestal bench,
schematic arrays). The join device's own channel lowers the converter's gain
by about 0.9 %.

**Attempts on the switch itself.** A transmission gate sized against its
charge bend (a narrower PMOS with a wider NMOS, so that the two channel
charges cancel at mid-range) gave 1.23 LSB at tt but 2.53 LSB at ss_cold,
where the NMOS carries most of the charge; it was dropped and the switch
kept its sizes. A bootstrapped input switch was built and removed: the
customer's brief has transmission gates sample onto the top plates and
leaves a bootstrapped switch to later work.

**The switch's own charge against its edges.** What is left is the
switch's: the sampled charge bends by 1.62, 0.59 and 1.97 LSB (tt, ss_cold,
ff_hot; pedestal bench, extracted arrays, with the isolation), with a knee
where the PMOS starts to conduct (0.6 V at tt, 0.5 V at ff_hot). The knee's
change of slope is about 30 fF, close to the PMOS's whole channel, and the
dc bench's codes at ff_hot follow the same curve. Scratch copies of the
pedestal bench (not the design), charge bend at tt, ff_hot and ss_cold:

| copy | tt | ff_hot | ss_cold |
|---|---|---|---|
| the design | 1.62 | 1.97 | 0.59 |
| without the plate-side dummy | 1.59 | 1.91 | |
| 3, 10 or 30 pF on the switch's input side | 1.33 to 1.35 | 1.57 to 1.59 | 0.36 to 0.43 |
| both gates slowed (30, 100 or 300 kohm in series) | 1.54 to 1.65 | 1.90 to 2.09 | 0.49 to 0.55 |
| both gates slowed (300 kohm), no dummy | 1.39 | 1.68 | 0.38 |
| 10 pF on the input side and both gates slowed (100 or 300 kohm) | 1.23 to 1.35 | 1.80 to 1.81 | 0.33 to 0.37 |
| the NMOS gate slowed (30 or 100 kohm), so the PMOS opens first | 1.72 to 1.95 | 2.31 to 2.86 | 0.62 to 0.69 |
| the PMOS gate slowed (30 or 100 kohm), so the NMOS opens first | 1.66 to 2.10 | 2.24 to 2.87 | 0.51 to 0.72 |

Slower edges did not send the channel charge to the input side, and
skewing the two gates made it worse. A capacitor on the input side takes
off about a fifth whatever its size, so sar_core now has one of 3.1 pF (two
kit MIM units of 28 x 28 um) between vin and vss: the bend is 1.33, 0.37 and
1.54 LSB (pedestal bench, extracted arrays), and the dc bench's end-point
figure fell from 1.59, 1.93 and 2.48 LSB to 1.33, 1.38 and 1.56 LSB (tt,
ss_cold, ff_hot; dc bench, extracted arrays, trim and dc runs side by side).
The reservoir also takes the plate's charge kick when the switch closes, so
the input pin moves less; its time constant with the 1 kohm source is 6 ns
against 219 ns of tracking. The untrimmed converter now reads 17.3, 27.3 and
17.3 LSB off (convert bench), since the input it is compared with no longer
sags under the kick.

**The PMOS channel's knee.** With the comparator isolated and the input
reservoir in place, the sampled charge still bent by 1.35, 0.45 and 1.60 LSB
(tt, ss_cold, ff_hot; pedestal bench, extracted arrays), and the model put
the SNDR at 55.5 and 54.8 dB at tt and ff_hot against 57 dB. The curve has a
knee near 0.65 V: the PMOS channel only forms above its threshold, and about
half of its charge lands on the plate at turn-off. The dummy only moves the
held voltage (without it the charge bend is 1.32 LSB at tt, the held bend
1.12 LSB), and a PMOS half as wide halves the bend (0.63 LSB) but not the
on-resistance at ss_cold. A standard-Vt PMOS at l 0.15 um has a dead band
(53 to 78 kohm at ss_cold), and delaying the NMOS gate by 3.5 or 10 ns made
the bend worse (1.47 and 1.85 LSB, scratch runs). The switch now carries a
knee compensation: an LVT NMOS (w 1 um, l 1.8 um) with both ends on the
plate, held in inversion while the switch tracks by a gate bias of one PMOS
and one NMOS threshold above vss, so that its channel empties near the input
at which the PMOS channel appears and its concave charge cancels the PMOS's
convex one. An internal inverter releases its gate only after the switch
has opened, so its charge stays on the plate. The bias is fed from vdd
through a long PMOS, because drawing it from the switch's gate drive raised
the on-resistance at ss_cold by 100 ohm. The test switch carries the same
devices, so that both leave the same pedestal at 0 V (within 0.02 mV at
every corner). The charge bend is 0.35, 0.36 and 0.36 LSB (tt, ss_cold,
ff_hot; pedestal bench, extracted arrays), on-resistance 2349 ohm at
ss_cold, droop 0.177 and 0.195 LSB (one switch, P plate) at ff_hot, and the
analog power at tt rose from 23.9 to 26.4 uW (single-bench runs). Among
21 variants, a knee device of 1 x 1.8 um balanced ss_cold, where it
overcorrects, against tt and ff_hot. Its seven devices now form a cell of
their own, knee_compensation, which both switches instantiate.

**Droop at fast, hot and low supply.** At the crossing ff, 1.62 V, 125 C with
low resistors and capacitors, a held plate drifts 0.250 LSB and the P plate
0.278 LSB in 700 ns, against the 0.25 of both rows (sample_switch bench,
`make crossings`; 0.179 and 0.197 LSB at ff_hot, 1.98 V). The drift is the
same at reltol 1e-5 and 1e-6. Scratch copies split it: with the input
switch's PMOS 8 um long the P plate drifts 0.206 LSB, with its NMOS 8 um
long 0.153 LSB, and without the knee compensation 0.264 LSB. The PMOS part
grows at low supply because its gate, at vdd, stands only 0.42 V above a
plate at 1.2 V. The NMOS at l 0.3 and 0.35 um drifted more, 0.298 and 0.306
LSB (the kit's LVT bins), and a longer PMOS or standard-Vt devices would
raise the on-resistance, 2.35 kohm against 2.5 at ss_cold. The crossing
stands in signoff/pending.

## DAC arrays, drivers and reference

**1.2 V clamped at code 1023 again.** With the larger comparator pair, the
switch's dummy and the test switch, the fixed load on each top plate grew,
and the trimmed converter read 1.2 V as the clamped code 1023 at tt and
ff_hot (dc bench, schematic: 877 and 888 at 1.03 V, so about 1021 and 1034
unclamped); ss_cold read 1008. Both fixed groups were first made 20 units
smaller. The trimmed codes at 1.2 V fell to 990, 1010 and 982 (tt, ff_hot,
ss_cold), but the untrimmed converter then read 32.4, 31.1 and 38.4 LSB low at
1.15 V (convert bench), over the main rows' 32 LSB: the gain that keeps
1.2 V below 1023 at the low-capacitance corner is too low for the untrimmed
rows at the high-capacitance one. The untrimmed code's error is now centred:
the shift group is 8 units smaller (513), so the untrimmed converter reads
8 codes high, and the offset trim takes those 8 codes back (its balanced
code is 40, leaving 23 codes, 27 mV, for comparator offset on one side and
40 on the other). The fixed groups are 16 units smaller than before (Fp 113,
Fn 22, the N side keeping the 8 units that left the shift).

**Gain after the drawn arrays.** The extracted arrays put 184 fF of wiring
between the P top plate and ground and 128 fF on the N plate, against the
50 fF that the schematic had estimated, so the gain rose by about 3.6 % at
tt. With the fixed groups at 113 and 22 units the untrimmed converter read
4.2, 9.6 and 14.2 LSB off (tt, ss_cold, ff_hot; convert bench, extracted
arrays), but its slope at ff_hot was 1.1 % over the ideal, so the trimmed
code at 1.2 V would pass 1023 there. The wiring does not follow the MIM
corner, so the gain now spreads by about 3 % between ss_cold (high
capacitance) and ff_hot. Fixed groups of 82 and 10, 76 and 6, and 70 and 1
units were tried at ss_cold: 30.6, 36.6 and 40.6 LSB, each lower P group
lowering the gain further. The fixed groups were then 82 and 10 units, which put
the slope at ff_hot 1.3 % under the ideal, and the shift is 11 units
smaller (502), which raises the untrimmed offset so that the error band is
centred: 16.2, 24.6 and 15.6 LSB (tt, ss_cold, ff_hot; convert bench,
extracted arrays). The balanced trim code is now 51 of 0 to 63.

**Routes outside the arrays.** sar_core now carries an estimate for the
routes that the arrays' extraction does not cover: 10 fF on each top plate
(about 100 um of met4 to the switches and the isolation device) and 5 fF on
each comparator input. Those 10 fF raise the gain by about 0.35 %, which
would have put the trimmed code at 1.2 V over 1022 at ff_hot, so the fixed
groups are 4 units smaller (78 and 6). The P array is then drawn on a
25 x 37 grid instead of 27 x 35. The untrimmed converter reads 16.3, 30.3
and 17.3 LSB off, and the dc bench gives 1.41, 1.18 and 1.63 LSB, with
988, 975 and 1015 at 1.2 V (tt, ss_cold, ff_hot; extracted arrays).

**Gain after the knee compensation.** The knee compensation raises the
charge that the P plate takes a volt of input, so the trimmed code at 1.2 V
reached the clamp at ff_hot (1023, with 880.5 at 1.03 V; dc bench,
single-bench run). The fixed group on P is 72 units instead of 78, which
takes the gain down by about 0.6 %, and the shift is 499 units instead of
502, which raises the untrimmed offset by 3 codes so that the convert
bench's error band stays centred at ss_cold, where the gain is lowest. The
balanced trim code is then 54, which leaves 13 units (about 16 mV) above the
lifted code for a positive comparator offset. Single-bench runs then gave
1011 at 1.2 V at ff_hot and an untrimmed error of 28.3 and 20.3 LSB at
ss_cold and tt (convert bench, 25.3 LSB at ss_cold before).

**Drivers on the reference.** The pull-ups that connect a group to vref are
LVT PMOS with their n-well on vref, so a group at vref has no forward-biased
junction when vdd and vref settle at different times.

**Fine node.** The fine sub-DAC sits behind a one-unit bridge, and its node
floats in a bench that leaves the bridge unconnected. Benches hold it through
the driver, as in the analog top.

**Leakage in the settle bench.** At ff_hot a held plate leaks during the
145 ns that a step is followed, so the settled value is extrapolated back from
two late points instead of being read at the end. Settling is within 17.3 ns
at every corner, the fine half step measures 0.4915, 0.4928 and 0.4842 units,
and the reference droops 2.7, 2.2 and 3.0 mV (dac_settle bench, schematic,
tt, ss_cold, ff_hot).

## Drawn arrays

**Magic refuses a 1 um unit.** Magic's MIM generator has a 2 um minimum, so
the drawing script copies the capm, contact and met4 pad layers of the kit's
own drawing routine for one unit. Both DRC decks accept a 1 um capm.

**Shield slots against met2 spacing.** The first shield left stubs 0.14 um
apart inside a slot and short pieces of shield between slots, and Magic found
630 met2.3a errors on cdac_p and 50 on cdac_n. The stubs are now 0.28 um
apart, the short pieces are left out, and the grounded plates' vias sit
outside the slot columns.

**Wiring that depended on the track.** Each bottom-plate stub first ran only
to its own track, so the wiring a unit carried depended on the track's place
(0.196 fF on Dp1, 0.237 fF on Dp4) and W4 came out 1.06 % off its count. Every
stub now runs to the last track.

**Top-plate lines on met4.** Vertical met4 lines for the top plate put 198 fF
on vss on the P array; grounded met4 beside them cut the weight error to
0.17 % but raised the P plate's wiring to vss to 787 fF (about 290 units),
so the top plate now has one line a row (about 160 fF).

**Spread groups couple through the shield's slots.** Groups spread over many
rows carried up to about 1 % of a unit more wiring a unit than contiguous
ones, through the slots of the grounded met2 plane. Grounded met3 strips
between the rows and minimum-width tracks took the error down. With strips on
both arrays at a 5 um row pitch it fell to 0.15 %, but the 35 fF that they
added to the N plate put the untrimmed converter at 32.9 LSB at ff_hot, over
the main row. cdac_n is back at its own pitch without strips (0.39 % worst
error of W1 to W4 against their counts, array_weights row, extracted).

## Comparator

**Kickback of the tail.** The first tail (w 4 um, l 0.15 um) switched on in
about 0.1 ns and kicked both floating top plates through the input pair's
gates, by about 21 mV on the P plate and 27 mV on the N plate, since the
plates' high-frequency loads differ (the shift and trim groups sit behind
slow LVT pull-ups). The differential kick of about 10 mV reversed decisions
with 6.6 mV of input, and the untrimmed converter read 10 LSB low at every
input (convert bench at tt, error 27.5 LSB). The tail was then made a weak long
device (w 1 um, l 1 um). The kick is near 1 mV differential, decisions are
correct at 0.58 mV, and the resolve time at ss, 1.62 V, -40 C is 5.3 ns at
0.15 V of common mode and 3.7 ns at 0.7 V.

**Time step in the resolve bench.** With a 20 ps maximum step, ngspice stopped
with "timestep too small" at the clock breakpoint of 93.75 ns. The bench uses
50 ps, which still resolves the 1 ns clock edges.

**Offset of the LVT pair.** With a pair of w 8 um, l 0.35 um the offset
sigma was 11.4 mV at 0.4 V of common mode against the 6 mV row
(comparator_offset bench, tt, 30 samples, schematic). The kit's LVT PMOS has
a threshold mismatch of 13.9 mV um, against 5.9 mV um for the standard PMOS,
so the pair alone gave 11.7 mV. A standard-Vt pair cannot be used: it needs
1.14 V of source-gate at ss, 1.62 V and -40 C, which leaves no room for the
tail at 0.7 V of common mode (device probe, diode-connected at 5 uA). The
pair is now w 16 um, l 1 um (16 um2 a device). Offset sigma is 4.18, 4.06 and
4.81 mV at tt, ss_cold and ff_hot (30 samples each, schematic). The gates now
load each top plate by 21 fF in reset, against 4 fF before.

**Noise after the larger pair.** The larger pair alone gave 331 uV rms at
ff_hot in the .noise estimate, against the 250 uV budget, because its
integration was short. 32 fF MIM caps on the pair's drains lengthen the
integration. With the weak tail of w 1 um this slowed the resolve time at ss,
1.62 V, -40 C and 0.7 V of common mode to 19.8 ns; larger cross-coupled
devices made the 0.15 V case slower still. The tail is now w 4 um, l 1 um,
still seven times weaker than the tail that kicked the plates. The estimate is
168, 119 and 228 uV rms (tt, ss_cold, ff_hot), the resolve time 5.5, 4.8 and
8.0 ns at 0.15, 0.4 and 0.7 V (ss_cold), with q and q_b correct for both
signs, and the untrimmed converter reads 14.5 LSB worst (convert bench, tt,
schematic; 19.5 LSB before). The comparator takes 790 fJ a decision at tt.

**Threshold that followed the decision path.** On floating plates the
comparator's threshold moved from -0.52 mV at 0.2 V of common mode to
+1.95 mV at 0.7 V at tt (threshold bench, schematic, before the mend), and
decision 9 came out wrong 7 times. An evaluation leaves no net charge on a
plate (under 10 uV), and the memory of the previous decision is 0.04 mV at tt.
The cause is the tail's kick, which rises in about 0.2 ns and lands on both
plates: at tt and 0.7 V the N plate took 7.2 mV against 3.9 mV on the P plate,
because the shift group's bottom plate, behind a 5.2 um LVT pull-up, followed
about 70 % of the kick while groups held by NMOS pull-downs followed much less.
Eight times wider devices on every driver cut the kick across the plates to
-0.25 to +0.08 mV; eight times wider pull-ups alone made it worse (-0.25 to
+0.62 mV), because the load then depends on which way each group is held.
Sixteen times wider pull-ups passed at ss_cold but left 0.38 mV at ff_hot, a
third of it the reference's own bounce. A delayed reset release in the
comparator (scratch copy) gave 0.345 mV at ff_hot and 0.7 V and was dropped.
The pull-ups are now 0.32 um a unit (the shift's 164 um) and the pull-downs a
tenth of that, in both drivers. The spread is 0.078, 0.038 and 0.172 mV at
tt, ss_cold and ff_hot (threshold bench, schematic arrays, nine halvings of
+/-5 mV), the DAC settles in about 3 ns instead of 17 ns, and the reference
droops 7.7, 6.2 and 10.5 mV instead of 2.7, 2.2 and 3.0 mV. Near the
threshold at ff_hot the decisions were not monotonic between 0.063 and
0.143 mV, so each ff_hot figure carries about 40 uV of numerical spread.

**The threshold at ff_hot is not held.** With the isolation, the reservoir
and the extracted arrays the spread was 0.074, 0.084 and 0.323 mV (tt,
ss_cold, ff_hot; clean-clone CI run), a thin margin at ff_hot. The route
estimates moved it to 0.485 mV at ff_hot, with the threshold after either
sign at 0.7 V of common mode highest. Each change alone missed too: the
redrawn arrays without the route loads gave 0.430 mV, the route loads on the
former arrays 0.468 mV. Scratch copies of the design with the route loads
(threshold bench at ff_hot, not the design): twice the reference decoupling
0.796 mV, drivers twice as wide 0.763 mV, and 56 fF more on the N plate, the
difference of the two arrays' wiring, from -0.211 to +0.111 mV at five
common modes, but its search at 0.2 V ended on the edge of its +/-2 mV
bracket. The figure jumps by 0.3 mV or more with changes that should move
it little, which the 40 uV of numerical spread does not explain; the
comparator's decision near its threshold at ff and 0.7 V of common mode has
to be understood before another mend. The row stood in signoff/pending
with 0.485 mV, and with 0.714 mV after the knee compensation and the fixed
group of 72 units (clean-clone CI run at 982e31a).

**The threshold at ff_hot was the solver's.** The bench ran at reltol 1e-4
with a 0.5 ns largest step. Both plates float through the whole search, and
each time step carries their charge from the step before, so the solver's
tolerance (70 uV at 0.7 V) adds up on them. At ff_hot and 0.7 V of common
mode the threshold read 0.466 mV after a high decision and -0.248 mV after a
low one. Waveforms of the two cases at 10 ps showed the same differential
kick before regeneration (-17 and -22 uV), so nothing in the circuit told
them apart. Two inverters on each input of the SR latch (a scratch copy, to
take away the NOR gates' state-dependent load) left 0.404 and 0.310 mV, and
the same deck at 0.65 and 0.75 V of common mode read 0.09 to 0.11 mV and
-0.28 to +0.07 mV: no smooth cause moves a threshold like that. The same
deck at reltol 1e-5 read 0.093 and 0.064 mV, at 1e-6 0.093 and 0.065 mV,
with gear integration 0.100 and 0.068 mV, and with a 0.05 ns step
0.093 and 0.062 mV; the design as built, without the latch's inverters,
read 0.093 and 0.064 mV at 1e-5 too, so the latch was left as it was. The
bench now runs at reltol 1e-5, 88 s a common mode against 55 s. Its fixed
+/-2 mV bracket about the trial then missed at 0.2 V, where the steps leave
the plates 2.0 mV above the trial, so each search first reads the plates at
the nominal end point and halves +/-1 mV about zero plate difference, six
runs a search as before. Spread at ff_hot 0.175 mV (threshold bench,
`signoff sim`, one corner). The mends tried above were measured against
the solver's error; of them only the drivers' wider pull-ups and
pull-downs are in the design, and they also set the DAC's settling.

## Weight extraction

**Errors that climb the weights.** The extraction measures W5 first and each
higher weight with the lower ones already extracted. A forced-high and a
forced-low residue take opposite paths through the lower bits, so each lower
weight's error comes back into the weight above it. In the noise-free model,
swept over nominal Ct from 960 to 1040 units, the worst weight came back
1.10 unit off with the dither codes 0, 2, 4 and 6, and 0.53 unit with all
eight. With nominal Ct at 989 units the unequal-weights test missed its
bounds at one of its two cases (W1 1.1 unit off against 0.6, W3 0.26 against
0.25); at the 992 units that the design now has, both cases pass, by the
luck of where the residues fall. The same noise-free model over six seeds
of 0.41 % unit mismatch and Ct of 960, 992 and 1030 units gave at most
0.25 LSB of DNL and no missing code, even where W1 was 1.1 units from its
capacitance, because a forced step is measured through the same lower
weights that later convert beside it. What the climb puts at stake is the
test_weights row (within 1 LSB of the capacitance), so test_weights also
runs with two fixed-seed mismatch samples at tt as the project's row
test_weights_mismatch. The model's dnl row, once built, judges DNL.

**Weights measured before the lift.** The trim lifts the offset code by
4 units so that 0 V reads above code 0, and the weights used to be measured
at the lifted code. A residue of 4 units puts the forced-high case of bit 5
at 27 units, past the range of the steps below it, and the error doubled at
each bit above: the noise-free model of an ideal array trimmed W5 to 22.625
and W1 to 277 units, where both should be whole. The weights are now
measured at the centred code and the lift is applied to the code that is
written out, on the transistors and in the model alike. The same model
then trims an ideal array exactly.

## Linearity after trim

The dc_linearity row (trimmed codes at eight inputs within 2 LSB of the line
through the end codes) was first missed: the codes sat low in the middle of
the range at every corner, a bow of about 2.5 LSB. It is met now (1.33, 1.38
and 1.56 LSB at tt, ss_cold and ff_hot; dc bench, extracted arrays), after
the comparator's gates were held apart while sampling, the DAC drivers were
made stronger against the kick, and the input reservoir was added (see
Sampling switch and Comparator). The first three attempts:

1. **Input switch sized against its bend.** The first switch (12 um PMOS)
   gave 2.7 LSB at tt (dc bench, schematic, first comparator). The same run
   with an ideal input switch in a scratch copy gave about 1.7 LSB, so the
   switch's pedestal was a part of the bow. A narrower PMOS breaks the
   2.5 kohm on-resistance budget (see Sampling switch).
2. **Half-width dummy on the input switch.** It cut the switch's own bend to
   0.18 LSB at tt, but the dc bench gave 2.675, 3.55 and 2.65 LSB (tt, ff_hot,
   ss_cold, with the fixed groups then 20 units smaller). A scratch copy with
   ideal buffers in front of the comparator and linear 23 fF loads in place of
   its gates gave 2.975 LSB at tt, so the comparator's gates and kickback are
   not the cause either.
3. **Four dither codes in every trim.** With the dither codes 0 and 4 the
   trimmed weights came out scaled up from W5 to W1 (W1 5 units high at
   ff_hot), the error that climbs the weights (see Weight extraction), and
   the dc bench gave 2.975, 3.075 and 1.75 LSB (tt, ff_hot, ss_cold), with
   1.2 V clamped at code 1023 at ff_hot. With 0, 2, 4 and 6 it gives 2.55,
   2.725 and 1.475 LSB, and 995, 1007 and 987 at 1.2 V. The benches now trim
   with four codes.

The row then stood in signoff/pending with its best figure, 2.725 LSB.

**Where the bow comes from.** The dc bench's nine conversions at tt were run
again from its own trim on changed copies of the netlist (scratch runs, not
the design), and the codes were summed with the same trimmed table, which
takes the trim's own error out of the comparison. Worst distance from the
end-point line:

| copy | LSB |
|---|---|
| the design | 2.55 |
| no junctions on the input switch's plate side | 2.55 |
| input switch without its dummy | 3.12 |
| ideal input switch (charge-free, 700 ohm, 15 fF) | 1.82 |
| ideal buffers before the comparator, its gates replaced by linear 23 fF | 2.27 |
| half-area comparator pair | 2.18 |
| both ideal | 0.53 |
| an NMOS half-width dummy added to the input switch | 2.70 |
| the NMOS dummy with ideal buffers before the comparator | 1.24 |

Both the input switch's charge and the comparator's gates, whose charge
at the sampled voltage stays on the P plate, bend the codes; with both made
ideal the rest of the converter is within 0.53 LSB. Either alone leaves
about 2 LSB, and differences under about 0.5 LSB are within the spread of
eight rounded codes. The next attempt had to take the comparator's gate
charge out of the sampled charge (for example by holding the gates apart from
the plate while it samples) and cancel the NMOS channel charge as well as the
PMOS's.

## Behavioural model

The model (`radix_sar/model.py`) converts in units of one MIM unit on the
P plate. Its parameters come from block runs that the model bench makes at
the same corner and mismatch sample: a 1 x 1 um MIM unit's capacitance
(mim_unit deck), the arrays' groups from the extracted netlist, the P plate's
capacitance and the bend of its sampled charge (pedestal bench), the
settling error of steps 1, 2 and 10 and the fine half step (dac_settle),
the comparator's offset at six common modes from 0.2 to 0.7 V
(comparator_offset, with that sample's mismatch) and its noise (the .noise
estimate of comparator_noise). To the comparator's own threshold the model
adds what the floating plates add after a high or a low decision, from the
threshold bench's curves at tt, ss_cold and ff_hot, which are saved in
radix_sar/threshold_curves.py (`make threshold-curves`, scripts/
threshold_curves.py; a run of the threshold bench costs about 9 core-minutes,
too much for each of the model's 27 runs). The curves move the threshold by
at most 0.15 mV. kT/C of both plates is taken from their
capacitance. The MIM mismatch is drawn per group from the kit's own term for
cap_mim_m3_1 (2.8 % of a 1 x 1 um unit, one sigma), seeded by the sample.

**The kit's MIM unit.** The first model read the arrays with the nominal
unit of 2.76 fF, while the kit's model gives 2.645 fF at tt (1.90 fF with
low capacitors). Its gain came out 3.8 % below the transistors' at the dc
bench's levels. The bench now measures the unit at each corner and scales
every MIM device of the netlist by it.

**Offset against common mode.** With mismatch the comparator's offset moves
with common mode by 1.29 mV rms between 0.2 and 0.6 V (30 samples at tt),
and bends: one sample moved by 2.8 mV between 0.2 and 0.4 V and by 1.0 mV
between 0.4 and 0.6 V. Step 3 lowers the N plate by Dn3, about 0.1 V, and
after a low first decision it does so near 0.25 V, where test mode never
measures it. The model put the DNL of that sample at 0.87 LSB at tt and of
another at 0.79 LSB at ff_hot, both at step 3's transitions in the lower
half of the range. Scratch copies of the comparator (comparator_offset at
tt, 30 samples; rms change from 0.2 to 0.6 V, rms bend, resolve time at
ss_cold and 0.7 V against 10 ns):

| change | change over 0.2 to 0.6 V | bend | resolve |
|---|---|---|---|
| as built | 1.29 mV | 0.30 mV | 8.0 ns |
| cross-coupled pair at l 0.5 um | 16.7 mV | 5.3 mV | not run |
| cross-coupled pair twice as wide | 1.14 mV | 0.26 mV | not run |
| integration caps 72 fF | 0.87 mV | 0.20 mV | not run |
| integration caps 128 fF | 0.67 mV | 0.15 mV | 22.5 ns |
| integration caps 72 fF, cross-coupled pair twice as wide | 0.77 mV | 0.18 mV | 15.1 ns |

None halves the bend within the resolve time. The controller instead holds
a sixth trimmed weight, W3 lowered, which it adds at step 3 whenever step 1
has lowered the N plate. Test mode measures it with a lowered start: Dp1
stays at ground and Dn1 falls with the shift, so both plates start near
0.33 V, and bit 3 is forced as usual. With it the model bench at tt gave
0.19 to 0.42 LSB over its eight samples (0.29 LSB for the sample that had
read 0.87), and a scratch run of the model on the ff_hot block runs at most
0.42 LSB (0.79 before); `signoff sim signoff/adc.toml model`, extracted
arrays.

**Agreement with the transistors.** The dc bench converts its eight levels
on the model with the transistors' own trim table and offset code. With the
nominal MIM unit the model's codes were 37 LSB off at 1.2 V (tt). With the
unit measured, they sit above the transistors' by 0.5 LSB at 0 V and by up to
1.25 LSB at tt and 1.5 LSB at ff_hot higher up, so the model's gain is about
0.1 % above the converter's and its offset half an LSB higher (single-bench
runs, extracted arrays, against the 1 LSB of model_agreement). The plate's
capacitance comes from the pedestal bench, which brings the plate to 0.4 V,
while the converter ends each conversion wherever the N plate is, between
0.2 and 0.7 V, and the model has no pedestal difference between the P plate
in test mode (test switch) and in normal mode (input switch). Neither was
mended in that design, and the row stood in signoff/pending.

**The N plate's own capacitance.** Read level by level, the difference was
no gain error: at tt the model sat 0.5 to 0.75 LSB above the transistors
from 0 to 0.51 V and 1.25 to 1.5 LSB above from 0.69 to 1.2 V, a step at
mid-scale, where step 1 turns from lowering the N plate to lowering the P
plate. The model referred the N array's groups (Dn1, Dn3, the shift and
the trim) to the P plate through the P plate's capacitance less the P
array plus the N array, so it gave the N plate the P plate's loads. The N
plate has no test switch and no second knee compensation, and the plates'
junctions and gates do not hold the charge they hold while tracking. The
pedestal bench now brings both plates, after they sample 0 V, to 0.2 and
then 0.6 V and measures each one's capacitance while it holds: 2.8418 pF (P)
and 2.8458 pF (N) at tt, against 2.8219 pF seen from the input and 2.8326 pF
that the model had given the N plate, so the N groups weigh 0.24 % more on
the P plate than the model had them. With that ratio the model's codes at the
dc bench's levels, on the block runs and trim table of a dc run at tt, sit 0
to 0.5 LSB above the transistors' (script on the run's logs; 1.5 LSB before).
model_agreement is 0.5, 0.75 and 0.5 LSB at tt, ss_cold and ff_hot
(clean-clone CI run at 0fe7e9e). The corrected ratio moved the model's DNL:
the worst of eight samples is 0.35, 0.33 and 0.48 LSB (0.34, 0.36 and 0.35
before), against the 0.5 of the dnl row.

## DNL over mismatch

**DNL met on eight samples and missed on others.** CI's eight fixed-seed
samples a corner met the dnl row (0.35, 0.33 and 0.48 LSB at tt, ss_cold
and ff_hot), but samples of other seeds did not, so the row had no margin
over mismatch. The cause was found on the model, with the block runs of
`signoff sim signoff/adc.toml model` at e8cfb79 and 60 MIM mismatch seeds a
corner (1000 to 1059, the comparator at its nominal offset curve), before
any change (`scripts/dnl_budget.py`):

| largest DNL, LSB | tt | ss_cold | ff_hot |
|---|---|---|---|
| no mismatch, noise removed | 0.172 | 0.110 | 0.343 |
| MIM mismatch, noise removed, mean + 3 sigma | 0.540 | 0.553 | 0.617 |
| MIM mismatch with noise and kT/C, mean + 3 sigma | 0.561 | 0.577 | 0.565 |
| steps 1 to 5 without mismatch, mean + 3 sigma | 0.507 | 0.671 | 0.667 |
| steps 6 to 10 without mismatch, mean + 3 sigma | 0.413 | 0.485 | 0.476 |

The groups of steps 6 to 10 (12 to 1 units of 1 x 1 um MIM, 2.8 % a unit)
set the spread, and the trimmed steps 1 to 5 do not. On the worst sample at
ff_hot (seed 1014, 0.685 LSB) restoring Up6 alone to its nominal draw gave
0.273 LSB, and all of steps 6 to 10 0.186 LSB. Of these groups only step 6
carries a weight error that the trim could take: W7 to W10 follow the fine
sub-DAC, which puts the later decisions on whole codes, so a fractional W7
would re-quantise the code. Restoring only the mean of each step's Dp and Up
groups (the weight that the code sums) gave a mean + 3 sigma of 0.473 LSB at
ff_hot, against 0.476 for both groups whole, so the steps' weights and not
the difference between their two groups set the spread. Without mismatch,
the terms of the review's case P1 moved the figure at ff_hot from 0.343 LSB
to 0.184 without the floating plates' memory, 0.251 with the fine half step
at exactly half a unit (0.520 on these block runs) and 0.296 with steps 6 to
10 at whole units, down and up alike, and to 0.120 with all of these and a
threshold flat in common mode. Single noise-free figures move by some
hundredths of an LSB with any change, because the trimmed weights round to
eighths differently (at tt removing the memory raised the figure from 0.172
to 0.218 LSB), so only the statistics over seeds are read as effects.

What each change gave on the same block runs and seeds at ff_hot (scratch
runs of the model, mean + 3 sigma of the largest DNL over the 60 seeds; the
noise draws differ from the budget's above, so the first line reads 0.582
against 0.565):

| change | noise | DNL, LSB |
|---|---|---|
| as at e8cfb79 | with | 0.582 |
| W6 trimmed | with | 0.539 |
| W6 trimmed, all eight dither codes, 8 repeats | with | 0.477 |
| W6 trimmed, four dither codes, 32 repeats | with | 0.444 |
| W6 trimmed | removed | 0.505 |
| W6 trimmed, steps 7 to 10 without mismatch | removed | 0.538 |
| W6 trimmed, the memory removed | removed | 0.461 |

With W6 trimmed, the mismatch of steps 7 to 10 no longer sets the spread
(removing it left 0.538 against 0.505 LSB), and the rest is the trim's own
error: the rounding of seven weights to eighths and the
comparator noise left in the mean residues. The production trim (the
model's trim) now repeats each forced case 32 times instead of 8. Over the
same seeds at tt, ss_cold and ff_hot, W6 trimmed with 32 repeats gave 0.421,
0.435 and 0.444 LSB, and SNDR mean - 3 sigma 57.99, 57.83 and 57.47 dB
(57.41, 57.16 and 57.16 before).

**W6 trimmed.** Step 6 comes before the fine sub-DAC takes the fraction of
the running sum, so its weight can be a table entry without breaking the
whole codes that follow. Test mode forces bit 6 as it forces the others;
steps 7 to 10 and the last decision resolve 15 units, which covers the
forced 12 units, the residue and the dither. The controller takes
trim_weight6 in place of its parameter, and the trim measures bit 6 first,
on the transistors and in the model alike. The routed controller draws
113.8 uW instead of 108.8 uW (flow bench, typical Liberty), with setup and
hold slack of 7.897 and 0.096 ns.

**Offset range.** The trim codes sat at 55, 56 and 53 of 0 to 63 before
the lift, where the weights are measured, which left 7 to 10 codes (about
2 to 2.8 sigma of the comparator's offset) above them, and one sample of 40
at ss_cold could not be trimmed. The shift could not centre them: the
untrimmed converter at ss_cold reads 63 at 0.05 V and 953 at 1.15 V (convert
bench, extracted arrays, 28.2 LSB against the main row's 32), so moving its
offset 8 codes lower would put the top 36 codes low. Neither plate can take
more capacitance without moving the gain or the shift's lift. A group of 16
units on the P array (t6), taken from the fixed group (72 to 56 units),
rests at vref while the plates sample and falls to ground at the shift when
trim_offset_extend is set, which lowers the P plate by 16 units, as lifting
the N plate would. With the pin low the converter is as before, and both
plates keep their totals. Offset codes run from 0 to 79: up to 63 on the N
plate's groups, and from 64 with the extension and the code less 16 on the
N groups. A part that needs the extension starts its conversion with the P
plate some 19 mV lower; at 0 V of input that is below ground for the first
step, which is far from forward-biasing a junction. The P array keeps its
25 x 37 grid, with the new group in the last three rows beside the fine
row (array_weights 0.328 % against 0.317 %, signoff run signoff/cdac.toml).

**Yield after the change.** `make yield` (doc/yield.md) ran the model bench
over 100 samples a corner with seed 4242, which CI does not use, at 8ec0eba:
the largest DNL has a mean + 3 sigma of 0.347, 0.398 and 0.445 LSB at tt,
ss_cold and ff_hot, SNDR a mean - 3 sigma of 57.77, 57.82 and 57.23 dB,
and no sample misses a code or fails its trim. Three samples fail on their
own, and the record lists them:

- 42420081 at ss_cold, 0.619 LSB: its comparator's offset dips by 1.6 mV at
  0.3 V of common mode (5.64, 4.16 and 5.76 mV at 0.2, 0.3 and 0.4 V), and
  the last decisions of codes near 272 fall there. The same sample with its
  offset held flat at its mean gives 0.305 LSB (model, scratch run on the
  sample's block runs).
- 42420098 at tt and ff_hot, 56.71 and 56.77 dB (DNL 0.368 and 0.331 LSB):
  the same MIM draw at both corners puts step 7's groups at 7.18 and 7.19
  units, about 3.6 sigma of their mean, while W7 stays 7 units in the
  controller, so the error comes back at every transition of step 7 and the
  spectrum carries it (SFDR 65.6 dB). With a flat offset the sample still
  reads 57.47 dB at tt. W7 cannot be trimmed while it follows the fine
  sub-DAC.

The offset codes spread by 3.15, 3.17 and 3.60 codes (one sigma over the
samples, comparator offset and MIM draws together), and the range 0 to 79
leaves 7.1 to 7.7 sigma above their mean at the code before the lift and
13.7 to 16.3 sigma below the lifted code. Samples reached code 64 before the
lift at tt and ss_cold, so the extension took part.

**W6 on the transistors at ff_hot.** In the clean-clone CI run at ed2ee38
the weights bench at ff_hot trimmed W6 to 93 eighths (11.6 units), where
tt and ss_cold gave 96 and the model's own trim at ff_hot 95, and every
weight above it came out about 2.3 % low (W1 273.5 units; test_weights
0.414 LSB, gain after trim -3.88 % against -1.61 % before). The forced-low
residues of bit 6 read one to two codes lower than at tt, the forced-high
ones alike. The same bench at ff_hot with reltol 1e-5 (a scratch copy of
the converter decks, signoff sim) gave W6 95 and a table within a unit of
the model's (W1 279.1 units, test_weights 0.311 LSB). On the model's
nominal ff_hot sample the transistors' table of the CI run gives 0.503 LSB
of DNL and the one at 1e-5 0.272 LSB, so the converter benches' default
tolerance, which the review's case P3 names, now biases the trim at
ff_hot. The dnl row judges the model's own trim and is not moved by it.
The benches' tolerance is not changed here, and case P3 stays open.

## Limits of dnl_fine

The stretch row dnl_fine holds the worst of eight samples to 0.3 LSB. The
yield puts the mean of the largest DNL at 0.221, 0.223 and 0.285 LSB at tt,
ss_cold and ff_hot, with a sigma of 0.042, 0.058 and 0.053, so 3, 4 and 33
of 100 samples exceed 0.3 LSB, and eight samples meet it at tt and ss_cold
only by chance. The model's budget on the nominal block runs of that yield
run (`scripts/dnl_budget.py`, 60 MIM seeds from 1000, each corner's nominal
comparator) splits it:

| largest DNL, LSB | tt | ss_cold | ff_hot |
|---|---|---|---|
| no mismatch, noise removed | 0.145 | 0.192 | 0.303 |
| the same without the floating plates' memory | 0.139 | 0.236 | 0.166 |
| MIM mismatch with noise, mean | 0.263 | 0.241 | 0.320 |
| MIM mismatch with noise, mean + 3 sigma | 0.399 | 0.385 | 0.471 |
| MIM mismatch, noise removed, mean + 3 sigma | 0.379 | 0.460 | 0.574 |
| the same without steps 1 to 5's mismatch | 0.393 | 0.429 | 0.554 |
| the same without steps 6 to 10's mismatch | 0.429 | 0.463 | 0.547 |
| the same without the memory | 0.401 | 0.474 | 0.452 |
| the same without the memory and the threshold's curve | 0.433 | 0.497 | 0.426 |

What limits it at each corner:

- At every corner, the trim's resolution. Seven weights are rounded to
  eighths and measured through four dither codes, so each carries up to a
  sixteenth of a unit of rounding and the mean residues a quarter unit of
  quantization. Without mismatch and noise the model still gives 0.145 and
  0.192 LSB at tt and ss_cold, and no one group's mismatch moves the
  statistics: removing either half of the steps' mismatch leaves mean + 3
  sigma where it was within the spread of 60 seeds. The comparator's noise
  dithers the trim, so the figure over seeds is lower with noise than
  without it at ss_cold and ff_hot.
- At ff_hot, the floating plates' memory as well: the threshold after a high
  decision sits 0.06 to 0.12 mV above the threshold after a low one on
  decisions that have no redundancy. It takes the nominal figure from 0.166
  to 0.303 LSB and the mean over seeds, noise removed, from 0.226 to 0.294.
- In single samples, the comparator's offset curve against common mode
  (42420081 above) and large draws of the untrimmed steps 7 to 10.

Meeting 0.3 LSB on every sample would need a finer trim (the table's eighth
of a unit is the specification's) or more redundancy after the fine
sub-DAC, so that W7 to W10 can be trimmed, and a lower memory at ff_hot.
None of these was attempted.

## Simulation time

Five conversions of the whole converter took 159 s of transient analysis at
tt (convert bench, ngspice's rusage, schematic), about 32 s a conversion,
with seven other simulations sharing the machine's eight cores; ss_cold and
ff_hot took 200 and 216 s in the same batch. The same bench took 100 s with
the comparator before its pair and caps were enlarged, run beside it
(109 s with them), and an earlier machine took 48 s. A dc bench at one
corner (three trim runs, 21 test-mode conversions, then nine conversions)
takes about 18 minutes when eight simulations share the cores.

With the drawn arrays the convert bench takes 50 to 75 s a corner with
three corners side by side on a quiet machine. The trim's weight runs, one
for each dither code, and the dc runs, one for each sub-LSB offset, now run
side by side as separate decks: a dc bench at one corner took 5 min 21 s
alone and 7 min with the other two corners beside it (12 simulations), where
the single long deck took 16.5 min.

**CI over 30 minutes.** The first clean-clone run of this design took
33 min 55 s on eight cores. signoff keeps eight benches going, and the
trims inside them each run four decks, so about 25 simulations shared the
cores; the threshold bench, one deck over six common modes, then took 29
minutes at tt and was the last to end, and the last two of four mismatch
samples started only after the dc benches. The threshold bench now runs one
deck a common mode side by side (it took 7.5 min at ff_hot beside another
sign-off run, with the same 0.323 mV), and the mismatch row takes two
samples. The next clean-clone run took 25 min 5 s, and the one after the
route estimates and the redrawn arrays 29 min 50 s, where the trims and dc
runs took a fifth longer than before. A single conversion takes about 9 s
with three simulations on the machine and more than 50 s in a trim beside
some 25 others, twice what sharing the cores alone would give, so the
simulations slow each other down beyond their share. signoff now keeps four
benches going instead of eight (the weights bench then took 400 s where it
had taken 960 to 1170 s), and the threshold search takes six halvings of
+/-2 mV (62 uV at the end) instead of seven. The clean-clone run with these
took 26 min 51 s.

**CI with the model and the flow.** The clean-clone run at 7070555 took
40 min 20 s: 28 min 13 s for the adc rows and 11 min 38 s for the faults.
The model's fault, judged on missing_codes, reran the model bench at eight
samples of each corner, two at a time, for 11.6 minutes. The rows run in
the order of the configuration, so the threshold bench and the mismatch
samples of the weights bench, the project's rows, started only after the
model's 27 runs and ended last. The model's fault is now judged on sndr,
which runs once a corner (the faults then took 93 s). With five benches
going the adc rows took 30 min 17 s instead of 28 min 13 s, because the
trims of the weights and dc benches shared the cores with more decks, so
signoff keeps four. The pedestal bench no longer carries a second P plate
with the comparator detached, whose only use was to show the gates' share
of the bend (0.02 LSB once the isolation was in); the model's pedestal run
takes 21 s instead of about 30 s at tt. The clean-clone run with four
benches and the single plate took 27 min 39 s (25 min 47 s for the adc
rows, 84 s for the faults).

**CI with the threshold bench at reltol 1e-5.** The clean-clone run at
35998d2 passed every row but took 43 min 56 s (42 min of adc rows): the
threshold decks take 1.6 times as long, and the weights benches took 11 to
12 minutes and the dc benches 12 to 17 minutes a corner with some 20
simulations sharing the cores. Two changes, neither of which moves a
computed figure: every ngspice process of the project's benches now waits
for one of the machine's cores (a lock file a core, radix_sar/simulate.py),
and the weights and dc benches at a corner share one trim, which the first
of them runs and the other takes (the same decks, keyed by the models,
cells and dither codes; the dc bench says whose trim it took). signoff keeps
six benches going. The clean-clone run at 0fe7e9e took 21 min 32 s (20 min
5 s of adc rows, 51 s of faults): the weights benches 4 to 6 minutes, the dc
benches 5 to 8, a model run 25 to 130 s, and every figure of values.csv as
at 35998d2.

**CI with W6 trimmed.** The trim forces bit 6 as well, two more test-mode
conversions in each of its four decks. The clean-clone run at ed2ee38 took
24 min 40 s on eight cores (22 min 31 s of adc rows, 67 s of faults) and
170 minutes of CPU time (user), against 21 min 32 s at 0fe7e9e and 154
minutes at e8cfb79.

## Benches and scripts

**Normal-mode records.** The record parser took every conversion for a
test-mode one and failed on the convert bench's records. It now accepts
normal-mode records when the caller asks for them and still refuses them in
the trim.

**Single codes against the time step.** The dc bench at tt with a 0.1 ns
largest step instead of 1 ns (the design before the input isolation and the
driver changes, trim lifted by 4 units, scratch runs outside signoff with
signoff's tt header) moved three single codes by one and the end-point figure
from 2.675 to 2.1 LSB:

| input (V) | 0 | 0.17 | 0.34 | 0.51 | 0.69 | 0.86 | 1.03 | 1.2 |
|---|---|---|---|---|---|---|---|---|
| 1 ns | 4 | 144 | 283 | 423 | 570 | 711 | 852 | 993 |
| 0.1 ns | 4 | 144 | 283 | 422 | 570 | 711 | 851 | 992 |

That is more than the 0.5 LSB a single-code figure may move, so each level
is now converted at 0, 1/4, 1/2 and 3/4 LSB above it and the codes are
averaged. Rerun the same way, the mean codes were 4.50, 144.00, 283.50,
422.75, 570.50, 711.75, 852.50 and 993.50 at 1 ns, and 4.50, 144.00, 283.25,
422.50, 570.00, 711.25, 851.75 and 992.75 at 0.1 ns, and the end-point figure
moved from 2.675 to 2.744 LSB, 0.07 LSB. The 0.1 ns run took about four times
the CPU time (3057 s against 768 s for the single-code bench). A clean-clone
CI run with three offsets (0, 1/3 and 2/3 LSB) to save time read 2.04 LSB
at ss_cold where the same design with four had read 1.18, so the end-point
figure still moves by some tenths of an LSB with where the levels fall;
the bench keeps four.

## Crossings

`make crossings` runs each block's shortest bench at four crossings of the
specification's ranges and writes doc/crossings.md. The first run missed
two rows at ff, 1.62 V and 125 C with low resistors and capacitors: the P
plate held by its switches drifted 0.259 LSB in 700 ns, and the comparator's
threshold on the floating plates spread 0.370 mV. The run after the knee
compensation and the threshold bench's tighter tolerance (this design)
meets the threshold row at every crossing (0.061 to 0.177 mV) and misses
both droop rows at that one crossing, 0.250 and 0.278 LSB (Sampling
switch, above); the convert bench there reads 21.3 LSB against 32.
