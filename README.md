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
 vin ───────── TG (sample_switch) ──┐
 gnd_sense ─── NMOS (test_switch) ──┴─ top_p ── cdac_p ◄── dac_driver_p ◄──┐
 gnd_sense ─── TG (sample_switch) ──── top_n ── cdac_n ◄── dac_driver_n ◄──┤
                                                                           │ DAC controls, sample
 top_p, top_n ──► strongarm ──► sr_latch ──► decision ──────────────►  sar_ctrl ──► code[9:0], eoc, raw[10:0]
 clk ──► clock_buffer ──► clk, gated comparator clock                     ▲
 vref ──► ref_decap ──► supply of both driver sets                        └── trim_weight1..5, trim_offset, test_*
```

## Results

Each figure names the bench that made it and whether it comes from the
schematic or the model. No layout is drawn yet, so no figure comes from an
extracted layout.

| Row | Limit | Figure | Corners | Bench | From |
|---|---|---|---|---|---|
| main_tt, main: untrimmed code against Vin/LSB, five DC inputs | at most 32 LSB | 20.4, 27.4, 20.1 LSB | tt, ss_cold, ff_hot | convert | schematic |
| comparator_resolve: 0.6 mV of either sign | at most 10 ns | 5.5, 4.8, 8.0 ns at 0.15, 0.4, 0.7 V | ss_cold | comparator | schematic |
| comparator_offset: sigma of 30 fixed-seed samples at 0.4 V | at most 6 mV | 4.18, 4.06, 4.81 mV | tt, ss_cold, ff_hot | comparator_offset | schematic |
| comparator_noise (project's row): input-referred, a .noise estimate | at most 250 uV rms | 168, 119, 228 uV | tt, ss_cold, ff_hot (row at ff_hot) | comparator_noise | schematic, estimate |
| analog_power: supply and reference at 1 MS/s | at most 150 uW | 14.5 uW (10.6 supply, 3.8 reference) | tt | power | schematic |
| test_weights: worst of W1 to W4 against the array | at most 1 LSB | 0.094, 0.126, 0.327 LSB | tt, ss_cold, ff_hot | weights | schematic |
| dc_linearity: trimmed codes at eight inputs, end-point line | at most 2 LSB | 2.55, 1.475, 2.725 LSB: not met, listed in signoff/pending | tt, ss_cold, ff_hot | dc | schematic |
| range_top (project's row): trimmed code at 1.2 V | at most 1022 | 995, 987, 1007 | tt, ss_cold, ff_hot | dc | schematic |
| gain, offset, residual_offset | reported | gain -2.93, -3.61, -2.05 %; offset 6.75, 7.25, 3.75 LSB; residual -0.25, 1.25, 0.25 LSB | tt, ss_cold, ff_hot | dc | schematic |
| switch_resistance (project's row) | at most 2.5 kohm | 2.36 kohm | ss_cold | sample_switch | schematic |
| switch_droop, switch_droop_p_plate (project's rows): 700 ns hold | at most 0.25 LSB | 0.18, 0.18 LSB | ff_hot | sample_switch | schematic |
| dac_settling, fine_half_step (project's rows) | at most 1 of budget; 0.45 to 0.55 unit | 0.0005 of budget; 0.489 to 0.493 unit | tt, ss_cold, ff_hot | dac_settle | schematic |
| logic_failures, logic_unknowns: the controller in Icarus against the model's vectors | 0 | 0, 0 | none (logic) | logic | RTL |
| dnl, missing_codes, sndr, model_agreement | see the limits | not built | | model | model |
| logic_power, setup_slack, hold_slack, route_violations | see the limits | not built | | flow | |

The figures come from the sign-off run of `make check` on a clean clone
(`signoff run signoff/adc.toml`, verdict SIGNOFF OPEN, 31 minutes on eight
cores), all on the schematic. That run takes the offset's 30 samples at tt
only; the ss_cold and ff_hot offset figures come from single-bench runs
(`signoff sim ... comparator_offset --corner C`).

Not built yet, and listed in `signoff/pending`: the behavioural model and its
rows (dnl, missing codes, SNDR, model agreement), the controller's OpenROAD
flow (logic power, slack, routing), the drawn and extracted array, and the
datasheet.

## Set-up and use

Two commands do all set-up on a fresh machine that has the tools below:

```
make          # builds the arrays and the controller, converts five DC inputs at tt
make check    # pytest, then signoff run on each configuration, then signoff/pending
```

`make trim CORNER=tt` runs the test mode on the transistors and writes the
weight table and offset code to `build/trim/`. `.ci/run` calls `make check`.

Tools: ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3 with pip,
the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool,
which is required. The last line of `signoff run` is the verdict; only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one analog block a file; `cdac_p` and `cdac_n` are typed out by `scripts/gen_cdac.py` |
| rtl/ | the controller `sar_ctrl.sv` |
| benches/ | ngspice decks, one a bench, and the d_cosim wrapper |
| radix_sar/ | code arithmetic, weight extraction and trim, measurements, bench drivers |
| tests/ | pytest cases, test inputs in cases/, planted faults in faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
