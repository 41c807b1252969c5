Design review
=============

The plan was reviewed before any circuit was designed, and again by a second
reading of the plan and the specification. Each finding below was worked
through the plan's own arithmetic. No limit of the specification was eased.
The last column names the test or bench that shows the case, or the part that
will show it once it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - With Ct = 1085 units one unit was 0.944 LSB, so re-quantising onto 1024
       codes left 60 codes two intervals wide and 8 missing codes.
     - high
     - One unit is the code's LSB. The weight table is held in 1/8 unit and the
       sum is truncated to whole units.
     - ``tests/test_code.py`` (fine ramp hits every code once, unit widths);
       the model's dnl and missing_codes rows are not built yet.
   * - R2
     - A PMOS-input StrongARM rests both outputs low, which is the forbidden
       input of a NAND latch.
     - high
     - NOR latch with active-high set and reset, equal loads on both outputs.
     - comparator bench prints q and q_b in the middle of the low phase for
       both signs (correct at 0.15, 0.4 and 0.7 V, ss_cold, schematic);
       convert bench includes 0.3 V.
   * - R3
     - Redundancy column and settling budget indexed one step early.
     - medium
     - Budget of 23, 13, 7, 4, 3 and 1 unit for steps 1 to 6, 0.25 unit for
       steps 7 to 10, 43 units for the shift.
     - dac_settle bench (worst error against this budget).
   * - R4
     - About 100 ungated flip-flops draw about 65 uW of clock power at 16 MHz,
       more than the logic budget.
     - high
     - Registers that load once per conversion sit behind the kit's clock-gate
       cell; logic budget 90 uW.
     - not yet shown: the flow's logic_power row (flow not built).
   * - R5
     - SNDR budget built on ideal 10-bit quantization (same cause as R1).
     - medium
     - As R1.
     - not yet shown: the model's sndr row (model not built).
   * - R6
     - The latch starts near vdd/2 from an operating point.
     - low
     - The controller reads the latch only after an evaluation. Benches give
       one evaluation before the first read.
     - comparator bench (an evaluation of the other sign first); power bench
       takes idle current from a transient.
   * - R7
     - Untrimmed gain at the cap corners, with 70 units of fixed load, gave
       +2.1 % at ff_hot.
     - medium
     - Every top-plate load counted and kept small. The main rows judge
       untrimmed codes within 32 LSB.
     - convert bench at every corner: the untrimmed codes are at most 16.3,
       30.3 and 17.3 LSB off at tt, ss_cold and ff_hot (extracted arrays;
       the gain now spreads by about 3 % between ss_cold and ff_hot, since
       the arrays' wiring does not follow the MIM corner).
   * - R8
     - Comparator offset depends on common mode, and the last decisions'
       common mode depends on the path.
     - medium
     - The model takes offset as a function of common mode.
     - comparator_offset bench prints offset at 0.2, 0.4 and 0.6 V (sigma
       4.85, 4.18 and 3.96 mV at tt, 30 samples, schematic); the model's use
       of it is not built yet.
   * - R9
     - Returning the DAC on the edge that closes the switches throws a
       floating plate toward -0.61 V on entry to test mode.
     - high
     - Switches close on the rising edge of cycle 0, the DAC returns on its
       falling edge.
     - weights bench prints the minimum of top_p in the first test-mode
       conversion after a conversion at 0 V: -469, -408 and -438 mV at
       tt, ss_cold and ff_hot (extracted arrays), a dip of about 3 ns while the test switch is
       closed and pulls the plate back, not a floating plate.
   * - R10
     - Off-leakage at ff_hot and switch conductance at ss_cold mid-rail were
       not shown.
     - medium
     - Budgets of 0.25 LSB of droop in 700 ns and 2.5 kohm, the largest
       from 0 to 1.2 V at ss_cold. The plan's 1.5 kohm at mid-rail was moved
       with its reason: with 1 kohm of source, 2.5 kohm still gives 23 time
       constants of tracking where 11 bits need 8. The P plate's test switch
       is a standard-Vt NMOS, since its second transmission gate drooped
       0.315 LSB.
     - sample_switch bench (on-resistance sweep, hold droop of one plate and
       of the P plate with both switches).
   * - R11
     - Unit step against LSB (same as R1).
     - high
     - As R1. The smaller unit that was proposed was not taken.
     - as R1.
   * - R12
     - 0.3 mV of comparator noise leaves about 1 dB of SNDR margin.
     - medium
     - Comparator noise budget of 0.25 mV rms at ff_hot.
     - comparator_noise bench (a .noise estimate, labelled as one: 228 uV
       rms at ff_hot, schematic) and its own row; the model's sndr row is
       not built yet.
   * - R13
     - Logic power (same as R4).
     - high
     - As R4.
     - as R4.
   * - R14
     - About 44 us of whole-converter transient a corner may not fit CI.
     - medium
     - The CPU time of one conversion is measured first and benches are split
       by it.
     - CPU time recorded in the design notes (Simulation time) with the run
       that made it: 159 s of transient analysis for the convert bench's
       five conversions at tt, with eight simulations on eight cores. The
       trim's weight runs (one for each dither code) and the dc runs (one
       for each sub-LSB offset) now run side by side; the dc and weights
       benches each still run their own trim. The CI time of the last
       clean-clone run is in the README.
   * - R15
     - Steps 7 to 10 have no redundancy (same as R3).
     - medium
     - Settling budget of 0.25 unit there.
     - dac_settle bench; the model run with a settling error on step 9 is not
       built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - S1
     - With one trimmed weight 1/8 unit off a whole unit, the decisions of the
       paths on the two sides of its transition fall on grids offset by 1/8,
       and one code is 1.75 units wide.
     - high
     - A fine sub-DAC of 1/8, 1/4 and 1/2 unit, coupled to top_p through a
       bridge unit, is set with step 6 to the fraction of the running sum,
       which is taken out of the sum, so later decisions fall on whole codes.
     - ``tests/test_code.py`` (the case itself: every code 1 unit wide);
       dac_settle bench measures the fine steps, and the project's row
       fine_half_step holds the half-unit step to 0.45 to 0.55 unit (0.509,
       0.506 and 0.512 at tt, ss_cold and ff_hot, extracted arrays).
   * - S2
     - Each test-mode residue is quantised to one unit, so averaging over
       noise alone cannot resolve a weight to 1/8 unit.
     - high
     - In test mode the fine sub-DAC takes a dither code. ``make trim``
       and every bench's trim average residues over dither codes 0, 2, 4 and
       6 eighths (with 0 and 4 alone, W1 came back 5 units high at ff_hot).
       In the noise-free
       model the error of each lower weight climbs into the weights above
       it, up to 1.1 unit on W1 with four dither codes (design notes, Weight
       extraction); L6 below shows what that puts at stake.
     - ``tests/test_extract.py`` (known-answer array, unequal weights in both
       orders, even code widths with the extracted table).
   * - S3
     - At the low-capacitance corner 1.2 V read above code 1023 and was
       clamped.
     - medium
     - Fewer fixed units on each side (now Fp 78, Fn 6 with the shift at
       502 units, after the extracted arrays added their wiring to the top
       plates and sar_core an estimate for the routes outside them), so 1.2 V stays below code 1023 at the low-capacitance
       corner. The dc bench's end inputs are 0 and 1.2 V.
     - the project's row range_top (dc.top_code at most 1022 at every
       corner): 988, 975 and 1015 at tt, ss_cold and ff_hot
       (dc bench, extracted arrays).

