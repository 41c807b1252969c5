.subckt sample_switch in out on on_b vdd vss

* lvt devices, because standard ones leave a dead band near 0.85 v at ss,
* 1.62 v and -40 c, where both thresholds with body effect add up to about
* 2 v. drains on out, shared between two fingers, keep the top plate's
* junction small

* 0.25 um length, since an lvt nmos at minimum length leaks about 3 na/um at
* ff and 125 c and would move a held plate by several lsb
xn out on in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* the pmos channel charge lands on the plate at turn-off only above its
* threshold, so it bends the sampled value against the input. 12 um is the
* narrowest that keeps 2.4 kohm at the slow corner at 1.2 v, where the nmos
* is nearly off
xp out on_b in vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* half-width dummy on the plate, switched the other way. it takes back half of
* the pmos channel charge when the switch opens, so the held voltage bends by
* 0.18 lsb instead of 1.55 at tt. the converter sees the charge at the final
* common mode, where both plates' dummies hold the same channel, so the dummy
* leaves the bend of the sampled charge as it is (2.06 lsb at tt, 2.01 without
* it; pedestal bench)
xdummy out on out vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* knee compensation. xknee has both ends on the plate and is held in inversion
* while the switch tracks, its gate one pmos and one nmos threshold above vss,
* so its channel empties about where the pmos channel appears. the charge it
* gives up cancels the pmos charge that lands on the plate, and the sampled
* charge bends 0.35 lsb instead of 1.35 at tt (pedestal bench). its gate is
* released only after on has fallen, so that its charge stays on the plate
xoff_p off on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_n off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias from vdd, since a few ua drawn from on through the kit inverter
* raised the on-resistance in the dead band at ss_cold by 100 ohm
xlimit bias off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* own well on bias, so that the gate level falls at ff_hot with the pmos knee
xdiode_p middle middle bias bias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_n middle middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease bias off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.8 um^2 balances ss_cold, where it overcorrects, against tt and ff_hot
xknee out bias out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sample_switch
