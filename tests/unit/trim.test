# ==============================================================================
# trim.test    production trim search
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts trim.tcl]

# exact code of a part whose gain is off by the factor given
proc exact_part {gain code} {
    expr {$gain * 40.0 / 56.0 * [trim::cycles $code]}
}

# integer codes of an ideal converter, residue carried from frame to frame
proc dithered_part {gain frames code} {
    set exact [exact_part $gain $code]
    set residue 0.37
    set records {}
    for {set k 0} {$k < $frames} {incr k} {
        set total [expr {$exact + $residue}]
        set integer [expr {int(ceil($total))}]
        set residue [expr {$total - $integer}]
        lappend records [list $integer 1 0]
    }
    return $records
}

proc production_part {gain code} {
    trim::mean_code [dithered_part $gain 256 $code] 200
}

proc nearest {gain} {
    set best 0
    for {set code 0} {$code < 32} {incr code} {
        if {abs([exact_part $gain $code] - [trim::target]) < abs([exact_part $gain $best] - [trim::target])} {
            set best $code
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test nominal {a part with no gain error trims to 16} -body {
    dict get [trim::search {exact_part 1.0}] trim
} -result 16

test target-value {the target at 40 nA is 91.43} -body {
    format %.2f [trim::target]
} -result 91.43

test low-end {a part 14% high converges to trim 0} -body {
    dict get [trim::search {exact_part 1.14}] trim
} -result 0

test high-end {a part 12% low converges to trim 31} -body {
    dict get [trim::search {exact_part 0.885}] trim
} -result 31

test beyond-ends {parts beyond the range stop at the ends} -body {
    list [dict get [trim::search {exact_part 1.3}] trim] [dict get [trim::search {exact_part 0.7}] trim]
} -result {0 31}

test rounds-to-nearest {over a sweep of gains the search picks the nearest trim} -body {
    set wrong {}
    for {set k 0} {$k <= 60} {incr k} {
        set gain [expr {0.885 + $k * 0.0043}]
        set found [dict get [trim::search [list exact_part $gain]] trim]
        if {$found != [nearest $gain]} {
            lappend wrong [list $gain $found [nearest $gain]]
        }
    }
    set wrong
} -result {}

test five-probes {the search makes exactly five probes, most significant first} -body {
    set codes {}
    foreach probe [dict get [trim::search {exact_part 1.0}] probes] {
        lappend codes [lindex $probe 0]
    }
    set codes
} -result {16 24 20 18 17}

test production-dither {the mean of 256 dithered codes trims like the exact code} -body {
    set wrong {}
    foreach gain {0.9 0.95 0.99 1.0 1.004 1.02 1.07 1.12} {
        set found [dict get [trim::search [list production_part $gain]] trim]
        if {$found != [nearest $gain]} {
            lappend wrong [list $gain $found [nearest $gain]]
        }
    }
    set wrong
} -result {}

test mean-drops-invalid {frames without valid, or with overrange, are not averaged} -body {
    trim::mean_code {{90 1 0} {92 1 0} {10 0 0} {127 1 1}} 2
} -result 91.0

# ------------------------------------------------------------------------------
# Bad readouts
# ------------------------------------------------------------------------------

test garbled {a garbled readout stops the search} -body {
    trim::search {apply {{code} {return "9l.4"}}}
} -returnCodes error -match glob -result {trim: garbled code readout '9l.4'*}

test missing {a missing readout stops the search} -body {
    trim::search {apply {{code} {return ""}}}
} -returnCodes error -match glob -result {trim: no code readout*}

test out-of-range {a readout beyond the 8-bit range stops the search} -body {
    trim::search {apply {{code} {return 300}}}
} -returnCodes error -match glob -result {*outside the 8-bit range*}

test garbled-record {a garbled code record fails} -body {
    trim::mean_code {{90 1 0} {9x 1 0}} 1
} -returnCodes error -match glob -result {trim: garbled code record*}

test too-few {too few valid codes fail} -body {
    trim::mean_code {{90 0 0} {91 1 0}} 2
} -returnCodes error -match glob -result {trim: only 1 valid codes*}

cleanupTests
