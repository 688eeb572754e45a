# ============================================================================
# cosim.mk  controller simulation file for ngspice d_cosim
# ============================================================================

PDK_ROOT ?= /opt/pdk

COSIM_BUILD    := build/ctrl
COSIM_KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_SOURCES  := rtl/livetherm_ctrl_cosim.sv rtl/livetherm_ctrl.sv
COSIM_IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: cosim

cosim: $(COSIM_BUILD)/livetherm_ctrl_cosim.vvp $(COSIM_BUILD)/ctrl_one_pair_cosim.vvp

# The wrapper goes first because its timescale must cover the controller.
# The root is named, so that no unused kit module becomes a second top.
$(COSIM_BUILD)/livetherm_ctrl_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(COSIM_BUILD)
	$(COSIM_IVERILOG) -s livetherm_ctrl_cosim -o $@ $(COSIM_SOURCES) \
	  -l $(COSIM_KIT)/primitives.v -l $(COSIM_KIT)/sky130_fd_sc_hd.v

# Sensor, steering and power benches: the same controller, search cut to
# one pair
$(COSIM_BUILD)/ctrl_one_pair_cosim.vvp: benches/ctrl_one_pair_cosim.sv $(COSIM_SOURCES)
	@mkdir -p $(COSIM_BUILD)
	$(COSIM_IVERILOG) -s ctrl_one_pair_cosim -o $@ $< $(COSIM_SOURCES) \
	  -l $(COSIM_KIT)/primitives.v -l $(COSIM_KIT)/sky130_fd_sc_hd.v
