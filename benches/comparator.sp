comparator, resolve time of a 0.6 mv input of either sign

.param vcm=0.4
vsupply vdd 0 {vdd}
vground vss 0 0

* 16 mhz clock through the clock buffer, rising edges at 62.5, 125 and 187.5 ns
vclock clock_src 0 pulse(0 {vdd} 62.5n 1n 1n 30.25n 62.5n)
rclock clock_src clk_pad 50
venable cmp_en 0 {vdd}
xclk clk_pad cmp_en clk clk_cmp vdd vss clock_buffer

* a large negative input first, then +0.6 mv and -0.6 mv, each set in the low phase
vcommon cm 0 {vcm}
vdiff diff 0 pwl(0 -10m 100n -10m 101n 0.6m 160n 0.6m 161n -0.6m)
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5

* each input is a top plate, 2.7 pf fed through 1 kohm, so kickback is as in
* the converter but settles between decisions
rinp inp_src inp 1k
cinp inp 0 2.7p
rinn inn_src inn 1k
cinn inn 0 2.7p

xcmp inp inn clk_cmp outp outn vdd vss strongarm
xlatch outp outn q q_b vdd vss sr_latch
xload_q q vss vss vdd vdd load_q sky130_fd_sc_hd__buf_2
xload_q_b q_b vss vss vdd vdd load_q_b sky130_fd_sc_hd__buf_2

.csparam supply_v={vdd}

.control
set num_threads=1
save v(clk_cmp) v(outp) v(outn) v(q) v(q_b)
tran 50p 240n

* from the comparator clock's midpoint to the first output at half supply
let half = 0.5 * supply_v
meas tran clk_pos when v(clk_cmp)=half rise=2
meas tran out_pos when v(outp)=half rise=1
meas tran clk_neg when v(clk_cmp)=half rise=3
meas tran out_neg when v(outn)=half rise=2
let resolve_pos_ns = (out_pos - clk_pos) * 1e9
let resolve_neg_ns = (out_neg - clk_neg) * 1e9
let resolve_ns = max(resolve_pos_ns, resolve_neg_ns)
print resolve_pos_ns resolve_neg_ns resolve_ns

* latch state in the middle of each low phase
meas tran q_pos_v find v(q) at=172n
meas tran q_b_pos_v find v(q_b) at=172n
meas tran q_neg_v find v(q) at=234n
meas tran q_b_neg_v find v(q_b) at=234n
.endc
.end
