PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD ?= build

CTRL_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CTRL_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_MODELS := -l $(CTRL_KIT_VERILOG)/primitives.v -l $(CTRL_KIT_VERILOG)/sky130_fd_sc_hd.v
CTRL_IVERILOG := iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=
CTRL_VECTORS := tests/cases/sar_ctrl_vectors.txt

.PHONY: ctrl ctrl-test ctrl-synth ctrl-cosim

ctrl: $(BUILD)/sar_ctrl_cosim.vvp $(BUILD)/sar_ctrl_tb.vvp

$(BUILD)/sar_ctrl_cosim.vvp: rtl/sar_ctrl.sv benches/include/sar_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s sar_ctrl_cosim -o $@ $^ $(CTRL_KIT_MODELS)

$(BUILD)/sar_ctrl_tb.vvp: rtl/sar_ctrl.sv benches/sar_ctrl_tb.sv
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s sar_ctrl_tb -o $@ $^ $(CTRL_KIT_MODELS)

$(CTRL_VECTORS): scripts/ctrl_vectors.py radix_sar/code.py
	PYTHONPATH=. $(PYTHON) scripts/ctrl_vectors.py $@

ctrl-test: $(BUILD)/sar_ctrl_tb.vvp $(CTRL_VECTORS)
	vvp -n $(BUILD)/sar_ctrl_tb.vvp +vectors=$(CTRL_VECTORS)

# lpflow cells are isolation cells, which the flow does not place either
ctrl-synth: rtl/sar_ctrl.sv
	@mkdir -p $(BUILD)/sar_ctrl_synth
	yosys -q -l $(BUILD)/sar_ctrl_synth/yosys.log -p "\
	    read_liberty -lib $(CTRL_KIT_LIB); \
	    read_slang $<; \
	    synth -top sar_ctrl -flatten; \
	    dfflibmap -liberty $(CTRL_KIT_LIB) -dont_use *lpflow*; \
	    abc -liberty $(CTRL_KIT_LIB) -dont_use *lpflow*; \
	    opt_clean; \
	    check -assert; \
	    write_verilog -noattr $(BUILD)/sar_ctrl_synth/sar_ctrl.v; \
	    tee -o $(BUILD)/sar_ctrl_synth/stat.txt stat -liberty $(CTRL_KIT_LIB)"
	@grep -E "cells$$|sky130_fd_sc_hd__(df|dl|edf)" $(BUILD)/sar_ctrl_synth/stat.txt

# A manual run of the co-simulation deck. signoff puts the project's root in
# place of $ROOT. Here it is the path from the run folder, relative because
# ngspice lowers the case of the .vvp path.
CTRL_COSIM_RUN := $(BUILD)/ctrl_cosim

ctrl-cosim: $(BUILD)/sar_ctrl_cosim.vvp
	@mkdir -p $(CTRL_COSIM_RUN)
	sed -e "s|\$$ROOT|$$(realpath --relative-to=$(CTRL_COSIM_RUN) .)|g" -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' \
	    benches/ctrl_cosim.sp > $(CTRL_COSIM_RUN)/ctrl_cosim.sp
	cd $(CTRL_COSIM_RUN) && ngspice -b ctrl_cosim.sp
