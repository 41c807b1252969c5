sample switch, on-resistance, load and hold droop

vsupply vdd 0 {vdd}
vground vss 0 0

* gate drive through the kit inverters, as in the analog top. every switch
* starts open, so that its boot capacitor is charged before it first closes
vclosed closed_src 0 pwl(0 0 20n 0 21n {vdd})
rclosed closed_src closed 50
xclosed_b closed vss vss vdd vdd closed_b sky130_fd_sc_hd__inv_2
xclosed_on closed_b vss vss vdd vdd closed_on sky130_fd_sc_hd__inv_2
xopen_b vss vss vss vdd vdd open_b sky130_fd_sc_hd__inv_2
xopen_on open_b vss vss vdd vdd open_on sky130_fd_sc_hd__inv_2
vhold hold_src 0 pwl(0 0 20n 0 21n {vdd} 300n {vdd} 301n 0)
rhold hold_src hold 50
xhold_b hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_2
xhold_on hold_b vss vss vdd vdd hold_on sky130_fd_sc_hd__inv_2

* on-resistance between forced terminals, the output 10 mv above the input.
* the input ramps slowly across the range in one closed phase, since a
* bootstrapped gate has no dc operating point
xron ron_in ron_out closed_on closed_b vdd vss sample_switch
vron_in ron_in 0 pwl(0 0 40n 0 1240n 1.2)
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

* the p plate holds two switches, the second to gnd_sense, and its isolation
* switch to the comparator, joined while it holds, so it droops more when held
* high
rpair_src high_src pair_in 1k
xpair pair_in pair_plate hold_on hold_b vdd vss sample_switch
vsense sense_src 0 0
rsense sense_src gnd_sense 10
xpair_test gnd_sense pair_plate open_on vdd vss test_switch
xpair_isolation pair_plate pair_gates gnd_sense closed_on open_on vdd vss plate_isolation

* each plate is a whole p array with its wiring
xlow_array low_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_low low_plate vss 50f
xhigh_array high_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_high high_plate vss 50f
xpair_array pair_plate vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss cdac_p
cwire_pair pair_plate vss 50f

.csparam reference_v={vref}

.control
set num_threads=1
save v(low_plate) v(high_plate) v(pair_plate) i(vron_step) i(vron_test_step) i(vload)
let lsb = reference_v / 1024

ac lin 1 1meg 1meg
let switch_load_ff = abs(imag(i(vload))) / (2 * pi * 1e6) * 1e15
print switch_load_ff

tran 0.5n 1300n
let ron = 0.01 / abs(i(vron_step))
meas tran ron_max_ohm max ron from=40n to=1240n
meas tran ron_test_a find i(vron_test_step) at=100n
let ron_test_ohm = 0.01 / abs(ron_test_a)
print ron_test_ohm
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
.endc
.end
