PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
# runs side by side in the long records outside CI, one ngspice thread each
JOBS ?= $(shell nproc)
# Runs of the macro's sign-off side by side: a quarter more than the cores, so that the standby bench,
# which the sign-off command starts only after the access benches and the hold and write samples, starts
# sooner and does not end the run alone (CPU-time note). Each ngspice run keeps one thread.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 5 / 4 )))
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST := build/netlist

LEAF_CELLS := alym_cell alym_cell_fixed0 alym_cell_fixed1 alym_cell_replica alym_decoder alym_wldrv alym_precharge_replica alym_inlatch_plain alym_rstsync \
	alym_precharge alym_wdrv alym_sense alym_sae_timer alym_ctrl alym_inlatch alym_calpower
LEAF_NETLISTS := $(LEAF_CELLS:%=$(NETLIST)/%.spice)
ARRAY := spice/alym_array_drawn.spice
DECKS := benches/macro.sp benches/access.sp benches/energy.sp benches/standby.sp benches/leakage.sp benches/reset.sp

.PHONY: all build netlists check test clean plots mismatch drift macro

# MAIN JOB
# A read after calibration at tt, about 20 clocks; `make macro` runs the whole march.
all: build
	signoff sim signoff/alym.toml access --corner tt --at temp=27

build: netlists $(NETLIST)/alym_cal.spice $(DECKS) layout

macro: build
	signoff sim signoff/alym.toml macro --corner tt

netlists: $(LEAF_NETLISTS) $(NETLIST)/alym_cal.spice $(ARRAY)

$(ARRAY): spice/gen_array.py
	$(PYTHON) spice/gen_array.py

# Schematics drawn from device lists; the cells are drawn by hand
GENERATED_SCHEMATICS := $(patsubst xschem/devices/%.spice,xschem/%.sch,$(wildcard xschem/devices/*.spice))
$(GENERATED_SCHEMATICS): xschem/%.sch: xschem/devices/%.spice xschem/gen_schematics.py
	$(PYTHON) xschem/gen_schematics.py $*

# One schematic at a time, each with its own undo store: xschem runs started
# together can exit 1 without writing a netlist.
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(NETLIST)) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "netlist of $* has unresolved symbols" >&2; rm -f $@; exit 1; }

# BENCH DECKS
$(DECKS) &: benches/gen_benches.py tools/alym_stimulus.py
	$(PYTHON) benches/gen_benches.py

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

check: netlists $(DECKS) layout test
	python3 tools/check_rules.py build/layout/alym_array.gds
	signoff run signoff/alym_array.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/alym.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# 20 mismatch samples of the access and macro benches at ss, 0.9 V, -40 C, outside CI
mismatch: netlists $(DECKS) layout
	signoff sim mismatch/alym_mismatch.toml access macro --corner ss --out build/mismatch

# Codes chosen at one end of the temperature range, read at the other, outside CI
drift: netlists $(DECKS) layout
	$(PYTHON) tools/run_drift.py -j $(JOBS)

clean:
	rm -rf build

-include syn/alym_cal.mk
include layout/layout.mk

# DATASHEET PLOTS
plots: macro
	$(PYTHON) tools/plot_waves.py build/signoff/alym.sim.macro/spec/macro/tt/macro.txt doc
