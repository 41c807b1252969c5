.subckt plate_isolation plate cmp gnd_sense join hold vdd vss

* holds the comparator's gates at gnd_sense while the plate samples and joins
* them to the plate only after the sampling switches have opened, so that the
* gates' charge at the input stays out of the sampled charge (0.3 lsb of bend
* at every corner, pedestal bench). hold follows the sampling switches and join
* the comparator enable, 31 ns later, so the two are never high together.
* vdd is unused and kept for the pin order of the other switches

* lvt, so that it conducts at 0.7 v of common mode at ss and -40 c. the plate
* sits on the shared drain to keep its junction small
xpass plate join cmp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* standard-vt and long, since its leakage drains the plate during a conversion
xhold cmp hold gnd_sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends plate_isolation
