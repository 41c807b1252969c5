comparator threshold on the floating plates, last decisions of a conversion
.include $ROOT/spice/sar_core.spice

.param common_mode=0.4 trial=0 positive=1
.param unit_v={vref/1024}
.param swing={trial + (2*positive - 1)*14*unit_v}
.param dp1_on=1 dp2_on=1 dp3_on=1 dp4_on=1 dp5_on=1 dp6_on=1
.param up1_on=0 up2_on=0 up3_on=0 up4_on=0 up5_on=0 up6_on=0
.param step_level={vdd*(1 - positive)}

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref_wire 10
lreference vref_wire vref 1n

* 16 mhz clock, rising edges at k x 62.5 ns
vclock clock_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_src clk_pad 50

* plate levels, each through its own sampling switch. gnd_sense carries the n
* plate's level, so the open test switch sees it on its far side
vplate_p plate_p_src 0 {common_mode + swing/2}
rplate_p plate_p_src vin 1k
vplate_n plate_n_src 0 {common_mode - swing/2}
rplate_n plate_n_src gnd_sense 1k

* controls as the controller drives them, 0.3 ns after its clock edge. the
* switches open at 125 ns, the comparator is enabled at 156 ns and decides at
* 187.5, 250, 312.5, 375 and 437.5 ns (decisions 6 to 10). steps 7 to 10
* follow the sign under test on the falling edges between
vsample sample_src 0 pwl(0 {vdd} 125.3n {vdd} 126.3n 0)
rsample_p sample_src sample_p 50
rsample_n sample_src sample_n 50
vsample_t sample_t 0 0
venable enable_src 0 pwl(0 0 156.55n 0 157.55n {vdd})
renable enable_src cmp_en 50

* groups of the earlier steps, at the end state of a path
vdp1 dp1_src 0 {vdd*dp1_on}
vdp2 dp2_src 0 {vdd*dp2_on}
vdp3 dp3_src 0 {vdd*dp3_on}
vdp4 dp4_src 0 {vdd*dp4_on}
vdp5 dp5_src 0 {vdd*dp5_on}
vdp6 dp6_src 0 {vdd*dp6_on}
vup1 up1_src 0 {vdd*up1_on}
vup2 up2_src 0 {vdd*up2_on}
vup3 up3_src 0 {vdd*up3_on}
vup4 up4_src 0 {vdd*up4_on}
vup5 up5_src 0 {vdd*up5_on}
vup6 up6_src 0 {vdd*up6_on}
rdp1 dp1_src dp1 50
rdp2 dp2_src dp2 50
rdp3 dp3_src dp3 50
rdp4 dp4_src dp4 50
rdp5 dp5_src dp5 50
rdp6 dp6_src dp6 50
rup1 up1_src up1 50
rup2 up2_src up2 50
rup3 up3_src up3 50
rup4 up4_src up4 50
rup5 up5_src up5 50
rup6 up6_src up6 50

* steps 7 to 10
vdp7 dp7_src 0 pwl(0 {vdd} 218.55n {vdd} 219.55n {step_level})
vdp8 dp8_src 0 pwl(0 {vdd} 281.05n {vdd} 282.05n {step_level})
vdp9 dp9_src 0 pwl(0 {vdd} 343.55n {vdd} 344.55n {step_level})
vdp10 dp10_src 0 pwl(0 {vdd} 406.05n {vdd} 407.05n {step_level})
vup7 up7_src 0 pwl(0 0 218.55n 0 219.55n {step_level})
vup8 up8_src 0 pwl(0 0 281.05n 0 282.05n {step_level})
vup9 up9_src 0 pwl(0 0 343.55n 0 344.55n {step_level})
vup10 up10_src 0 pwl(0 0 406.05n 0 407.05n {step_level})
rdp7 dp7_src dp7 50
rdp8 dp8_src dp8 50
rdp9 dp9_src dp9 50
rdp10 dp10_src dp10 50
rup7 up7_src up7 50
rup8 up8_src up8 50
rup9 up9_src up9 50
rup10 up10_src up10 50

* shift and an offset code of 40
vshift shift_src 0 {vdd}
rshift shift_src shift 50
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
rtrim0 trim_low trim0 50
rtrim1 trim_low trim1 50
rtrim2 trim_low trim2 50
rtrim3 trim_high trim3 50
rtrim4 trim_low trim4 50
rtrim5 trim_high trim5 50
rtrim6 trim_low trim6 50
vfine fine_low 0 0
rfine0 fine_low fine0 50
rfine1 fine_low fine1 50
rfine2 fine_low fine2 50

xcore vin gnd_sense vref clk_pad clk decision
+ sample_p sample_t sample_n
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ shift trim0 trim1 trim2 trim3 trim4 trim5 trim6 fine0 fine1 fine2 cmp_en
+ vdd vss sar_core

