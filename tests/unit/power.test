# ==============================================================================
# power.test    cmp redrawn for the kit-cell logic, and log figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts power_bench.tcl]

# cmp sampled every 0.1 ns with edges at the times given, from the level given
proc cmp_wave {start edges {stop 100e-9}} {
    set times {}
    set values {}
    set level $start
    set next 0
    for {set k 0} {$k * 0.1e-9 <= $stop} {incr k} {
        set time [expr {$k * 0.1e-9}]
        while {$next < [llength $edges] && $time >= [lindex $edges $next]} {
            set level [expr {1 - $level}]
            incr next
        }
        lappend times $time
        lappend values [expr {$level * 1.2}]
    }
    return [list $times $values]
}

# PWL points of the source text as pairs of time and level
proc pwl_points {text} {
    set points {}
    foreach {-> time value} [regexp -all -inline -line {^\+ (\S+) (\S+)$} $text] {
        lappend points [list [format %.2f [expr {$time * 1e9}]] $value]
    }
    return $points
}

# ------------------------------------------------------------------------------
# cmp source
# ------------------------------------------------------------------------------

test rising-first {a cmp that rises at 20 ns and falls at 61 ns} -body {
    lassign [cmp_wave 0 {20.05e-9 61.05e-9}] times values
    lassign [power::cmp_source $times $values 1.2] text edges
    list $edges [pwl_points $text]
} -result {2 {{0.00 0.0} {19.95 0.0} {20.15 1.2} {60.95 1.2} {61.15 0.0}}}

test falling-first {a cmp that falls at 31 ns and rises at 72 ns} -body {
    lassign [cmp_wave 1 {31.05e-9 72.05e-9}] times values
    lassign [power::cmp_source $times $values 1.2] text edges
    list $edges [pwl_points $text]
} -result {2 {{0.00 1.2} {30.95 1.2} {31.15 0.0} {71.95 0.0} {72.15 1.2}}}

test no-edges {a cmp that never moves gives no edges} -body {
    lassign [cmp_wave 0 {}] times values
    lindex [power::cmp_source $times $values 1.2] 1
} -result 0

test source-impedance {the source reaches cmp through 1 kOhm} -body {
    lassign [cmp_wave 0 {20.05e-9}] times values
    regexp -line {^Rcmp cmp_src cmp 1k$} [lindex [power::cmp_source $times $values 1.2] 0]
} -result 1

# ------------------------------------------------------------------------------
# Log figures and tables
# ------------------------------------------------------------------------------

set work [makeDirectory power_work]

proc log_file {text} {
    set path [file join $::work run.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test figures-read {figures printed once are read} -body {
    power::figures [log_file "channel_uw = 14.2\nbuffer_uw = 0.83"] {channel_uw buffer_uw}
} -result {channel_uw 14.2 buffer_uw 0.83}

test figure-missing {a missing figure fails} -body {
    power::figures [log_file "channel_uw = 14.2"] {channel_uw buffer_uw}
} -returnCodes error -match glob -result {power: * prints buffer_uw 0 times, expected once}

test figure-twice {a figure printed twice fails} -body {
    power::figures [log_file "channel_uw = 14.2\nchannel_uw = 15.0"] {channel_uw}
} -returnCodes error -match glob -result {power: * prints channel_uw 2 times, expected once}

test figure-garbled {a figure that is not a number fails} -body {
    power::figures [log_file "channel_uw = 14.2uW"] {channel_uw}
} -returnCodes error -match glob -result {power: channel_uw in * is '14.2uW', not a number}

test table-garbled {a cmp table with a broken line fails} -body {
    power::read_cmp [log_file " 0.0 0.0\n 1e-9 x"]
} -returnCodes error -match glob -result {power: line 2 of * is not a time and a cmp value}

test table-missing {a missing cmp table fails} -body {
    power::read_cmp [file join $::work none.dat]
} -returnCodes error -match glob -result {deck: no file *}

cleanupTests
