# ----------------------------------------------------------------------------
# Makefile : Fretta build, simulation and tests
# ----------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

RTL_OUT  := build/rtl/fretta_sar.vvp

.PHONY: all setup rtl sim test pytest signoff pending clean

all: rtl

# Python packages that the measurement scripts import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Logic for the whole-ADC bench
rtl: $(RTL_OUT)

$(RTL_OUT): rtl/fretta_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# Main job: the whole ADC at the typical corner
sim: setup rtl
	$(SIGNOFF) sim signoff/fretta.toml levels --corner tt

# Tests, then every sign-off configuration
test: setup rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: rtl
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

clean:
	rm -rf build
