# ==============================================================================
# transfer_bench.tcl    whole-circuit codes over the input range
# ==============================================================================

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts datasheet.tcl]
source [file join $scripts frames.tcl]

namespace eval transfer {
    variable levels   {-55 -50 -35 -20 -1 0 1 5 20 35 50 55}
    variable period   100e-9
    variable template [file join $deck::root bench transfer.spice]
}

proc transfer::folder_name {level} {
    if {$level < 0} {
        return "in_minus[expr {-$level}]na"
    }
    return "in_${level}na"
}

# ------------------------------------------------------------------------------
# Bench, one corner
# ------------------------------------------------------------------------------

# Frames of one run. A stopped run may have written no table or too short a
# one, and then has none.
proc transfer::frames_of {folder vdd status} {
    variable period
    set path [file join $folder frames.dat]
    if {$status eq "stopped" && ![file exists $path]} {
        return {}
    }
    if {[catch {frames::analyse [frames::read_table $path] $period $vdd} frames]} {
        if {$status eq "stopped"} {
            return {}
        }
        error $frames
    }
    return $frames
}

proc transfer::bench {} {
    variable levels
    variable template
    set folder $::env(SIGNOFF_DIR)
    datasheet::record_commit $folder
    set vdd $::env(SIGNOFF_VDD)
    set decks {}
    foreach level $levels {
        set run [file join $folder [folder_name $level]]
        file mkdir $run
        set path [file join $run transfer.spice]
        deck::write $template $path $vdd $::env(SIGNOFF_TEMP) [dict create level $level]
        lappend decks $path
    }
    set jobs 3
    if {[info exists ::env(LINREDOX_JOBS)]} {
        set jobs $::env(LINREDOX_JOBS)
    }
    set outcomes [datasheet::run_decks $decks $jobs]

    set channel [open [file join $folder transfer.txt] w]
    set total 0.0
    foreach level $levels outcome $outcomes {
        set status [dict get $outcome status]
        if {$status eq "failed"} {
            close $channel
            error "transfer: run at $level nA failed: [dict get $outcome reason]"
        }
        set cpu [dict get $outcome cpu]
        set total [expr {$total + $cpu}]
        set stop [dict get $outcome stop]
        if {$stop eq ""} {
            set stop -
        } else {
            set stop [format %.4f [expr {$stop * 1e6}]]
        }
        puts $channel [format "run %s %s %s %.1f" $level $status $stop $cpu]
        set number 0
        foreach frame [frames_of [file dirname [dict get $outcome deck]] $vdd $status] {
            incr number
            puts $channel [format "frame %s %d %.4f %d %d %d %.3f" $level $number \
                [expr {[dict get $frame start] * 1e6}] [dict get $frame code] \
                [dict get $frame valid] [dict get $frame overrange] [dict get $frame exact]]
        }
        puts "level [format %+4d $level] nA: $status, [format %.0f $cpu] s"
    }
    close $channel
    puts "cpu_s = [format %.1f $total]"
}

# ------------------------------------------------------------------------------
# Result table
# ------------------------------------------------------------------------------

proc transfer::table {run command} {
    set folder [datasheet::run_folder $run transfer tt]
    set lines [split [string trim [deck::slurp [file join $folder transfer.txt]]] "\n"]
    set runs {}
    set frames {}
    set total 0.0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            run {
                lassign $fields -> level status stop cpu
                lappend runs [format "  %-9s %-10s %9s %8s" $level $status $stop $cpu]
                set total [expr {$total + $cpu}]
            }
            frame {
                lassign $fields -> level number start code valid overrange exact
                set ideal [format %.2f [expr {$level / 56.0 * 128}]]
                lappend frames [format "  %-9s %-6s %9s %5s %6s %10s %8s %8s" \
                    $level $number $start $code $valid $overrange $exact $ideal]
            }
            default {
                error "transfer: unknown line '$line'"
            }
        }
    }
    set out {}
    lappend out [datasheet::provenance scripts/transfer_bench.tcl $command [list $folder]]
    lappend out "#"
    lappend out "# Whole circuit at tt, logic as XSPICE gates, gear integration with a 5 ns"
    lappend out "# maximum step, trim 16 (N = 128). Each level is its own run from reset, whose"
    lappend out "# first frame follows the uncounted start and is never valid."
    lappend out "#"
    lappend out "# runs, with the time of a stop on the minimum time step"
    lappend out [format "# %-9s %-10s %9s %8s" input_na status stop_us cpu_s]
    lappend out {*}$runs
    lappend out [format "# CPU time of the runs: %.0f s" $total]
    lappend out "#"
    lappend out "# frames, with the exact code (count corrected by the change of vint)"
    lappend out [format "# %-9s %-6s %9s %5s %6s %10s %8s %8s" input_na frame start_us code valid overrange exact ideal]
    lappend out {*}$frames
    return [join $out "\n"]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main transfer $argv transfer::bench {table transfer::table}} message]} {
        puts stderr $message
        exit 1
    }
}
