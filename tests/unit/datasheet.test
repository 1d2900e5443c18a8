# ==============================================================================
# datasheet.test    loop margins, stops and supply-dip figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts electrode_range.tcl]
source [file join $here .. .. scripts dip_bench.tcl]
set work [makeDirectory datasheet_work]

# One-pole loop of unity frequency funity with an extra pole at fpole, on a
# grid of 40 points a decade.
proc two_pole_loop {gain_dc fpole1 fpole2} {
    set frequencies {}
    set gains {}
    set phases {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {pow(10, $k / 40.0)}]
        set magnitude [expr {$gain_dc / sqrt(1 + pow($f / $fpole1, 2)) / sqrt(1 + pow($f / $fpole2, 2))}]
        lappend frequencies $f
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases [expr {-180 / acos(-1) * (atan($f / $fpole1) + atan($f / $fpole2))}]
    }
    return [list $frequencies $gains $phases]
}

proc write_point {path loop} {
    set channel [open $path w]
    puts $channel " frequency gain phase"
    foreach f [lindex $loop 0] g [lindex $loop 1] p [lindex $loop 2] {
        puts $channel " $f $g $p"
    }
    close $channel
    return $path
}

proc frame {start code valid {exact {}}} {
    if {$exact eq ""} {
        set exact $code
    }
    dict create start $start next [expr {$start + 28.8e-6}] code $code valid $valid overrange [expr {!$valid}] exact $exact
}

# ------------------------------------------------------------------------------
# Loop margins
# ------------------------------------------------------------------------------

test crossing-one-pole {an integrator has 90 degrees at its unity frequency} -body {
    lassign [lindex [datasheet::crossings {1e3 1e4 1e5 1e6} {40 20 0 -20} {-90 -90 -90 -90}] 0] f margin
    list [format %.4g $f] [format %.1f $margin]
} -result {1e+05 90.0}

test crossing-interpolated {a crossing between points is found in log frequency} -body {
    lassign [lindex [datasheet::crossings {1e4 1e5} {10 -10} {-100 -120}] 0] f margin
    list [format %.4g $f] [format %.1f $margin]
} -result {3.162e+04 70.0}

test crossing-second-pole {a second pole at the unity frequency leaves about 52 degrees} -body {
    # 1e4 from 1 Hz with poles at 1 Hz and 10 kHz crosses near 7.86 kHz
    lassign [lindex [datasheet::crossings {*}[two_pole_loop 1e4 1 1e4]] 0] f margin
    list [expr {abs($f - 7.86e3) < 50}] [expr {abs($margin - 51.8) < 0.3}]
} -result {1 1}

test crossing-worst-of-two {the worse of two crossings is the margin, in either order} -body {
    set first [range::margin [write_point [file join $::work a.dat] {{1 10 100 1000} {10 -10 10 -10} {-100 -100 -170 -170}}]]
    set second [range::margin [write_point [file join $::work b.dat] {{1 10 100 1000} {10 -10 10 -10} {-170 -170 -100 -100}}]]
    list [format %.0f [lindex $first 0]] [lindex $first 2] [format %.0f [lindex $second 0]] [lindex $second 2]
} -result {10 3 10 3}

test crossing-none {a loop above unity over the whole sweep has no margin} -body {
    range::margin [write_point [file join $::work c.dat] {{1 10 100} {40 30 20} {-90 -90 -90}}]
} -result {{} {} 0}

test crossing-garbled {a non-number in the loop gain fails} -body {
    datasheet::crossings {1 10} {10 x} {-90 -90}
} -returnCodes error -match glob -result {datasheet: loop gain holds 'x'}

test crossing-short-line {a point file with a short line fails} -body {
    set path [file join $::work d.dat]
    set channel [open $path w]
    puts $channel " frequency gain phase\n 1 10 -90\n 10 -10"
    close $channel
    range::margin $path
} -returnCodes error -match glob -result {range: * a line of 2 fields}

test crossing-missing {a missing point file fails} -body {
    range::margin [file join $::work none.dat]
} -returnCodes error -match glob -result {range: no loop gain at *}

