.subckt test_switch in out on vdd vss

* nmos alone, since it only ever passes gnd_sense, near 0 v, where 1.62 v of
* gate drive at ss and -40 c leaves it well on (275 ohm).
* standard-vt, because the lvt nmos of the input switch leaks: with a second
* transmission gate the p plate held high at ff and 125 c drooped 0.31 lsb in
* 700 ns, with this switch 0.18 lsb.
* the same width and length as the input switch's nmos, so that both leave the
* same pedestal on a plate at 0 v and the offset trimmed in test mode holds in
* normal mode: a w=8 l=0.5 device left 7 units more and the trimmed converter
* read 11 codes at 0 v at ff_hot. this one reads within 1 unit of the
* transmission gate's residue. w=4 also holds top_p when the dac groups return
* at entry to test mode (-0.43 v for 3 ns at ff_hot, -0.41 v with the
* transmission gate).
* vdd feeds the knee compensation below
xn out on in vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* the knee compensation of sample_switch. at 0 v it leaves about 13 fc
* (4 lsb) on the plate, and without it the test-mode residue would be that
* far from the input switch's
xknee out on vdd vss knee_compensation
.ends test_switch
