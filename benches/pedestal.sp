sampled p plate against input, held and as charge at a fixed common mode

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref_wire 10
lreference vref_wire vref 1n
xdecap vref vss ref_decap
vsense sense_src 0 0
rsense sense_src gnd_sense 10

* one level every 500 ns: track 220 ns, join the comparator 31 ns after the
* switches open, as the controller does, then bring the plate to 0.4 v. two
* more periods sample 0 v and bring both plates to 0.2 v, then 0.6 v: the
* difference of the charges is each plate's capacitance while it holds, over
* the range where the converter's plates end, and the model refers the n
* array's groups to the p plate through their ratio
.param period=500n
vsample sample_src 0 pulse(0 {vdd} 0 1n 1n 219n {period})
rsample sample_src sample 50
venable enable_src 0 pulse(0 {vdd} 251n 1n 1n 208n {period})
renable enable_src cmp_en 50
vprobe_gate probe_src 0 pulse(0 {vdd} 310n 1n 1n 129n {period})
rprobe_gate probe_src probe 50
vinput vin_src 0 pwl(0 0
+ 480n 0 481n 0.1 980n 0.1 981n 0.2 1480n 0.2 1481n 0.3 1980n 0.3 1981n 0.4
+ 2480n 0.4 2481n 0.5 2980n 0.5 2981n 0.6 3480n 0.6 3481n 0.7 3980n 0.7 3981n 0.8
+ 4480n 0.8 4481n 0.9 4980n 0.9 4981n 1.0 5480n 1.0 5481n 1.1 5980n 1.1 5981n 1.2
+ 6480n 1.2 6481n 0)
vcommon common 0 pwl(0 0.4 6500n 0.4 6501n 0.2 7000n 0.2 7001n 0.6)

* switch controls through the kit inverters, as in sar_core
xsp_b sample vss vss vdd vdd sp_b sky130_fd_sc_hd__inv_2
xsp sp_b vss vss vdd vdd sp_on sky130_fd_sc_hd__inv_2
xst_b vss vss vss vdd vdd st_b sky130_fd_sc_hd__inv_2
xst st_b vss vss vdd vdd st_on sky130_fd_sc_hd__inv_2
xjoin cmp_en vss vss vdd vdd join sky130_fd_sc_hd__buf_2
xhold sample vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xpr_b probe vss vss vdd vdd probe_b sky130_fd_sc_hd__inv_2
xpr probe_b vss vss vdd vdd probe_on sky130_fd_sc_hd__inv_2

* dac inputs at their sampling levels: dp groups and t6 at vref, the rest at
* ground
xdp_level vdd vss vss vdd vdd dp_b sky130_fd_sc_hd__inv_2
xup_level vss vss vss vdd vdd up_b sky130_fd_sc_hd__inv_2
xdn_level vss vss vss vdd vdd dn_b sky130_fd_sc_hd__buf_2

* p plate with the comparator, its input reservoir as in sar_core
rin_a vin_src vin_a 1k
xcin_a1 vin_a vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin_a2 vin_a vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xswin_a vin_a top_p sp_on sp_b vdd vss sample_switch
xswtest_a gnd_sense top_p st_on vdd vss test_switch
cwire_p top_p vss 10f
xdrvp_a dp_b dp_b dp_b dp_b dp_b dp_b dp_b dp_b dp_b dp_b
+ up_b up_b up_b up_b up_b up_b up_b up_b dp_b up_b up_b up_b sp_on
+ pdp1_a pdp2_a pdp3_a pdp4_a pdp5_a pdp6_a pdp7_a pdp8_a pdp9_a pdp10_a
+ pup2_a pup4_a pup5_a pup6_a pup7_a pup8_a pup9_a pup10_a pt6_a pq1_a pq2_a pq4_a fine_a
+ vref vdd vss dac_driver_p
xcdacp_a top_p pdp1_a pdp2_a pdp3_a pdp4_a pdp5_a pdp6_a pdp7_a pdp8_a pdp9_a pdp10_a
+ pup2_a pup4_a pup5_a pup6_a pup7_a pup8_a pup9_a pup10_a pt6_a fine_a pq1_a pq2_a pq4_a vss cdac_p
vmeter_a common meter_a 0
xprobe_a top_p probe_on meter_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n plate on the other input
xswref gnd_sense top_n sp_on sp_b vdd vss sample_switch
vmeter_n common meter_n 0
xprobe_n top_n probe_on meter_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_n top_n vss 10f
xdrvn dn_b dn_b up_b up_b up_b up_b up_b up_b up_b
+ ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vref vdd vss dac_driver_n
xcdacn top_n ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vss cdac_n