# ------------------------------------------------------------------------------
# Limits of use
# ------------------------------------------------------------------------------

test span-longest-run {the span is the longest run of points that keep the margin at every corner} -body {
    set range::capacitances {1e-10 1e-9 1e-8 1e-7}
    set margins [dict create]
    foreach corner {tt slow fast} {
        foreach c {1e-10 1e-9 1e-8 1e-7} degrees {60 40 60 60} {
            dict set margins [list $corner 5000 $c] $degrees
        }
    }
    dict set margins {slow 5000 1e-7} 50
    list [range::span $margins 5000 45] [range::span $margins 5000 55] [range::span $margins 5000 30]
} -result {{1e-8 1e-7} {1e-10 1e-10} {1e-10 1e-7}}

test span-none {no point over the limit gives no span} -body {
    set range::capacitances {1e-9}
    set margins [dict create {tt 5000 1e-9} 60 {slow 5000 1e-9} none {fast 5000 1e-9} 60]
    range::span $margins 5000 45
} -result {}

test time-constant {the time constant is the smallest above every failing point} -body {
    set range::resistances {1000 10000}
    set range::capacitances {1e-10 1e-9}
    set margins [dict create]
    foreach corner {tt slow fast} {
        foreach r {1000 10000} {
            foreach c {1e-10 1e-9} {
                dict set margins [list $corner $r $c] 60
            }
        }
    }
    dict set margins {fast 1000 1e-10} 40
    dict set margins {slow 10000 1e-10} 48
    list [format %.2g [range::time_constant $margins 45]] [format %.2g [range::time_constant $margins 50]] \
        [range::time_constant $margins 70]
} -result {1e-06 1e-05 {}}

# ------------------------------------------------------------------------------
# Ngspice runs
# ------------------------------------------------------------------------------

test stop-time {the time of a stop is read from the log} -body {
    deck::stop_time "doAnalyses: TRAN:  Timestep too small; time = 4.51503e-05, timestep = 1.25e-19: cause unrecorded."
} -result 4.51503e-05

test stop-none {a log without a stop has no stop time} -body {
    deck::stop_time "No. of Data Rows : 3354"
} -result {}

test stop-garbled {a stop without its time fails} -body {
    deck::stop_time "Timestep too small"
} -returnCodes error -result {deck: a stop without its time}

test cpu-with-status {CPU time is read below the exit status line} -body {
    set path [file join $::work run.cpu]
    set channel [open $path w]
    puts $channel "Command exited with non-zero status 1\n301.25 0.75"
    close $channel
    datasheet::cpu_seconds $path
} -result 302.0

test cpu-missing {a run without its CPU time fails} -body {
    datasheet::cpu_seconds [file join $::work none.cpu]
} -returnCodes error -match glob -result {datasheet: no CPU time at *}

# a finished deck's files: log, standard error and CPU time
proc finished_run {name log err} {
    set folder [file join $::work $name]
    file mkdir $folder
    foreach {suffix text} [list log $log err $err cpu "1.5 0.5"] {
        set channel [open [file join $folder run.$suffix] w]
        puts $channel $text
        close $channel
    }
    return [file join $folder run.spice]
}

test outcome-complete {a run that ends its commands is complete} -body {
    dict get [datasheet::outcome [finished_run complete "No. of Data Rows : 3\nNote: Simulation executed from .control section" ""]] status
} -result complete

test outcome-error {an error line on standard error fails the run} -body {
    set path [finished_run error "Note: Simulation executed from .control section" "Error: no such vector 9"]
    list [dict get [datasheet::outcome $path] status] [dict get [datasheet::outcome $path] reason]
} -result {failed {Error: no such vector 9}}

test outcome-stopped {a stop on the minimum step gives its time} -body {
    set path [finished_run stopped "" "doAnalyses: TRAN:  Timestep too small; time = 7.35e-05, timestep = 6.25e-21: cause unrecorded."]
    list [dict get [datasheet::outcome $path] status] [dict get [datasheet::outcome $path] stop]
} -result {stopped 7.35e-05}

