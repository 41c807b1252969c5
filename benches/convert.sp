whole converter, untrimmed codes at five dc inputs
.include $ROOT/benches/include/converter.spi

.model sar_ctrl_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/sar_ctrl_cosim.vvp" "+records:records.txt"]

* one level a conversion, changed while the switches are open
vinput vin_src 0 pwl(0 0.05
+ 1150n 0.05 1151n 0.3
+ 2150n 0.3 2151n 0.6
+ 3150n 0.6 3151n 0.9
+ 4150n 0.9 4151n 1.15)

.control
set num_threads=1
save v(vin) v(sample_n) v(eoc) v(xcore.top_p)
tran 1n 5.3u
rusage trantime

* input as sampled, where the switches open
echo "# volts" > inputs.txt
foreach conversion 1 2 3 4 5
  unlet opened sampled
  meas tran opened when v(sample_n)=0.9 fall=$conversion
  meas tran sampled find v(vin) at=$&opened
  echo "$&sampled" >> inputs.txt
end

* lowest top plate, the switches' junctions must not forward
meas tran top_p_min_v min v(xcore.top_p)
.endc
.end
