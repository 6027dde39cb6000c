# ------------------------------------------------------------------------------
# Makefile  NUNRC build targets
# ------------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

# ------------------------------------------------------------------------------
# Wake sequencer RTL and synthesis
# ------------------------------------------------------------------------------
RTL_DIR   := build/rtl
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rtl synth

rtl: $(RTL_DIR)/nunrc_wake.vvp

synth: $(RTL_DIR)/nunrc_wake_cells.spice

$(RTL_DIR):
	mkdir -p $@

# compiled design for d_cosim (simulation="ivlng")
$(RTL_DIR)/nunrc_wake.vvp: rtl/nunrc_wake.sv | $(RTL_DIR)
	iverilog -g2012 -o $@ $<

$(RTL_DIR)/nunrc_wake_synth.json: rtl/nunrc_wake.sv flow/nunrc_wake_synth.tcl | $(RTL_DIR)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(RTL_DIR)/nunrc_wake_synth.log -c flow/nunrc_wake_synth.tcl

$(RTL_DIR)/nunrc_wake_cells.spice: $(RTL_DIR)/nunrc_wake_synth.json flow/cells_to_spice.py
	$(PYTHON) flow/cells_to_spice.py $< $(CELL_SPICE) $@
