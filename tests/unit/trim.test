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

# nearest trim of an unbounded trim range, so that it can lie beyond 0 or 31
proc nearest {gain} {
    set best 0
    for {set code -16} {$code < 48} {incr code} {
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

test high-end {a part 10.5% low converges to trim 31} -body {
    dict get [trim::search {exact_part 0.895}] trim
} -result 31

test low-end-readout {at the low end trim 0 itself is read} -body {
    lindex [dict get [trim::search {exact_part 1.14}] probes] end
} -match glob -result {0 91.19*}

test below-range {a part 20% high stops below trim 0} -body {
    trim::search {exact_part 1.2}
} -returnCodes error -match glob -result {trim: code * at trim 0 is above *, the answer lies below trim 0}

test above-range {a part 15% low stops above trim 31} -body {
    trim::search {exact_part 0.85}
} -returnCodes error -match glob -result {trim: code * at trim 31 is below *, the answer lies above trim 31}

test just-below-range {a part whose nearest trim is -1 stops} -body {
    trim::search {exact_part 1.152}
} -returnCodes error -match glob -result {*answer lies below trim 0}

test just-above-range {a part whose nearest trim is 32 stops} -body {
    trim::search {exact_part 0.887}
} -returnCodes error -match glob -result {*answer lies above trim 31}

test rounds-to-nearest {over a sweep of gains the search picks the nearest trim or stops beyond the range} -body {
    set wrong {}
    for {set k 0} {$k <= 80} {incr k} {
        set gain [expr {0.86 + $k * 0.0038}]
        set expected [nearest $gain]
        if {[catch {dict get [trim::search [list exact_part $gain]] trim} found]} {
            set found beyond
        }
        if {$expected < 0 || $expected > 31} {
            set expected beyond
        }
        if {$found ne $expected} {
            lappend wrong [list $gain $found $expected]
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

# readout that gives the text given at one trim code and a true code elsewhere
proc spoiled_part {text at code} {
    if {$code == $at} {
        return $text
    }
    exact_part 1.0 $code
}

test garbled {a garbled readout stops the search} -body {
    trim::search {apply {{code} {return "9l.4"}}}
} -returnCodes error -match glob -result {trim: garbled code readout '9l.4'*}

test missing {a missing readout stops the search} -body {
    trim::search {apply {{code} {return ""}}}
} -returnCodes error -match glob -result {trim: no code readout*}

test out-of-range {a readout beyond the 8-bit range stops the search} -body {
    trim::search {apply {{code} {return 300}}}
} -returnCodes error -match glob -result {*outside the 8-bit range*}

test out-of-range-low {a readout below the 8-bit range stops the search} -body {
    trim::search {apply {{code} {return -129}}}
} -returnCodes error -match glob -result {*outside the 8-bit range*}

# Tcl takes each of these as a number, and none is a plain decimal readout.
test notations {other notations and padded text stop the search at the first probe} -body {
    set taken {}
    foreach text {0x5B 0X5b 0o133 0b1011011 091 091.4 9.14e1 1e1 91.4E0 Inf -Inf inf NaN
                  { 91} {91 } {91.4 } +91 +91.4 9_1 91. .5 -.5 {} - 91,4 {91 4} 91.4.1 ٩١} {
        if {![catch {trim::search [list spoiled_part $text 16]} message]} {
            lappend taken [list $text accepted]
        } elseif {![string match "trim: garbled code readout*at trim 16" $message]
                  && ![string match "trim: no code readout at trim 16" $message]} {
            lappend taken [list $text $message]
        }
    }
    set taken
} -result {}

test notations-last-probe {a bad notation at the last probe stops the search too} -body {
    set taken {}
    foreach text {0x5B 091 9.14e1 Inf NaN { 91} {91 } +91 9_1} {
        if {![catch {trim::search [list spoiled_part $text 17]} message]} {
            lappend taken [list $text accepted]
        }
    }
    set taken
} -result {}

test plain-decimals {plain decimal readouts are taken} -body {
    list [trim::decimal 91] [trim::decimal 91.4286] [trim::decimal -12.5] [trim::decimal 0] [trim::decimal 0.75]
} -result {1 1 1 1 1}

test garbled-record {a garbled code record fails} -body {
    trim::mean_code {{90 1 0} {9x 1 0}} 1
} -returnCodes error -match glob -result {trim: garbled code record*}

test record-notations {code records in other notations fail} -body {
    set taken {}
    foreach record {{0x5A 1 0} {090 1 0} {+90 1 0} {{ 90} 1 0} {90 0x1 0} {90 1 0b0} {9_0 1 0}} {
        if {![catch {trim::mean_code [list {91 1 0} $record] 1}]} {
            lappend taken $record
        }
    }
    set taken
} -result {}

test too-few {too few valid codes fail} -body {
    trim::mean_code {{90 0 0} {91 1 0}} 2
} -returnCodes error -match glob -result {trim: only 1 valid codes*}

# ------------------------------------------------------------------------------
# Readouts that do not follow the trim pins
# ------------------------------------------------------------------------------

test stuck-readout {a readout that ignores the trim pins stops the search} -body {
    trim::search {apply {{code} {return 91.0}}}
} -returnCodes error -match glob -result {trim: the readout moves 0.000 LSB per trim code*}

test reversed-readout {a readout that falls with trim stops the search} -body {
    trim::search {apply {{code} {expr {40.0 / 56.0 * (144 - $code)}}}}
} -returnCodes error -match glob -result {trim: the readout moves -0.714 LSB per trim code*}

test doubled-readout {a readout that moves two steps per trim code stops the search} -body {
    trim::search {apply {{code} {expr {40.0 / 56.0 * (96 + 2 * $code)}}}}
} -returnCodes error -match glob -result {trim: the readout moves 1.429 LSB per trim code*}

# pin given stuck at the level given, the other pins working
proc stuck_pin {pin level code} {
    set code [expr {$level ? $code | (1 << $pin) : $code & ~(1 << $pin)}]
    exact_part 1.0 $code
}

# Pin 4 stuck high is invisible on a part whose answer is 16, because every
# probe of the search sets pin 4 too, and its trim is right.
test stuck-pins {a stuck trim pin stops the search, whichever pin and level} -body {
    set taken {}
    foreach pin {0 1 2 3 4} {
        foreach level {0 1} {
            if {![catch {trim::search [list stuck_pin $pin $level]} message]} {
                lappend taken [list $pin $level [dict get $message trim]]
            } elseif {![string match "trim: the readout moves*" $message]
                      && ![string match "*answer lies*" $message]} {
                lappend taken [list $pin $level $message]
            }
        }
    }
    set taken
} -result {{4 1 16}}

# readout with a swap of two trim pins, in both orders
proc swapped_pins {first second code} {
    set a [expr {($code >> $first) & 1}]
    set b [expr {($code >> $second) & 1}]
    set code [expr {$code & ~((1 << $first) | (1 << $second))}]
    set code [expr {$code | ($a << $second) | ($b << $first)}]
    exact_part 1.0 $code
}

test swapped-pins {swapped trim pins stop the search in both orders} -body {
    set taken {}
    foreach pair {{0 4} {4 0} {1 2} {2 1}} {
        if {![catch {trim::search [list swapped_pins {*}$pair]} message]} {
            lappend taken [list $pair [dict get $message trim]]
        }
    }
    set taken
} -result {}

test noisy-readout {a readout with 0.1 LSB of noise on each probe still converges} -body {
    set found {}
    foreach sign {1 -1} {
        set noise [list 0.1 -0.1 0.1 -0.1 0.1 -0.1]
        set part [list apply {{sign noise code} {
            set index [lsearch {16 24 20 18 17 0} $code]
            expr {[exact_part 1.0 $code] + $sign * [lindex $noise $index]}
        }} $sign $noise]
        lappend found [dict get [trim::search $part] trim]
    }
    set found
} -result {16 16}

cleanupTests
