# ============================================================================
# Makefile  livetherm build, checks and main run
# ============================================================================

PDK_ROOT ?= /opt/pdk
SHELL    := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias mirror ring_p ring_n buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: sensor all netlist check test signoff

# Typical sensor conversion at 0, 35 and 70 C
sensor: all
	signoff sim signoff/livetherm.toml sensor --corner tt

all: netlist ctrl cosim layout mirror-merged

include mk/ctrl.mk
include mk/cosim.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/flow.mk

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist's .subckt line is checked.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: all test check-rtl signoff

test:
	python3 -m pytest -q tests

# Every configuration in signoff/, each timed. A verdict of FAIL or ERROR
# stops the loop with signoff's exit code.
SIGNOFF_CONFIGS := signoff/livetherm.toml $(filter-out signoff/livetherm.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config =="; \
	  TIMEFORMAT="signoff run $$config: %0R s wall, %0U s user, %0S s system"; \
	  time signoff run $$config || exit $$?; \
	done