Review of the first landed converter
------------------------------------

The first converter that converted at every corner was read again as
netlists and waveforms and run outside its own benches (the Design Review
document, section "Review of the first landed converter"). Its cases L1 to
L6 and what was done about each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - L1
     - The bow after trim is real: held-out DC levels were up to 2.13, 2.50
       and 2.50 LSB from the end-point line at tt, ss_cold and ff_hot, and
       the dc bench gave 2.55, 1.475 and 2.725 LSB against 2 LSB.
     - high
     - Each cause shown at block level first. The pedestal bench samples 13
       levels onto the P plate with the switch, the test switch and the
       comparator attached and prints the bend of the sampled charge: 2.06
       LSB at tt, 0.30 of it from the comparator's gates. The gates are now
       held at gnd_sense while the plates sample and joined 31 ns after the
       switches open (plate_isolation); the gates' part fell to 0.02 LSB.
       The switch's own channel charge is partly taken by a 3.1 pF MIM
       reservoir on its input side (bend 1.33, 0.37 and 1.54 LSB). Edge
       rates, gate skew and a sized gate were tried and are recorded in the
       design notes; a bootstrapped switch was not taken, since the brief
       has transmission gates sample.
     - pedestal bench; dc_linearity: 1.41, 1.18 and 1.63 LSB at tt,
       ss_cold and ff_hot (dc bench, extracted arrays, each level averaged
       over four sub-LSB offsets, clean-clone CI run).
   * - L2
     - The comparator's threshold moved with common mode and decision path
       in the converter (about 1 LSB at tt, 3 LSB at ff_hot), which its own
       bench with 1 kohm sources could not see.
     - high
     - A threshold bench with both plates floating on their real loads runs
       the last decisions' sequence after previous decisions of either
       sign, from 0.2 to 0.7 V of common mode. The cause was the tail's kick,
       which the N plate's shift group followed behind a weak pull-up; the
       DAC pull-ups are now 0.32 um a unit and the pull-downs a tenth of
       that, in both drivers.
     - the project's row threshold_spread (at most 0.35 mV): 0.067, 0.061
       and 0.175 mV at tt, ss_cold and ff_hot (threshold bench, extracted
       arrays, clean-clone CI run at 0fe7e9e), once the bench ran at reltol
       1e-5 (M7); 0.061 to 0.177 mV at the four crossings. The model takes
       the curves (M7).
   * - L3
     - After trim the code at 0 V was 0 at ss_cold, so the bottom end could
       sit on the clamp.
     - medium
     - The trim leaves the offset 4 units high, so 0 V reads a few codes
       above 0.
     - the project's row range_bottom (at least 1): 4, 3 and 5 at tt,
       ss_cold and ff_hot (dc bench, extracted arrays); range_top: 988, 975
       and 1015.
   * - L4
     - residual_offset was the test-mode residue only.
     - low
     - residual_offset is the normal-mode end-point line's code at 0 V
       against the ideal line's; the test-mode residue is printed beside it.
     - dc bench: residual_offset 4, 3 and 5 LSB (the 4 units of lift and
       rounding), test_residue_lsb 3.75, 4.25 and 3.25.
   * - L5
     - Single codes near a transition moved with the time step.
     - medium
     - One dc run at tt with a tenfold finer step (0.1 ns) moved single
       codes by one and the end-point figure by 0.575 LSB, more than 0.5
       LSB, so each level is now the mean of four conversions at 0, 1/4,
       1/2 and 3/4 LSB above it; rerun the same way the figure moved by
       0.07 LSB. A CI run with three offsets (0, 1/3, 2/3 LSB) read 2.04
       LSB at ss_cold where four read 1.18, so the figure still carries
       some tenths of an LSB from where the levels fall; four are kept.
     - the recorded rerun (design notes, Single codes against the time
       step: scratch runs at tt on the design before the isolation, both
       sets of codes).
   * - L6
     - The climb of lower weights' errors into the upper weights is
       self-consistent and bears on test_weights, not on DNL.
     - low
     - test_weights also runs with fixed-seed mismatch as the project's row
       test_weights_mismatch (two fixed-seed samples at tt, each within
       1 LSB; four gave 0.11 to 0.31 LSB in a single-bench run, and two
       keep CI under 30 minutes). The pending item weight_extraction is
       removed.
     - test_weights: 0.13, 0.23 and 0.31 LSB at tt, ss_cold and ff_hot;
       test_weights_mismatch: 0.21 and 0.26 LSB (weights bench, extracted
       arrays, clean-clone CI run).

