# ==============================================================================
# measure.test    conversion, sequence and ripple figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts measure.tcl]
source [file join $here dual_slope.tcl]
set work [makeDirectory measure_work]

proc table_frames {args} {
    set path [file join $::work table.dat]
    dual_slope_table $path {*}$args
    frames::analyse [frames::read_table $path] 100e-9 1.2
}

# frame dicts with the fields that sequence and ripple read
proc frame {start level code {valid 1} {overrange 0} {exact {}}} {
    if {$exact eq ""} {
        set exact $code
    }
    dict create start $start next [expr {$start + 28.8e-6}] input_min $level input_max $level \
        frame_min $level frame_max $level code $code valid $valid overrange $overrange exact $exact
}

proc staircase {levels} {
    set frames {}
    set time 0.0
    foreach level $levels {
        foreach repeat {1 2 3} {
            lappend frames [frame $time $level [expr {round([measure::ideal $level])}]]
            set time [expr {$time + 28.8e-6}]
        }
    }
    return $frames
}

# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

test conversion-ideal {an ideal converter has no gain deviation} -body {
    set result [measure::conversion [table_frames frames 8 schedule {{0 20e-9} {100e-6 -20e-9}}] 20.0]
    expr {abs([dict get $result gain_deviation_pct]) < 0.05}
} -result 1

test conversion-weak-reference {references 5% weak read 5.26% high} -body {
    set result [measure::conversion [table_frames frames 8 iref_pos 53.2e-9 iref_neg 53.2e-9 \
        schedule {{0 20e-9} {100e-6 -20e-9}}] 20.0]
    format %.2f [dict get $result gain_deviation_pct]
} -result 5.26

test conversion-steady-only {frames straddling the step are left out} -body {
    set result [measure::conversion [table_frames frames 8 schedule {{0 20e-9} {100e-6 -20e-9}}] 20.0]
    list [dict get $result frames_pos] [dict get $result frames_neg]
} -result {2 3}

test conversion-missing-level {a run with one polarity fails} -body {
    measure::conversion [table_frames frames 4 input 20e-9] 20.0
} -returnCodes error -match glob -result {measure: no steady frame*}

# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

test sequence-clean {an ideal staircase has no wrong conversion} -body {
    measure::sequence [staircase {-50 -20 -1 0 1 20 50}]
} -result {}

test sequence-wrong-code {a code 8 LSB off is counted} -body {
    set frames [staircase {-50 -20 -1 0 1 20 50}]
    lset frames 9 [dict replace [lindex $frames 9] code 54]
    llength [measure::sequence $frames]
} -result 1

test sequence-valid-overrange {a valid frame that also flags overrange is counted} -body {
    set frames [staircase {-20 20}]
    lset frames 4 [dict replace [lindex $frames 4] overrange 1]
    llength [measure::sequence $frames]
} -result 2

test sequence-full-scale-overrange {overrange at a steady 50 nA is counted} -body {
    set frames [staircase {20 50}]
    lset frames 4 [dict replace [lindex $frames 4] overrange 1 valid 0]
    llength [measure::sequence $frames]
} -result 1

test sequence-burst {an over-range burst with valid cleared passes, with valid set fails} -body {
    set frames [staircase {20 80 20}]
    foreach k {3 4 5} {
        lset frames $k [dict replace [lindex $frames $k] overrange 1 valid 0 code 127]
    }
    set clean [llength [measure::sequence $frames]]
    lset frames 4 [dict replace [lindex $frames 4] valid 1 overrange 0]
    list $clean [llength [measure::sequence $frames]]
} -result {0 1}

test sequence-no-valid {a level that never gives a valid frame is counted} -body {
    set frames [staircase {-20 1 20}]
    foreach k {3 4 5} {
        lset frames $k [dict replace [lindex $frames $k] valid 0]
    }
    measure::sequence $frames
} -result {{level 1.000 nA: no valid frame}}

