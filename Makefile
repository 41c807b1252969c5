SHELL := bash
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup build layout images convert trim flow linearity spectrum plots yield threshold-curves test check signoff pending crossings clean

.DEFAULT_GOAL := all
include mk/ctrl.mk

all: build convert

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: spice/cdac_p.spice spice/cdac_n.spice layout ctrl

spice/cdac_p.spice spice/cdac_n.spice: scripts/gen_cdac.py radix_sar/arrays.py
	$(PYTHON) scripts/gen_cdac.py

LAYOUTS := build/layout/cdac_p.gds build/layout/cdac_n.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: scripts/draw_cdac.py radix_sar/arrays.py
	$(PYTHON) scripts/draw_cdac.py

images: $(LAYOUTS)
	klayout -zz -r scripts/plot_cdac.py

convert: build
	signoff sim signoff/adc.toml convert --corner $(CORNER)

TRIM_DITHERS ?= 0 2 4 6

trim: build
	RADIX_SAR_DITHERS="$(TRIM_DITHERS)" signoff sim signoff/adc.toml weights --corner $(CORNER)
	@mkdir -p build/trim
	cp build/signoff/adc.sim.weights/spec/weights/$(CORNER)/weight_table.txt build/trim/weight_table_$(CORNER).txt
	@cat build/trim/weight_table_$(CORNER).txt

# block benches at the crossings of the specification's ranges, outside CI;
# each bench at each crossing is one signoff sim, JOBS of them at a time
CROSSINGS := ss_cold_typ_rc ff_hot_1v62 ss_rc_low ff_rc_high
CROSSING_BENCHES := comparator comparator_noise sample_switch pedestal dac_settle threshold
CROSSING_CONVERT := ff_hot_1v62
JOBS ?= 8

crossings: build
	@rm -rf build/crossings && mkdir -p build/crossings
	@{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	     echo "$$bench $$corner"; done; done; \
	   for corner in $(CROSSING_CONVERT); do echo "convert $$corner"; done; } | \
	 xargs -P $(JOBS) -L 1 sh -c 'echo "== $$0 at $$1"; \
	   signoff sim crossings/adc.toml $$0 --corner $$1 -j 1 --out build/crossings/run.$$0.$$1 \
	   > build/crossings/$$0.$$1.log 2>&1 || true'
	$(PYTHON) scripts/crossings_table.py build/crossings doc/crossings.md

# records on the model, rebuilt from the block runs of the last sign-off run
RUN ?= build/signoff/adc
LABEL ?= $(RUN)

linearity:
	$(PYTHON) scripts/model_records.py linearity $(RUN) doc/linearity.md --label "$(LABEL)"

spectrum:
	$(PYTHON) scripts/model_records.py spectrum $(RUN) doc/spectrum.md --label "$(LABEL)"

plots:
	$(PYTHON) scripts/model_records.py plots $(RUN) doc --label "$(LABEL)"

# the model bench over fixed-seed mismatch samples at each CI corner, outside
# CI. a sample takes about a core-minute, so the default run takes some 40
# minutes on eight cores. CI's sign-off run takes signoff's default seed 0
# (samples 1 to 8), and this seed draws samples of its own (42420001 on)
YIELD_CORNERS := tt ss_cold ff_hot
YIELD_SAMPLES ?= 100
YIELD_SEED ?= 4242
YIELD_LABEL ?=

yield: build
	@rm -rf build/yield && mkdir -p build/yield
	@for corner in $(YIELD_CORNERS); do \
	  echo "== model at $$corner, $(YIELD_SAMPLES) samples, log in build/yield/$$corner.log"; \
	  signoff sim signoff/adc.toml model --corner $$corner --samples $(YIELD_SAMPLES) \
	    --seed $(YIELD_SEED) -j $(JOBS) --out build/yield/$$corner \
	    > build/yield/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) scripts/yield_record.py build/yield doc/yield.md --seed $(YIELD_SEED) \
	  --samples $(YIELD_SAMPLES) --corners $(YIELD_CORNERS) $(if $(YIELD_LABEL),--label "$(YIELD_LABEL)")

# the floating plates' threshold curves that the model takes, from threshold
# bench runs at tt, ss_cold and ff_hot (a sign-off run folder, or the --out
# folders of signoff sim runs)
CURVE_RUNS ?= build/signoff/adc

threshold-curves:
	$(PYTHON) scripts/threshold_curves.py --label "$(LABEL)" $(CURVE_RUNS)

flow: build
	bash flow/run_flow.sh

test:
	$(PYTHON) -m pytest -q tests

# the trim, dc and threshold benches each run four to six simulations side
# by side. with some 25 simulations on eight cores each ran at half speed, so
# the benches' ngspice processes now wait for one of the machine's cores
# (radix_sar/simulate.py, core_slot), and signoff keeps six benches going to
# fill them
SIGNOFF_JOBS ?= 6

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: setup build test signoff pending

clean:
	rm -rf build
