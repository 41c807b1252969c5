.subckt dac_driver_p dp1_b dp2_b dp3_b dp4_b dp5_b dp6_b dp7_b dp8_b dp9_b dp10_b
+ up2_b up4_b up5_b up6_b up7_b up8_b up9_b up10_b q1_b q2_b q4_b fine_rst
+ pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7 pdp8 pdp9 pdp10
+ pup2 pup4 pup5 pup6 pup7 pup8 pup9 pup10 pq1 pq2 pq4 fine
+ vref vdd vss

* every pull-up is an lvt pmos with its nwell on vref (vdd is not used), because
* a standard pmos has only about 0.3 v of overdrive from 1.2 v at ss and -40 c.
* the drivers must hold the bottom plates through the comparator's kick, which
* rises in about 0.2 ns. with 0.01 um of pull-up a unit the groups at vref
* followed most of the kick, the plates took 4 and 7 mv at 0.7 v and the
* comparator's threshold moved by 2.3 mv along the decision path. the pull-ups
* now have 0.16 um a unit and the pull-downs a fifth of that, so that every
* group holds alike at either level

* dp1, 280 units
xpdp1 pdp1 dp1_b vref vref sky130_fd_pr__pfet_01v8_lvt w=44.8 l=0.35 nf=8 ad=6.496 as=8.12 pd=47.12 ps=58.9
xndp1 pdp1 dp1_b vss vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.15 nf=2 ad=1.2992 as=2.5984 pd=9.54 ps=19.08

* dp2, 150 units
xpdp2 pdp2 dp2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xndp2 pdp2 dp2_b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* dp3, 80 units
xpdp3 pdp3 dp3_b vref vref sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=2 ad=1.856 as=3.712 pd=13.38 ps=26.76
xndp3 pdp3 dp3_b vss vss sky130_fd_pr__nfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7

* dp4, 43 units
xpdp4 pdp4 dp4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=6.88 l=0.35 ad=1.9952 as=1.9952 pd=14.34 ps=14.34
xndp4 pdp4 dp4_b vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* dp5, 23 units
xpdp5 pdp5 dp5_b vref vref sky130_fd_pr__pfet_01v8_lvt w=3.68 l=0.35 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xndp5 pdp5 dp5_b vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* dp6, 12 units
xpdp6 pdp6 dp6_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xndp6 pdp6 dp6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp7, 7 units
xpdp7 pdp7 dp7_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xndp7 pdp7 dp7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp8, 4 units
xpdp8 pdp8 dp8_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xndp8 pdp8 dp8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp9, 2 units
xpdp9 pdp9 dp9_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp9 pdp9 dp9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp10, 1 unit
xpdp10 pdp10 dp10_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndp10 pdp10 dp10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up2, 150 units
xpup2 pup2 up2_b vref vref sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xnup2 pup2 up2_b vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* up4, 43 units
xpup4 pup4 up4_b vref vref sky130_fd_pr__pfet_01v8_lvt w=6.88 l=0.35 ad=1.9952 as=1.9952 pd=14.34 ps=14.34
xnup4 pup4 up4_b vss vss sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 ad=0.4002 as=0.4002 pd=3.34 ps=3.34

* up5, 23 units
xpup5 pup5 up5_b vref vref sky130_fd_pr__pfet_01v8_lvt w=3.68 l=0.35 ad=1.0672 as=1.0672 pd=7.94 ps=7.94
xnup5 pup5 up5_b vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* up6, 12 units
xpup6 pup6 up6_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.35 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xnup6 pup6 up6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up7, 7 units
xpup7 pup7 up7_b vref vref sky130_fd_pr__pfet_01v8_lvt w=1.12 l=0.35 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xnup7 pup7 up7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up8, 4 units
xpup8 pup8 up8_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnup8 pup8 up8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up9, 2 units
xpup9 pup9 up9_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnup9 pup9 up9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up10, 1 unit
xpup10 pup10 up10_b vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnup10 pup10 up10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
