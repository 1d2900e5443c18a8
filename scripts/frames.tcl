# ==============================================================================
# frames.tcl    per-frame codes and exact codes from a bench table
# ==============================================================================

namespace eval frames {
    variable columns {time vint int_en ref_pos ref_neg valid overrange
                      code0 code1 code2 code3 code4 code5 code6 code7 input}
}

# ------------------------------------------------------------------------------
# Table reading
# ------------------------------------------------------------------------------

# The table is ngspice wrdata output with wr_singlescale and wr_vecnames set.
# Its header names the vectors; only their order matters here.
proc frames::read_table {path} {
    variable columns
    if {![file exists $path]} {
        error "frames: no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "frames: table $path has no data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != [llength $columns]} {
        error "frames: table $path has [llength $header] columns, expected [llength $columns]"
    }

    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "frames: line $number of $path has [llength $fields] fields"
        }
        foreach name $columns value $fields {
            if {![string is double -strict $value]} {
                error "frames: line $number of $path holds '$value'"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

proc frames::rising_edges {times values threshold} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $previous) / ($value - $previous)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

proc frames::falling_edges {times values threshold} {
    set inverted {}
    foreach value $values {
        lappend inverted [expr {-$value}]
    }
    return [rising_edges $times $inverted [expr {-$threshold}]]
}

# Smallest and largest input current in nA over a window.
proc frames::span {times values from to} {
    set low [value_at $times $values $from]
    set high $low
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    set last [value_at $times $values $to]
    return [list [expr {min($low, $last)}] [expr {max($high, $last)}]]
}

proc frames::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "frames: time $at lies outside the table"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Least-squares slope of vint over the samples where the given reference is
# connected, inside one frame, leaving out the switching edges.
proc frames::slope {times vint reference threshold from to guard} {
    set inside {}
    foreach time $times value $vint level $reference {
        if {$time < $from || $time > $to} {
            continue
        }
        lappend inside [list $time $value [expr {$level >= $threshold}]]
    }

    # longest run of connected samples
    set best {}
    set run {}
    foreach sample $inside {
        if {[lindex $sample 2]} {
            lappend run $sample
        } else {
            if {[llength $run] > [llength $best]} {
                set best $run
            }
            set run {}
        }
    }
    if {[llength $run] > [llength $best]} {
        set best $run
    }
    if {[llength $best] < 2} {
        return {}
    }

    set start [expr {[lindex $best 0 0] + $guard}]
    set stop [expr {[lindex $best end 0] - $guard}]
    if {$stop - $start < $guard} {
        return {}
    }
    set n 0
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    foreach sample $best {
        lassign $sample time value
        if {$time < $start || $time > $stop} {
            continue
        }
        incr n
        set sum_t [expr {$sum_t + $time}]
        set sum_v [expr {$sum_v + $value}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_tv [expr {$sum_tv + $time * $value}]
    }
    if {$n < 3} {
        return {}
    }
    set denominator [expr {$n * $sum_tt - $sum_t * $sum_t}]
    if {$denominator == 0} {
        return {}
    }
    return [expr {($n * $sum_tv - $sum_t * $sum_v) / $denominator}]
}

# ------------------------------------------------------------------------------
# Frame analysis
# ------------------------------------------------------------------------------

# Returns one dict per complete frame: start, stop (end of integration), next,
# vstart, vnext, code, valid, overrange, polarity (+1 for ref_pos, -1 for
# ref_neg), step, exact, and the input span in nA over the integrate window
# (input_min, input_max) and over the whole frame (frame_min, frame_max).
#
# The exact code corrects the integer code by the residue left on vint:
#   exact = code - (vint(next start) - vint(start)) / step
# where step is the vint change of one de-integration cycle in the same frame.
# A frame whose de-integration is too short for a slope takes the step of the
# nearest frame of the same polarity.
#
# With open_end set, the table's last sample closes a last frame that has not
# reached its next integrate start: its code is read there and vint there
# stands for the next start, because vint is held after the flip.
proc frames::analyse {table period vdd {open_end 0}} {
    set threshold [expr {$vdd / 2.0}]
    set times [dict get $table time]
    set vint [dict get $table vint]
    if {$period <= 0} {
        error "frames: clock period must be positive"
    }

    set starts [rising_edges $times [dict get $table int_en] $threshold]
    if {$open_end} {
        lappend starts [lindex $times end]
    }
    if {[llength $starts] < 2} {
        error "frames: fewer than two integrate starts in the table"
    }
    set stops [falling_edges $times [dict get $table int_en] $threshold]

    set guard [expr {0.3 * $period}]
    set result {}
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set start [lindex $starts $k]
        set next [lindex $starts [expr {$k + 1}]]
        set sample_at [expr {$next - 0.5 * $period}]
        if {$open_end && $k == [llength $starts] - 2} {
            set sample_at $next
        }
        set stop $next
        foreach edge $stops {
            if {$edge > $start} {
                set stop [expr {min($edge, $next)}]
                break
            }
        }
        lassign [span $times [dict get $table input] $start $stop] input_min input_max
        lassign [span $times [dict get $table input] $start $next] frame_min frame_max

        set code 0
        for {set bit 0} {$bit < 8} {incr bit} {
            if {[value_at $times [dict get $table code$bit] $sample_at] >= $threshold} {
                incr code [expr {1 << $bit}]
            }
        }
        if {$code >= 128} {
            incr code -256
        }
        set valid [expr {[value_at $times [dict get $table valid] $sample_at] >= $threshold}]
        set overrange [expr {[value_at $times [dict get $table overrange] $sample_at] >= $threshold}]

        set positive [slope $times $vint [dict get $table ref_pos] $threshold $start $next $guard]
        set negative [slope $times $vint [dict get $table ref_neg] $threshold $start $next $guard]
        set polarity 0
        set step {}
        if {$positive ne "" && $positive > 0} {
            set polarity 1
            set step [expr {$positive * $period}]
        } elseif {$negative ne "" && $negative < 0} {
            set polarity -1
            set step [expr {-$negative * $period}]
        } elseif {$code > 0} {
            set polarity 1
        } elseif {$code < 0} {
            set polarity -1
        }

        lappend result [dict create start $start stop $stop next $next \
            input_min $input_min input_max $input_max frame_min $frame_min frame_max $frame_max \
            vstart [value_at $times $vint $start] vnext [value_at $times $vint $next] \
            code $code valid $valid overrange $overrange polarity $polarity step $step]
    }

    # borrow a step where the frame's own de-integration was too short
    set filled {}
    for {set k 0} {$k < [llength $result]} {incr k} {
        set frame [lindex $result $k]
        if {[dict get $frame step] eq ""} {
            set step [nearest_step $result $k [dict get $frame polarity]]
            if {$step eq ""} {
                error "frames: frame $k has no de-integration step"
            }
            dict set frame step $step
        }
        set change [expr {[dict get $frame vnext] - [dict get $frame vstart]}]
        dict set frame exact [expr {[dict get $frame code] - $change / [dict get $frame step]}]
        lappend filled $frame
    }
    return $filled
}

proc frames::nearest_step {result index polarity} {
    for {set distance 1} {$distance < [llength $result]} {incr distance} {
        foreach k [list [expr {$index - $distance}] [expr {$index + $distance}]] {
            if {$k < 0 || $k >= [llength $result]} {
                continue
            }
            set frame [lindex $result $k]
            if {[dict get $frame step] ne "" && ($polarity == 0 || [dict get $frame polarity] == $polarity)} {
                return [dict get $frame step]
            }
        }
    }
    return {}
}

# Frames whose integrate window lies inside [from, to].
proc frames::within {frames from to} {
    set kept {}
    foreach frame $frames {
        if {[dict get $frame start] >= $from && [dict get $frame next] <= $to} {
            lappend kept $frame
        }
    }
    return $kept
}

proc frames::mean {values} {
    if {[llength $values] == 0} {
        error "frames: mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}
