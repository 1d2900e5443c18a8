# ==============================================================================
# frames.test    exact single-frame code measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts frames.tcl]
source [file join $here dual_slope.tcl]
set work [makeDirectory frames_work]

proc exact_codes {args} {
    set path [file join $::work table.dat]
    dual_slope_table $path {*}$args
    set result {}
    foreach frame [frames::analyse [frames::read_table $path] 100e-9 1.2] {
        lappend result [dict get $frame exact]
    }
    return $result
}

proc near {values expected tolerance} {
    foreach value $values {
        if {abs($value - $expected) > $tolerance} {
            return "$value is not $expected"
        }
    }
    return ok
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test positive-20n {exact code at +20 nA is 45.71} -body {
    near [exact_codes input 20e-9] [expr {20.0 / 56 * 128}] 0.02
} -result ok

test negative-20n {exact code at -20 nA is -45.71} -body {
    near [exact_codes input -20e-9] [expr {-20.0 / 56 * 128}] 0.02
} -result ok

test positive-40n-odd {exact code at +40 nA with N = 127} -body {
    near [exact_codes input 40e-9 cycles 127] [expr {40.0 / 56 * 127}] 0.02
} -result ok

test reference-ratio {a 2% weaker I_REF+ reads 2% higher} -body {
    near [exact_codes input 40e-9 iref_pos [expr {56e-9 * 0.98}]] [expr {40.0 / (56 * 0.98) * 128}] 0.02
} -result ok

test off-threshold-start {a start far from vth still gives the exact code after frame one} -body {
    near [exact_codes input 10e-9 vstart 0.52] [expr {10.0 / 56 * 128}] 0.02
} -result ok

test integer-codes {integer codes dither around the exact code} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 20e-9 frames 6
    set codes {}
    foreach frame [frames::analyse [frames::read_table $path] 100e-9 1.2] {
        lappend codes [dict get $frame code]
    }
    expr {[lsort -unique -integer $codes] in {{45 46} 45 46 {46 47}}}
} -result 1

test small-input-borrows-step {at +1 nA the short de-integration borrows no wrong step} -body {
    near [exact_codes input 1e-9 frames 5] [expr {1.0 / 56 * 128}] 0.05
} -result ok

test open-end {a table cut at cycle 287.5 of frame 2 reads that frame exactly} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 40e-9 cycles 131 frames 4 until [expr {(2 * 288 + 287.5) * 100e-9}]
    set frames [frames::analyse [frames::read_table $path] 100e-9 1.2 1]
    list [llength $frames] [near [list [dict get [lindex $frames end] exact]] [expr {40.0 / 56 * 131}] 0.02]
} -result {2 ok}

test open-end-code {the open frame's integer code is the one just loaded} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 40e-9 frames 3 until [expr {(2 * 288 + 287.5) * 100e-9}]
    set open [frames::analyse [frames::read_table $path] 100e-9 1.2 1]
    dual_slope_table $path input 40e-9 frames 3
    set closed [frames::analyse [frames::read_table $path] 100e-9 1.2]
    # the table's first frame starts high, so frame 2 is the second found
    expr {[dict get [lindex $open end] code] == [dict get [lindex $closed 1] code]}
} -result 1

# ------------------------------------------------------------------------------
# Faults that must show
# ------------------------------------------------------------------------------

test factor-two {a doubled input is not read as the single value} -body {
    near [exact_codes input 40e-9] [expr {20.0 / 56 * 128}] 1.0
} -match glob -result {* is not *}

test sign {a negative input is not read as positive} -body {
    near [exact_codes input -20e-9] [expr {20.0 / 56 * 128}] 1.0
} -match glob -result {* is not *}

test swapped-flags {valid and overrange columns swapped give no valid frame} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 20e-9 swap_valid 1
    set valid 0
    foreach frame [frames::analyse [frames::read_table $path] 100e-9 1.2] {
        incr valid [dict get $frame valid]
    }
    set valid
} -result 0

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test missing-table {a missing table fails} -body {
    frames::read_table [file join $work nothing.dat]
} -returnCodes error -match glob -result {frames: no table*}

test garbled-value {a garbled number fails} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 20e-9
    set channel [open $path a]
    puts $channel "3e-5 0.5 1.2 0 0 0 0 0 0 0 0 0 0 0 0 x"
    close $channel
    frames::read_table $path
} -returnCodes error -match glob -result {*holds 'x'*}

test short-line {a cut line fails} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 20e-9
    set channel [open $path a]
    puts $channel "3e-5 0.5 1.2"
    close $channel
    frames::read_table $path
} -returnCodes error -match glob -result {*fields*}

test no-frames {a table with no integrate start fails} -body {
    set path [file join $work table.dat]
    dual_slope_table $path input 20e-9 frames 0
    frames::analyse [frames::read_table $path] 100e-9 1.2
} -returnCodes error -match glob -result {frames:*}

cleanupTests
