.subckt knee_compensation plate on vdd vss

* cancels the bend that a sampling switch's pmos channel charge gives the
* held plate. xknee has both ends on the plate and is held in inversion while
* the switch tracks, its gate one pmos and one nmos threshold above vss, so
* its channel empties about where the pmos channel appears. the charge it
* gives up cancels the pmos charge that lands on the plate, and the sampled
* charge bends 0.35 lsb instead of 1.35 at tt (pedestal bench). its gate is
* released only after on has fallen, so that its charge stays on the plate

* off follows on inverted, minimum devices
xoff_p off on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_n off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias from vdd through a long weak device, since a few ua drawn from on
* through the kit inverter raised the on-resistance in the dead band at
* ss_cold by 100 ohm
xlimit bias off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two diodes set bias one pmos and one nmos threshold above vss. the pmos has
* its own well on bias, so that the gate level falls at ff_hot with the pmos
* knee
xdiode_p middle middle bias bias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_n middle middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls bias to vss once off has fallen; long, so the release is slow
xrelease bias off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.8 um^2 balances ss_cold, where it overcorrects, against tt and ff_hot
xknee plate bias plate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends knee_compensation
