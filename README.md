# bao-radix-sar

A 10-bit, 1 MS/s successive-approximation ADC for housekeeping inputs of a
SKY130 power-management chip. It samples one input between 0 and 1.2 V
against a ground-sense pin onto the top plates of a pseudo-differential MIM
capacitor DAC, and resolves it in eleven StrongARM decisions with sub-binary
step weights. A controller adds the trimmed weight of each decision into the
10-bit code. A test mode measures the large weights on the silicon itself,
so that capacitor mismatch and layout parasitics are calibrated away. Every
analog block is a hand-written transistor-level subcircuit on the kit's
devices; the controller is synthesisable SystemVerilog, simulated inside
ngspice through d_cosim on Icarus, and reaches the analog blocks through the
kit's standard cells at transistor level.

## Block diagram

```
 vin ──┬──────── TG (sample_switch) ──┐
       └ 3.1 pF reservoir             │
 gnd_sense ───── NMOS (test_switch) ──┴─ top_p ── cdac_p ◄── dac_driver_p ◄──┐
 gnd_sense ───── TG (sample_switch) ──── top_n ── cdac_n ◄── dac_driver_n ◄──┤
                                                                             │ DAC controls, sample
 top_p, top_n ──► plate_isolation ──► strongarm ──► sr_latch ──► decision ──► sar_ctrl ──► code[9:0], eoc, raw[10:0]
 clk ──► clock_buffer ──► clk, gated comparator clock                          ▲
 vref ──► ref_decap ──► supply of both driver sets                             └── trim_weight1..5, trim_weight3_lower, trim_offset, test_*
```

plate_isolation holds the comparator's gates at gnd_sense while the plates
sample and joins them to the plates 31 ns after the switches open, so that
the gates' charge at the input stays out of the sampled charge. The input
reservoir (two kit MIM units) takes part of the switch's channel charge at
turn-off. The controller holds a sixth trimmed weight, W3 lowered, which it
adds at step 3 whenever step 1 has lowered the N plate, because the
comparator's offset moves with common mode; test mode measures it with
both plates started near 0.33 V. The pins, timing and calibration are in
`doc/datasheet.md`.

The two capacitor arrays are drawn by `scripts/draw_cdac.py` (one
1 x 1 um MIM unit a grid site, a ring of dummies, the four largest steps
common-centroid, grounded metal between the top plate and the bottom-plate
routes) and simulated extracted in every converter bench:

| cdac_p | cdac_n |
|---|---|
| ![cdac_p](doc/cdac_p.png) | ![cdac_n](doc/cdac_n.png) |

## Results

Each figure names the bench that made it and whether it comes from the
schematic, the extracted layout or the model. "Extracted arrays" means the
transistors on the schematic with both drawn arrays extracted
(capacitance only) in place of their schematics; the arrays are the only
drawn part. No figure comes from the model yet.

