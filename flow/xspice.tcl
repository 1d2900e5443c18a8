# ==============================================================================
# xspice.tcl    Yosys mapping of the conversion logic to generic gates
# ==============================================================================

yosys -import

set build build/logic
file mkdir $build

read_slang rtl/linredox_ctrl.sv --top linredox_ctrl
hierarchy -check -top linredox_ctrl
synth -top linredox_ctrl -flatten

# flops without enables, then two-input gates that XSPICE has
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_N_} 01 -cell {$_DFF_PN0_} 01 \
    -cell {$_DFF_PN1_} 01 -cell {$_DFF_NN0_} 01 -cell {$_DFF_NN1_} 01
abc -g AND,NAND,OR,NOR,XOR,XNOR
opt_clean -purge
setundef -zero

tee -o $build/linredox_ctrl_gates.stat stat
write_json $build/linredox_ctrl_gates.json
