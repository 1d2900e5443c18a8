# ==============================================================================
# noise.test    frame noise arithmetic of the conveyor noise bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
set case [file join $here .. cases noise_window.spice]

# Runs the known-answer deck, changed by a string map, and gives its exit code.
proc run_case {changes} {
    set channel [open $::case r]
    set text [string map $changes [read $channel]]
    close $channel
    set path [makeFile $text noise_case.spice]
    set code [catch {exec ngspice -b $path 2>@1} output]
    return [list $code $output]
}

test resistor-known {a 1 MOhm resistor gives its closed-form frame noise} -body {
    lassign [run_case {}] code output
    list $code [regexp {noise_window check passed} $output]
} -result {0 1}

test resistor-doubled {a 2 MOhm resistor against the 1 MOhm answer fails} -body {
    lindex [run_case {{Rtest    a      0      1meg} {Rtest    a      0      2meg}}] 0
} -result 1

test band-missing {a missing high band fails} -body {
    lindex [run_case {{noise v(nout) iin lin 2491 20k 5meg} {noise v(nout) iin lin 2491 20k 40k}}] 0
} -result 1

cleanupTests
