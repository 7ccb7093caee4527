# ------------------------------------------------------------------------
# rtl.mk    build and checks of the ilcm_ctrl logic
# ------------------------------------------------------------------------
# Included from the top-level Makefile, so paths start at the repository
# root. Every rtl/ilcm_*.sv other than the tracking filter belongs to
# ilcm_ctrl, and every rtl/tb/*_tb.sv other than the filter's is its bench.

CTRL_BUILD   := build/rtl
CTRL_TOP     := ilcm_ctrl
CTRL_SOURCES := $(sort $(filter-out rtl/ilcm_track%,$(wildcard rtl/ilcm_*.sv)))
CTRL_TBS     := $(sort $(filter-out rtl/tb/ilcm_track_tb.sv,$(wildcard rtl/tb/*_tb.sv)))
CTRL_BENCHES := $(CTRL_TBS:rtl/tb/%.sv=$(CTRL_BUILD)/%)

.PHONY: ctrl test-ctrl lint-ctrl synth-ctrl

# ------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------
ctrl: $(CTRL_BENCHES)

$(CTRL_BUILD)/%_tb: rtl/tb/%_tb.sv $(CTRL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s $*_tb -o $@ $< $(CTRL_SOURCES)

test-ctrl: ctrl
	@test -n "$(CTRL_BENCHES)" || { echo "test-ctrl: no testbench found" >&2; exit 1; }
	@failed=0; \
	for bench in $(CTRL_BENCHES); do \
	    echo "== $$bench"; \
	    vvp -n $$bench > $$bench.log 2>&1; code=$$?; \
	    cat $$bench.log; \
	    if [ $$code -ne 0 ] || grep -q 'FATAL' $$bench.log || ! grep -qx 'PASS' $$bench.log; then \
	        echo "test-ctrl: $$bench failed" >&2; failed=1; \
	    fi; \
	done; \
	exit $$failed

# ------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------
lint-ctrl:
	verilator --lint-only -Wall --top-module $(CTRL_TOP) $(CTRL_SOURCES)

# Any latch left after synthesis fails the target.
synth-ctrl:
	@mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/synth_ctrl.log \
	    -p 'read_slang $(CTRL_SOURCES) --top $(CTRL_TOP)' \
	    -p 'synth -flatten -top $(CTRL_TOP)' \
	    -p 'select -assert-none t:$$_DLATCH* t:$$_SR_*' \
	    -p 'tee -q -o $(CTRL_BUILD)/synth_ctrl.stat stat'
	@cells=$$(awk '$$2 == "cells" { print $$1; exit }' $(CTRL_BUILD)/synth_ctrl.stat); \
	test -n "$$cells" || { echo "synth-ctrl: no cell count in $(CTRL_BUILD)/synth_ctrl.stat" >&2; exit 1; }; \
	echo "cells = $$cells"