* comparator in reset, its clock gated off as while sampling
xclk vss cmp_en clk clk_cmp vdd vss clock_buffer
xisop top_p cmp_p gnd_sense join hold vdd vss plate_isolation
cwire_cp cmp_p vss 5f
cwire_cn cmp_n vss 5f
xison top_n cmp_n gnd_sense join hold vdd vss plate_isolation
xcmp cmp_p cmp_n clk_cmp outp outn vdd vss strongarm
xlatch outp outn q q_b vdd vss sr_latch
xdecision q vss vss vdd vdd decision sky130_fd_sc_hd__buf_2
xdecision_b q_b vss vss vdd vdd decision_b sky130_fd_sc_hd__buf_2

.option reltol=1e-4
.csparam reference_v={vref}

.control
set num_threads=1
save v(top_p) v(vin_src) i(vmeter_a) i(vmeter_n)
tran 0.2n 7500n 0 0.5n
let lsb = reference_v / 1024

* per level: tracked input, held plate just before the probe, and the charge
* that the probe delivers to bring the plate to 0.4 v
let level = vector(13)
let held_a = vector(13)
let charge_a = vector(13)
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
  unlet tracked plate_a taken_a
  let start = $index * 500n
  let track_at = start + 215n
  let held_at = start + 300n
  let from_t = start + 305n
  let to_t = start + 435n
  meas tran tracked find v(vin_src) at=$&track_at
  meas tran plate_a find v(top_p) at=$&held_at
  meas tran taken_a integ i(vmeter_a) from=$&from_t to=$&to_t
  let level[$index] = tracked
  let held_a[$index] = plate_a - tracked
  let charge_a[$index] = taken_a
end

* bends from the end-point lines. the charge is referred to volts through the
* end-point slope, which is the plate's capacitance seen from the input
let span = level[12] - level[0]
let held_slope_a = (held_a[12] - held_a[0]) / span
let held_bend_a = (held_a - held_a[0] - held_slope_a * (level - level[0])) / lsb
let plate_c_a = (charge_a[0] - charge_a[12]) / span
let bend = (charge_a[0] - charge_a - plate_c_a * (level - level[0])) / plate_c_a / lsb

let held_bend_lsb = vecmax(abs(held_bend_a))
let charge_bend_lsb = vecmax(abs(bend))
let plate_pf = plate_c_a * 1e12

* each plate's capacitance while it holds, from 0.2 to 0.6 v
let charge_hold = vector(4)
foreach index 0 1
  unlet held_p held_n
  let from_t = 6805n + $index * 500n
  let to_t = from_t + 130n
  meas tran held_p integ i(vmeter_a) from=$&from_t to=$&to_t
  meas tran held_n integ i(vmeter_n) from=$&from_t to=$&to_t
  let charge_hold[$index] = held_p
  let charge_hold[$index + 2] = held_n
end
let hold_p_pf = (charge_hold[1] - charge_hold[0]) / 0.4 * 1e12
let hold_n_pf = (charge_hold[3] - charge_hold[2]) / 0.4 * 1e12
let pedestal_low_mv = held_a[0] * 1e3
let pedestal_high_mv = held_a[12] * 1e3
print held_bend_lsb charge_bend_lsb
print plate_pf hold_p_pf hold_n_pf pedestal_low_mv pedestal_high_mv

* the curve, charge-referred with the comparator attached, one figure a level
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
  let input_mv_$index = level[$index] * 1e3
  let bend_$index = bend[$index]
  print input_mv_$index bend_$index
end
.endc
.end
