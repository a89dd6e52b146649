# ----------------------------------------------------------------------------
# Makefile : Fretta build, simulation and tests
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

# The crossed corners run outside CI, once after a change to a block, and
# their results are recorded in doc/corners.rst
CROSSINGS := signoff/crossings.toml
CONFIGS  := $(filter-out $(CROSSINGS),$(CONFIGS))

RTL_OUT  := build/rtl/fretta_sar.vvp
MODEL_OUT := build/model/fretta_model.vvp
MODEL_SRC := model/fretta_model_pkg.sv model/input_sampler.sv model/stage1_array.sv \
             model/comparator_model.sv model/residue_amplifier.sv model/stage2_array.sv \
             model/fretta_model.sv model/model_bench.sv rtl/fretta_sar.sv

MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT   := build/layout/residue_amp.gds
PICTURE  := doc/residue_amp_layout.png
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
STAMP_FILE := stamp.txt

.PHONY: all setup rtl model layout picture flow logic-bench sim test pytest signoff crossings gain-mismatch datasheet pending clean

all: rtl model layout

# Python packages that the measurement scripts import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Logic for the whole-ADC bench
rtl: $(RTL_OUT)

$(RTL_OUT): rtl/fretta_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Real-number model with its file-driven bench. The model bench compiles
# its own copy in its run folder, so nothing built here is reused by it.
model: $(MODEL_OUT)

$(MODEL_OUT): $(MODEL_SRC)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(MODEL_SRC)

# Drawn residue amplifier core
layout: $(LAYOUT)

$(LAYOUT): layout/residue_amp.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/residue_amp.tcl \
	    < /dev/null > build/layout/residue_amp.log 2>&1
	@test -s $@ || { tail -20 build/layout/residue_amp.log; exit 1; }

# Logic through the OpenROAD flow, with slack, routing and power
flow:
	$(PYTHON) flow/run.py

# Logic bench around the model and reset test, in Icarus. The command
# prints its failure count and exits 0 for the sign-off row, so the count
# is checked here.
logic-bench:
	@mkdir -p build/logic
	$(PYTHON) -m fretta.logic > build/logic/result.txt
	@cat build/logic/result.txt
	@grep -qx 'failures = 0' build/logic/result.txt

# Picture of the drawn core for the documents (committed)
picture: $(PICTURE)

$(PICTURE): $(LAYOUT) layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $(LAYOUT) $@

# Main job: one nominal conversion run of the whole ADC at the typical corner
sim: setup rtl layout
	$(SIGNOFF) sim signoff/fretta.toml levels --corner tt --samples 0

# Tests, then every sign-off configuration
test: setup rtl layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# signoff empties each run folder, so the stamp (commit and GDS digest) is
# taken before the run and written into the folder after it
signoff: rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(PYTHON) -m fretta.stamp > build/stamp_$$name.txt || exit 1; \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	    mkdir -p build/signoff/$$name; \
	    mv build/stamp_$$name.txt build/signoff/$$name/$(STAMP_FILE); \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

crossings: rtl layout
	$(SIGNOFF) run $(CROSSINGS)

# Inter-stage gain error under mismatch, recorded in doc/corners.rst
gain-mismatch: rtl layout
	$(SIGNOFF) sim signoff/fretta.toml residue --corner tt --samples 10

# Datasheet tables and plots from the last sign-off run (committed). Extra
# arguments go in DATASHEET_ARGS, for example --plots-from FOLDER.
datasheet: setup
	$(PYTHON) -m fretta.datasheet $(DATASHEET_ARGS)

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

clean:
	rm -rf build
