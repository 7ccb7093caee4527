# ------------------------------------------------------------------------
# Makefile    potter-ilcm build, main run and tests
# ------------------------------------------------------------------------

SHELL      := bash
CONFIGS    := $(sort $(wildcard signoff/*.toml))
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
RTL        := rtl/ilcm_track.sv
RTL_TB     := rtl/tb/ilcm_track_tb.sv

.PHONY: all build loop test test-rtl lint-rtl signoff pending plots crossings profile rest clean

all: build loop

include measure/measure.mk
include rtl/rtl.mk
include model/model.mk

# ------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------
build: measure build/rtl/ilcm_track_tb ctrl model

build/rtl/ilcm_track_tb: $(RTL) $(RTL_TB)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL) $(RTL_TB)

lint-rtl:
	verilator --lint-only -Wall $(RTL)

# ------------------------------------------------------------------------
# Main run: the closed loop at the typical corner
# ------------------------------------------------------------------------
loop: build
	signoff sim signoff/ilcm.toml loop --corner tt
	@cat spec/table.md

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------
test: build test-measure test-model test-rtl lint-rtl test-ctrl lint-ctrl synth-ctrl signoff pending

test-rtl: build/rtl/ilcm_track_tb
	vvp -n build/rtl/ilcm_track_tb

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ------------------------------------------------------------------------
crossings: build
	bash benches/crossings.sh

# ------------------------------------------------------------------------
# Loop runs with no step at tt, ss and ff, outside CI
# ------------------------------------------------------------------------
# signoff sim exits 1 here, because a run with no step prints no lock rows,
# so the target judges the bench's own figures at each corner instead.
rest: build
	-LOOP_REST=1 signoff sim signoff/ilcm.toml loop --corner tt,ss,ff -j 3 --out build/rest
	@for corner in tt ss ff; do \
	    figures=build/rest/spec/loop/$$corner/figures.txt; \
	    grep -q '^rest_max_change_ps = ' $$figures || { echo "rest: no figures at $$corner" >&2; exit 1; }; \
	    echo "== rest at $$corner"; grep -E '^(rest_|xtop_)' $$figures; \
	done

# ------------------------------------------------------------------------
# Loop deck cost by block, from the last make loop, outside CI
# ------------------------------------------------------------------------
profile:
	bash benches/profile.sh

# ------------------------------------------------------------------------
# Plots (gnuplot), committed under doc/plots
# ------------------------------------------------------------------------
plots:
	bash doc/plots/make_plots.sh

clean:
	rm -rf build spec
