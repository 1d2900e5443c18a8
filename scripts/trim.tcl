# ==============================================================================
# trim.tcl    production gain trim of the integrate length
# ==============================================================================

namespace eval trim {
    variable reference_na 56.0
    variable input_na     40.0
    variable bits         5
    variable base_cycles  112
    variable nominal      16
}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

proc trim::cycles {code} {
    variable base_cycles
    return [expr {$base_cycles + $code}]
}

# Ideal code at the trim input with the nominal integrate length of 128 cycles.
proc trim::target {} {
    variable reference_na
    variable input_na
    variable nominal
    return [expr {$input_na / $reference_na * [cycles $nominal]}]
}

# One trim step moves the code by code / N, about 0.71 LSB at 40 nA.
proc trim::step {} {
    variable nominal
    return [expr {[target] / [cycles $nominal]}]
}

# ------------------------------------------------------------------------------
# Readout checks
# ------------------------------------------------------------------------------

# A readout is a plain decimal number of LSB within the signed 8-bit range.
# Tcl also reads hex, octal, exponents, Inf and padded strings as numbers,
# so the text itself is matched. Anything else stops the search, because a
# wrong trim would be burned in silently.
proc trim::decimal {value} {
    return [regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $value]
}

proc trim::checked {value code} {
    if {$value eq ""} {
        error "trim: no code readout at trim $code"
    }
    if {![decimal $value]} {
        error "trim: garbled code readout '$value' at trim $code"
    }
    if {$value < -128 || $value > 127} {
        error "trim: code readout $value at trim $code is outside the 8-bit range"
    }
    return $value
}

# Mean of the valid codes of one trial, from the macro's own outputs.  Each
# record is {code valid overrange}; frames without valid are dropped.
proc trim::mean_code {records least} {
    set sum 0
    set count 0
    foreach record $records {
        if {[llength $record] != 3} {
            error "trim: garbled code record '$record'"
        }
        lassign $record code valid overrange
        foreach field [list $code $valid $overrange] {
            if {![regexp {^-?(0|[1-9][0-9]*)$} $field]} {
                error "trim: garbled code record '$record'"
            }
        }
        if {$code < -128 || $code > 127} {
            error "trim: code $code is outside the 8-bit range"
        }
        if {$valid && !$overrange} {
            incr sum $code
            incr count
        }
    }
    if {$count < $least} {
        error "trim: only $count valid codes, $least needed"
    }
    return [expr {double($sum) / $count}]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Successive approximation from the most significant trim pin.  A probe keeps
# its bit while the readout stays at or below the target plus half a step, so
# the result is the trim whose code lies nearest the target.  The step is the
# nominal one until two probes give the part's own.  The readout is a command
# prefix called with the trim code; it returns the code in LSB.
proc trim::search {readout} {
    variable bits
    set code 0
    set probes {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set candidate [expr {$code | (1 << $bit)}]
        set value [checked [{*}$readout $candidate] $candidate]
        lappend probes [list $candidate $value]
        if {$value <= [target] + 0.5 * [slope $probes]} {
            set code $candidate
        }
    }

    # trim 0 is read only when the search ends there
    set top [expr {(1 << $bits) - 1}]
    if {$code == 0} {
        lappend probes [list 0 [checked [{*}$readout 0] 0]]
    }
    moves $probes

    # answers beyond the ends of the range
    set half [expr {0.5 * [slope $probes]}]
    set value [lindex $probes end 1]
    if {$code == 0 && $value > [target] + $half} {
        error "trim: code $value at trim 0 is above [format %.3f [expr {[target] + $half}]], the answer lies below trim 0"
    }
    if {$code == $top && $value < [target] - $half} {
        error "trim: code $value at trim $top is below [format %.3f [expr {[target] - $half}]], the answer lies above trim $top"
    }
    return [dict create trim $code probes $probes target [target] limit [expr {[target] + $half}]]
}

# Least-squares code change per trim code over the probes so far, or the
# nominal step before there are two.
proc trim::slope {probes} {
    set count [llength $probes]
    if {$count < 2} {
        return [step]
    }
    set sum_code 0.0
    set sum_value 0.0
    foreach probe $probes {
        lassign $probe code value
        set sum_code [expr {$sum_code + $code}]
        set sum_value [expr {$sum_value + $value}]
    }
    set mean_code [expr {$sum_code / $count}]
    set mean_value [expr {$sum_value / $count}]
    set products 0.0
    set squares 0.0
    foreach probe $probes {
        lassign $probe code value
        set products [expr {$products + ($code - $mean_code) * ($value - $mean_value)}]
        set squares [expr {$squares + ($code - $mean_code) ** 2}]
    }
    return [expr {$products / $squares}]
}

# Every pair of probes must move by about one step per trim code, so a stuck
# or swapped trim pin, or a readout that ignores the pins, stops the search.
proc trim::moves {probes {low 0.5} {high 1.5}} {
    set step [step]
    foreach first [lrange $probes 0 end-1] {
        set probes [lrange $probes 1 end]
        foreach second $probes {
            lassign $first code_a value_a
            lassign $second code_b value_b
            set slope [expr {($value_b - $value_a) / double($code_b - $code_a)}]
            if {$slope < $low * $step || $slope > $high * $step} {
                error [format "trim: the readout moves %.3f LSB per trim code from trim %d to %d, expected %.3f" \
                    $slope $code_a $code_b $step]
            }
        }
    }
}

proc trim::record {path result} {
    set channel [open $path w]
    puts $channel "trim [dict get $result trim]"
    puts $channel "target [format %.3f [dict get $result target]]"
    puts $channel "limit [format %.3f [dict get $result limit]]"
    foreach probe [dict get $result probes] {
        puts $channel "probe [lindex $probe 0] [format %.3f [lindex $probe 1]]"
    }
    close $channel
}