Review of the model and the lowered step 3
------------------------------------------

The behavioural model and the change that it led to (a sixth trimmed
weight and a test start with both plates lowered) were reviewed the same
way, by working cases through the model's arithmetic and the controller's
sequence. M7 and M8 were found afterwards, while closing the threshold row
and the model's agreement with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - M1
     - The trim measured the weights at the lifted offset code. Four units
       of residue put bit 5's forced-high case at 27 units, past the range
       of the steps below it, and the error doubled at each bit above: an
       ideal array trimmed W5 to 22.625 and W1 to 277 units.
     - high
     - The weights are measured at the centred code, and the lift is
       applied to the code that is written out, on the transistors and in
       the model.
     - ``tests/test_model.py`` (an ideal array trims to its whole weights
       with the lift); test_weights on the transistors.
   * - M2
     - Under mismatch the comparator's offset bends with common mode (one
       sample at tt: 2.8 mV from 0.2 to 0.4 V, 1.0 mV from 0.4 to 0.6 V).
       Step 3 moves the N plate by about 0.1 V; after a low first decision
       it does so near 0.25 V, where test mode never measured it, and the
       model gave 0.87 LSB of DNL at step 3's transitions in the lower half.
     - high
     - A sixth trimmed weight, W3 lowered, used at step 3 whenever step 1
       has lowered the N plate (the controller's up[1]), and measured in
       test mode with a lowered start. Larger comparator devices were tried
       first and are recorded in the design notes; none halved the bend
       within the resolve time.
     - the model's dnl row: at most 0.34, 0.36 and 0.35 LSB over eight
       samples at tt, ss_cold and ff_hot (model bench, clean-clone CI run),
       and 0.35, 0.33 and 0.48 LSB once the model referred the N groups
       through the plates' hold capacitances (M8; CI run at 0fe7e9e);
       ``tests/test_extract.py`` (a threshold that bends with common mode
       trims W3 lowered apart from W3, and the codes stay even); the logic
       bench's lowered cases.
   * - M3
     - With the lowered start the P plate rises by Dp2 to Dp4 (273 units)
       and the N plate by the shift less Dn1 (about 273 units), so the
       residue before bit 3 is the difference of Dp1 and Dn1 and the offset,
       about a unit, and bit 3's forced cases (80 units) stay within the
       93 units of the steps below.
     - medium
     - None needed; the case is shown on the transistors.
     - weights bench at tt: W3 lowered 80.125 units beside W3 80.125
       (single-bench run, extracted arrays).
   * - M4
     - The model read the arrays with the nominal MIM unit (2.76 fF) while
       the kit's model gives 2.645 fF at tt and 1.90 fF with low
       capacitors, so its gain was 3.8 % below the transistors'.
     - medium
     - The model bench measures a unit at each corner, as the mean of a
       hundred instances so that a mismatch sample's own draw stays out of
       it, and scales every MIM device of the netlist by it.
     - the model_agreement row (dc bench): 1.5, 1.75 and 1.5 LSB at tt,
       ss_cold and ff_hot after this fix; met after M8.
   * - M5
     - The sampled charge bent by 1.35 LSB at tt and 1.60 LSB at ff_hot,
       because the PMOS channel of the input switch forms only above its
       threshold and half of its charge lands on the plate, and the model
       put the SNDR at 55.5 and 54.8 dB against 57 dB.
     - high
     - A knee compensation in each switch: an LVT NMOS on the plate, held
       in inversion while tracking by a bias of one PMOS and one NMOS
       threshold, whose channel empties where the PMOS channel forms. The
       test switch carries the same devices. The fixed group on P went from
       78 to 72 units and the shift from 502 to 499 units, so that the
       higher gain keeps 1.2 V below the clamp at ff_hot and the untrimmed
       error band centred at ss_cold.
     - pedestal bench (0.35, 0.36 and 0.36 LSB, single-bench runs); sndr:
       58.98, 59.27 and 58.88 dB (model); dc_linearity 0.48, 0.52 and
       0.54 LSB; range_top 988, 977 and 1011; main 20.3, 28.3 and 21.3 LSB
       (clean-clone CI run at 982e31a, extracted arrays).
   * - M6
     - The model bench adds 27 runs of five block benches each, and a
       planted fault on a row with eight samples a corner reruns 24 of
       them two at a time (11.6 minutes of a 40-minute CI run).
     - medium
     - The model's fault is judged on sndr, which runs once a corner, and
       the pedestal bench, which each model run makes, carries one plate
       instead of two.
     - the clean-clone run at 982e31a took 27 min 39 s.
   * - M7
     - The threshold bench ran at reltol 1e-4, and both plates float
       through the whole search, so the solver's tolerance (70 uV at 0.7 V)
       added up on them: at ff_hot and 0.7 V the threshold read 0.47 mV
       after a high decision and -0.25 mV after a low one, and 0.3 mV apart
       between common modes 50 mV apart. Eight mends of the circuit had
       been tried against it.
     - high
     - The bench runs at reltol 1e-5; 1e-6, gear integration and a 0.05 ns
       step agree within 3 uV. Each search first reads where the steps
       leave the plates and halves +/-1 mV about zero plate difference. The
       model adds the floating plates' threshold after either previous
       decision from the bench's curves at each corner, saved in
       radix_sar/threshold_curves.py by scripts/threshold_curves.py.
     - threshold_spread 0.067, 0.061 and 0.175 mV (clean-clone CI run at
       0fe7e9e); ``tests/test_threshold_curves.py`` (the curves' reading,
       and a decision that follows the previous one in both orders).
   * - M8
     - The model referred the N array's groups to the P plate as if the N
       plate held the P plate's loads, and took the P plate's capacitance
       seen from the input. The N plate has no test switch, and both plates
       hold less than they track, so Dn1, Dn3 and the shift weighed 0.24 %
       less in the model than on the transistors: a 0.75 LSB step at
       mid-scale and half an LSB of offset between the two.
     - medium
     - The pedestal bench brings both plates, after they sample 0 V, to 0.2
       and then 0.6 V and gives each one's capacitance while it holds
       (2.8418 and 2.8458 pF at tt); the model refers the N groups through
       their ratio.
     - model_agreement 0.5, 0.75 and 0.5 LSB at tt, ss_cold and ff_hot
       (dc bench, clean-clone CI run at 0fe7e9e); ``tests/test_model.py``
       (the ratio in both orders).

Review of the signed-off converter
----------------------------------

The converter that met every row of the specification was run from a clean
clone and outside its own benches: at six DC levels that no bench uses, and
on the model over 40 fixed-seed mismatch samples a corner with a seed that
CI does not use. This table holds the cases that this work mends; the
others of that review follow with the benches that show them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - P1
     - DNL met on CI's eight samples a corner and missed on others: 3 of 40
       samples at tt (worst 0.72 LSB), 2 of 39 at ss_cold and 4 of 40 at
       ff_hot exceeded 0.5 LSB, with mean + 3 sigma of 0.65, 0.62 and
       0.66 LSB, and SNDR fell to 56.34 dB on one sample. The groups of
       steps 6 to 10 (1 to 12 units of 1 x 1 um MIM, fixed weights in the
       controller) set the spread, and without mismatch the extracted
       weights, the floating plates' memory and the fine half step added
       0.335 LSB at ff_hot.
     - high
     - W6 is trimmed: step 6 comes before the fine sub-DAC takes the
       fraction of the running sum, so it can be a table entry
       (trim_weight6, test mode at bit 6). The production trim repeats each
       forced case 32 times instead of 8, so the comparator's noise leaves
       the weights. With W6 trimmed, the mismatch of steps 7 to 10 no longer
       sets the spread (design notes, DNL over mismatch). The memory and
       the fine half step were not mended. On the transistors at the
       benches' default tolerance the trim reads W6 as 93 eighths at ff_hot
       against 95 at reltol 1e-5, which case P3 covers.
     - ``make yield`` (doc/yield.md, 100 samples a corner, seed 4242, model
       at 8ec0eba): DNL mean + 3 sigma 0.347, 0.398 and 0.445 LSB, SNDR
       mean - 3 sigma 57.77, 57.82 and 57.23 dB, no missing code. Listed
       there as failing: one sample at ss_cold at 0.619 LSB and one
       sample under 57 dB at tt and ff_hot (56.71 and 56.77 dB), each a
       comparator whose offset moves by 1.5 mV or more with common mode.
       The dnl, missing_codes and sndr rows in CI; ``tests/test_extract.py``
       (W6 in the known-answer array, unequal weights in both orders).
   * - P7
     - The offset codes sat at 55, 56 and 53 of 0 to 63 before the lift,
       about 2 to 2.8 sigma of the comparator's offset below the top, and
       one sample of 40 at ss_cold could not be trimmed. The shift cannot
       centre them without putting the untrimmed converter at ss_cold
       outside the main row.
     - high
     - An extension group of 16 units on the P array, taken from its fixed
       group, lowers the P plate at the shift when trim_offset_extend is
       set, so offset codes run from 0 to 79 with the untrimmed converter
       and both plates' totals as before. A sample whose trim fails counts
       as a failing sample in the yield record.
     - ``tests/test_extract.py`` (the trim at +4 and -4 sigma of offset,
       the top end through the extension; codes past 79 fail);
       doc/yield.md (codes used 42 to 64 before the lift; the range leaves
       7.1 to 7.7 sigma of the codes' own spread above their mean and 13.7
       to 16.3 below); the logic bench's vectors (codes 64 to 79).
   * - D1
     - The datasheet gave gain and top code at ff_hot at the 1 ns step, no
       vin source limit and no four-code mean for dc_linearity.
     - low
     - 0.25 ns figures at ff_hot, a 1 kohm source limit, the mean stated.
     - Datasheet.
