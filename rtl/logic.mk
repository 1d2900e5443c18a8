# ==============================================================================
# logic.mk    conversion logic benches and kit-cell netlist
# ==============================================================================

PDK_ROOT     ?= /opt/pdk
IVERILOG     ?= iverilog
YOSYS        ?= yosys
TCLSH        ?= tclsh
LOGIC_BUILD  := build/logic
LOGIC_RTL    := rtl/linredox_ctrl.sv
LOGIC_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
IVERILOG_OPT := -g2012 -Wall

.PHONY: logic logic-benches logic-test logic-synth

logic: logic-benches logic-synth

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

logic-benches: $(LOGIC_BUILD)/linredox_ctrl_tb.vvp $(LOGIC_BUILD)/linredox_ctrl_reset_tb.vvp

$(LOGIC_BUILD)/linredox_ctrl_tb.vvp: tests/logic/linredox_ctrl_tb.sv model/linredox_model.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_OPT) -s linredox_ctrl_tb -o $@ $^

$(LOGIC_BUILD)/linredox_ctrl_reset_tb.vvp: tests/logic/linredox_ctrl_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_OPT) -s linredox_ctrl_reset_tb -o $@ $^

logic-test:
	$(TCLSH) tests/logic/run.tcl

# ------------------------------------------------------------------------------
# Kit-cell netlist
# ------------------------------------------------------------------------------

logic-synth: $(LOGIC_BUILD)/linredox_ctrl_cells.spice

$(LOGIC_BUILD)/linredox_ctrl_cells.v: $(LOGIC_RTL) flow/synth.tcl
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/linredox_ctrl_cells.spice: $(LOGIC_BUILD)/linredox_ctrl_cells.v flow/cells_to_spice.tcl
	$(TCLSH) flow/cells_to_spice.tcl $< $(LOGIC_CELLS) $@
