.subckt dac_driver_p dp1_b dp2_b dp3_b dp4_b dp5_b dp6_b dp7_b dp8_b dp9_b dp10_b
+ up2_b up4_b up5_b up6_b up7_b up8_b up9_b up10_b t6_b q1_b q2_b q4_b fine_rst
+ pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7 pdp8 pdp9 pdp10
+ pup2 pup4 pup5 pup6 pup7 pup8 pup9 pup10 pt6 pq1 pq2 pq4 fine
+ vref vdd vss

* every pull-up is an lvt pmos with its nwell on vref (vdd is not used), because
* a standard pmos has only about 0.3 v of overdrive from 1.2 v at ss and -40 c.
* the drivers must hold the bottom plates through the comparator's kick, which
* rises in about 0.2 ns. with 0.01 um of pull-up a unit the groups at vref
* followed most of the kick, the n plate took 7 mv against 4 mv on the p plate
* at 0.7 v, and the comparator's threshold moved by 2.5 mv along the decision
* path. with 0.16 um it still moved by 0.4 mv at ff and 125 c. the pull-ups
* have 0.32 um a unit and the pull-downs a tenth of that, so that a group
* holds alike at either level and both plates take the same kick

* dp1, 280 units
xpdp1 pdp1 dp1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=89.6 l=0.35 nf=14 ad=12.992 as=14.848 pd=93.66 ps=107.04
xndp1 pdp1 dp1_b vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.15 nf=2 ad=1.2992 as=2.5984 pd=9.54 ps=19.08

* dp2, 150 units
xpdp2 pdp2 dp2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xndp2 pdp2 dp2_b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* dp3, 80 units
xpdp3 pdp3 dp3_b vref vref sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=4 ad=3.712 as=5.568 pd=26.76 ps=40.14
xndp3 pdp3 dp3_b vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7

* dp4, 43 units
xpdp4 pdp4 dp4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=13.76 l=0.35 nf=4 ad=1.9952 as=2.9928 pd=14.92 ps=22.38
xndp4 pdp4 dp4_b vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* dp5, 23 units
xpdp5 pdp5 dp5_b vref vref sky130_fd_pr__pfet_01v8_lvt w=7.36 l=0.35 nf=2 ad=1.0672 as=2.1344 pd=7.94 ps=15.88
xndp5 pdp5 dp5_b vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* dp6, 12 units
xpdp6 pdp6 dp6_b vref vref sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.35 ad=1.1136 as=1.1136 pd=8.26 ps=8.26
xndp6 pdp6 dp6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp7, 7 units
xpdp7 pdp7 dp7_b vref vref sky130_fd_pr__pfet_01v8_lvt w=2.24 l=0.35 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
xndp7 pdp7 dp7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp8, 4 units
xpdp8 pdp8 dp8_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xndp8 pdp8 dp8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp9, 2 units
xpdp9 pdp9 dp9_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xndp9 pdp9 dp9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp10, 1 unit
xpdp10 pdp10 dp10_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp10 pdp10 dp10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up2, 150 units
xpup2 pup2 up2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xnup2 pup2 up2_b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* up4, 43 units
xpup4 pup4 up4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=13.76 l=0.35 nf=4 ad=1.9952 as=2.9928 pd=14.92 ps=22.38
xnup4 pup4 up4_b vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* up5, 23 units
xpup5 pup5 up5_b vref vref sky130_fd_pr__pfet_01v8_lvt w=7.36 l=0.35 nf=2 ad=1.0672 as=2.1344 pd=7.94 ps=15.88
xnup5 pup5 up5_b vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* up6, 12 units
xpup6 pup6 up6_b vref vref sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.35 ad=1.1136 as=1.1136 pd=8.26 ps=8.26
xnup6 pup6 up6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up7, 7 units
xpup7 pup7 up7_b vref vref sky130_fd_pr__pfet_01v8_lvt w=2.24 l=0.35 ad=0.6496 as=0.6496 pd=5.06 ps=5.06
xnup7 pup7 up7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up8, 4 units
xpup8 pup8 up8_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xnup8 pup8 up8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up9, 2 units
xpup9 pup9 up9_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnup9 pup9 up9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up10, 1 unit
xpup10 pup10 up10_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnup10 pup10 up10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t6, 16 units
xpt6 pt6 t6_b vref vref sky130_fd_pr__pfet_01v8_lvt w=5.12 l=0.35 nf=2 ad=0.7424 as=1.4848 pd=5.7 ps=11.4
xnt6 pt6 t6_b vss vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.15 ad=0.1479 as=0.1479 pd=1.6 ps=1.6

* fine sub-dac, behind its one-unit bridge
xpq1 pq1 q1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq1 pq1 q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq2 pq2 q2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq2 pq2 q2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq4 pq4 q4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq4 pq4 q4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine node reset while the n plate samples
xnreset fine fine_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac_driver_p
