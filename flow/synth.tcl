# ==============================================================================
# synth.tcl    Yosys mapping of the conversion logic to kit cells
# ==============================================================================
# yosys -c flow/synth.tcl, from the project's root, writes
# build/logic/linredox_ctrl_cells.v for cells_to_spice.tcl.

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build   build/logic
file mkdir $build

# Scan, hold and delay cells are left to the place-and-route flow.
set dont_use {sg13g2_sdf* sg13g2_sighold sg13g2_dlygate* sg13g2_antennanp sg13g2_lgcp* sg13g2_slgcp*}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

# ==============================================================================
# Mapping
# ==============================================================================

read_slang rtl/linredox_ctrl.sv --top linredox_ctrl
hierarchy -check -top linredox_ctrl
synth -top linredox_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# constants from tie cells, and no port driven by a bare wire
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

tee -o $build/linredox_ctrl_cells.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $build/linredox_ctrl_cells.v
