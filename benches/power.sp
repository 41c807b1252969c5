whole converter, supply and reference power at 1 ms/s
.include $ROOT/benches/include/converter.spi

.model sar_ctrl_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/sar_ctrl_cosim.vvp"]

* mid-scale input, a code path with steps both ways
vinput vin_src 0 0.6
.csparam supply_v={vdd}
.csparam reference_v={vref}

.control
set num_threads=1
save v(sample_n) i(vsupply) i(vreference)
tran 1n 4.3u
rusage trantime

* three whole conversions after the first, so that the latch and the arrays
* start from states that a conversion left
meas tran start when v(sample_n)=0.9 rise=2
meas tran stop when v(sample_n)=0.9 rise=5
meas tran supply_charge integ i(vsupply) from=start to=stop
meas tran reference_charge integ i(vreference) from=start to=stop
let period = stop - start
let supply_uw = -1e6 * supply_charge * supply_v / period
let reference_uw = -1e6 * reference_charge * reference_v / period
let analog_uw = supply_uw + reference_uw
print period supply_uw reference_uw analog_uw
.endc
.end
