# ==============================================================================
# model_params.test    model parameters from block figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts model_params.tcl]
set header [file join $here .. cases model_header.spice]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set comparator_log {
Circuit: linredox model parameters, comparator
vth = 0.496687
rise_vint           =  4.966930e-01
trip_rise = 5.4E-06
trip_fall = -8.59E-05
hysteresis = 9.13E-05
delay_rise = 8.926E-10
delay_fall = 8.442E-10
overdrive_rise = 0.0007
overdrive_fall = -0.0007
Total analysis time (seconds) = 18.9546
}

test figures-read {echo and meas lines give their values} -body {
    set found [model_params::figures $comparator_log {vth trip_fall delay_rise overdrive_fall}]
    list [dict get $found vth] [dict get $found trip_fall] [dict get $found delay_rise] \
        [dict get $found overdrive_fall]
} -result {0.496687 -8.59E-05 8.926E-10 -0.0007}

test figures-missing {a delay that was never echoed fails} -body {
    model_params::figures $comparator_log {vth delay_worst}
} -returnCodes error -result {model_params: no figure delay_worst}

test figures-failed-meas {a failed meas, which prints no value line, fails} -body {
    model_params::figures "Error: measure  cmp_up  when(WHEN) : out of interval\n meas tran cmp_up when v(cmp)=0.6 rise=1 failed!\n" cmp_up
} -returnCodes error -result {model_params: no figure cmp_up}

test figures-empty {an echo of a vector that does not exist fails} -body {
    model_params::figures "delay_rise = \n" delay_rise
} -returnCodes error -result {model_params: figure delay_rise is '', not a number}

test figures-nan {a NaN fails} -body {
    model_params::figures "cint = nan\n" cint
} -returnCodes error -result {model_params: figure cint is 'nan', not a number}

test figures-inf {an infinity fails} -body {
    model_params::figures "cint = -inf\n" cint
} -returnCodes error -result {model_params: figure cint is '-inf', not a number}

test figures-garbled {a garbled value fails} -body {
    model_params::figures "cint = 4.02O6E-12\n" cint
} -returnCodes error -result {model_params: figure cint is '4.02O6E-12', not a number}

test figures-trailing {a value followed by more text fails} -body {
    model_params::figures "cint = 4.0236E-12 F\n" cint
} -returnCodes error -result {model_params: figure cint is '4.0236E-12 F', not a number}

test figures-twice {a figure printed twice fails} -body {
    model_params::figures "leak = 8.2E-13\nleak = 8.3E-13\n" leak
} -returnCodes error -result {model_params: figure leak printed 2 times}

# ------------------------------------------------------------------------------
# Parameters, known answers
# ------------------------------------------------------------------------------

# unequal values wherever one figure could stand for another
set known {
    iout_zero_a    100e-12   copy_pos_a     49.5e-9   copy_neg_a    -49.0e-9
    iout_swing_a   3.6e-12   iout_zero_b    50e-12    copy_pos_b     50.5e-9
    copy_neg_b    -50.25e-9  iout_swing_b   1.8e-12   we_zero       -1.5e-3
    we_swing       50e-6     frame_charge   14e-15
    leak           20e-12    leak_swing    -0.72e-12  iref_pos       56e-9
    iref_pos_swing -0.36e-12 iref_neg      -55e-9     iref_neg_swing -1.08e-12
    cint           4e-12     vint_change    100e-6    span           13.8e-6
    cint_integrate 4.044e-12 cint_ref_pos   4.02e-12  cint_ref_neg   4.03e-12
    vdump          0.502
    vth            0.497     trip_rise      1.2e-3    trip_fall      0.8e-3
    delay_rise     2e-9      delay_fall     3e-9
    overdrive_rise 0.7e-3    overdrive_fall -0.7e-3
}

