comparator, input-referred noise estimate, input capacitance and energy

.param vcm=0.4
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon cm 0 {vcm}
vdiff diff 0 dc 1m ac 1

* clocked copy on its own supply
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock clock_src clk_pad 50
venable cmp_en 0 {vdd}
xclk clk_pad cmp_en clk clk_cmp vdd vss clock_buffer
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rinp inp_src inp 1k
cinp inp 0 2.7p
rinn inn_src inn 1k
cinn inn 0 2.7p
vprobe_reset inp inp_gate 0
vsupply_cmp vdd_cmp 0 {vdd}
xcmp inp_gate inn clk_cmp outp outn vdd_cmp vss strongarm
xlatch outp outn q q_b vdd vss sr_latch
xload_q q vss vss vdd vdd load_q sky130_fd_sc_hd__buf_2
xload_q_b q_b vss vss vdd vdd load_q_b sky130_fd_sc_hd__buf_2

* copy held at the end of integration, clock high and outputs grounded, so the
* drains sit where the cross-coupled pmos carries the whole pair current
efrozen_p frozen_p cm diff 0 0.5
efrozen_n frozen_n cm diff 0 -0.5
vheld_p held_p 0 0
vheld_n held_n 0 0
xfrozen frozen_p frozen_n vdd held_p held_n vdd vss strongarm

* copy held in the middle of integration. its drains are forced halfway up
* their ramp and its outputs to ground, so the cross-coupled devices are off
* and the sources carry the pair's own current
epair_p pair_p cm diff 0 0.5
epair_n pair_n cm diff 0 -0.5
vprobe_eval pair_p pair_p_gate 0
vpair_outp pair_outp 0 0
vpair_outn pair_outn 0 0
xpair pair_p_gate pair_n vdd pair_outp pair_outn vdd vss strongarm
vdrain_n xpair.xn 0 0
vdrain_p xpair.xp 0 0
hsense_n sense_mid 0 vdrain_n 1k
hsense_p sense sense_mid vdrain_p -1k

.csparam supply_v={vdd}

.control
set num_threads=1

* drain level at the end of integration
op
let drain_v = 0.5 * (v(xfrozen.xn) + v(xfrozen.xp))
let drain_mid_v = 0.5 * drain_v
print drain_v
set drain_level = $&drain_v
set drain_middle = $&drain_mid_v

* integration time and energy per decision
save v(clk_cmp) v(xcmp.xn) v(xcmp.xp) i(vsupply_cmp)
tran 50p 80n
let half = 0.5 * supply_v
let drains = 0.5 * (v(xcmp.xn) + v(xcmp.xp))
meas tran clock_edge when v(clk_cmp)=half rise=1
meas tran drains_up when drains=$drain_level rise=1
let integration_ns = (drains_up - clock_edge) * 1e9
meas tran charge integ i(vsupply_cmp) from=5n to=67.5n
let energy_fj = -charge * supply_v * 1e15
let power_uw = energy_fj * 11e6 * 1e-9
print integration_ns energy_fj power_uw
let bandwidth = 0.5 / (integration_ns * 1e-9)
let start = bandwidth / 10^5.5
let stop = bandwidth * 1.001
set start_hz = $&start
set stop_hz = $&stop
destroy

* pair density integrated over 5.5 decades up to the noise bandwidth of
* integration. the sweep starts there so that its last point falls exactly on
* the bandwidth, because a sweep from a round start stops at the grid point
* below it and read up to 6 % low
alter vdrain_n dc = $drain_middle
alter vdrain_p dc = $drain_middle
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(sense) vdiff dec 20 $start_hz $stop_hz
setplot noise2
let noise_uv_rms = inoise_total * 1e6
print noise_uv_rms
setplot noise1
let floor_nv = inoise_spectrum[length(frequency) - 1] * 1e9
print floor_nv

* gate capacitance in reset and in integration
alter vdiff acmag = 0
alter vprobe_eval acmag = 1
alter vprobe_reset acmag = 1
save i(vprobe_eval) i(vprobe_reset)
ac lin 1 1meg 1meg
let input_cap_ff = abs(imag(i(vprobe_reset))) / (2 * pi * 1meg) * 1e15
let input_cap_eval_ff = abs(imag(i(vprobe_eval))) / (2 * pi * 1meg) * 1e15
print input_cap_ff input_cap_eval_ff
.endc
.end
