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
 vref ──► ref_decap ──► supply of both driver sets                             └── trim_weight1..6, trim_weight3_lower, trim_offset, trim_offset_extend, test_*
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

Each figure names whether it comes from the schematic, the extracted layout
or the model. "Extracted arrays" means the transistors on the schematic with
both drawn arrays extracted (capacitance only) in place of their
schematics; the arrays are the only drawn analog part. "Model" means the
behavioural model whose parameters come from block runs at the same corner
and mismatch sample, on the extracted arrays.

| Row | Limit | Figure | Corners | Bench | From |
|---|---|---|---|---|---|
| main_tt, main: untrimmed code against Vin/LSB, five DC inputs | at most 32 LSB | 20.3, 28.3, 21.3 LSB | tt, ss_cold, ff_hot | convert | extracted arrays |
| dc_linearity: trimmed codes at eight inputs, end-point line | at most 2 LSB | 0.48, 0.52, 0.54 LSB | tt, ss_cold, ff_hot | dc | extracted arrays |
| test_weights: worst of W1 to W4 against the extracted array | at most 1 LSB | 0.099, 0.162, 0.278 LSB | tt, ss_cold, ff_hot | weights | extracted arrays |
| test_weights_mismatch (project's row) | at most 1 LSB | 0.079, 0.303 LSB | tt, 2 samples | weights | extracted arrays |
| dnl: largest DNL after the model's trim | at most 0.5 LSB | 0.35, 0.33, 0.48 LSB, worst of 8 samples | tt, ss_cold, ff_hot | model | model |
| missing_codes | 0 | 0 in every sample | tt, ss_cold, ff_hot | model | model |
| sndr: -1 dBFS near 10 kHz after trim | at least 57 dB | 58.99, 59.58, 58.43 dB | tt, ss_cold, ff_hot | model | model |
| model_agreement: model against transistors at the dc levels | at most 1 LSB | 0.5, 0.75, 0.5 LSB | tt, ss_cold, ff_hot | dc | model and extracted arrays |
| range_top, range_bottom (project's rows) | at most 1022; at least 1 | 988, 977, 1011; 3, 3, 4 | tt, ss_cold, ff_hot | dc | extracted arrays |
| gain, offset, residual_offset (reported) | none | gain -3.83, -4.76, -1.61 %; offset 22.75, 24.25, 21.25 LSB; residual 3, 3, 4 LSB | tt, ss_cold, ff_hot | dc | extracted arrays |
| threshold_spread (project's row) | at most 0.35 mV | 0.067, 0.061, 0.175 mV | tt, ss_cold, ff_hot | threshold | extracted arrays |
| comparator_resolve: 0.6 mV of either sign | at most 10 ns | 5.5, 4.8, 8.0 ns at 0.15, 0.4, 0.7 V | ss_cold | comparator | schematic |
| comparator_offset: sigma of 30 fixed-seed samples | at most 6 mV | 4.18 mV | tt | comparator_offset | schematic |
| comparator_noise (project's row), a .noise estimate | at most 250 uV rms | 228 uV | ff_hot | comparator_noise | schematic, estimate |
| analog_power: supply and reference at 1 MS/s | at most 150 uW | 26.4 uW | tt | power | extracted arrays |
| logic_power: the routed controller at 16 MHz | at most 150 uW | 108.8 uW | typical Liberty | flow | routed layout |
| total_power_uw (goal) | at most 150 uW | 135.3 uW | tt | power and flow | |
| setup_slack, hold_slack: slow and fast Liberty, 5 % derate | at least 0 ns | 7.528, 0.156 ns | slow, fast | flow | routed layout |
| route_violations: routing, antenna, DRC, electrical | 0 | 0 | | flow | routed layout |
| switch_resistance (project's row) | at most 2.5 kohm | 2.35 kohm | ss_cold | sample_switch | schematic |
| switch_droop, switch_droop_p_plate (project's rows): 700 ns hold | at most 0.25 LSB | 0.179, 0.197 LSB | ff_hot | sample_switch | schematic |
| dac_settling, fine_half_step (project's rows) | at most 1 of budget; 0.45 to 0.55 unit | 0.0005 of budget; 0.511 to 0.520 unit | tt, ss_cold, ff_hot | dac_settle | extracted arrays |
| array_weights (cdac sign-off): W1 to W4 of the drawn arrays against their unit counts | at most 1 % | 0.32 % | one netlist | arrays | extracted layout |
| logic_failures, logic_unknowns: the controller in Icarus against the model's vectors | 0 | 0, 0 | none (logic) | logic | RTL |
| sfdr, dnl_fine (stretch) | at least 72 dB; at most 0.3 LSB | 72.8, 71.6, 74.7 dB; 0.48 LSB: sfdr not met at ss_cold, dnl_fine not met | tt, ss_cold, ff_hot | model | model |

The figures come from the sign-off run of `make check` on a clean clone at
commit 0fe7e9e (`signoff run signoff/adc.toml`: SIGNOFF PASS, every row met;
`signoff run signoff/cdac.toml`: SIGNOFF PASS); the run at 35998d2, before
the benches shared the machine's cores and one trim a corner, gave every
figure the same. The commit after it changes only the documents and the
model's long records. signoff's own tables call the
analog runs schematic, since every transistor is; the arrays in them are the
extracted ones. The model's long records, DNL and INL over the whole range
and 65536-sample spectra, are in `doc/linearity.md` and `doc/spectrum.md`;
the datasheet is `doc/datasheet.md`.

Every row of the specification is met at its corners. The stretch rows
sfdr (71.6 dB at ss_cold against 72) and dnl_fine (0.48 LSB at ff_hot against
0.3) are not. Outside the CI corners, at the crossing ff, 1.62 V, 125 C with
low resistors and capacitors, a held plate drifts 0.250 LSB and the P plate
0.278 LSB in 700 ns against the project's 0.25 (`doc/crossings.md`); that
crossing is listed in `signoff/pending` with its attempts.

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
`make flow` takes the controller through the kit's stock OpenROAD flow.
`make linearity`, `make spectrum` and `make plots` rebuild the model from the
block runs of the last sign-off run (`RUN=build/signoff/adc`) and write the
long records and the datasheet's plots. `make yield` runs the model bench
over 100 fixed-seed mismatch samples a corner, with a seed that CI does not
use, and writes `doc/yield.md` (about 30 minutes on eight cores, outside
CI); `python3 scripts/dnl_budget.py FOLDER CORNER` splits the model's DNL at
one corner into its systematic terms and its mismatch. `make threshold-curves
CURVE_RUNS="..." LABEL="..."` rewrites `radix_sar/threshold_curves.py`, the
floating plates' threshold curves that the model takes, from threshold bench
runs at tt, ss_cold and ff_hot. `make images` redraws the arrays'
pictures. `.ci/run` calls `make check`; the clean-clone run at 0fe7e9e took
21 min 32 s on eight cores (20 min 5 s of it the adc rows), against the
30 minutes that CI must stay under.

Tools: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD and
OpenROAD-flow-scripts under `FLOW_HOME`, Magic, netgen and KLayout (the
arrays' DRC, LVS and extraction), Python 3 with pip (gdstk, numpy, pytest
and matplotlib come from `requirements.txt`), the SKY130 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off tool, which is required.
The last line of `signoff run` is the verdict; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one analog block a file (the sampling switches share `knee_compensation`); `cdac_p` and `cdac_n` are typed out by `scripts/gen_cdac.py` |
| rtl/ | the controller `sar_ctrl.sv` |
| benches/ | ngspice decks, one a bench, and the d_cosim wrapper |
| radix_sar/ | code arithmetic, weight extraction and trim, the behavioural model, its block runs and its saved threshold curves (generated), measurements, bench drivers, the flow's report reader, the yield statistics |
| flow/ | the controller's OpenROAD flow script, its config.mk and SDC, the activity testbench and the final timing and power script |
| scripts/ | the arrays' netlist writer, drawing script (GDS to `build/layout/`, never committed) and pictures, the crossings table, the model's threshold curves, the model's long records and the datasheet's plots, the yield record, the model's DNL budget |
| tests/ | pytest cases, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configurations (`adc.toml`, `cdac.toml`), the locked limits and the pending list |
| crossings/ | the crossing corners, kept outside signoff/ so that CI does not run them |
| doc/ | datasheet, design review table, design notes, crossings table, the model's records, plots |
