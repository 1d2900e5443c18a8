# ==============================================================================
# run.tcl    unit tests of the project's own measurements and scripts
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set misses_file [file join $here known_misses.txt]

# listed misses: "file.test name  reason"
set listed {}
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend listed [join [lrange $line 0 1] " "]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set broken 0
foreach path [lsort [glob -directory [file join $here unit] *.test]] {
    set name [file tail $path]
    if {[catch {exec [info nameofexecutable] $path 2>@1} output]} {
        # tcltest exits 0 on failed cases, so an error here is a crash
        if {![regexp {Total\s+\d+} $output]} {
            puts "$name: could not run"
            puts $output
            incr broken
            continue
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no result line"
        puts $output
        incr broken
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip cases skipped"
        incr broken
    }
    incr passed $pass
    foreach {-> case} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {"$name $case" in $listed} {
            puts "$name: $case failed, a listed miss"
            incr missed
        } else {
            puts "$name: $case failed"
            incr failed
        }
    }
    puts "$name: $pass of $total passed"
    if {$fail > 0} {
        puts $output
    }
}

puts "$missed listed misses"
puts "unit: $passed passed, [expr {$failed + $missed + $broken}] failed"
exit [expr {($failed + $broken) > 0}]
