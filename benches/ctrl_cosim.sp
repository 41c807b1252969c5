Controller in ngspice through d_cosim, one normal and one test conversion

.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/include/sar_ctrl_cosim.spi

.model sar_ctrl_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/sar_ctrl_cosim.vvp" "+trim:ctrl_cosim_trim.txt" "+tests:ctrl_cosim_tests.txt"]

vsupply vdd 0 {vdd}

* clock source inverted, so that the kit inverter gives rising edges at 31.25 ns + k 62.5 ns
vclock clock_source 0 pulse({vdd} 0 31.25n 1n 1n 30.25n 62.5n)
rclock clock_source clock_pad 50
xclock clock_pad 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

vreset rst_n 0 pwl(0 0 100n 0 101n {vdd})

* decisions 1 0 0 1 1 0 1 0 0 1 1 then 0 1 1 0 1 0 0 1 1 0 1, each 10 ns after its rising edge
vdecision decision 0 pwl(0 0
+ 604.3n 0 605.3n {vdd} 666.8n {vdd} 667.8n 0 729.3n 0 730.3n 0
+ 791.8n 0 792.8n {vdd} 854.3n {vdd} 855.3n {vdd} 916.8n {vdd} 917.8n 0
+ 979.3n 0 980.3n {vdd} 1041.8n {vdd} 1042.8n 0 1104.3n 0 1105.3n 0
+ 1166.8n 0 1167.8n {vdd} 1229.3n {vdd} 1230.3n {vdd}
+ 1604.3n {vdd} 1605.3n 0 1666.8n 0 1667.8n {vdd} 1729.3n {vdd} 1730.3n {vdd}
+ 1791.8n {vdd} 1792.8n 0 1854.3n 0 1855.3n {vdd} 1916.8n {vdd} 1917.8n 0
+ 1979.3n 0 1980.3n 0 2041.8n 0 2042.8n {vdd} 2104.3n {vdd} 2105.3n {vdd}
+ 2166.8n {vdd} 2167.8n 0 2229.3n 0 2230.3n {vdd})

xcontroller clk rst_n decision sample_p sample_t sample_n
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ shift trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine2 fine1 fine0 cmp_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 eoc
+ sar_ctrl_cosim

* kit inputs on the outputs that switch the analog part
xload_sample_p sample_p 0 0 vdd vdd sample_p_b sky130_fd_sc_hd__inv_1
xload_sample_t sample_t 0 0 vdd vdd sample_t_b sky130_fd_sc_hd__inv_1
xload_sample_n sample_n 0 0 vdd vdd sample_n_b sky130_fd_sc_hd__inv_1
xload_dp1 dp1 0 0 vdd vdd dp1_b sky130_fd_sc_hd__inv_1
xload_up2 up2 0 0 vdd vdd up2_b sky130_fd_sc_hd__inv_1
xload_shift shift 0 0 vdd vdd shift_b sky130_fd_sc_hd__inv_1
xload_fine0 fine0 0 0 vdd vdd fine0_b sky130_fd_sc_hd__inv_1
xload_cmp_en cmp_en 0 0 vdd vdd cmp_en_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* trim with unequal weights, then a normal conversion and a test conversion (bit 3 forced high, dither 5)
echo 2251 1193 646 338 187 96 646 29 0 > ctrl_cosim_trim.txt
echo 0 0 0 0 0 > ctrl_cosim_tests.txt
echo 1 3 1 5 0 >> ctrl_cosim_tests.txt

tran 1n 2.3u
rusage trantime

* edges
meas tran sample_edge when v(sample_n)=0.9 rise=1

meas tran test_sample_edge when v(sample_t)=0.9 rise=1
meas tran first_eoc when v(eoc)=0.9 rise=1
meas tran second_eoc when v(eoc)=0.9 rise=2

* dp1 tracks at ground in test mode, and rises with the shift
let tracking_time = test_sample_edge + 100n
let shifted_time = test_sample_edge + 300n
meas tran dp1_tracking find v(dp1) at=$&tracking_time
meas tran dp1_shifted find v(dp1) at=$&shifted_time

* results, 20 ns after each eoc
let first_time = first_eoc + 20n
let second_time = second_eoc + 20n
let found = 0
let code_first = 0
let code_second = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
  meas tran first_$bit find v($bit) at=$&first_time
  meas tran second_$bit find v($bit) at=$&second_time
  let code_first = code_first + weight * (first_$bit gt 0.9)
  let code_second = code_second + weight * (second_$bit gt 0.9)
  let found = found + (first_$bit gt -1) + (second_$bit gt -1)
  let weight = 2 * weight
end
let raw_first = 0
let raw_second = 0
let weight = 1
foreach bit raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10
  meas tran first_$bit find v($bit) at=$&first_time
  meas tran second_$bit find v($bit) at=$&second_time
  let raw_first = raw_first + weight * (first_$bit gt 0.9)
  let raw_second = raw_second + weight * (second_$bit gt 0.9)
  let found = found + (first_$bit gt -1) + (second_$bit gt -1)
  let weight = 2 * weight
end
let fine_first = 0
let fine_second = 0
let weight = 1
foreach bit fine0 fine1 fine2
  meas tran first_$bit find v($bit) at=$&first_time
  meas tran second_$bit find v($bit) at=$&second_time
  let fine_first = fine_first + weight * (first_$bit gt 0.9)
  let fine_second = fine_second + weight * (second_$bit gt 0.9)
  let found = found + (first_$bit gt -1) + (second_$bit gt -1)
  let weight = 2 * weight
end

print sample_edge test_sample_edge first_eoc second_eoc dp1_tracking dp1_shifted
print code_first raw_first fine_first code_second raw_second fine_second found

* expected from the code arithmetic for this trim and these decisions
let matched = (code_first eq 660) & (raw_first eq 1625) & (fine_first eq 5)
let matched = matched & (code_second eq 478) & (raw_second eq 1430) & (fine_second eq 5)
let matched = matched & (found eq 48) & (dp1_tracking lt 0.9) & (dp1_shifted gt 0.9)
if matched
  echo the controller gives the expected results
else
  echo Error: the controller does not give the expected results
  quit 1
end
.endc

.end
