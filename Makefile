# grucap: netlists, logic, benches and sign-off

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
PYTHON ?= python3
CONFIG := signoff/grucap.toml
LEAVES := grucap_bias grucap_osc grucap_trim grucap_swap grucap_cref grucap_tpbuf
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CX ?= 4.7p
MODE ?= fast
SEEDS ?= 30
JOBS ?= $(shell nproc)

# The whole-IP benches run the extracted core. CORE=schematic runs the core's SPICE level on
# its leaves' schematics instead, with their estimated wire loads.
CORE ?= layout
ifeq ($(CORE),schematic)
CORE_VARS := --schematic -D core_schematic=spice/grucap_core.spice
endif

.PHONY: all netlist typ corners crossings mc layout layout_figure model datasheet check test clean

all: netlist rtl

include mk/rtl.mk
include mk/flow.mk

# leaf netlists
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# one conversion at the typical corner, with its OSC1 edges shown every 30 s
TYP_SIM := signoff sim $(CONFIG) $(CORE_VARS) one --corner typ --at cx=$(CX) --at mode=$(if $(filter fine,$(MODE)),1,0) --out build/typ

typ: netlist rtl layout
	@echo "$(TYP_SIM)"
	@bash mk/progress.sh 'build/typ/spec/one/*/one.log' 30 & $(TYP_SIM); status=$$?; kill $$! 2>/dev/null; exit $$status

# the transistor benches at every corner
corners: netlist rtl layout
	signoff sim $(CONFIG) $(CORE_VARS) convert ratio_gain startup -j $(JOBS) --out build/corners

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist
	signoff sim benches/crossings.toml osc_block osc_trip startup swap_ron -j $(JOBS) --out build/crossings

# oscillator mismatch and trim over fixed seeds
mc: netlist rtl layout
	signoff sim $(CONFIG) $(CORE_VARS) trim --corner typ --samples $(SEEDS) -j $(JOBS) --out build/mc

# the drawn core, from the Magic script, and its schematic without the estimated wire loads
CORE_LEAVES := grucap_osc grucap_trim grucap_swap grucap_cref

layout: build/layout/grucap_core.gds build/layout/grucap_core.spice

build/layout/grucap_core.spice: spice/grucap_core.spice $(CORE_LEAVES:%=build/netlist/%.spice) | build/layout/grucap_core.gds
	cat $^ | grep -v -e cparasitic -e "^\.end$$" > $@

build/layout/grucap_core.gds: layout/grucap_core.tcl
	@rm -rf build/layout; mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/grucap_core.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# the layout figure of doc/, with KLayout's Python
layout_figure: layout
	$(PYTHON_EXE) doc/layout_figure.py

# the model at one corner, from block runs on the drawn core: transfer, INL, noise and plots
CORNER ?= typ
MODEL_LOG := build/model/spec/model/$(CORNER)/command.log

model: netlist rtl layout
	signoff sim $(CONFIG) $(CORE_VARS) model --corner $(CORNER) --out build/model
	@test -s $(MODEL_LOG) || { echo "make model: no log at $(MODEL_LOG)"; exit 1; }
	@echo "== model at $(CORNER): codes in LSB of each mode"
	@awk -F' = ' '/^cx_pf_/ {printf "Cx %6.3f pF", $$2} /^fast_code_/ {printf "  fast %8.4f", $$2} \
	  /^fine_code_/ {printf "  fine %9.4f\n", $$2}' $(MODEL_LOG)
	@grep -E '^(fast_inl_lsb|fast_inl_exact_lsb|inl_fine_lsb|inl_fine_exact_lsb|noise_fine_ff|jitter_period_ppm|jitter_window_ppm|gain_model|gain_other_model|gain_vdd_pct) ' $(MODEL_LOG)
	@grep -E '^note: plot' $(MODEL_LOG)

# the datasheet from the sign-off runs in RUN (build/signoff/grucap when it holds one), or else
# from its committed record
datasheet:
	$(PYTHON) doc/datasheet.py $(RUN)

# the test command of CI; the configurations run side by side and their logs follow in turn
# The whole IP takes as many jobs as there are cores and the drawn core a quarter. signoff
# runs the planted faults after the rows with a share of the count: two jobs each from eight.
check: netlist rtl layout
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	  for config in $$configs; do \
	    case $$config in *_core.toml) jobs=$$(( $(JOBS) / 4 ));; *) jobs=$(JOBS);; esac; \
	    [ $$jobs -ge 1 ] || jobs=1; \
	    signoff run $$config -j $$jobs > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	  done; wait; \
	  status=0; for config in $$configs; do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    echo "== signoff run $$config"; cat $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	  done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
