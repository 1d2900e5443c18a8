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

# A readout is a number of LSB within the signed 8-bit range.  Anything else
# stops the search, because a wrong trim would be burned in silently.
proc trim::checked {value code} {
    if {$value eq ""} {
        error "trim: no code readout at trim $code"
    }
    if {![string is double -strict $value]} {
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
            if {![string is integer -strict $field]} {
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
# the result is the trim whose code lies nearest the target.  The readout is a
# command prefix called with the trim code; it returns the code in LSB.
proc trim::search {readout} {
    variable bits
    set limit [expr {[target] + 0.5 * [step]}]
    set code 0
    set probes {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set candidate [expr {$code | (1 << $bit)}]
        set value [checked [{*}$readout $candidate] $candidate]
        lappend probes [list $candidate $value]
        if {$value <= $limit} {
            set code $candidate
        }
    }
    return [dict create trim $code probes $probes target [target] limit $limit]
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