| Row | Limit | Figure | Corners | Bench | From |
|---|---|---|---|---|---|
| main_tt, main: untrimmed code against Vin/LSB, five DC inputs | at most 32 LSB | 16.3, 30.3, 17.3 LSB | tt, ss_cold, ff_hot | convert | extracted arrays |
| dc_linearity: trimmed codes at eight inputs, end-point line | at most 2 LSB | 1.41, 1.18, 1.63 LSB | tt, ss_cold, ff_hot | dc | extracted arrays |
| test_weights: worst of W1 to W4 against the extracted array | at most 1 LSB | 0.128, 0.229, 0.311 LSB | tt, ss_cold, ff_hot | weights | extracted arrays |
| test_weights_mismatch (project's row): every fixed-seed sample | at most 1 LSB | 0.212, 0.258 LSB | tt, 2 samples | weights | extracted arrays |
| range_top, range_bottom (project's rows): trimmed codes at 1.2 V and 0 V | at most 1022; at least 1 | 988, 975, 1015; 4, 3, 5 | tt, ss_cold, ff_hot | dc | extracted arrays |
| gain, offset, residual_offset (reported) | none | gain -3.93, -5.20, -1.29 %; offset 18.25, 18.75, 16.75 LSB; residual 4, 3, 5 LSB | tt, ss_cold, ff_hot | dc | extracted arrays |
| threshold_spread (project's row): comparator threshold on the floating plates, 0.2 to 0.7 V | at most 0.35 mV | 0.095, 0.099, 0.486 mV: not met at ff_hot, listed in signoff/pending | tt, ss_cold, ff_hot | threshold | extracted arrays |
| comparator_resolve: 0.6 mV of either sign | at most 10 ns | 5.5, 4.8, 8.0 ns at 0.15, 0.4, 0.7 V | ss_cold | comparator | schematic |
| comparator_offset: sigma of 30 fixed-seed samples | at most 6 mV | 4.18 mV | tt | comparator_offset | schematic |
| comparator_noise (project's row): input-referred, a .noise estimate | at most 250 uV rms | 228 uV | ff_hot | comparator_noise | schematic, estimate |
| analog_power: supply and reference at 1 MS/s | at most 150 uW | 23.9 uW (12.9 supply, 11.0 reference) | tt | power | extracted arrays |
| switch_resistance (project's row) | at most 2.5 kohm | 2.35 kohm | ss_cold | sample_switch | schematic |
| switch_droop, switch_droop_p_plate (project's rows): 700 ns hold | at most 0.25 LSB | 0.158, 0.181 LSB | ff_hot | sample_switch | schematic |
| dac_settling, fine_half_step (project's rows) | at most 1 of budget; 0.45 to 0.55 unit | 0.0005 of budget; 0.506 to 0.512 unit | tt, ss_cold, ff_hot | dac_settle | extracted arrays |
| array_weights (cdac sign-off): W1 to W4 of the drawn arrays against their unit counts | at most 1 % | 0.19 % | one netlist | arrays | extracted layout |
| logic_failures, logic_unknowns: the controller in Icarus against the model's vectors | 0 | 0, 0 | none (logic) | logic | RTL |
| dnl, missing_codes, sndr, model_agreement | see the limits | not built | | model | model |
| logic_power, setup_slack, hold_slack, route_violations | see the limits | not built | | flow | |

The figures come from the sign-off run of `make check` on a clean clone at
commit 4d7d9a1, whose sources are those of this record (`.ci/run`: `signoff run signoff/adc.toml`, verdict
SIGNOFF OPEN with only the rows in `signoff/pending` open, and `signoff run
signoff/cdac.toml`, verdict SIGNOFF PASS), except the pedestal bend, which
comes from `signoff sim signoff/adc.toml pedestal` at each corner, since no
row reads it: the sampled charge bends by 1.33, 0.37 and 1.54 LSB at tt,
ss_cold and ff_hot (extracted arrays, before the route estimates). signoff's own tables call these runs
schematic, since every transistor is; the arrays in them are the extracted
ones. That run takes comparator_offset's 30 samples at tt only.

Not met, and listed in `signoff/pending` with its figure: threshold_spread
at ff_hot (see the design notes, Comparator). Not built yet, and listed
there too: the behavioural model and its rows (dnl, missing codes, SNDR,
model agreement), the controller's OpenROAD flow (logic power, slack,
routing), and the datasheet. At one crossing outside the CI corners (ff,
1.62 V, 125 C) two rows miss, also listed there (see `doc/crossings.md`,
made before the route estimates).

## Set-up and use

Two commands do all set-up on a fresh machine that has the tools below:

```
make          # builds the arrays and the controller, converts five DC inputs at tt
make check    # pytest, then signoff run on each configuration, then signoff/pending
```

`make trim CORNER=tt` runs the test mode on the transistors and writes the
weight table and offset code to `build/trim/`. `make crossings` runs each
block's shortest bench, and the convert bench, at the crossings of the
specification's ranges (outside CI) and writes `doc/crossings.md`.
`make images` redraws the arrays' pictures. `.ci/run` calls `make check`;
the last clean-clone run took 26 min 51 s on eight cores, against the
30 minutes that CI must stay under.

Tools: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, netgen and
KLayout (the arrays' DRC, LVS and extraction), Python 3 with pip (gdstk,
numpy and pytest come from `requirements.txt`), the SKY130 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off tool, which is required.
The last line of `signoff run` is the verdict; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one analog block a file; `cdac_p` and `cdac_n` are typed out by `scripts/gen_cdac.py` |
| rtl/ | the controller `sar_ctrl.sv` |
| benches/ | ngspice decks, one a bench, and the d_cosim wrapper |
| radix_sar/ | code arithmetic, weight extraction and trim, the behavioural model and its block runs, measurements, bench drivers, the flow's report reader |
| flow/ | the controller's OpenROAD flow script, its config.mk and SDC, the activity testbench and the final timing and power script |
| scripts/ | the arrays' netlist writer, drawing script (GDS to `build/layout/`, never committed) and pictures, the crossings table, the model's long records and the datasheet's plots |
| tests/ | pytest cases, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configurations (`adc.toml`, `cdac.toml`), the locked limits and the pending list |
| crossings/ | the crossing corners, kept outside signoff/ so that CI does not run them |
| doc/ | datasheet, design review table, design notes, crossings table, the model's records, plots |
