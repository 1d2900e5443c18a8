# ==============================================================================
# dip_bench.tcl    codes through supply dips below the range
# ==============================================================================

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts datasheet.tcl]
source [file join $scripts frames.tcl]

namespace eval dip {
    variable period    100e-9
    variable edge      0.2e-6
    variable hold      3e-6
    variable dips      {{0.9 92.4e-6} {0.7 207.6e-6}}
    variable tolerance 1.5
    variable settle_v  1e-3
    variable template  [file join $deck::root bench supply_dip.spice]
}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

# Start and end of each dip, from the start of its falling edge to the end of
# its rising edge.
proc dip::spans {} {
    variable dips
    variable edge
    variable hold
    set result {}
    foreach entry $dips {
        lassign $entry level at
        lappend result [list $level $at [expr {$at + 2 * $edge + $hold}]]
    }
    return $result
}

# Mean exact code of the valid frames that end before the first dip.
proc dip::reference {frames first} {
    set exact {}
    foreach frame $frames {
        if {[dict get $frame valid] && [dict get $frame next] <= $first} {
            lappend exact [dict get $frame exact]
        }
    }
    if {[llength $exact] == 0} {
        error "dip: no valid frame before the first dip"
    }
    return [frames::mean $exact]
}

# Each frame with the dip it overlaps (or -) and whether it is wrong: valid,
# with its integer code more than the tolerance from the reference. A code
# dithers by one LSB around the exact code because the residue is carried.
proc dip::classify {frames spans reference tolerance} {
    set result {}
    foreach frame $frames {
        set overlap -
        foreach span $spans {
            lassign $span level from to
            if {$from < [dict get $frame next] && $to > [dict get $frame start]} {
                set overlap $level
            }
        }
        set wrong [expr {[dict get $frame valid] && abs([dict get $frame code] - $reference) > $tolerance}]
        lappend result [dict merge $frame [dict create dip $overlap wrong $wrong]]
    }
    return $result
}

# Largest deviation of a waveform from its value at a time before, from the
# window start to its end, and the time from the window start after which it
# stays within the band up to the limit ({} if it is still outside there).
proc dip::excursion {times values before from to limit band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "dip: waveform needs equal lists of two points or more"
    }
    set base [frames::value_at $times $values $before]
    set peak 0.0
    set last_out $from
    set last_time $from
    foreach time $times value $values {
        if {$time < $from || $time > $limit} {
            continue
        }
        set last_time $time
        set deviation [expr {$value - $base}]
        if {$time <= $to && abs($deviation) > abs($peak)} {
            set peak $deviation
        }
        if {abs($deviation) > $band} {
            set last_out $time
        }
    }
    if {$last_out >= $last_time} {
        return [list $peak {}]
    }
    return [list $peak [expr {$last_out - $from}]]
}

proc dip::read_columns {path count} {
    if {![file exists $path]} {
        error "dip: no table at $path"
    }
    set lines [split [string trim [deck::slurp $path]] "\n"]
    set columns {}
    for {set k 0} {$k < $count} {incr k} {
        lappend columns {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "dip: $path has a line of [llength $fields] fields"
        }
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k end+1 [lindex $fields $k]
        }
    }
    return $columns
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc dip::bench {} {
    variable edge
    variable hold
    variable dips
    variable template
    set folder $::env(SIGNOFF_DIR)
    datasheet::record_commit $folder
    set vdd $::env(SIGNOFF_VDD)
    set overrides [dict create dip_edge $edge dip_hold $hold]
    foreach entry $dips number {1 2} {
        lassign $entry level at
        dict set overrides dip$number $level
        dict set overrides dip${number}_at $at
    }
    set deck [file join $folder supply_dip.spice]
    deck::write $template $deck $vdd $::env(SIGNOFF_TEMP) $overrides
    set outcome [lindex [datasheet::run_decks [list $deck] 1] 0]
    set status [dict get $outcome status]
    if {$status eq "failed"} {
        error "dip: run failed: [dict get $outcome reason]"
    }

    set channel [open [file join $folder dip.txt] w]
    set stop [dict get $outcome stop]
    puts $channel [format "run %s %s %.1f" $status [expr {$stop eq "" ? "-" : [format %.4f [expr {$stop * 1e6}]]}] [dict get $outcome cpu]]
    puts "run: $status"
    puts "cpu_s = [format %.1f [dict get $outcome cpu]]"

    # A stopped run keeps what it wrote, which may be too short to analyse.
    if {[catch {analyse $folder $vdd $channel} message]} {
        close $channel
        if {$status ne "stopped"} {
            error $message
        }
        puts "not analysed: $message"
        return
    }
    close $channel
}

