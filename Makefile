SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/risinj.toml

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists test lock osc signoff clean

all: netlists

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so the subcircuit line is checked
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

test: setup netlists
	$(PYTHON) -m pytest -q tests

# closed loop at typical on transistors, with its lock transient
lock: setup netlists
	set -o pipefail; signoff sim $(CONFIG) lock --corner tt | tee build/lock_tt.txt
	cp build/signoff/risinj.sim.lock/spec/lock/tt/lock.png doc/figures/lock_tt.png

osc: setup netlists
	signoff sim $(CONFIG) osc --corner tt
	cp build/signoff/risinj.sim.osc/spec/osc/tt/tuning.png doc/figures/tuning_tt.png

signoff: setup netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
