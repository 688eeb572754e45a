# ============================================================================
# ctrl.mk  controller netlists and logic tests
# ============================================================================

PDK_ROOT ?= /opt/pdk

CTRL_BUILD    := build/ctrl
CTRL_KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIBERTY  := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_SPICE    := $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice
CTRL_MODELS   := -l $(CTRL_KIT)/verilog/primitives.v -l $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v
CTRL_IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: ctrl check-rtl

ctrl: $(CTRL_BUILD)/livetherm_ctrl.v $(CTRL_BUILD)/livetherm_ctrl.spice

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# abc can stall without a writable TMPDIR and a TERM.
$(CTRL_BUILD)/livetherm_ctrl.v: rtl/livetherm_ctrl.sv synth/livetherm_ctrl.tcl
	@mkdir -p $(CTRL_BUILD)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp TERM=dumb \
	  yosys -q -l $(CTRL_BUILD)/yosys.log -c synth/livetherm_ctrl.tcl

$(CTRL_BUILD)/livetherm_ctrl.spice: $(CTRL_BUILD)/livetherm_ctrl.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< --kit-spice $(CTRL_SPICE) \
	  --liberty $(CTRL_LIBERTY) -o $@

# ----------------------------------------------------------------------------
# Logic tests
# ----------------------------------------------------------------------------

$(CTRL_BUILD)/rtl_tb.vvp: tests/rtl/livetherm_ctrl_tb.sv rtl/livetherm_ctrl.sv
	@mkdir -p $(CTRL_BUILD)
	$(CTRL_IVERILOG) -o $@ $^ $(CTRL_MODELS)

$(CTRL_BUILD)/gates_tb.vvp: tests/rtl/livetherm_ctrl_tb.sv tests/rtl/livetherm_ctrl_bits.sv \
                            $(CTRL_BUILD)/livetherm_ctrl.v
	$(CTRL_IVERILOG) -DDUT=livetherm_ctrl_bits -o $@ $^ $(CTRL_MODELS)

# The same testbench runs on the RTL and on the gate netlist. A run that ends
# without its summary line counts as one failure.
check-rtl: $(CTRL_BUILD)/rtl_tb.vvp $(CTRL_BUILD)/gates_tb.vvp
	@for view in rtl gates; do \
	  echo "$$view"; \
	  vvp -n $(CTRL_BUILD)/$${view}_tb.vvp > $(CTRL_BUILD)/$${view}_tb.log 2>&1; \
	  grep -v -e ' passed, ' -e '\$$finish' $(CTRL_BUILD)/$${view}_tb.log; \
	done; \
	awk '/^[0-9]+ passed, [0-9]+ failed$$/ { passed += $$1; failed += $$3; runs++ } \
	     END { if (runs != 2) { print "a logic test run ended early"; failed += 2 - runs } \
	           printf "%d passed, %d failed\n", passed, failed; exit failed != 0 }' \
	  $(CTRL_BUILD)/rtl_tb.log $(CTRL_BUILD)/gates_tb.log
