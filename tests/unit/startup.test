# ==============================================================================
# startup.test    bias start-up bench against known start-up faults
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set work [makeDirectory startup_work]

# ------------------------------------------------------------------------------
# Bench at the typical corner
# ------------------------------------------------------------------------------

# The deck loads the typical models itself, as signoff would supply them,
# and the kit's OSDI models come from a .spiceinit in the run folder.
proc kit_files {} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set init [open [file join $::work .spiceinit] w]
    puts $init "set num_threads=1"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        puts $init "osdi [file join $osdi $name.osdi]"
    }
    close $init
    set lines {}
    foreach {file section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".option seed=1 method=gear reltol=1e-4" ".temp 27" ".param vdd=1.2"
    return [join $lines "\n"]
}

# Copies the bias block, applies the patch given (or none), runs the bench on
# it and returns the exit code and every settle_us it printed.
proc run_bench {{patch {}}} {
    set copy [file join $::work copy]
    file delete -force $copy
    file mkdir [file join $copy spice]
    file copy [file join $::root spice bias.spice] [file join $copy spice bias.spice]
    if {$patch ne ""} {
        exec patch -s -p1 -d $copy -i [file join $::root tests faults $patch]
    }
    set channel [open [file join $::root bench startup.spice] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set deck [join [list [lindex $lines 0] [kit_files] ".include [file join $copy spice bias.spice]" \
        {*}[lrange $lines 1 end]] "\n"]
    set path [file join $::work startup.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set code [catch {exec sh -c "cd $::work && ngspice -b startup.spice" 2>@1} output]
    set settle {}
    foreach {-> value} [regexp -all -inline -line {^settle_us = (\S+)$} $output] {
        lappend settle $value
    }
    return [list $code $settle]
}

proc worst {values} {
    set worst -1
    foreach value $values {
        set worst [expr {max($worst, $value)}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test healthy {the stock bias settles within 30 us after each ramp} -body {
    lassign [run_bench] code settle
    list $code [llength $settle] [expr {[worst $settle] >= 0 && [worst $settle] < 30}]
} -result {0 2 1}

test dead-core {a start-up that holds the core off fails the 100 us row} -body {
    lassign [run_bench bias_startup_node.patch] code settle
    list $code [llength $settle] [expr {[worst $settle] > 100}]
} -result {0 2 1}

test wrong-current {a core that starts at twice its current fails the 100 us row} -body {
    lassign [run_bench bias_half_resistor.patch] code settle
    list $code [llength $settle] [expr {[worst $settle] > 100}]
} -result {0 2 1}

test missing-block {a deck without the bias block fails and prints no settle time} -body {
    set channel [open [file join $::root bench startup.spice] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open [file join $::work missing.spice] w]
    puts $channel [join [list [lindex $lines 0] [kit_files] {*}[lrange $lines 1 end]] "\n"]
    close $channel
    set code [catch {exec sh -c "cd $::work && ngspice -b missing.spice" 2>@1} output]
    list [regexp -line {^settle_us = } $output] [regexp -nocase {error} $output]
} -result {0 1}

cleanupTests
