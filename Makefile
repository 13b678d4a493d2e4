# ------------------------------------------------------------------------------
# Makefile  build, typical-corner benches and tests of savanna-rx
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/savanna_rx.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac noise loop cin offset power pd wake func eye1m eye2m
STIM     := build/stim
RTL      := build/rtl

.PHONY: all build stim rtl typical test unit signoff clean

all: typical

build: stim rtl

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

stim: $(STIM)/light_5ua.spice $(STIM)/light_1ma.spice $(STIM)/light_2ma.spice

$(STIM)/light_5ua.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_5ua --ipp 5e-6 --patterns 4 \
	    --spice $@ --bits $(STIM)/light_5ua.json

$(STIM)/light_1ma.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_1ma --ipp 1e-3 --patterns 8 \
	    --spice $@ --bits $(STIM)/light_1ma.json

$(STIM)/light_2ma.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_2ma --ipp 2e-3 --patterns 8 \
	    --spice $@ --bits $(STIM)/light_2ma.json

# ------------------------------------------------------------------------------
# Sequencer for co-simulation
# ------------------------------------------------------------------------------

rtl: $(RTL)/rx_sequencer.vvp

$(RTL)/rx_sequencer.vvp: rtl/rx_sequencer.sv
	@mkdir -p $(RTL)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Benches and tests
# ------------------------------------------------------------------------------

typical: build
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: build unit signoff

clean:
	rm -rf build
