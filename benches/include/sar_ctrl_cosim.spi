* The deck that includes this file defines the d_cosim model sar_ctrl_logic,
* because only the deck knows its run folder and its files, for example:
*   .model sar_ctrl_logic d_cosim simulation="ivlng" delay=300p
*   + sim_args=["$ROOT/build/sar_ctrl_cosim.vvp" "+trim:trim.txt" "+tests:tests.txt"]
* ngspice lowers the case of every sim_args string. signoff links the .vvp
* into the run folder, so the data files are named relative to that folder.
* The trim file holds one line, trim_weight1 to trim_weight6,
* trim_weight3_lower, trim_offset and trim_offset_extend. The test file holds test_en, test_bit,
* test_force, test_dither and test_lower, one line a conversion, and its last
* line holds. Lines that start with # are skipped.
* Without these files the weights are nominal, the offset code is 32 and every
* conversion is in normal mode.

.subckt sar_ctrl_cosim clk rst_n decision
+ sample_p sample_t sample_n
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ shift trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine2 fine1 fine0 cmp_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 eoc

ainputs [clk rst_n decision] [clk_d rst_n_d decision_d] sar_ctrl_input

acontroller [clk_d rst_n_d decision_d]
+ [sample_p_d sample_t_d sample_n_d
+ dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d
+ up10_d up9_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+ shift_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d fine2_d fine1_d fine0_d cmp_en_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d eoc_d]
+ sar_ctrl_logic

aoutputs
+ [sample_p_d sample_t_d sample_n_d
+ dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d
+ up10_d up9_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+ shift_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d fine2_d fine1_d fine0_d cmp_en_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ raw10_d raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d eoc_d]
+ [sample_p sample_t sample_n
+ dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ up10 up9 up8 up7 up6 up5 up4 up3 up2 up1
+ shift trim6 trim5 trim4 trim3 trim2 trim1 trim0 fine2 fine1 fine0 cmp_en
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 eoc]
+ sar_ctrl_output

.model sar_ctrl_input adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sar_ctrl_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends sar_ctrl_cosim
