.subckt ref_decap vref vss

* 20 pf of thin-oxide nmos, inverted by vref. with 10 ohm and 1 nh in front
* the loop has zeta near 0.7, so the reference node shows no impedance peak
* above its 10 ohm. 5 um length keeps the channel rc of each finger under
* 0.1 ns
xcap vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=52
.ends ref_decap