# CINT dV = 400 aC, the quiescent copy (100 + 50 pA) x 6.4 us = 960 aC
# drawn out of vint, and the leak 20 pA x 13.8 us = 276 aC into it
set answers {
    WE_OFFSET            -1.5e-3
    WE_SLOPE              500
    COPY_GAIN_POS_A       0.99
    COPY_GAIN_POS_B       1.01
    COPY_GAIN_NEG_A       0.98
    COPY_GAIN_NEG_B       1.005
    COPY_QUIESCENT_A      100e-12
    COPY_QUIESCENT_B      50e-12
    COPY_CONDUCTANCE      7.5e-12
    SWITCH_CHARGE         1.084e-15
    IREF_POS              56e-9
    IREF_NEG              55e-9
    IREF_POS_CONDUCTANCE -1e-12
    IREF_NEG_CONDUCTANCE -3e-12
    CINT                  4e-12
    C_IOUT                44e-15
    C_REF_POS             20e-15
    C_REF_NEG             30e-15
    VDUMP                 0.502
    LEAK                  20e-12
    LEAK_CONDUCTANCE     -2e-12
    VTH                   0.497
    CMP_OFFSET            1.0e-3
    CMP_DELAY             3e-9
    FRAME_NOISE           14e-15
}

set derived [model_params::derive $known]
foreach {name answer} $answers {
    test derive-[string tolower $name] "$name from known figures" -body {
        set value [dict get $derived $name]
        expr {abs($value - $answer) <= 1e-9 * abs($answer)}
    } -result 1
}

test derive-all {exactly the parameters of the model} -body {
    lsort [dict keys $derived]
} -result [lsort [model_params::names]]

test derive-delay-order {the worse delay whichever direction it is} -body {
    set swapped [dict merge $known {delay_rise 3e-9 delay_fall 2e-9}]
    dict get [model_params::derive $swapped] CMP_DELAY
} -result 3e-9

test derive-overdrive {a delay taken at the wrong overdrive fails} -body {
    model_params::derive [dict merge $known {overdrive_fall 0.7e-3}]
} -returnCodes error -result {model_params: overdrive_fall is -0.7 mV, not 0.7 mV}

test derive-missing {a figure left out fails} -body {
    model_params::derive [dict remove $known cint]
} -returnCodes error -result {model_params: no figure cint}

test check-known {the known answers are plausible} -body {
    llength [model_params::check $derived]
} -result 50

test check-range {a gain of 2 and a reference of the wrong sign both fail} -body {
    model_params::check [dict merge $derived {COPY_GAIN_POS_A 1.98 IREF_NEG -55e-9}]
} -returnCodes error -result {model_params: COPY_GAIN_POS_A = 1.98 outside 0.95 to 1.05; IREF_NEG = -55e-9 outside 4.5e-08 to 7e-08}

test check-nan {a NaN parameter fails} -body {
    model_params::check [dict merge $derived {CINT NaN}]
} -returnCodes error -result {model_params: CINT = NaN outside 3.2e-12 to 5e-12}

test check-missing {a missing parameter fails} -body {
    model_params::check [dict remove $derived VTH]
} -returnCodes error -result {model_params: VTH missing}

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

test file-round-trip {write then read gives every value to seven digits} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived "tt, 1.2 V, 27 C"
    set back [model_params::read $path]
    set worst 0.0
    foreach {name answer} $answers {
        set worst [expr {max($worst, abs([dict get $back $name] - $answer) / abs($answer))}]
    }
    list [llength $back] [expr {$worst < 1e-6}]
} -result {50 1}

test file-first-line {the first line names the script and the point} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived "slow, 1.08 V, 0 C"
    lindex [split [deck::slurp $path] "\n"] 0
} -result {# generated by scripts/model_params.tcl: slow, 1.08 V, 0 C}

test file-unknown-write {a parameter the model does not read is not written} -body {
    model_params::write [makeFile {} params.txt] [dict merge $derived {GAIN 1}] tt
} -returnCodes error -result {model_params: unknown parameter GAIN}

test file-garbled {a garbled value fails} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived tt
    set text [string map {4.000000e-12 4.0OOOOOe-12} [deck::slurp $path]]
    model_params::read [makeFile $text garbled.txt]
} -returnCodes error -match glob -result {model_params: line 16 of * holds '4.0OOOOOe-12' for CINT}

test file-truncated {a file cut inside its last value fails} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived tt
    set text [deck::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-2]
    close $channel
    model_params::read $path
} -returnCodes error -match glob -result {model_params: line 26 of * holds '1.400000e-1' for FRAME_NOISE}

