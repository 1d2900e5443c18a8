# ==============================================================================
# gates_to_xspice.tcl    generic-gate netlist to XSPICE digital subcircuit
# ==============================================================================
# tclsh flow/gates_to_xspice.tcl GATES.json OUT.spice
# Writes subcircuit linredox_ctrl_gates from the Yosys JSON of xspice.tcl.
# The output file is generated; it states so in its first lines.

package require json

namespace eval gates {
    variable gate_models {
        $_AND_  and2   $_NAND_ nand2  $_OR_   or2
        $_NOR_  nor2   $_XOR_  xor2   $_XNOR_ xnor2
    }
}

# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

# Port bits keep the port's name (bus bits as name and index), other nets
# are n and their number, and the constants come from tie instances.
proc gates::net {bit} {
    variable names
    if {$bit eq "0"} {
        return tie_zero
    }
    if {$bit eq "1"} {
        return tie_one
    }
    if {![string is integer -strict $bit]} {
        error "gates: undefined net bit '$bit'"
    }
    if {[dict exists $names $bit]} {
        return [dict get $names $bit]
    }
    return n$bit
}

proc gates::port_names {ports} {
    variable names
    set names [dict create]
    set inputs {}
    set outputs {}
    dict for {port body} $ports {
        set bits [dict get $body bits]
        set direction [dict get $body direction]
        set index 0
        foreach bit $bits {
            set name [expr {[llength $bits] > 1 ? "$port$index" : $port}]
            if {$direction eq "input"} {
                dict set names $bit $name
                lappend inputs $name
            } elseif {$direction eq "output"} {
                lappend outputs [list $name $bit]
            } else {
                error "gates: port $port is $direction"
            }
            incr index
        }
    }
    return [list $inputs $outputs]
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

proc gates::instances {cells} {
    variable gate_models
    set lines {}
    set inverted [dict create]
    set number 0
    dict for {name cell} $cells {
        set type [dict get $cell type]
        set pins [dict get $cell connections]
        incr number
        if {[dict exists $gate_models $type]} {
            lappend lines [format "A%d \[%s %s\] %s %s" $number \
                [net [lindex [dict get $pins A] 0]] [net [lindex [dict get $pins B] 0]] \
                [net [lindex [dict get $pins Y] 0]] [dict get $gate_models $type]]
            continue
        }
        switch -- $type {
            {$_NOT_} {
                lappend lines [format "A%d %s %s inv" $number \
                    [net [lindex [dict get $pins A] 0]] [net [lindex [dict get $pins Y] 0]]]
            }
            {$_DFF_P_} - {$_DFF_N_} - {$_DFF_PN0_} - {$_DFF_PN1_} - {$_DFF_NN0_} - {$_DFF_NN1_} {
                set clock [net [lindex [dict get $pins C] 0]]
                if {[string index $type 6] eq "N"} {
                    set clock [inverted_net $clock inverted lines]
                }
                set set_pin null
                set reset_pin null
                if {[dict exists $pins R]} {
                    set level [inverted_net [net [lindex [dict get $pins R] 0]] inverted lines]
                    if {[string index $type 8] eq "0"} {
                        set reset_pin $level
                    } else {
                        set set_pin $level
                    }
                }
                lappend lines [format "A%d %s %s %s %s %s null dff" $number \
                    [net [lindex [dict get $pins D] 0]] $clock $set_pin $reset_pin \
                    [net [lindex [dict get $pins Q] 0]]]
            }
            default {
                error "gates: no XSPICE model for cell type $type"
            }
        }
    }
    return $lines
}

# One inverter for each net that needs its complement.
proc gates::inverted_net {net inverted_name lines_name} {
    upvar $inverted_name inverted
    upvar $lines_name lines
    if {![dict exists $inverted $net]} {
        set complement ${net}_b
        dict set inverted $net $complement
        lappend lines "Ainv_$net $net $complement inv"
    }
    return [dict get $inverted $net]
}

# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

proc gates::convert {json_path spice_path} {
    set channel [open $json_path r]
    set design [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $design modules linredox_ctrl]} {
        error "gates: no module linredox_ctrl in $json_path"
    }
    set module [dict get $design modules linredox_ctrl]
    lassign [port_names [dict get $module ports]] inputs outputs
    set body [instances [dict get $module cells]]

    set ports $inputs
    foreach output $outputs {
        lassign $output name bit
        lappend ports $name
        lappend body "Aout_$name [net $bit] $name buf"
    }

    set channel [open $spice_path w]
    puts $channel "* =============================================================================="
    puts $channel "* linredox_ctrl_gates.spice    conversion logic as XSPICE gates"
    puts $channel "* =============================================================================="
    puts $channel "* Generated by flow/gates_to_xspice.tcl from [file tail $json_path]; do not edit."
    puts $channel ""
    puts $channel ".subckt linredox_ctrl_gates [join $ports { }]"
    puts $channel "Atie_zero tie_zero tie_low"
    puts $channel "Atie_one tie_one tie_high"
    foreach line $body {
        puts $channel $line
    }
    puts $channel ".model and2  d_and  rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model nand2 d_nand rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model or2   d_or   rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model nor2  d_nor  rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model xor2  d_xor  rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model xnor2 d_xnor rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model inv   d_inverter rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model buf   d_buffer rise_delay=100p fall_delay=100p input_load=1f"
    puts $channel ".model dff   d_dff clk_delay=200p set_delay=200p reset_delay=200p"
    puts $channel "+ rise_delay=100p fall_delay=100p ic=0"
    puts $channel ".model tie_low  d_pulldown load=1f"
    puts $channel ".model tie_high d_pullup load=1f"
    puts $channel ".ends linredox_ctrl_gates"
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/gates_to_xspice.tcl GATES.json OUT.spice"
        exit 2
    }
    if {[catch {gates::convert {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
