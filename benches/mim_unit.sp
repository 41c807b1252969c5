one cap_mim_m3_1 unit of the arrays, its capacitance at this corner

* a hundred units, each its own instance, so that in a mismatch sample
* their mean is within 0.3 % of the corner's unit
.subckt ten_units plate
xunit0 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit1 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit2 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit3 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit4 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit5 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit6 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit7 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit8 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xunit9 plate 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends ten_units

vdrive plate 0 dc 0 ac 1
xten0 plate ten_units
xten1 plate ten_units
xten2 plate ten_units
xten3 plate ten_units
xten4 plate ten_units
xten5 plate ten_units
xten6 plate ten_units
xten7 plate ten_units
xten8 plate ten_units
xten9 plate ten_units

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_ff = abs(i(vdrive)) / (2 * pi * 1e6) * 1e15 / 100
print unit_ff
.endc
.end
