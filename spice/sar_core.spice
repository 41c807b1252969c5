* analog top of the sub-binary sar converter
.subckt sar_core vin gnd_sense vref clk_pad clk decision
+ sample_p sample_t sample_n
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10
+ shift trim0 trim1 trim2 trim3 trim4 trim5 trim6 fine0 fine1 fine2 cmp_en
+ vdd vss

* sampling switches. the test switch passes only gnd_sense, so it is an nmos
* alone (test_switch)
xsp_b sample_p vss vss vdd vdd sp_b sky130_fd_sc_hd__inv_2
xsp sp_b vss vss vdd vdd sp_on sky130_fd_sc_hd__inv_2
xst_b sample_t vss vss vdd vdd st_b sky130_fd_sc_hd__inv_2
xst st_b vss vss vdd vdd st_on sky130_fd_sc_hd__inv_2
xsn_b sample_n vss vss vdd vdd sn_b sky130_fd_sc_hd__inv_2
xsn sn_b vss vss vdd vdd sn_on sky130_fd_sc_hd__inv_2
* a charge reservoir on the input side of the switch: the switch's channel
* charge at turn-off divides toward it, so the bend of the sampled charge
* falls by about a fifth (1.97 to 1.57 lsb at ff_hot, pedestal bench). two
* kit mim units of 28 x 28 um, about 3.1 pf, bottom plate on vss; a larger
* one gave no more
xcin_a vin vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcin_b vin vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xswin vin top_p sp_on sp_b vdd vss sample_switch
xswtest gnd_sense top_p st_on vdd vss test_switch
xswref gnd_sense top_n sn_on sn_b vdd vss sample_switch

* routes outside the drawn arrays, an estimate until the top level is drawn:
* about 100 um of met4 at about 0.1 ff/um from each array's top-plate port to
* its switches and isolation device, and 50 um on to the comparator. the
* arrays' own wiring comes from their extracted layout
cwire_p top_p vss 10f
cwire_n top_n vss 10f
cwire_cp cmp_p vss 5f
cwire_cn cmp_n vss 5f

* p array and drivers
xdp1 dp1 vss vss vdd vdd dp1_b sky130_fd_sc_hd__inv_2
xdp2 dp2 vss vss vdd vdd dp2_b sky130_fd_sc_hd__inv_2
xdp3 dp3 vss vss vdd vdd dp3_b sky130_fd_sc_hd__inv_2
xdp4 dp4 vss vss vdd vdd dp4_b sky130_fd_sc_hd__inv_2
xdp5 dp5 vss vss vdd vdd dp5_b sky130_fd_sc_hd__inv_2
xdp6 dp6 vss vss vdd vdd dp6_b sky130_fd_sc_hd__inv_2
xdp7 dp7 vss vss vdd vdd dp7_b sky130_fd_sc_hd__inv_2
xdp8 dp8 vss vss vdd vdd dp8_b sky130_fd_sc_hd__inv_2
xdp9 dp9 vss vss vdd vdd dp9_b sky130_fd_sc_hd__inv_2
xdp10 dp10 vss vss vdd vdd dp10_b sky130_fd_sc_hd__inv_2
xup2 up2 vss vss vdd vdd up2_b sky130_fd_sc_hd__inv_2
xup4 up4 vss vss vdd vdd up4_b sky130_fd_sc_hd__inv_2
xup5 up5 vss vss vdd vdd up5_b sky130_fd_sc_hd__inv_2
xup6 up6 vss vss vdd vdd up6_b sky130_fd_sc_hd__inv_2
xup7 up7 vss vss vdd vdd up7_b sky130_fd_sc_hd__inv_2
xup8 up8 vss vss vdd vdd up8_b sky130_fd_sc_hd__inv_2
xup9 up9 vss vss vdd vdd up9_b sky130_fd_sc_hd__inv_2
xup10 up10 vss vss vdd vdd up10_b sky130_fd_sc_hd__inv_2
* trim6 lowers pt6 at the shift, so its driver takes the level as it is
xtrim6 trim6 vss vss vdd vdd t6_b sky130_fd_sc_hd__buf_2
xfine0 fine0 vss vss vdd vdd q1_b sky130_fd_sc_hd__inv_2
xfine1 fine1 vss vss vdd vdd q2_b sky130_fd_sc_hd__inv_2
xfine2 fine2 vss vss vdd vdd q4_b sky130_fd_sc_hd__inv_2
xdrvp dp1_b dp2_b dp3_b dp4_b dp5_b dp6_b dp7_b dp8_b dp9_b dp10_b
+ up2_b up4_b up5_b up6_b up7_b up8_b up9_b up10_b t6_b q1_b q2_b q4_b sn_on
+ pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7 pdp8 pdp9 pdp10
+ pup2 pup4 pup5 pup6 pup7 pup8 pup9 pup10 pt6 pq1 pq2 pq4 fine
+ vref vdd vss dac_driver_p
xcdacp top_p pdp1 pdp2 pdp3 pdp4 pdp5 pdp6 pdp7 pdp8 pdp9 pdp10
+ pup2 pup4 pup5 pup6 pup7 pup8 pup9 pup10 pt6 fine pq1 pq2 pq4 vss cdac_p

* n array and drivers
* a step up lowers dn1 and dn3, so their drivers take the step's level as it is
xdn1 up1 vss vss vdd vdd dn1_b sky130_fd_sc_hd__buf_2
xdn3 up3 vss vss vdd vdd dn3_b sky130_fd_sc_hd__buf_2
xshift shift vss vss vdd vdd s_b sky130_fd_sc_hd__inv_2
xtrim0 trim0 vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_2
xtrim1 trim1 vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_2
xtrim2 trim2 vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_2
xtrim3 trim3 vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_2
xtrim4 trim4 vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_2
xtrim5 trim5 vss vss vdd vdd t5_b sky130_fd_sc_hd__inv_2
xdrvn dn1_b dn3_b s_b t0_b t1_b t2_b t3_b t4_b t5_b
+ ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vref vdd vss dac_driver_n
xcdacn top_n ndn1 ndn3 ns nt0 nt1 nt2 nt3 nt4 nt5 vss cdac_n

* reference
xdecap vref vss ref_decap

* comparator
xcmpen cmp_en vss vss vdd vdd cmp_en_buf sky130_fd_sc_hd__buf_2
xclk clk_pad cmp_en_buf clk clk_cmp vdd vss clock_buffer
* the comparator's gates are held at gnd_sense while the plates sample, and
* join the plates with the comparator enable, 31 ns after the switches open,
* so that their charge at the input stays out of the sampled charge
xjoin cmp_en vss vss vdd vdd join sky130_fd_sc_hd__buf_2
xhold sample_n vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xisop top_p cmp_p gnd_sense join hold vdd vss plate_isolation
xison top_n cmp_n gnd_sense join hold vdd vss plate_isolation
xcmp cmp_p cmp_n clk_cmp outp outn vdd vss strongarm
xlatch outp outn q q_b vdd vss sr_latch
xdecision q vss vss vdd vdd decision sky130_fd_sc_hd__buf_2
* equal load on the latch's other side
xdummy q_b vss vss vdd vdd dummy sky130_fd_sc_hd__buf_2
.ends sar_core
