PYTHON := build/venv/bin/python
CONFIG := signoff/julswingslice.toml
CORNER ?= tt

.PHONY: all venv test signoff check lane plots pending blocks crossed-corners wire-loads clean sim rtl-check \
	offset-product-words error-map flow layout-plot

all: check

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q -n 4 --dist loadfile tests

signoff: venv
	$(PYTHON) tools/cputime.py signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

# The tests run beside the sign-off run, because each alone leaves cores idle for most of its time;
# the tests' output is printed once both have ended, and either failing fails the check.
check: venv sim rtl-check
	$(PYTHON) -m pytest -q -n 4 --dist loadfile tests > build/tests.log 2>&1 & tests=$$!; \
	$(PYTHON) tools/cputime.py signoff run $(CONFIG); signoff_status=$$?; \
	wait $$tests; tests_status=$$?; \
	cat build/tests.log; \
	echo "tests exit $$tests_status, signoff exit $$signoff_status"; \
	test $$tests_status -eq 0 && test $$signoff_status -eq 0
	@$(MAKE) --no-print-directory pending

# the main job: the transistor lane at one corner, with its eye plot
lane: venv sim
	LANE_PLOT=$(CURDIR)/build/lane_eye_$(CORNER).png signoff sim $(CONFIG) lane --corner $(CORNER)

# the training and bathtub plots take the parameter folder that the lane run has just measured
LANE_PARAMS := build/signoff/julswingslice.sim.lane/spec/lane/tt/params

plots: venv sim error-map
	-LANE_PLOT=$(CURDIR)/doc/plots/lane_eye_tt.png signoff sim $(CONFIG) lane --corner tt
	$(PYTHON) tools/plot_training.py $(LANE_PARAMS) doc/plots --corner tt --label "the tt block parameters of the lane bench"
	-CHANNEL_PLOT=$(CURDIR)/doc/plots/channel_loss.png signoff sim $(CONFIG) channel --corner tt

# the logic bench and the plot of its error map (the bench is also run by signoff run)
error-map: venv sim
	-signoff sim $(CONFIG) logic --corner tt --out build/error_map
	$(PYTHON) tools/plot_error_map.py build/error_map/spec/logic/tt doc/plots/error_map.png

# one seed of the offset bench with the product's 8 settle and 16 count words on the transistor
# slicers, without the ZQ part, about 6 CPU minutes (not run by signoff run). The bench's rows over
# 16 seeds read as missed or not measured on one seed, so their verdict is ignored here.
offset-product-words: venv
	-OFFSET_PRODUCT_WORDS=1 signoff sim $(CONFIG) offset --corner tt --out build/offset_product_words

clean:
	rm -rf build

