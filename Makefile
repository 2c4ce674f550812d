# ==============================================================================
# Makefile                 TONAL netlists, benches and sign-off
# ==============================================================================

SHELL    := /bin/bash
CONFIG   := signoff/tonal.toml
CELLS    := tonal_bias tonal_core tonal_divider tonal_cout
BENCHES  := regulate accuracy line load_lo load_hi range iq loop startup \
            bias_start psrr openloop
SYMBOLS  := $(wildcard xschem/*.sym)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem reads the kit's rc through the project's own and wants PDK set
XSCHEM   := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile xschemrc \
            --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory'

.PHONY: all netlists benches test clean

all: benches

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
# Benches at tt, one at a time
# ------------------------------------------------------------------------------

benches: $(NETLISTS)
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
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(NETLISTS)
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
