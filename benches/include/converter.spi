* converter on transistors with its controller, fed as on the bench
* the deck adds the input source vin_src, the d_cosim model sar_ctrl_logic and the analysis
.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/include/sar_ctrl_cosim.spi

* supplies and reference
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_src 0 {vref}
rreference vref_src vref_wire 10
lreference vref_wire vref 1n

* 16 MHz clock, rising edges at k x 62.5 ns
vclock clock_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clock_src clk_pad 50

* input and ground sense
rinput vin_src vin 1k
vsense sense_src 0 0
rsense sense_src gnd_sense 10

* reset released at 90 ns, the first conversion starts at 187.5 ns
vreset reset_src 0 pwl(0 0 90n 0 91n {vdd})
rreset reset_src rst_n 1k

xcore vin gnd_sense vref clk_pad clk decision
+ sample_p sample_t sample_n
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ shift trim0 trim1 trim2 trim3 trim4 trim5 trim6 fine0 fine1 fine2 cmp_en
+ vdd vss sar_core

xcontroller clk rst_n decision sample_p sample_t sample_n
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ shift trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine2 fine1 fine0 cmp_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 eoc
+ sar_ctrl_cosim
