# ----------------------------------------------------------------------------
# Makefile  build, benches and checks of rusty-splitter
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PYTHON     ?= python3
SIGNOFF    ?= signoff
CONFIG     := signoff/rusty_splitter.toml
CORNER     ?= tt
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES     := main_pair fb_amp fb_replica bias_mirror rdac6 cal_filter strongarm
NETLISTS   := $(LEAVES:%=build/netlists/%.spice) build/netlists/balun_core.spice
BENCHES    := ac loop startup cal cal_supply system noise comparator dac tone supply idle drift

.PHONY: all netlists rtl model deps check main signoff pending clean layout layout-plot crossings $(BENCHES)

all: netlists rtl model layout

# ---------------------------------------------------------------- netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlists -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no subckt $*" >&2; rm -f $@; exit 1; }

build/netlists/balun_core.spice: spice/balun_core.spice build/netlists/main_pair.spice build/netlists/fb_amp.spice build/netlists/fb_replica.spice
	cat $^ > $@

# ---------------------------------------------------------------- logic

rtl: build/rtl/sar_cal_cosim.vvp

build/rtl/sar_cal_cosim.vvp: rtl/sar_cal_cosim.sv rtl/sar_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sar_cal_cosim -o $@ $^

build/rtl/sar_cal_tb.vvp: tests/rtl/sar_cal_tb.sv rtl/sar_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sar_cal_tb -o $@ $^

# ---------------------------------------------------------------- model

model: build/model/rusty_splitter.osdi

build/model/rusty_splitter.osdi: model/rusty_splitter.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------- benches

$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

main: all
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# ---------------------------------------------------------------- layout

MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/layout/balun_core.gds

# Magic exits 0 after a Tcl error in batch mode, so the GDS is checked too.
build/layout/balun_core.gds: layout/balun_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/balun_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log >&2; echo "$@: not written" >&2; exit 1; }

layout-plot: build/layout/balun_core.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# ---------------------------------------------------------------- datasheet plots

.PHONY: plots

# reruns the ac and loop decks of the last sign-off run to write their curves
plots:
	$(PYTHON) doc/plots/plot_datasheet.py build/signoff/rusty_splitter

# ---------------------------------------------------------------- crossings

# CROSSINGS_ARGS="--cores 5-7 --schematic" pins the runs and keeps the core's schematic
CROSSINGS_ARGS ?=

crossings: all
	$(PYTHON) benches/crossings.py $(CROSSINGS_ARGS)

# ---------------------------------------------------------------- tone levels

# TONE_LEVELS are the differential output levels that the tone is sized for,
# and the smallest is the reference of the compression. A row missed at a
# large level still leaves its record, so the table is read whatever the
# exit status of signoff, and a run that left no record fails there.
TONE_LEVELS ?= 20m,200m,400m,800m,1000m,1200m,1400m
TONE_JOBS   ?= 3
TONE_RUNS   := build/signoff/rusty_splitter.sim.tone/spec/tone

.PHONY: tone-levels

tone-levels: all
	-$(SIGNOFF) sim $(CONFIG) tone --corner $(CORNER) --at level=$(TONE_LEVELS) -j $(TONE_JOBS)
	$(PYTHON) benches/measure.py tone-levels $(TONE_RUNS)/$(CORNER)_level_*

# ---------------------------------------------------------------- flow

.PHONY: flow

flow:
	env -u SIGNOFF_DIR $(PYTHON) flow/run_flow.py

# ---------------------------------------------------------------- logic bench and reset test

.PHONY: logic reset-test

logic: rtl model
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

build/rtl/reset_tb.vvp: benches/reset_tb.sv rtl/sar_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s reset_tb -o $@ $^

reset-test: build/rtl/reset_tb.vvp
	vvp -n $<

# ---------------------------------------------------------------- checks

deps:
	@$(PYTHON) -c 'import numpy, scipy, matplotlib, pytest' 2>/dev/null || \
	  $(PYTHON) -m pip install -q -r requirements.txt

check: deps all build/rtl/sar_cal_tb.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/rtl/sar_cal_tb.vvp

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
