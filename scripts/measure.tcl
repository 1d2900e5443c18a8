# ==============================================================================
# measure.tcl    figures of the whole-circuit benches
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] frames.tcl]

namespace eval measure {
    variable period      100e-9
    variable reference   56.0
    variable cycles      128
    variable steady_na   0.01
}

# ------------------------------------------------------------------------------
# Frame classes
# ------------------------------------------------------------------------------

proc measure::ideal {input_na} {
    variable reference
    variable cycles
    return [expr {$input_na / $reference * $cycles}]
}

# A frame is steady when the input held one level over its integrate window
# and over the whole frame before it, so the electrode has settled.
proc measure::steady {frames index} {
    variable steady_na
    if {$index < 1} {
        return 0
    }
    set frame [lindex $frames $index]
    set before [lindex $frames [expr {$index - 1}]]
    set level [dict get $frame input_min]
    foreach value [list [dict get $frame input_max] [dict get $before frame_min] [dict get $before frame_max]] {
        if {abs($value - $level) > $steady_na} {
            return 0
        }
    }
    return 1
}

proc measure::steady_at {frames level} {
    variable steady_na
    set kept {}
    for {set k 0} {$k < [llength $frames]} {incr k} {
        set frame [lindex $frames $k]
        if {[steady $frames $k] && abs([dict get $frame input_min] - $level) <= $steady_na} {
            lappend kept $frame
        }
    }
    return $kept
}

