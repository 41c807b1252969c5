dac settling of the shift, steps 1, 2 and 10 and the fine half step

vsupply vdd 0 {vdd}
vground vss 0 0

* reference through its package
vreference vref_src 0 {vref}
rreference vref_src vref_wire 10
lreference vref_wire vref 1n
xdecap vref vss ref_decap
iprobe vss vref dc 0 ac 1

* input and ground sense
vinput vin_src 0 0.6
rinput vin_src vin 1k
vsense sense_src 0 0
rsense sense_src gnd_sense 10

* controls, 0 to vdd with 1 ns edges through 50 ohm, each into the kit
* inverter of the analog top. the switches open at 100 ns and one group
* moves every 150 ns after the shift at 131 ns
vsample sample_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vshift shift_src 0 pwl(0 0 131n 0 132n {vdd})
vdp1 dp1_src 0 pwl(0 {vdd} 281n {vdd} 282n 0)
vup2 up2_src 0 pwl(0 0 431n 0 432n {vdd})
vfine fine_src 0 pwl(0 0 581n 0 582n {vdd})
vdp10 dp10_src 0 pwl(0 {vdd} 731n {vdd} 732n 0)
rsample sample_src sample 50
rshift shift_src shift 50
rdp1 dp1_src dp1 50
rup2 up2_src up2 50
rfine fine_src fine2 50
rdp10 dp10_src dp10 50

xsample_b sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_2
xsample_on sample_b vss vss vdd vdd sample_on sky130_fd_sc_hd__inv_2
xshift shift vss vss vdd vdd s_b sky130_fd_sc_hd__inv_2
xdp1 dp1 vss vss vdd vdd dp1_b sky130_fd_sc_hd__inv_2
xup2 up2 vss vss vdd vdd up2_b sky130_fd_sc_hd__inv_2
xfine2 fine2 vss vss vdd vdd q4_b sky130_fd_sc_hd__inv_2
xdp10 dp10 vss vss vdd vdd dp10_b sky130_fd_sc_hd__inv_2

* sampling switches, open after 100 ns
xswin vin top_p sample_on sample_b vdd vss sample_switch
xswtest gnd_sense top_p vss vdd vss test_switch
xswref gnd_sense top_n sample_on sample_b vdd vss sample_switch

* p side. groups that stay put take their driver's input from a rail, which
* is where their kit inverter would sit: dp and t6 at vref, up and fine at
* ground
xdrvp dp1_b vss vss vss vss vss vss vss vss dp10_b
+ up2_b vdd vdd vdd vdd vdd vdd vdd vss vdd vdd q4_b sample_on
+ pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7 pdp8 pdp9 pdp10
+ pup2 pup4 pup5 pup6 pup7 pup8 pup9 pup10 pt6 pq1 pq2 pq4 fine
+ vref vdd vss dac_driver_p
xcdacp top_p pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7 pdp8 pdp9 pdp10
+ pup2 pup4 pup5 pup6 pup7 pup8 pup9 pup10 pt6 fine pq1 pq2 pq4 vss cdac_p

* n side, every trim group rises with the shift (trim_offset 63)
xdrvn vss vss s_b s_b s_b s_b s_b s_b s_b
+ ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vref vdd vss dac_driver_n
xcdacn top_n ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vss cdac_n

* wiring estimate, and a mim stand-in for the comparator's input gates
cwire_p top_p vss 50f
cwire_n top_n vss 50f
xgate_p top_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgate_n top_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.csparam reference_v={vref}

* 0.001 unit is about 1 uv on a plate, below the default tolerance. an error
* that stays below this tolerance still reads as zero, so the time to settle
* within 0.1 unit is printed beside it
.options reltol=1e-5

.control
set num_threads=1
save v(top_p) v(top_n) v(vref)

* reference impedance, which must not peak above its source resistance
ac dec 20 1meg 10g
let impedance = abs(v(vref))
meas ac ref_peak_ohm max impedance

tran 0.1n 880n 0 0.1n

* events in order: shift (on top_n), step 1, step 2, fine, step 10
let edges = vector(5)
let edges[0] = 131.5n
let edges[1] = 281.5n
let edges[2] = 431.5n
let edges[3] = 581.5n
let edges[4] = 731.5n
let settled = vector(5)
let moves = vector(5)
let misses = vector(5)
let settle_ns = vector(5)

* each move is measured 31 ns after its control edge against the value that
* it settles to. held plates leak at ff and 125 c, so that value is
* extrapolated back to 31 ns from two points 100 and 145 ns after the edge
foreach index 0 1 2 3 4
  unlet before early late final
  set plate = top_p
  if $index eq 0
    set plate = top_n
  end
  let at_before = edges[$index] - 2n
  let at_early = edges[$index] + 31n
  let at_late = edges[$index] + 100n
  let at_end = edges[$index] + 145n
  meas tran before find v($plate) at=$&at_before
  meas tran early find v($plate) at=$&at_early
  meas tran late find v($plate) at=$&at_late
  meas tran final find v($plate) at=$&at_end
  let settled[$index] = late - (final - late) * 69 / 45
  let moves[$index] = settled[$index] - before
  let misses[$index] = abs(early - settled[$index])
end

* one unit on each plate, from its largest move
let unit_n = abs(moves[0]) / 584
let unit_p = abs(moves[1]) / 280

* time after each edge until the plate stays within 0.1 unit
foreach index 0 1 2 3 4
  set plate = top_p
  let band = 0.1 * unit_p
  if $index eq 0
    set plate = top_n
    let band = 0.1 * unit_n
  end
  let inside_window = (time ge edges[$index]) * (time le edges[$index] + 145n)
  let outside = (abs(v($plate) - settled[$index]) gt band) * inside_window
  let settle_ns[$index] = (vecmax(outside * time) - edges[$index]) * 1e9
end

let settle_shift_units = misses[0] / unit_n
let settle_step1_units = misses[1] / unit_p
let settle_step2_units = misses[2] / unit_p
let settle_step10_units = misses[4] / unit_p
let fine_half_units = moves[3] / unit_p

* worst error, and the worst ratio to its budget (redundancy of the next step)
let errors = vector(4)
let errors[0] = settle_shift_units
let errors[1] = settle_step1_units
let errors[2] = settle_step2_units
let errors[3] = settle_step10_units
let budgets = vector(4)
let budgets[0] = 43
let budgets[1] = 23
let budgets[2] = 13
let budgets[3] = 0.25
let settle_error_units = vecmax(errors)
let settle_margin = vecmax(errors / budgets)
let settle_time_ns = vecmax(settle_ns)

meas tran vref_low min v(vref) from=131n to=281n
let ref_droop_mv = (reference_v - vref_low) * 1e3

print settle_shift_units settle_step1_units settle_step2_units settle_step10_units
print settle_error_units settle_margin settle_time_ns fine_half_units ref_droop_mv
let settle_shift_ns = settle_ns[0]
let settle_step1_ns = settle_ns[1]
let settle_step2_ns = settle_ns[2]
let settle_step10_ns = settle_ns[4]
print settle_shift_ns settle_step1_ns settle_step2_ns settle_step10_ns
.endc
.end
