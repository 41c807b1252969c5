.subckt dac_driver_n dn1_b dn3_b s_b t0_b t1_b t2_b t3_b t4_b t5_b
+ ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vref vdd vss

* lvt pull-ups on a vref nwell, sized by units as in dac_driver_p (vdd is not
* used), so that both plates hold their groups alike against the kick

* shift, 513 units
xps ns s_b vref vref sky130_fd_pr__pfet_01v8_lvt w=164.16 l=0.35 nf=26 ad=23.8032 as=25.6342 pd=171.7 ps=184.9077
xns ns s_b vss vss sky130_fd_pr__nfet_01v8 w=16.42 l=0.15 nf=4 ad=2.3809 as=3.5713 pd=17.58 ps=26.37

* dn1, 280 units
xpdn1 ndn1 dn1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=89.6 l=0.35 nf=14 ad=12.992 as=14.848 pd=93.66 ps=107.04
xndn1 ndn1 dn1_b vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.15 nf=2 ad=1.2992 as=2.5984 pd=9.54 ps=19.08

* dn3, 80 units
xpdn3 ndn3 dn3_b vref vref sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=4 ad=3.712 as=5.568 pd=26.76 ps=40.14
xndn3 ndn3 dn3_b vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7

* t0, 1 unit
xpt0 nt0 t0_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt0 nt0 t0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t1, 2 units
xpt1 nt1 t1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnt1 nt1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t2, 4 units
xpt2 nt2 t2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xnt2 nt2 t2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t3, 8 units
xpt3 nt3 t3_b vref vref sky130_fd_pr__pfet_01v8_lvt w=2.56 l=0.35 ad=0.7424 as=0.7424 pd=5.7 ps=5.7
xnt3 nt3 t3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t4, 16 units
xpt4 nt4 t4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=5.12 l=0.35 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xnt4 nt4 t4_b vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62

* t5, 32 units
xpt5 nt5 t5_b vref vref sky130_fd_pr__pfet_01v8_lvt w=10.24 l=0.35 nf=2 ad=1.4848 as=2.9696 pd=10.82 ps=21.64
xnt5 nt5 t5_b vss vss sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
.ends dac_driver_n
