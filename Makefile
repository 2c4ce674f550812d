# ==============================================================================
# Makefile                 TONAL netlists, benches and sign-off
# ==============================================================================

SHELL    := /bin/bash
CONFIG   := signoff/tonal.toml
CELLS    := tonal_bias tonal_core tonal_divider tonal_cout
BENCHES  := regulate accuracy line load_lo load_hi range iq loop startup \
            brownout bias_start psrr openloop model
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYMBOLS  := $(wildcard xschem/*.sym)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem reads the kit's rc through the project's own and wants PDK set
XSCHEM   := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc \
            --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory'

.PHONY: all netlists layout plots curves benches crossings records rhigh-noise \
        test clean

all: layout benches

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/tonal_core.spice: $(wildcard xschem/tonal_tail.sch xschem/tonal_ea.sch \
                                 xschem/tonal_pass.sch xschem/tonal_miller.sch)

# xschem can exit 0 without writing a netlist, so the file is checked too
build/xschem/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@rm -f $@
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
# Magic goes on after a script error and still exits 0, so the log is searched
# and the GDS must be new.

MAGIC    := PDK=ihp-sg13g2 magic -dnull -noconsole \
            -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/tonal_core

layout:
	@mkdir -p build/layout
	@rm -f $(CORE_GDS).gds $(CORE_GDS)_mended.gds
	$(MAGIC) layout/tonal_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -i "error" build/layout/magic.log
	@test -s $(CORE_GDS).gds || { echo "Magic wrote no $(CORE_GDS).gds"; exit 1; }
	python3 layout/mend_rhigh.py $(CORE_GDS).gds $(CORE_GDS)_mended.gds tonal_core
	python3 layout/check_rules.py $(CORE_GDS)_mended.gds tonal_core

plots: layout
	python3 layout/plot_core.py $(CORE_GDS)_mended.gds tonal_core doc/tonal_core_layout.png

# ------------------------------------------------------------------------------
# Benches at tt, one at a time
# ------------------------------------------------------------------------------

benches: $(NETLISTS) layout
	@mkdir -p build
	@rm -f build/results_tt.md
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	    tail -n +3 build/signoff/tonal.sim.$$bench/spec/table.md >> build/results_tt.md; \
	done
	@echo
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@cat build/results_tt.md

# ------------------------------------------------------------------------------
# Typical curves from the last sign-off run
# ------------------------------------------------------------------------------
# Run after `make test`, whose sign-off run of $(CONFIG) they plot.

RUN_LABEL ?= sign-off run of $(CONFIG) at commit $(shell git rev-parse --short HEAD)

curves:
	@test -f build/signoff/tonal/report.json || { echo "no sign-off run in build/signoff/tonal"; exit 1; }
	python3 -m tonal.curves build/signoff/tonal doc/curves "$(RUN_LABEL)"

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

crossings: $(NETLISTS) layout
	python3 -m tonal.crossings 4

records: $(NETLISTS) layout
	python3 -m tonal.records 8

rhigh-noise: $(NETLISTS)
	python3 -m tonal.rhigh_noise

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(NETLISTS) layout
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