test outcome-unfinished {a run that never ends its commands fails} -body {
    dict get [datasheet::outcome [finished_run unfinished "No. of Data Rows : 3" ""]] status
} -result failed

test provenance-commit {the first line names the commit the run kept} -body {
    foreach corner {tt slow} {
        file mkdir [file join $::work $corner]
        set channel [open [file join $::work $corner commit.txt] w]
        puts $channel "abc1234"
        close $channel
    }
    datasheet::provenance scripts/x.tcl "make x" [list [file join $::work tt] [file join $::work slow]]
} -match glob -result {# scripts/x.tcl from `make x` on commit abc1234, conveyor extracted *}

test provenance-differing {runs that started on different commits fail} -body {
    set channel [open [file join $::work slow commit.txt] w]
    puts $channel "def5678"
    close $channel
    datasheet::provenance scripts/x.tcl "make x" [list [file join $::work tt] [file join $::work slow]]
} -returnCodes error -result {datasheet: the runs started on different commits: abc1234, def5678}

test provenance-missing {a run that kept no commit fails} -body {
    file mkdir [file join $::work fast]
    datasheet::provenance scripts/x.tcl "make x" [list [file join $::work fast]]
} -returnCodes error -match glob -result {datasheet: the run in * kept no commit}

# ------------------------------------------------------------------------------
# Supply dips
# ------------------------------------------------------------------------------

test dip-reference {the reference is the mean exact code of valid frames before the dip} -body {
    set frames [list [frame 1e-6 0 0 3.0] [frame 29.8e-6 45 1 44.8] [frame 58.6e-6 44 1 44.6] [frame 87.4e-6 80 1 80.0]]
    format %.2f [dip::reference $frames 92.4e-6]
} -result 44.70

test dip-reference-none {no valid frame before the dip fails} -body {
    dip::reference [list [frame 1e-6 0 0]] 92.4e-6
} -returnCodes error -result {dip: no valid frame before the first dip}

test dip-classify {valid frames far from the reference are wrong, invalid ones never} -body {
    set frames [list [frame 29.8e-6 45 1] [frame 58.6e-6 44 1] [frame 87.4e-6 47 1] [frame 116.2e-6 90 0] [frame 145e-6 40 1]]
    set result {}
    foreach frame [dip::classify $frames {{0.9 92.4e-6 95.8e-6}} 44.7 1.5] {
        lappend result [dict get $frame dip] [dict get $frame wrong]
    }
    set result
} -result {- 0 - 0 0.9 1 - 0 - 1}

test dip-excursion {a 10 mV step that decays in 2 us settles within 1 mV after 4.6 us} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 200} {incr k} {
        set time [expr {$k * 0.1e-6}]
        lappend times $time
        if {$k < 50} {
            lappend values 0.5
        } else {
            lappend values [expr {0.5 - 0.01 * exp(-($k - 50) * 0.1e-6 / 2e-6)}]
        }
    }
    set step [lindex $times 50]
    lassign [dip::excursion $times $values 4e-6 $step 8e-6 20e-6 1e-3] peak settle
    list [format %.1f [expr {$peak * 1e3}]] [format %.1f [expr {$settle * 1e6}]]
} -result {-10.0 4.6}

test dip-never-settles {a waveform still outside the band at the end never settles} -body {
    lindex [dip::excursion {0 1 2 3} {0.5 0.5 0.6 0.6} 0 1 3 3 1e-3] 1
} -result {}

test dip-settle-limit {a later excursion past the limit does not count} -body {
    list [lindex [dip::excursion {0 1 2 3 4 5} {0.5 0.6 0.5 0.5 0.6 0.6} 0 0 2 3 1e-3] 1] \
        [lindex [dip::excursion {0 1 2 3 4 5} {0.5 0.6 0.5 0.5 0.6 0.6} 0 0 2 5 1e-3] 1]
} -result {1 {}}

test dip-garbled {unequal time and value lists fail} -body {
    dip::excursion {0 1 2} {0.5 0.5} 0 1 2 2 1e-3
} -returnCodes error -result {dip: waveform needs equal lists of two points or more}

cleanupTests
