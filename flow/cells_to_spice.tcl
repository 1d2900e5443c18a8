#!/usr/bin/env tclsh
# ==============================================================================
# cells_to_spice.tcl    kit-cell Verilog netlist to a SPICE subcircuit
# ==============================================================================
# tclsh flow/cells_to_spice.tcl NETLIST.v CELLS.spice OUTPUT.spice
#
# Each instance is written with the port order of the kit's own subcircuit,
# read from CELLS.spice, because Yosys orders cell pins as the Liberty does.

if {[llength $argv] != 3} {
    puts stderr "usage: cells_to_spice.tcl NETLIST.v CELLS.spice OUTPUT.spice"
    exit 2
}
lassign $argv netlist_file cells_file output_file

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# bus bits become plain names (trim[3] -> trim3, cycle[0] -> cycle_0)
proc net_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {^(trim|code)\[(\d+)\]$} $name -> bus bit]} {
        return $bus$bit
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    regsub -all {_+$} $name {} name
    return $name
}

# ==============================================================================
# Kit subcircuit ports
# ==============================================================================

set ports [dict create]
set text [regsub -all {\n\+} [slurp $cells_file] " "]
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set ports $cell [regexp -all -inline {\S+} $pins]
    }
}

# ==============================================================================
# Netlist
# ==============================================================================

set text [slurp $netlist_file]
regsub -all {/\*.*?\*/} $text {} text

# Plain assigns alias one net to another, so the port name is kept.
set alias [dict create]
foreach {- left right} [regexp -all -inline {assign\s+(\\?\S+)\s*=\s*(\\?\S+)\s*;} $text] {
    if {[regexp {^\d+'} $right]} {
        puts stderr "cells_to_spice.tcl: constant assign to $left, expected tie cells"
        exit 1
    }
    dict set alias [net_name $right] [net_name $left]
}
proc resolve {name} {
    global alias
    set seen 0
    while {[dict exists $alias $name] && [incr seen] < 100} {
        set name [dict get $alias $name]
    }
    return $name
}

set instances {}
set pins_on [dict create]
set pattern {(sg13g2_\w+)\s+(\\?\S+)\s*\(([^;]*)\);}
foreach {- cell instance body} [regexp -all -inline $pattern $text] {
    if {![dict exists $ports $cell]} {
        puts stderr "cells_to_spice.tcl: $cell is not in $cells_file"
        exit 1
    }
    set pins [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
        dict set pins $pin $net
    }
    set name [net_name $instance]
    set nodes {}
    foreach pin [dict get $ports $cell] {
        if {$pin in {VDD VSS}} {
            lappend nodes $pin
        } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            set net [resolve [net_name [dict get $pins $pin]]]
            lappend nodes $net
            dict incr pins_on $net
        } else {
            lappend nodes nc_${name}_$pin
        }
    }
    lappend instances "X$name [join $nodes] $cell"
}
if {[llength $instances] == 0} {
    puts stderr "cells_to_spice.tcl: no kit cells in $netlist_file"
    exit 1
}

# ==============================================================================
# Estimated wire loads
# ==============================================================================

# Until the logic is routed, each net gets 10 um of wire per sink at the
# flow's signal wire capacitance (0.173 fF/um, platform setRC.tcl), one sink
# at least. The kit cells carry no wire capacitance of their own.
set wire_ff_per_um 0.173
set sink_um        10.0
set loads {}
dict for {net count} $pins_on {
    set sinks [expr {max(1, $count - 1)}]
    lappend loads [format "Cwire%s %s VSS %.2ff" \
        [expr {[string index $net 0] eq "_" ? $net : "_$net"}] $net \
        [expr {$sinks * $sink_um * $wire_ff_per_um}]]
}

# ==============================================================================
# Output
# ==============================================================================

set header {clk rst_n trim0 trim1 trim2 trim3 trim4 cmp int_en dem ref_pos ref_neg
    strobe code0 code1 code2 code3 code4 code5 code6 code7 valid overrange VDD VSS}

set channel [open $output_file w]
puts $channel "* [string repeat = 78]"
puts $channel "* [file tail $output_file]    synthesised conversion logic, kit cells"
puts $channel "* [string repeat = 78]"
puts $channel ""
puts $channel ".subckt linredox_ctrl_cells [join $header]"
foreach line $instances {
    puts $channel $line
}
puts $channel ""
puts $channel "* estimated wire loads"
foreach line $loads {
    puts $channel $line
}
puts $channel ".ends linredox_ctrl_cells"
close $channel
puts "[llength $instances] cells and [llength $loads] wire loads written to $output_file"