proc dip::analyse {folder vdd channel} {
    variable period
    variable tolerance
    variable settle_v
    set spans [spans]
    set frames [frames::analyse [frames::read_table [file join $folder frames.dat]] $period $vdd]
    set reference [reference $frames [lindex $spans 0 1]]
    set frames [classify $frames $spans $reference $tolerance]
    lassign [read_columns [file join $folder supply.dat] 4] times supply we vth

    puts $channel [format "reference %.3f" $reference]
    foreach span $spans number [indices $spans] {
        lassign $span level from to
        if {$from > [lindex $times end]} {
            continue
        }
        set limit [lindex $times end]
        if {$number + 1 < [llength $spans]} {
            set limit [lindex $spans [expr {$number + 1}] 1]
        }
        set lowest [tcl::mathfunc::min {*}[lrange $supply [lsearch -real -bisect $times $from] [lsearch -real -bisect $times $to]]]
        lassign [excursion $times $we $from $from $to $limit $settle_v] we_peak we_settle
        lassign [excursion $times $vth $from $from $to $limit $settle_v] vth_peak vth_settle
        puts $channel [format "dip %s %.4f %.4f %.4f %.3f %s %.3f %s" $level [expr {$from * 1e6}] [expr {$to * 1e6}] \
            $lowest [expr {$we_peak * 1e3}] [settle_text $we_settle] [expr {$vth_peak * 1e3}] [settle_text $vth_settle]]
    }
    set number 0
    set wrong 0
    foreach frame $frames {
        incr number
        incr wrong [dict get $frame wrong]
        puts $channel [format "frame %d %.4f %d %d %d %.3f %s %d" $number [expr {[dict get $frame start] * 1e6}] \
            [dict get $frame code] [dict get $frame valid] [dict get $frame overrange] [dict get $frame exact] \
            [dict get $frame dip] [dict get $frame wrong]]
    }
    puts "reference_exact = [format %.3f $reference]"
    puts "wrong_valid_frames = $wrong"
}

proc dip::indices {values} {
    set result {}
    for {set k 0} {$k < [llength $values]} {incr k} {
        lappend result $k
    }
    return $result
}

proc dip::settle_text {value} {
    if {$value eq ""} {
        return never
    }
    return [format %.2f [expr {$value * 1e6}]]
}

# ------------------------------------------------------------------------------
# Result table
# ------------------------------------------------------------------------------

proc dip::table {run command} {
    variable edge
    variable hold
    variable tolerance
    set folder [datasheet::run_folder $run supply_dip tt]
    set lines [split [string trim [deck::slurp [file join $folder dip.txt]]] "\n"]
    set head {}
    set dips {}
    set frames {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            run {
                lassign $fields -> status stop cpu
                lappend head "# run: $status, stop at $stop us, $cpu s of CPU"
            }
            reference {
                lappend head "# reference exact code (valid frames before the first dip): [lindex $fields 1]"
            }
            dip {
                lappend dips [format "  %-7s %9s %9s %8s %9s %10s %10s %11s" {*}[lrange $fields 1 end]]
            }
            frame {
                lappend frames [format "  %-6s %9s %5s %6s %10s %8s %5s %6s" {*}[lrange $fields 1 end]]
            }
            default {
                error "dip: unknown line '$line'"
            }
        }
    }
    set out {}
    lappend out [datasheet::provenance scripts/dip_bench.tcl $command [list $folder]]
    lappend out "#"
    lappend out "# Whole circuit at tt and +20 nA, logic as XSPICE gates (no supply of its"
    lappend out "# own), gear integration with a 5 ns maximum step. VDD of the macro and its"
    lappend out [format "# buffers falls from 1.2 V in %.1f us, holds %.1f us and rises in %.1f us. rst_n is" \
        [expr {$edge * 1e6}] [expr {$hold * 1e6}] [expr {$edge * 1e6}]]
    lappend out "# released once at 0.5 us and never asserted again."
    lappend out {*}$head
    lappend out "#"
    lappend out "# dips: lowest VDD, and WE and vth deviation from their values before the dip,"
    lappend out "# the largest while it lasts and the time from its start until they stay"
    lappend out "# within 1 mV (up to the next dip or the end of the run)"
    lappend out [format "# %-7s %9s %9s %8s %9s %10s %10s %11s" level_v from_us to_us vdd_min_v we_peak_mv we_settle_us vth_peak_mv vth_settle_us]
    lappend out {*}$dips
    lappend out "#"
    lappend out [format "# frames: wrong is a valid frame whose code is more than %.1f LSB from the reference" $tolerance]
    lappend out [format "# %-6s %9s %5s %6s %10s %8s %5s %6s" frame start_us code valid overrange exact dip wrong]
    lappend out {*}$frames
    return [join $out "\n"]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main dip $argv dip::bench {table dip::table}} message]} {
        puts stderr $message
        exit 1
    }
}
