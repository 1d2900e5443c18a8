#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl    builds and runs the conversion logic benches
# ==============================================================================

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set build [file join $root build logic]
file mkdir $build
cd $root

# ==============================================================================
# Benches
# ==============================================================================

set benches {
    linredox_ctrl_tb       {tests/logic/linredox_ctrl_tb.sv model/linredox_model.sv rtl/linredox_ctrl.sv}
    linredox_ctrl_reset_tb {tests/logic/linredox_ctrl_reset_tb.sv rtl/linredox_ctrl.sv}
}

# Each bench must end on its figure line, so a crash or a missing
# $finish is a failed run rather than a pass.
set last_line {
    linredox_ctrl_tb       {^failures = [0-9]+$}
    linredox_ctrl_reset_tb {^unknown_outputs = [0-9]+$}
}

proc run_or_die {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        puts stderr "run.tcl: $what failed"
        exit 1
    }
    return $output
}

foreach {bench sources} $benches {
    set image [file join $build $bench.vvp]
    run_or_die "compiling $bench" iverilog -g2012 -Wall -o $image {*}$sources
    set output [string trimright [run_or_die "simulating $bench" vvp -n $image]]
    puts $output
    set final [lindex [split $output \n] end]
    if {![regexp [dict get $last_line $bench] $final]} {
        puts stderr "run.tcl: $bench ended without its figure line"
        exit 1
    }
}
