# ==============================================================================
# power.mk    channel supply power split by block
# ==============================================================================

POWER_BLOCKS_DIR ?= build/power_blocks

# The run takes the model header and the cells that signoff writes for a
# command bench at tt, with the conveyor extracted. They are written as soon
# as such a bench starts, so the run below can be stopped once cells.spice
# stands in its folder:
#   signoff sim signoff/linredox.toml trim --corner tt --samples 0 --out DIR
# and then: make power-blocks SIGNOFF_OUT=DIR
SIGNOFF_OUT        ?=
SIGNOFF_HEADER     ?= $(SIGNOFF_OUT)/spec/trim/tt/header.spice
SIGNOFF_NETLIST    ?= $(SIGNOFF_OUT)/spec/trim/tt/cells.spice
SPICE_USERINIT_DIR ?= $(SIGNOFF_OUT)/spice

.PHONY: power-blocks

power-blocks: gates
	@test -f "$(SIGNOFF_HEADER)" -a -f "$(SIGNOFF_NETLIST)" -a -f "$(SPICE_USERINIT_DIR)/.spiceinit" \
	    || { echo "power-blocks: no signoff header, cells or .spiceinit, see doc/power.mk"; exit 1; }
	SIGNOFF_DIR=$(abspath $(POWER_BLOCKS_DIR)) \
	SIGNOFF_HEADER=$(abspath $(SIGNOFF_HEADER)) \
	SIGNOFF_NETLIST=$(abspath $(SIGNOFF_NETLIST)) \
	SPICE_USERINIT_DIR=$(abspath $(SPICE_USERINIT_DIR)) \
	SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 \
	    $(TCLSH) scripts/power_blocks.tcl
