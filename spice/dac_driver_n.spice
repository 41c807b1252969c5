.subckt dac_driver_n dn1_b dn3_b s_b t0_b t1_b t2_b t3_b t4_b t5_b
+ ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vref vdd vss

* pull-ups are lvt pmos on a vref nwell, as in dac_driver_p (vdd is not used).
* widths go with the group's share of the top plate

* shift, 513 units
xps ns s_b vref vref sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 ad=1.508 as=1.508 pd=10.98 ps=10.98
xns ns s_b vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* dn1, 280 units
xpdn1 ndn1 dn1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
xndn1 ndn1 dn1_b vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* dn3, 80 units
xpdn3 ndn3 dn3_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xndn3 ndn3 dn3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset trim, minimum devices
xpt0 nt0 t0_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt0 nt0 t0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt1 nt1 t1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt1 nt1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2 nt2 t2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt2 nt2 t2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3 nt3 t3_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt3 nt3 t3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt4 nt4 t4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt4 nt4 t4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt5 nt5 t5_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt5 nt5 t5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_driver_n
