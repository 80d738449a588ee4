IVERILOG ?= iverilog
PYTHON   ?= python3

RTL := rtl/aitq_logic.sv rtl/seq.sv rtl/dlf.sv rtl/dsm.sv rtl/bwservo.sv rtl/lockdet.sv \
       rtl/regs.sv rtl/bandcnt.sv

.PHONY: rtl test-rtl layout layout-picture

rtl: build/rtl/aitq_cosim.vvp

build/rtl/aitq_cosim.vvp: benches/cosim/aitq_cosim.sv $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s aitq_cosim -o $@ $^

test-rtl:
	$(PYTHON) -m pytest -q tests/test_rtl.py

# coarse bank layout, drawn from the kit's PCells with KLayout's Python module
PDK_ROOT     ?= /opt/pdk
PYTHON_EXE   ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PDK_ROOT

layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/cbank.py

layout-picture: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/picture.py build/layout/cbank.gds doc/cbank_layout.png

# the logic through the kit's stock OpenROAD flow, and its picture
FLOW_GDS ?= $(BUILD)/flow/results/ihp-sg13g2/aitq_logic/base/6_final.gds

.PHONY: flow logic-picture
flow:
	tclsh flow/run.tcl build/flow

logic-picture:
	@test -f $(FLOW_GDS) || { echo "logic-picture: $(FLOW_GDS) is missing, run make flow first"; exit 1; }
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(PYTHON_EXE) layout/picture.py $(FLOW_GDS) doc/logic_layout.png 600

# project set-up, benches and sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)

.PHONY: deps test test-unit signoff pending loop model crossings extracted

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test-unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl extracted
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending: open items"
	@grep -v '^\s*$$' signoff/pending

test: deps test-unit signoff pending

# The banks' extraction, reduced for the loop decks. signoff reads the reduced netlist through the
# cbank cell's extracted key in signoff/aitq.toml and matches it against the schematic.
extracted: layout
	signoff extract signoff/cbank.toml cbank
	$(PYTHON) layout/reduce.py build/extracted/cbank.spice build/layout/cbank.reduced.spice

loop: deps rtl extracted
	signoff sim signoff/aitq.toml loop --corner tt

model: deps rtl extracted
	signoff sim signoff/aitq.toml model --corner tt

# Tracking rows with sigma_e forced to 0.25 and 0.7 ps, outside CI, from the fitted parameters of the last
# model bench run at each corner (about 10 CPU-seconds a corner, model only).
SIGMA_CORNERS ?= tt ss ff

.PHONY: model-sigma
model-sigma: deps
	PYTHONPATH=. $(PYTHON) benches/model_sigma.py $(addprefix --corner ,$(SIGMA_CORNERS))

# Clock buffer delay spread at tt, ss and ff, outside CI: eight buffers a sample, pooled over the samples.
CLKBUF_CORNERS ?= tt ss ff
CLKBUF_SAMPLES ?= 8
CLKBUF_JOBS    ?= 3

.PHONY: clkbuf-spread
clkbuf-spread:
	@for corner in $(CLKBUF_CORNERS); do \
		signoff sim signoff/aitq.toml clkbuf --corner $$corner --samples $(CLKBUF_SAMPLES) -j $(CLKBUF_JOBS) \
			--out build/signoff/clkbuf_$$corner || exit 1; \
	done
	PYTHONPATH=. $(PYTHON) benches/clkbuf.py --pool $(addprefix build/signoff/clkbuf_,$(CLKBUF_CORNERS))

# Block benches at the range crossings, outside CI. The dco bench runs two ngspice at once on its own.
CROSSINGS_JOBS ?= 2

crossings: deps rtl
	$(PYTHON) -m aitq.crossings run --jobs $(CROSSINGS_JOBS)

# plots in doc/ from the benches' run folders
# BUILD can point at another clone's build folder (make plots BUILD=/tmp/ci/main/build), which is only read.
# The cold start is rerun in Icarus from the model bench's params.json, in a few seconds under build/plots.
BUILD        ?= build
PLOTS_CORNER ?= tt
PLOTS_ARGS   := --build $(BUILD) --scratch build/plots --corner $(PLOTS_CORNER)

.PHONY: plots
plots: layout-picture logic-picture
	$(PYTHON) doc/plots.py tuning $(PLOTS_ARGS) --out doc/tuning.png
	$(PYTHON) doc/plots.py cold $(PLOTS_ARGS) --out doc/lock_model.png
	$(PYTHON) doc/plots.py loop $(PLOTS_ARGS) --out doc/lock_loop.png
	$(PYTHON) doc/plots.py noise $(PLOTS_ARGS) --out doc/phase_noise.png
