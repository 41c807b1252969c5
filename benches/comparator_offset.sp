comparator, input-referred offset at six common modes

.param vcm=0.4
vsupply vdd 0 {vdd}
vground vss 0 0

* one evaluation, rising edge at 10 ns
vclock clock_src 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
rclock clock_src clk_pad 50
venable cmp_en 0 {vdd}
xclk clk_pad cmp_en clk clk_cmp vdd vss clock_buffer

vcommon cm 0 {vcm}
vdiff diff 0 0
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rinp inp_src inp 1k
cinp inp 0 2.7p
rinn inn_src inn 1k
cinn inn 0 2.7p

xcmp inp inn clk_cmp outp outn vdd vss strongarm
xlatch outp outn q q_b vdd vss sr_latch
xload_q q vss vss vdd vdd load_q sky130_fd_sc_hd__buf_2
xload_q_b q_b vss vss vdd vdd load_q_b sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(q) v(q_b)

* offset is the input difference inp - inn at which the decision flips
* each common mode: 11 halvings of +/-40 mv, so the step ends below 0.04 mv.
* the converter's last decisions fall between 0.2 and 0.7 v, and test mode
* near 0.7 v, so the model takes the offset's curve over all of them
compose levels values 0.2 0.3 0.4 0.5 0.6 0.7
let found = vector(6)
let index = 0
while index < 6
  alter vcommon dc = levels[index]
  let low = -40m
  let high = 40m
  let step = 0
  while step < 11
    let middle = 0.5 * (low + high)
    alter vdiff dc = middle
    tran 50p 50n
    let last = length(time) - 1
    if v(q)[last] > v(q_b)[last]
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end
  let found[index] = 0.5 * (low + high) * 1e3
  let index = index + 1
end

let offset_cm200_mv = found[0]
let offset_cm300_mv = found[1]
let offset_cm400_mv = found[2]
let offset_cm500_mv = found[3]
let offset_cm600_mv = found[4]
let offset_cm700_mv = found[5]
let offset_mv = offset_cm400_mv
print offset_cm200_mv offset_cm300_mv offset_cm400_mv offset_cm500_mv offset_cm600_mv offset_cm700_mv offset_mv
.endc
.end
