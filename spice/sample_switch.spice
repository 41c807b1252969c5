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

* knee compensation on the plate, released after the switch opens
xknee out on vdd vss knee_compensation
.ends sample_switch
