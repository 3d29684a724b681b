# Tinmere build and test
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/tinmere.toml

cells := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
netlists := $(patsubst %,build/cells/%.spice,$(cells))
models := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all netlists model unit model-unit test loop loop-whole logic paths-mismatch-slow dj-code0 ripple-split pump-supply-curve plots clean

all: netlists model

netlists: $(netlists)

# xschem exits 1 with no netlist when HOME has no .xschem, so it gets a home of its own
build/cells/%.spice: cells/%.sch | build/xschem/.xschem
	HOME=$(CURDIR)/build/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

model: $(models)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

build/xschem/.xschem:
	mkdir -p $@ build/cells

unit: model-unit
	tclsh tests/all.tcl

model-unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: all unit
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

loop: all
	signoff sim $(CONFIG) loop --corner tt

# the 20 samples of path_match_mismatch_slow alone, two at a time
paths-mismatch-slow: all
	signoff sim $(CONFIG) paths --corner slow --samples 20 -j 2 --out build/signoff/paths-mismatch-slow

# the whole transistor lock run at every corner side by side, acquiring from
# the preset at vmid as the search leaves the loop; START=near gives the start
# near lock that CI's whole runs take. Outside CI
START ?= vmid
loop-whole: all
	TINMERE_WHOLE_LOOP=1 TINMERE_LOOP_START='$(START)' \
	  signoff sim $(CONFIG) loop --corner tt,slow,fast --out build/signoff/loop-whole

logic:
	verilator --lint-only -Wall rtl/tinmere_ctrl.sv
	yosys -q -p "read_slang rtl/tinmere_ctrl.sv; synth -top tinmere_ctrl"
	signoff sim $(CONFIG) logic --corner tt

# bench dj with the bank held at code 0, where every unit is off, at slow and
# fast; outside CI, one corner after the other
dj-code0: all
	@mkdir -p build/dj-code0
	set -o pipefail; status=0; \
	for corner in slow fast; do \
	  DJ_BAND=0 signoff sim $(CONFIG) dj --corner $$corner --out build/dj-code0/$$corner \
	    2>&1 | tee build/dj-code0/$$corner.log || status=1; \
	done; exit $$status

# bench ripple at one corner with a whole supply domain on a quiet source,
# such as the detector and pump together (QUIET=xpfd,xpump), or other netlists
# of named cells (CELL=xpump=path,xpfd=path), SOLVER=sparse where KLU stops;
# outside CI. Never quiet one side of a logic interface alone: a detector on
# one supply driving gates on another adds a term that the die does not have
CORNER ?= tt
QUIET ?=
CELL ?=
SOLVER ?=
OUT ?= build/ripple-split/$(CORNER)
ripple-split: all
	RIPPLE_QUIET='$(QUIET)' RIPPLE_CELL='$(CELL)' RIPPLE_SOLVER='$(SOLVER)' \
	  signoff sim $(CONFIG) ripple --corner $(CORNER) --out $(OUT)

# the detector and pump's supply term held at nine levels of the control
# range, one corner after the other; outside CI. signoff sim finds no figures
# for the rows of bench gain there, so its status is left out and the
# tables of the three corners are required instead
pump-supply-curve: all
	@rm -rf build/pump-supply-curve
	for corner in tt slow fast; do \
	  TINMERE_PUMP_CURVE=1 signoff sim $(CONFIG) gain --corner $$corner --out build/pump-supply-curve/$$corner || true; \
	done
	tclsh scripts/pump_supply_curve.tcl build/pump-supply-curve "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')"

plots: all
	tclsh scripts/plots.tcl $(RUNS)

clean:
	rm -rf build