test file-short {a file cut after a whole line fails} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived tt
    set lines [lrange [split [deck::slurp $path] "\n"] 0 end-2]
    model_params::read [makeFile [join $lines "\n"] short.txt]
} -returnCodes error -match glob -result {model_params: * has no FRAME_NOISE}

test file-repeated {a repeated name fails} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived tt
    set text "[deck::slurp $path]VTH                    4.970000e-01\n"
    model_params::read [makeFile $text repeated.txt]
} -returnCodes error -match glob -result {model_params: line 27 of * repeats VTH}

test file-unknown-read {an unknown name fails} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived tt
    set text [string map {CMP_DELAY CMP_LATENCY} [deck::slurp $path]]
    model_params::read [makeFile $text unknown.txt]
} -returnCodes error -match glob -result {model_params: line 25 of * names an unknown parameter CMP_LATENCY}

test file-no-comment {a file without its generated line fails} -body {
    set path [makeFile {} params.txt]
    model_params::write $path $derived tt
    set lines [lrange [split [deck::slurp $path] "\n"] 1 end]
    model_params::read [makeFile [join $lines "\n"] bare.txt]
} -returnCodes error -match glob -result {model_params: * does not begin with its generated line}

# ------------------------------------------------------------------------------
# Corner point and runs
# ------------------------------------------------------------------------------

test corner-header {supply and temperature of the slow header} -body {
    set ::env(SIGNOFF_HEADER) $header
    model_params::corner_point
} -result {1.08 0}

test corner-no-temp {a header without .temp fails} -body {
    set text [string map {".temp 0" ""} [deck::slurp $header]]
    set ::env(SIGNOFF_HEADER) [makeFile $text no_temp.spice]
    model_params::corner_point
} -returnCodes error -match glob -result {model_params: * sets temp 0 times}

test corner-two-supplies {a header that sets vdd twice fails} -body {
    set text "[deck::slurp $header]\n.param vdd=1.2\n"
    set ::env(SIGNOFF_HEADER) [makeFile $text two_vdd.spice]
    model_params::corner_point
} -returnCodes error -match glob -result {model_params: * sets vdd 2 times}

test corner-garbled {a supply that is not a number fails} -body {
    set text [string map {".param vdd=1.08" ".param vdd={1.08}"} [deck::slurp $header]]
    set ::env(SIGNOFF_HEADER) [makeFile $text braced.spice]
    model_params::corner_point
} -returnCodes error -result {model_params: cannot read vdd from '.param vdd={1.08}'}

test seconds-read {the analysis time of each deck, the last one printed} -body {
    set folder [file join [temporaryDirectory] seconds]
    foreach {deck text} {
        conveyor   "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 4.96637\n"
        integrator "Total analysis time (seconds) = 11.2189\n"
        comparator "Total analysis time (seconds) = 22.7442\n"
    } {
        file mkdir [file join $folder $deck]
        set channel [open [file join $folder $deck $deck.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    model_params::seconds $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] seconds]
} -result {conveyor 4.96637 integrator 11.2189 comparator 22.7442}

test seconds-missing {a log without its analysis time fails} -body {
    set folder [file join [temporaryDirectory] seconds]
    foreach deck {conveyor integrator comparator} {
        file mkdir [file join $folder $deck]
        set channel [open [file join $folder $deck $deck.log] w]
        puts $channel "vth = 0.496687"
        close $channel
    }
    model_params::seconds $folder
} -cleanup {
    file delete -force [file join [temporaryDirectory] seconds]
} -returnCodes error -result {model_params: no analysis time in the conveyor log}

test extract-no-header {a run without its corner header fails} -body {
    set ::env(SIGNOFF_HEADER) [file join [temporaryDirectory] none.spice]
    set ::env(SIGNOFF_NETLIST) [file join [temporaryDirectory] none_cells.spice]
    model_params::extract [file join [temporaryDirectory] extract] 1.2 27
} -cleanup {
    file delete -force [file join [temporaryDirectory] extract]
} -returnCodes error -match glob -result {deck: no file *none.spice}

cleanupTests
