SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/risinj.toml

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists test lock lock-deck lock-figure lock-settling lock-bench osc signoff crossings logic clean layout

CORNER ?= tt
LOCK_WIDTH ?= 2

all: netlists

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

LOGIC_RTL := $(wildcard rtl/*.sv)
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

netlists: $(NETLISTS) build/logic/risinj_ctrl.v build/logic/risinj_ctrl.spice

# xschem exits 0 on a broken schematic, so the subcircuit line is checked
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the logic on kit cells; abc can hang without TMPDIR=/tmp
build/logic/risinj_ctrl.v build/logic/risinj_ctrl.json &: $(LOGIC_RTL) rtl/synth.tcl
	@mkdir -p build/logic
	LOGIC_OUT=build/logic TMPDIR=/tmp yosys -q -l build/logic/synth.log -c rtl/synth.tcl

build/logic/risinj_ctrl.spice: build/logic/risinj_ctrl.json rtl/cells_to_spice.py
	$(PYTHON) rtl/cells_to_spice.py $< $(CELL_SPICE) $@

# the logic's cocotb bench on the loop model and its reset test, as the sign-off runs them
logic: setup
	@mkdir -p build/logic
	set -o pipefail; $(PYTHON) benches/logic.py | tee build/logic/bench.txt

test: setup netlists
	$(PYTHON) -m pytest -q tests

# closed loop at typical on the whole transistor deck, from a phase error; the figure stays in build/run
lock: setup netlists
	set -o pipefail; $(PYTHON) benches/lock_whole.py --corner tt --width $(LOCK_WIDTH) | tee build/lock_deck_tt.txt

# the same at any corner, outside CI
lock-deck: setup netlists
	set -o pipefail; $(PYTHON) benches/lock_whole.py --corner $(CORNER) --width $(LOCK_WIDTH) \
	  | tee build/lock_deck_$(CORNER).txt

# the last typical run's acquisition against the loop model over the settling
lock-settling: setup
	set -o pipefail; $(PYTHON) benches/lock_settling.py --corner tt | tee build/lock_settling_tt.txt

# the committed figures, drawn again from the last typical run and its comparison
lock-figure: setup
	$(PYTHON) benches/lock_whole.py --corner tt --redraw doc/figures/lock_tt.png
	$(PYTHON) benches/lock_settling.py --corner tt --redraw doc/figures/lock_settling_tt.png

# the lock bench of the sign-off (two-run method) at one corner
lock-bench: setup netlists
	set -o pipefail; signoff sim $(CONFIG) lock --corner $(CORNER) | tee build/lock_$(CORNER).txt

osc: setup netlists
	signoff sim $(CONFIG) osc --corner tt
	cp build/signoff/risinj.sim.osc/spec/osc/tt/tuning.png doc/figures/tuning_tt.png

signoff: setup netlists
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,tt_rc_high,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high
CROSSING_BENCHES := osc det pump inj clk
crossings: setup netlists
	set -o pipefail; signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(or $(JOBS),8) --out build/crossings | tee build/crossings.txt

clean:
	rm -rf build

# phase noise by source at tt, redrawn from the spectra that the model bench writes
.PHONY: phase-noise phase-noise-figure
MODEL_RUN ?= build/model_tt
MODEL_SPECTRA := $(MODEL_RUN)/spec/model/tt/noise_spectra.csv

phase-noise: setup netlists
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(MODEL_RUN)
	$(PYTHON) benches/noise_figure.py $(MODEL_SPECTRA) doc/figures/phase_noise_tt.png

phase-noise-figure: setup
	$(PYTHON) benches/noise_figure.py $(MODEL_SPECTRA) doc/figures/phase_noise_tt.png

# tank_tune drawn in Magic, and its figure from the GDS
layout: build/layout/tank_tune.gds doc/figures/tank_tune_layout.png

build/layout/tank_tune.gds: layout/tank_tune.tcl build/xschem/tank_tune.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/magic.log
	@grep -q '^magic drc: 0$$' build/layout/magic.log || { grep '^magic drc' build/layout/magic.log; rm -f $@; exit 1; }

doc/figures/tank_tune_layout.png: build/layout/tank_tune.gds layout/plot.py
	$${PYTHON_EXE:-python3} layout/plot.py $< $@