test sequence-step-before-window {a frame just after a step may read between the levels} -body {
    set frames [staircase {1 20}]
    lset frames 3 [dict replace [lindex $frames 3] code 22]
    measure::sequence $frames
} -result {}

test sequence-step-into-overrange {a valid in-range code while the input rises past 50 nA passes} -body {
    set frames [staircase {50 80}]
    lset frames 2 [dict replace [lindex $frames 2] input_max 80 frame_max 80 code 122]
    foreach k {3 4 5} {
        lset frames $k [dict replace [lindex $frames $k] overrange 1 valid 0 code 127]
    }
    measure::sequence $frames
} -result {}

test sequence-wrong-after-step {a code beyond both levels around a step is still counted} -body {
    set frames [staircase {1 20}]
    lset frames 3 [dict replace [lindex $frames 3] code 60]
    llength [measure::sequence $frames]
} -result 1

# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

proc ripple_pair {shifts} {
    set clean {}
    set rippled {}
    set k 0
    foreach shift $shifts {
        set start [expr {$k * 28.8e-6}]
        lappend clean [frame $start 20 46 1 0 45.7]
        lappend rippled [frame [expr {$start + 1e-9}] 20 [expr {46 + $shift}] 1 0 [expr {45.7 + 0.1 * $shift}]]
        incr k
    }
    list $clean $rippled
}

test ripple-none {equal runs give no shift} -body {
    dict get [measure::ripple {*}[ripple_pair {0 0 0 0}]] shift_lsb
} -result 0

test ripple-three {a threshold shift of three codes reads 3 in both orders} -body {
    lassign [ripple_pair {0 3 0 -1}] clean rippled
    list [dict get [measure::ripple $clean $rippled] shift_lsb] [dict get [measure::ripple $rippled $clean] shift_lsb]
} -result {3 3}

test ripple-negative-first {the larger of unequal shifts is taken, whichever comes first} -body {
    list [dict get [measure::ripple {*}[ripple_pair {0 -2 1 0}]] shift_lsb] \
         [dict get [measure::ripple {*}[ripple_pair {0 1 -2 0}]] shift_lsb]
} -result {2 2}

test ripple-unpaired {runs whose frames do not line up fail} -body {
    lassign [ripple_pair {0 0 0}] clean rippled
    set moved {}
    foreach frame $rippled {
        lappend moved [dict replace $frame start [expr {[dict get $frame start] + 5e-6}]]
    }
    measure::ripple $clean $moved
} -returnCodes error -match glob -result {measure: no frames*}

# ------------------------------------------------------------------------------
# WE step
# ------------------------------------------------------------------------------

# WE of a run sampled every 50 ns, with a square of the given amplitude
# starting at 2 us and flipping every 5 us, and a slow common drift.
proc we_run {amplitude} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 50e-9}]
        set value [expr {0.5 + 1e-6 * $time / 50e-6}]
        if {$time >= 2e-6} {
            set phase [expr {int(($time - 2e-6) / 5e-6) % 2}]
            set value [expr {$value + ($phase ? -$amplitude : $amplitude)}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

test we-step-known {a 10 uV square is a 20 uV step and 20 fC on 1 nF} -body {
    set result [measure::we_step [we_run 0] [we_run 10e-6] 2e-6 5e-6]
    list [format %.2f [dict get $result we_step_uv]] [format %.2f [dict get $result we_charge_fc]]
} -result {20.00 20.00}

test we-step-none {equal runs have no step} -body {
    format %.3f [dict get [measure::we_step [we_run 0] [we_run 0] 2e-6 5e-6] we_step_uv]
} -result 0.000

test we-step-garbled {a garbled WE table fails} -body {
    set path [file join $work we.dat]
    set channel [open $path w]
    puts $channel "time we"
    puts $channel "0 0.5"
    puts $channel "1e-9 O.5"
    close $channel
    measure::read_pairs $path
} -returnCodes error -match glob -result {measure: line 3 *}

test we-step-missing {a missing WE table fails} -body {
    measure::read_pairs [file join $work none.dat]
} -returnCodes error -match glob -result {measure: no table*}

cleanupTests
