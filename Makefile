# ------------------------------------------------------------------------------
# Makefile  build, typical-corner benches and tests of savanna-rx
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/savanna_rx.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac noise loop cin offset power pd por wake func eye10u eye100u eye300u eye1m eye2m \
            cid steps model seq seqreset flow
STIM     := build/stim
RTL      := build/rtl
GDS      := build/gds
PDK_ROOT ?= /opt/pdk
KLAYOUT  ?= klayout

.PHONY: all build stim rtl cells layout layout-image typical test unit signoff clean agc-levels agc-threshold \
        steps-long crossings core-dc plots

all: typical

build: stim rtl cells layout

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

stim: $(STIM)/light_5ua.spice $(STIM)/light_1ma.spice $(STIM)/light_2ma.spice \
      $(STIM)/light_10ua.spice $(STIM)/light_100ua.spice $(STIM)/light_300ua.spice \
      $(STIM)/light_25ua.spice $(STIM)/light_30ua.spice \
      $(STIM)/light_15u5_s16.spice $(STIM)/light_15u5_s64.spice \
      $(STIM)/light_wake.spice $(STIM)/light_cid_5u.spice $(STIM)/light_cid_1m.spice \
      $(STIM)/light_steps.spice

# ten whole patterns after ready
$(STIM)/light_5ua.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_5ua --ipp 5e-6 --patterns 13 \
	    --spice $@ --bits $(STIM)/light_5ua.json

$(STIM)/light_1ma.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_1ma --ipp 1e-3 --patterns 8 \
	    --spice $@ --bits $(STIM)/light_1ma.json

$(STIM)/light_2ma.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_2ma --ipp 2e-3 --patterns 8 \
	    --spice $@ --bits $(STIM)/light_2ma.json

# middle levels of the gain control, eight patterns each
# The 100 uA p-p eye takes the data phase that left out furthest from its
# level at ready at tt while the holds had the regulation bleed alone.
SEED_100 := 113

$(STIM)/light_%ua.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_$*ua --ipp $*e-6 --patterns 8 $(if $(SEED_$*),--seed $(SEED_$*)) \
	    --spice $@ --bits $(STIM)/light_$*ua.json

# 15.5 uA p-p at ss_cold with two data phases, the seed moving the bits held
# at the release and at the gear shift
$(STIM)/light_15u5_s%.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_15u5_s$* --ipp 15.5e-6 --patterns 8 --seed $* \
	    --spice $@ --bits $(STIM)/light_15u5_s$*.json

# dark until the lit power-down of the wake bench, 1 mA p-p from there on
$(STIM)/light_wake.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_wake --ipp 1e-3 --patterns 8 \
	    --dark-until 5.9e-6 --start 5.91e-6 \
	    --spice $@ --bits $(STIM)/light_wake.json

# 72 ones, a pattern and 72 zeros from 3.71 us, 1.7 us after ready
CID_RUNS := --run 576:1:72 --run 775:0:72
CID_5u   := 5e-6
CID_1m   := 1e-3

$(STIM)/light_cid_%.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_cid_$* --ipp $(CID_$*) --patterns 6 $(CID_RUNS) \
	    --spice $@ --bits $(STIM)/light_cid_$*.json

# 5 uA p-p stepped to 1 mA p-p at 3.53 us and back at 6.80 us, both mid-pattern
STEPS := --ipp 5e-6 --step-bit 548 --step-ratio 200 --step-back-bit 1056

$(STIM)/light_steps.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_steps $(STEPS) --patterns 12 \
	    --spice $@ --bits $(STIM)/light_steps.json

$(STIM)/light_steps_long.spice: tools/prbs.py
	@mkdir -p $(STIM)
	$(PYTHON) tools/prbs.py --name light_steps_long $(STEPS) --patterns 50 \
	    --spice $@ --bits $(STIM)/light_steps_long.json

# ------------------------------------------------------------------------------
# Sequencer for co-simulation
# ------------------------------------------------------------------------------

CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CLOCK_GATE   := $(RTL)/sg13g2_slgcp_1.v

rtl: $(RTL)/rx_sequencer.vvp

# Icarus can't compile the kit's whole cell file (edge paths with ifnone), so
# the clock gate and its latch primitive are cut out of it into build/.
$(CLOCK_GATE): $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v
	@mkdir -p $(RTL)
	{ echo '`timescale 1ns/10ps'; \
	  sed -n '/^primitive ihp_latch (/,/^endprimitive/p' $(CELL_VERILOG)/sg13g2_udp.v; \
	  sed -n '/^module sg13g2_slgcp_1 /,/^endmodule/p' $(CELL_VERILOG)/sg13g2_stdcell.v; } > $@
	grep -q '^endprimitive' $@ && grep -q '^endmodule' $@ || { rm -f $@; exit 1; }

$(RTL)/rx_sequencer.vvp: rtl/rx_sequencer.sv $(CLOCK_GATE)
	iverilog -g2012 -s rx_sequencer -o $@ $^

# ------------------------------------------------------------------------------
# Sequencer in kit cells
# ------------------------------------------------------------------------------

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

cells: $(RTL)/rx_sequencer_cells.spice

$(RTL)/rx_sequencer_cells.json: rtl/rx_sequencer.sv flow/synth_cells.tcl
	@mkdir -p $(RTL)
	SEQ_LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib SEQ_RTL=$< SEQ_JSON=$@ \
	    yosys -q -l $(RTL)/rx_sequencer_cells.log -c flow/synth_cells.tcl

