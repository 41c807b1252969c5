set results $::env(FLOW_RESULTS)
set out $::env(FLOW_STA)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# slow, fast and typical corners
define_corners slow fast typ
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typ $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner {slow fast typ} {
    read_spef -corner $corner $results/6_final.spef
}

# worst path of each group
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3 > $out/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3 > $out/hold_$corner.rpt
}
check_setup -verbose > $out/check_setup.rpt

# slew, capacitance and fanout
report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes {slow fast} > $out/drv.rpt
set file [open $out/drv.rpt a]
foreach kind {slew capacitance fanout} {
    puts $file "max_${kind}_violations [sta::max_${kind}_violation_count]"
}
close $file

# typical power, conversion activity
read_vcd -scope sar_ctrl_activity/dut $::env(FLOW_VCD)
report_activity_annotation > $out/power_typ.rpt
report_power -scene typ -digits 6 >> $out/power_typ.rpt
