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
turn-off. The trim pins hold W1 to W6, the steps before the fine sub-DAC
takes the fraction of the running sum, and a seventh weight, W3 lowered,
which the controller adds at step 3 whenever step 1 has lowered the N
plate, because the comparator's offset moves with common mode; test mode
measures it with both plates started near 0.33 V. The offset code runs from
0 to 79: the N plate's six binary groups lift that plate, and above code 63
an extension group of 16 units lowers the P plate instead. The pins, timing
and calibration are in `doc/datasheet.md`.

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
| dc_linearity: end-point error of each of eight levels' mean of four trimmed codes a quarter LSB apart | at most 2 LSB | 0.32, 0.38, 0.69† LSB | tt, ss_cold, ff_hot | dc | extracted arrays |
| test_weights: worst of W1 to W4 against the extracted array | at most 1 LSB | 0.206, 0.207, 0.414 LSB | tt, ss_cold, ff_hot | weights | extracted arrays |
| test_weights_mismatch (project's row) | at most 1 LSB | 0.100, 0.094 LSB | tt, 2 samples | weights | extracted arrays |
| dnl: largest DNL after the model's trim | at most 0.5 LSB | 0.27, 0.29, 0.38 LSB, worst of 8 samples | tt, ss_cold, ff_hot | model | model |
| dnl and sndr over 100 mismatch samples a corner (`make yield`, a seed that CI does not use) | DNL mean + 3 sigma at most 0.5 LSB; SNDR mean - 3 sigma at least 57 dB | 0.35, 0.40, 0.45 LSB; 57.77, 57.82, 57.23 dB | tt, ss_cold, ff_hot | model | model |
| missing_codes | 0 | 0 in every sample | tt, ss_cold, ff_hot | model | model |
| sndr: -1 dBFS near 10 kHz after trim | at least 57 dB | 58.89, 59.21, 58.63 dB | tt, ss_cold, ff_hot | model | model |
| model_agreement: model against transistors at the dc levels | at most 1 LSB | 0.25, 0.5, 0.75† LSB | tt, ss_cold, ff_hot | dc | model and extracted arrays |
| range_top, range_bottom (project's rows) | at most 1022; at least 1 | 992, 973, 1003†; 3, 2, 3† | tt, ss_cold, ff_hot | dc | extracted arrays |
| gain, offset, residual_offset (reported) | none | gain -3.39, -5.13, -2.39† %; offset 22.75, 24.25, 21.75 LSB; residual 3, 2, 3† LSB | tt, ss_cold, ff_hot | dc | extracted arrays |
| threshold_spread (project's row) | at most 0.35 mV | 0.068, 0.061, 0.175 mV | tt, ss_cold, ff_hot | threshold | extracted arrays |
| comparator_resolve: 0.6 mV of either sign | at most 10 ns | 5.5, 4.8, 8.0 ns at 0.15, 0.4, 0.7 V | ss_cold | comparator | schematic |
| comparator_offset: sigma of 30 fixed-seed samples | at most 6 mV | 4.18 mV | tt | comparator_offset | schematic |
| comparator_noise (project's row), a .noise estimate | at most 250 uV rms | 228 uV | ff_hot | comparator_noise | schematic, estimate |
| analog_power: supply and reference at 1 MS/s | at most 150 uW | 26.4 uW | tt | power | extracted arrays |
| logic_power: the routed controller at 16 MHz | at most 150 uW | 113.8 uW | typical Liberty | flow | routed layout |
| total_power_uw (goal) | at most 150 uW | 140.2 uW | tt | power and flow | |
| setup_slack, hold_slack: slow and fast Liberty, 5 % derate | at least 0 ns | 7.897, 0.096 ns | slow, fast | flow | routed layout |
| route_violations: routing, antenna, DRC, electrical | 0 | 0 | | flow | routed layout |
| switch_resistance (project's row) | at most 2.5 kohm | 2.35 kohm | ss_cold | sample_switch | schematic |
| switch_droop, switch_droop_p_plate (project's rows): 700 ns hold | at most 0.25 LSB | 0.179, 0.197 LSB | ff_hot | sample_switch | schematic |
| dac_settling, fine_half_step (project's rows) | at most 1 of budget; 0.45 to 0.55 unit | 0.0003 of budget; 0.512 to 0.520 unit | tt, ss_cold, ff_hot | dac_settle | extracted arrays |
| array_weights (cdac sign-off): W1 to W4 of the drawn arrays against their unit counts | at most 1 % | 0.33 % | one netlist | arrays | extracted layout |
| logic_failures, logic_unknowns: the controller in Icarus against the model's vectors | 0 | 0, 0 | none (logic) | logic | RTL |
| sfdr, dnl_fine (stretch) | at least 72 dB; at most 0.3 LSB | 69.1, 69.2, 73.4 dB; 0.38 LSB: sfdr not met at tt and ss_cold, dnl_fine not met | tt, ss_cold, ff_hot | model | model |

The figures come from the sign-off run of `make check` on a clean clone at
commit ed2ee38 (`signoff run signoff/adc.toml`: SIGNOFF PASS, every row met;
`signoff run signoff/cdac.toml`: SIGNOFF PASS), except those marked †,
which come from one dc bench run at ff_hot with a 0.25 ns maximum step
(`RADIX_SAR_STEP_NS=0.25 signoff sim signoff/adc.toml dc --corner ff_hot`
at c09a64c, extracted arrays). The benches' 1 ns step reads every weight
about 1.6 % low at ff_hot, so CI prints a gain of -3.88 % and 987 at 1.2 V
there. The yield row comes from `make yield` at 8ec0eba, whose model and
benches are those of ed2ee38 (`doc/yield.md`). The commits after ed2ee38
change only the documents and the model's long records. signoff's own tables call the
analog runs schematic, since every transistor is; the arrays in them are the
extracted ones. The model's long records, DNL and INL over the whole range
and 65536-sample spectra, are in `doc/linearity.md` and `doc/spectrum.md`;
the datasheet is `doc/datasheet.md`.

Every row of the specification is met at its corners, and the DNL and
SNDR rows hold over 100 mismatch samples a corner with their mean and
3 sigma; three of those 300 samples miss on their own, and `doc/yield.md`
lists them. The stretch rows sfdr (69.1 and 69.2 dB at tt and ss_cold
against 72) and dnl_fine (0.38 LSB at ff_hot against 0.3) are not met; the
design notes (Limits of dnl_fine) give what limits the latter. Outside the CI corners, at the crossing ff, 1.62 V, 125 C with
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
pictures. `.ci/run` calls `make check`; the clean-clone run at ed2ee38 took
24 min 40 s on eight cores (22 min 31 s of it the adc rows) and 170 minutes
of CPU time (user), against the 30 minutes that CI must stay under.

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