.csparam supply_v={vdd}
* the common modes that this run takes, by index; the threshold bench runs
* each common mode as its own deck, side by side
.csparam first_cm=0
.csparam last_cm=5
* the plates float through the whole search, and each time step carries its
* charge from the step before, so the solver's tolerance adds up on them. at
* reltol 1e-4 (70 uv at 0.7 v) the threshold at ff_hot and 0.7 v of common mode
* came out 0.47 mv after a high decision and -0.25 mv after a low one, and
* moved by 0.3 mv between common modes 50 mv apart. at 1e-5 it is 0.093 and
* 0.064 mv, and 1e-6, gear integration or a 0.05 ns step give the same within
* 3 uv, so the bench uses 1e-5 (each deck takes 1.6 times as long)
.options reltol=1e-5

.control
set num_threads=1
save v(decision) v(xcore.top_p) v(xcore.top_n)

* end states of six paths, from an ideal run of the search. dn1 and dn3 set
* the n plate near 0.23, 0.32, 0.55 or 0.65 v, and each common mode takes the
* path that ends nearest
compose common_modes values 0.2 0.3 0.4 0.5 0.6 0.7
compose dp1_path values 1 1 1 0 0 0
compose dp2_path values 1 1 0 1 1 0
compose dp3_path values 1 0 0 1 0 0
compose dp4_path values 0 0 1 0 1 1
compose dp5_path values 0 1 0 1 0 1
compose dp6_path values 1 1 1 1 1 1
compose up1_path values 1 1 1 0 0 0
compose up2_path values 1 1 0 1 1 0
compose up3_path values 1 0 0 1 0 0
compose up4_path values 0 0 1 0 1 1
compose up5_path values 0 1 0 1 0 1
compose up6_path values 1 1 1 1 1 1
let count = length(common_modes)
let thresholds = vector(2 * count)
let half = 0.5 * supply_v
let path_errors = 0
let bracket_errors = 0
let end_offset = 0
let centre = 0
let previous_high = 0

* the threshold is the plate difference just before decision 10 at which that
* decision flips. a first run at the nominal end point reads how far the
* steps leave the plates from the trial (up to 2 mv at ff_hot and 0.2 v of
* common mode, so a fixed +/-2 mv bracket about the trial missed), then five
* halvings of +/-1 mv about zero plate difference (62 uv at the end). the
* plates are read at each trial, so the steps need not be exact. decision 9
* must have the sign under test at the last trial, and a search that ends at
* an edge of its bracket counts as a bracket error
let index = first_cm
while index le last_cm
  foreach group dp1 dp2 dp3 dp4 dp5 dp6 up1 up2 up3 up4 up5 up6
    let level = {$group}_path[index]
    alterparam {$group}_on = $&level
  end
  let level = common_modes[index]
  alterparam common_mode = $&level

  foreach sign 1 0
    alterparam positive = $sign
    alterparam trial = 0
    reset
    tran 0.1n 492n 0 0.5n
    unlet plate_p plate_n
    meas tran plate_p find v(xcore.top_p) at=437n
    meas tran plate_n find v(xcore.top_n) at=437n
    let centre = plate_n - plate_p
    destroy
    let edge_low = centre - 1m
    let edge_high = centre + 1m
    let low = edge_low
    let high = edge_high
    let step = 0
    while step < 5
      let middle = 0.5 * (low + high)
      alterparam trial = $&middle
      reset
      tran 0.1n 492n 0 0.5n
      unlet plate_p plate_n previous_decision last_decision
      meas tran plate_p find v(xcore.top_p) at=437n
      meas tran plate_n find v(xcore.top_n) at=437n
      meas tran previous_decision find v(decision) at=428n
      meas tran last_decision find v(decision) at=490n
      let end_offset = plate_p - plate_n - middle
      if last_decision gt half
        let high = middle
      else
        let low = middle
      end
      if step eq 4
        let previous_high = previous_decision gt half
        if previous_high ne $sign
          let path_errors = path_errors + 1
        end
      end
      destroy
      let step = step + 1
    end
    if (high ge edge_high) or (low le edge_low)
      let bracket_errors = bracket_errors + 1
    end
    let thresholds[2 * index + 1 - $sign] = (0.5 * (low + high) + end_offset) * 1e3
  end
  let cm_mv = 1000 * common_modes[index]
  let high_mv = thresholds[2 * index]
  let low_mv = thresholds[2 * index + 1]
  echo "threshold at $&cm_mv mV: after high $&high_mv mV, after low $&low_mv mV"
  let index = index + 1
end

* after high decisions, then after low ones, over this run's common modes
let threshold_spread_mv = vecmax(thresholds[2 * first_cm, 2 * last_cm + 1]) - vecmin(thresholds[2 * first_cm, 2 * last_cm + 1])
print threshold_spread_mv path_errors bracket_errors
.endc
.end