proc measure::field {frames name} {
    set values {}
    foreach frame $frames {
        lappend values [dict get $frame $name]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------------------

# Untrimmed gain from the exact codes at +level and -level, as a deviation
# from the ideal code in percent.
proc measure::conversion {frames level} {
    set positive [steady_at $frames $level]
    set negative [steady_at $frames [expr {-$level}]]
    if {[llength $positive] == 0 || [llength $negative] == 0} {
        error "measure: no steady frame at +$level or -$level nA"
    }
    set exact_pos [frames::mean [field $positive exact]]
    set exact_neg [frames::mean [field $negative exact]]
    set gain [expr {($exact_pos - $exact_neg) / (2.0 * [ideal $level])}]
    return [dict create \
        gain_deviation_pct [expr {($gain - 1.0) * 100.0}] \
        exact_pos $exact_pos exact_neg $exact_neg \
        code_pos [frames::mean [field $positive code]] \
        code_neg [frames::mean [field $negative code]] \
        frames_pos [llength $positive] frames_neg [llength $negative]]
}

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

# A wrong conversion is a valid frame whose code lies outside the ideal codes
# of the inputs seen over its window and the frame before it (the electrode
# delivers a step's charge with a 5 us time constant), widened by the gain
# tolerance and two LSB; a valid frame with overrange; a valid frame whose
# whole window lies beyond the range; an overrange frame on a steady input
# inside +/-50 nA; or a level inside the range with no valid steady frame.
proc measure::sequence {frames {gain_tolerance 0.10} {range_na 50.0}} {
    set failures {}
    set levels_seen [dict create]
    set levels_valid [dict create]
    for {set k 0} {$k < [llength $frames]} {incr k} {
        set frame [lindex $frames $k]
        set input_low [dict get $frame input_min]
        set input_high [dict get $frame input_max]
        if {$k > 0} {
            set before [lindex $frames [expr {$k - 1}]]
            set input_low [expr {min($input_low, [dict get $before frame_min])}]
            set input_high [expr {max($input_high, [dict get $before frame_max])}]
        }
        set low [ideal $input_low]
        set high [ideal $input_high]
        set slack [expr {$gain_tolerance * max(abs($low), abs($high)) + 2.0}]
        set code [dict get $frame code]
        set valid [dict get $frame valid]
        set overrange [dict get $frame overrange]
        set inside [expr {max(abs([dict get $frame input_min]), abs([dict get $frame input_max])) <= $range_na}]
        set beyond [expr {[dict get $frame input_min] > $range_na || [dict get $frame input_max] < -$range_na}]
        set steady [steady $frames $k]

        if {$steady} {
            set level [format %.3f [dict get $frame input_min]]
            dict set levels_seen $level $inside
            if {$valid} {
                dict set levels_valid $level 1
            }
        }
        if {$valid && $overrange} {
            lappend failures "frame $k: valid with overrange"
        } elseif {$valid && $beyond} {
            lappend failures "frame $k: valid code $code for [dict get $frame input_min] nA beyond the range"
        } elseif {$valid && ($code < $low - $slack || $code > $high + $slack)} {
            lappend failures "frame $k: code $code outside [format %.1f [expr {$low - $slack}]] to [format %.1f [expr {$high + $slack}]]"
        }
        if {$steady && $inside && $overrange} {
            lappend failures "frame $k: overrange at a steady [dict get $frame input_min] nA"
        }
    }
    dict for {level inside} $levels_seen {
        if {$inside && ![dict exists $levels_valid $level]} {
            lappend failures "level $level nA: no valid frame"
        }
    }
    return $failures
}

# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

# Frames of the clean and the rippled run are paired by their start time, and
# the shift is the largest difference of the integer codes the logic gave.
# The exact-code shift is kept as a diagnostic.
proc measure::ripple {clean rippled {skip 1}} {
    variable period
    set pairs 0
    set shift 0
    set exact_shift 0.0
    for {set k $skip} {$k < [llength $clean]} {incr k} {
        set frame [lindex $clean $k]
        set match {}
        foreach other $rippled {
            if {abs([dict get $other start] - [dict get $frame start]) < 2.0 * $period} {
                set match $other
                break
            }
        }
        if {$match eq ""} {
            continue
        }
        incr pairs
        set difference [expr {abs([dict get $match code] - [dict get $frame code])}]
        set shift [expr {max($shift, $difference)}]
        set exact_difference [expr {abs([dict get $match exact] - [dict get $frame exact])}]
        set exact_shift [expr {max($exact_shift, $exact_difference)}]
    }
    if {$pairs == 0} {
        error "measure: no frames of the two runs could be paired"
    }
    return [dict create shift_lsb $shift shift_exact_lsb $exact_shift pairs $pairs]
}

# Two columns, time and one voltage, as ngspice wrdata writes them.
proc measure::read_pairs {path} {
    if {![file exists $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set times {}
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            error "measure: line $number of $path is not a time and a value"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 2} {
        error "measure: table $path has no data"
    }
    return [list $times $values]
}

# WE step between ripple phases: the difference of the rippled and the clean
# run is averaged over the settled second half of each half-period, and the
# largest change between neighbouring phases is the step.  The charge is what
# that step pushes through the double layer.
proc measure::we_step {clean rippled first half_period {double_layer 1e-9}} {
    lassign $clean clean_times clean_values
    lassign $rippled ripple_times ripple_values
    set end [expr {min([lindex $clean_times end], [lindex $ripple_times end])}]
    set means {}
    for {set from [expr {$first + 0.5 * $half_period}]} {$from + 0.5 * $half_period <= $end} \
            {set from [expr {$from + $half_period}]} {
        set sum 0.0
        set points 40
        for {set k 0} {$k < $points} {incr k} {
            set at [expr {$from + ($k + 0.5) / $points * 0.5 * $half_period}]
            set sum [expr {$sum + [frames::value_at $ripple_times $ripple_values $at] \
                                - [frames::value_at $clean_times $clean_values $at]}]
        }
        lappend means [expr {$sum / $points}]
    }
    if {[llength $means] < 2} {
        error "measure: fewer than two ripple phases in the run"
    }
    set step 0.0
    foreach previous [lrange $means 0 end-1] mean [lrange $means 1 end] {
        set step [expr {max($step, abs($mean - $previous))}]
    }
    return [dict create we_step_uv [expr {$step * 1e6}] we_charge_fc [expr {$step * $double_layer * 1e15}]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc measure::table {folder name} {
    return [frames::analyse [frames::read_table [file join $folder $name]] $measure::period $::env(SIGNOFF_VDD)]
}

proc measure::main {argv} {
    lassign $argv bench folder
    if {$folder eq ""} {
        set folder $::env(SIGNOFF_DIR)
    }
    switch -- $bench {
        conversion {
            set result [conversion [table $folder frames.dat] 20.0]
            dict for {name value} $result {
                puts "$name = $value"
            }
        }
        sequence {
            set frames [table $folder frames.dat]
            set failures [sequence $frames]
            foreach line $failures {
                puts "wrong conversion: $line"
            }
            set k 0
            foreach frame $frames {
                puts [format "frame %2d  input %7.2f to %7.2f nA  code %4d  valid %d  overrange %d  exact %8.2f" \
                    $k [dict get $frame input_min] [dict get $frame input_max] [dict get $frame code] \
                    [dict get $frame valid] [dict get $frame overrange] [dict get $frame exact]]
                incr k
            }
            puts "failures = [llength $failures]"
        }
        default {
            error "measure: unknown bench '$bench'"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main $argv
}