# the model and the lane at every corner with the wire loads doubled, and the table of how each margin
# moves from the last sign-off run at the corners' own 0.15 fF (not run by signoff run); without a
# sign-off run the 0.15 fF runs are made here too. A failed run is written into the table as failed.
WIRE_LOADS := build/wire_loads
SIGNOFF_RUN := build/signoff/julswingslice
WIRE_LOADS_LOW = $(if $(wildcard $(SIGNOFF_RUN)/spec/lane),$(SIGNOFF_RUN),$(WIRE_LOADS)/cwire_0.15)
WIRE_LOADS_LOW_RUN = $(if $(wildcard $(SIGNOFF_RUN)/spec/lane),the sign-off run of make check in \`$(SIGNOFF_RUN)\`,signoff sim in \`$(WIRE_LOADS)/cwire_0.15\`)
wire-loads: venv sim
	$(if $(wildcard $(SIGNOFF_RUN)/spec/lane),,-signoff sim $(CONFIG) model lane --corner tt,ss,ff --out $(WIRE_LOADS)/cwire_0.15)
	-signoff sim $(CONFIG) model lane --corner tt,ss,ff --at cwire=0.3e-15 --out $(WIRE_LOADS)/cwire_0.3
	$(PYTHON) tools/wire_load_table.py $(WIRE_LOADS_LOW) $(WIRE_LOADS)/cwire_0.3 doc/wire_loads.md \
	  --low-run "$(WIRE_LOADS_LOW_RUN)" --high-run "signoff sim in \`$(WIRE_LOADS)/cwire_0.3\`"

# every block bench at every corner, for the design targets of the block benches (not run by signoff run);
# the corners of one bench run in turn because each run of a bench empties that bench's folder
BLOCK_BENCHES := serialiser driver channel strobe delay receive slicer ladder
blocks: venv
	mkdir -p build/blocks
	printf '%s\n' $(BLOCK_BENCHES) | xargs -P $$(nproc) -I{} sh -c \
	  'for corner in tt ss ff; do signoff sim $(CONFIG) {} --corner $$corner > build/blocks/{}.$$corner.txt 2>&1; \
	   cat build/signoff/julswingslice.sim.{}/spec/{}/$$corner/*.log > build/blocks/{}.$$corner.log; done'
	$(PYTHON) tools/blocks_table.py build/blocks

# each block's shortest bench, the delay bench and the impedance bench, once at each crossing of the
# specification's ranges that the locked corners leave out (not run by signoff run); each run has its own folder, and a failed run is written into the table.
# CROSSED_BENCHES may name a few benches to rerun; the table is written from every run in the folder.
CROSSED := build/crossed
CROSSED_BENCHES ?= serialiser driver channel strobe delay receive slicer ladder impedance
CROSSED_JOBS ?= 4
crossed-corners: venv sim
	mkdir -p $(CROSSED)
	printf '%s\n' $(CROSSED_BENCHES) | xargs -P $(CROSSED_JOBS) -I{} tools/crossed_corners.sh {} $(CROSSED)
	$(PYTHON) -m tools.crossed_table $(CROSSED) doc/crossed_corners.md

# SIMULATION BUILDS
# Verilator binaries of the model and logic benches, and the Icarus image of the reset test
MODEL_SV := model/model_files.sv $(filter-out model/model_files.sv,$(sort $(wildcard model/*.sv)))
RTL_SV := $(sort $(wildcard rtl/*.sv))
VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay -O2 -j 2

sim: build/sim/bringup/bringup_tb build/sim/model_eye/eye_tb build/sim/reset/reset_tb.vvp

build/sim/bringup/bringup_tb: benches/logic/bringup_tb.sv $(MODEL_SV) $(RTL_SV)
	rm -rf $(@D) && mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) -Mdir $(@D) -o $(@F) --top-module bringup_tb $(MODEL_SV) $(RTL_SV) $<

build/sim/model_eye/eye_tb: benches/model/eye_tb.sv $(MODEL_SV)
	rm -rf $(@D) && mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) -Mdir $(@D) -o $(@F) --top-module eye_tb $(MODEL_SV) $<

build/sim/reset/reset_tb.vvp: benches/logic/reset_tb.sv $(RTL_SV)
	mkdir -p $(@D)
	iverilog -g2012 -s reset_tb -o $@ $< $(RTL_SV)

# LOGIC LAYOUT
# the stock flow on the logic in build/flow, and the plot of its routed layout
FLOW_RESULTS := build/flow/results/asap7/julswingslice/base

flow: venv
	sh flow/run.sh

layout-plot:
	$(or $(PYTHON_EXE),$(error PYTHON_EXE must name the python with the klayout module)) \
	  tools/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/plots/logic_layout.png

# RTL CHECKS
# no latch and no undriven net after proc, and Verilator's lint with every warning on
rtl-check:
	TMPDIR=/tmp yosys -q -p "read_slang $(RTL_SV); hierarchy -top slice_logic; proc; check -assert"
	verilator --lint-only -Wall --timing --top-module slice_logic $(RTL_SV)