$(RTL)/rx_sequencer_cells.spice: $(RTL)/rx_sequencer_cells.json flow/cells_spice.py
	$(PYTHON) flow/cells_spice.py --json $< --kit $(STDCELL)/spice/sg13g2_stdcell.spice \
	    --top rx_sequencer --name rx_sequencer_cells --out $@

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------

KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz

layout: $(GDS)/rx_core.gds

$(GDS)/rx_core.gds: layout/rx_core.py
	@mkdir -p $(GDS)
	$(KLAYOUT_RUN) -r layout/rx_core.py -rd out=$@

# The picture is committed, so it is remade only on request.
layout-image: $(GDS)/rx_core.gds
	$(KLAYOUT_RUN) -r layout/rx_core_image.py -rd gds=$< -rd png=doc/img/rx_core_layout.png

# ------------------------------------------------------------------------------
# Benches and tests
# ------------------------------------------------------------------------------

# Every bench runs, and the target fails at the end if any of them missed.
typical: build
	@missed=""; \
	for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a miss or an error at tt:$$missed"; exit 1; fi

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: build unit signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Gain-control runs outside CI
# ------------------------------------------------------------------------------

OUTSIDE       := benches/outside_ci.toml
LEVELS        ?= 10e-6 46e-6 100e-6 300e-6 2e-3
SEEDS         ?= 127
CORNERS       := tt ss_cold ss_hot ff_hot
LEVEL_CORNERS ?= $(CORNERS) tt_lv_cold
AGC_DIR       := build/agc

# Each level and data phase regenerates build/stim/light_level, so they go one
# at a time and the corners of one run side by side. The seed of the PRBS
# moves only the data phase, and with it the bits held at the release.
agc-levels: build
	@rm -rf $(AGC_DIR)/levels; mkdir -p $(AGC_DIR)/levels
	@for level in $(LEVELS); do for seed in $(SEEDS); do \
	    $(PYTHON) tools/prbs.py --name light_level --ipp $$level --patterns 8 --seed $$seed \
	        --spice $(STIM)/light_level.spice --bits $(STIM)/light_level.json || exit 1; \
	    for corner in $(LEVEL_CORNERS); do \
	        $(SIGNOFF) sim $(OUTSIDE) eyelevel --corner $$corner \
	            --out $(AGC_DIR)/levels/$$level.$$seed/$$corner \
	            > $(AGC_DIR)/levels/$$level.$$seed.$$corner.log 2>&1 & \
	    done; wait; \
	    for corner in $(LEVEL_CORNERS); do \
	        echo "== $$level A p-p, seed $$seed, at $$corner"; \
	        grep '^eyelevel' $(AGC_DIR)/levels/$$level.$$seed.$$corner.log || exit 1; \
	    done; \
	done; done

agc-threshold:
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) detthr --corner $$corner \
	        --out $(AGC_DIR)/threshold/$$corner | grep '^detthr' || exit 1; \
	done

# The decay after the step back down outlasts the CI run of steps, so this
# run goes on 34 us past it. The corners run side by side.
steps-long: build $(STIM)/light_steps_long.spice
	@rm -rf $(AGC_DIR)/steps; mkdir -p $(AGC_DIR)/steps
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(OUTSIDE) stepslong --corner $$corner \
	        --out $(AGC_DIR)/steps/$$corner > $(AGC_DIR)/steps/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CORNERS); do \
	    echo "== $$corner"; grep '^stepslong' $(AGC_DIR)/steps/$$corner.log || exit 1; \
	done

# ------------------------------------------------------------------------------
# Crossings of the ranges and the core's DC sweep, outside CI
# ------------------------------------------------------------------------------

CROSSINGS       := ff_lv_hot_bcs ss_cold_bcs ff_lv_hot_wcs ss_hv_cold_wcs
CROSSING_BENCH  := ac noise func eye1m wake
CROSSING_DIR    := build/crossings

# One worker a corner; each corner runs its benches in turn in its own folder.
crossings: build
	@rm -rf $(CROSSING_DIR); mkdir -p $(CROSSING_DIR)
	@for corner in $(CROSSINGS); do \
	    ( for bench in $(CROSSING_BENCH); do \
	        $(SIGNOFF) sim $(OUTSIDE) $$bench --corner $$corner \
	            --out $(CROSSING_DIR)/$$corner/$$bench; \
	      done > $(CROSSING_DIR)/$$corner.log 2>&1 ) & \
	done; wait
	@cat $(addprefix $(CROSSING_DIR)/,$(addsuffix .log,$(CROSSINGS))) | grep -E '^[a-z0-9]+ [a-z_0-9]+:|^row'

core-dc:
	@for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(OUTSIDE) coredc --corner $$corner \
	        --out $(AGC_DIR)/coredc/$$corner | grep '^coredc' || exit 1; \
	done

# ------------------------------------------------------------------------------
# Datasheet plots from the last whole signoff run
# ------------------------------------------------------------------------------

PLOT_VENV := build/plotvenv
PLOT_RUN  ?= build/signoff/savanna_rx/spec

# Every plot is tried, and the script names each one it could not draw.
plots: stim
	@test -x $(PLOT_VENV)/bin/python || { python3 -m venv $(PLOT_VENV) && \
	    $(PLOT_VENV)/bin/pip install -q --disable-pip-version-check matplotlib; }
	$(PLOT_VENV)/bin/python tools/plot_curves.py $(PLOT_RUN)
