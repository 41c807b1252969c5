sample switch, on-resistance, load, hold droop and pedestal

vsupply vdd 0 {vdd}
vground vss 0 0

* gate drive through the kit inverters, as in the analog top
vclosed closed 0 {vdd}
xclosed_b closed vss vss vdd vdd closed_b sky130_fd_sc_hd__inv_2
xclosed_on closed_b vss vss vdd vdd closed_on sky130_fd_sc_hd__inv_2
xopen_b vss vss vss vdd vdd open_b sky130_fd_sc_hd__inv_2
xopen_on open_b vss vss vdd vdd open_on sky130_fd_sc_hd__inv_2
vhold hold_src 0 pwl(0 {vdd} 300n {vdd} 301n 0)
rhold hold_src hold 50
xhold_b hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_2
xhold_on hold_b vss vss vdd vdd hold_on sky130_fd_sc_hd__inv_2
vtrack track_src 0 pulse(0 {vdd} 0 1n 1n 199n 300n)
rtrack track_src track 50
xtrack_b track vss vss vdd vdd track_b sky130_fd_sc_hd__inv_2
xtrack_on track_b vss vss vdd vdd track_on sky130_fd_sc_hd__inv_2

* on-resistance between forced terminals, the output 10 mv above the input
xron ron_in ron_out closed_on closed_b vdd vss sample_switch
vron_in ron_in 0 0
vron_step ron_out ron_in 10m

* on-resistance of the test switch at gnd_sense, the only level it passes
xron_test gnd_sense ron_test_out closed_on vdd vss test_switch
vron_test_step ron_test_out gnd_sense 10m

* load that an open switch adds to a top plate at 0.6 v
xload vss load_out open_on open_b vdd vss sample_switch
vload load_out 0 dc 0.6 ac 1

* hold, the input leaves for the far rail 10 ns after the switch opens
vlow_src low_src 0 pwl(0 0 310n 0 311n {vref})
rlow_src low_src low_in 1k
xlow low_in low_plate hold_on hold_b vdd vss sample_switch
vhigh_src high_src 0 pwl(0 {vref} 310n {vref} 311n 0)
rhigh_src high_src high_in 1k
xhigh high_in high_plate hold_on hold_b vdd vss sample_switch

* the p plate holds two switches, the second to gnd_sense, so it droops more
* when held high
rpair_src high_src pair_in 1k
xpair pair_in pair_plate hold_on hold_b vdd vss sample_switch
vsense sense_src 0 0
rsense sense_src gnd_sense 10
xpair_test gnd_sense pair_plate open_on vdd vss test_switch

* pedestal, seven input levels each tracked for 200 ns and held for 100 ns
vstep_src step_src 0 pwl(0 0 299n 0 300n 0.2 599n 0.2 600n 0.4 899n 0.4 900n 0.6
+ 1199n 0.6 1200n 0.8 1499n 0.8 1500n 1.0 1799n 1.0 1800n 1.2)
rstep_src step_src step_in 1k
xstep step_in step_plate track_on track_b vdd vss sample_switch

* each plate is a whole p array with its wiring
xlow_array low_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_low low_plate vss 50f
xhigh_array high_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_high high_plate vss 50f
xpair_array pair_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_pair pair_plate vss 50f
xstep_array step_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_step step_plate vss 50f

.csparam reference_v={vref}

.control
set num_threads=1
save v(low_plate) v(high_plate) v(pair_plate) v(step_plate) v(step_src) i(vron_step) i(vron_test_step) i(vload)
let lsb = reference_v / 1024

dc vron_in 0 1.2 0.02
let ron = 0.01 / abs(i(vron_step))
meas dc ron_max_ohm max ron
let ron_test_ohm = 0.01 / abs(i(vron_test_step)[0])
print ron_test_ohm

ac lin 1 1meg 1meg
let switch_load_ff = abs(imag(i(vload))) / (2 * pi * 1e6) * 1e15
print switch_load_ff

tran 0.5n 2100n
meas tran low_start find v(low_plate) at=330n
meas tran low_end find v(low_plate) at=1030n
meas tran high_start find v(high_plate) at=330n
meas tran high_end find v(high_plate) at=1030n
let low_droop_lsb = abs(low_end - low_start) / lsb
let high_droop_lsb = abs(high_end - high_start) / lsb
let droop_lsb = high_droop_lsb
if low_droop_lsb gt high_droop_lsb
  let droop_lsb = low_droop_lsb
end
meas tran pair_start find v(pair_plate) at=330n
meas tran pair_end find v(pair_plate) at=1030n
let droop_p_plate_lsb = abs(pair_end - pair_start) / lsb
print droop_lsb droop_p_plate_lsb

* pedestal against input, and its largest distance from the end-point line
let pedestal = vector(7)
let level = vector(7)
foreach index 0 1 2 3 4 5 6
  unlet held tracked
  let held_at = $index * 300n + 280n
  meas tran held find v(step_plate) at=$&held_at
  meas tran tracked find v(step_src) at=$&held_at
  let pedestal[$index] = held - tracked
  let level[$index] = tracked
end
let slope = (pedestal[6] - pedestal[0]) / (level[6] - level[0])
let bow = abs(pedestal - pedestal[0] - slope * (level - level[0])) / lsb
let pedestal_bow_lsb = vecmax(bow)
let pedestal_low_mv = pedestal[0] * 1e3
let pedestal_high_mv = pedestal[6] * 1e3
print pedestal_low_mv pedestal_high_mv pedestal_bow_lsb
.endc
.end
