.subckt strongarm inp inn clk outp outn vdd vss

* evaluates while clk is high, both outputs rest low

* clock inverter
xclk_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, a long device. the tail's rise kicks both floating top plates through
* the pair's gates, and the plates' drivers are too slow to hold them in the
* first nanosecond, so a fast short tail (w=4 l=0.15) gave a differential kick
* near 10 mv. at l=1 it is about seven times weaker; w=4 carries the current
* that the integration caps need to resolve 0.6 mv within 8 ns at ss, 1.62 v
* and -40 c, at 0.7 v of common mode where the tail has least headroom
xtail tail clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, lvt so that 0.7 v of common mode still leaves the tail in
* saturation at 1.62 v (std-vt needs 1.14 v of source-gate at ss and -40 c).
* lvt vth0 mismatch is 13.9 mv*um, so 16 um2 a device gives 4.9 mv of pair
* offset sigma against the 6 mv row; l=1 keeps the overlap (kickback) small
* for the area. the gates load each top plate by 21 ff in reset and 42 ff
* while integrating (ac of the noise bench), counted in the plan's 35 units
xin_p xn inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xin_n xp inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* the side of the lower input charges faster, so inp above inn raises outp
xcp_n outn outp xn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_p outp outn xp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn_n outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_p outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, every internal node to ground while clk is low
xrst_xn xn clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_xp xp clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_on outn clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrst_op outp clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* integration caps on the pair's drains. the noise of the integration phase
* goes as kT over the charge that reaches the cross-coupled devices' threshold,
* so 32 ff each (4 x 4 um mim) takes the .noise estimate from 330 to 230 uv rms
* at ff_hot, against 250 uv
xint_n xn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xint_p xp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends strongarm
