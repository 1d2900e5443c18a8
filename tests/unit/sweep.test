# ==============================================================================
# sweep.test    mean-of-N error of the model's codes
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts model_sweep.tcl]

# codes alternating 45 and 46 dither by half an LSB around 45.5
test block-single {single codes of an alternating record} -body {
    format %.3f [sweep::block_error [lrepeat 64 45 46] 1]
} -result 0.500

test block-pairs {pairs of an alternating record are exact} -body {
    format %.3f [sweep::block_error [lrepeat 64 45 46] 2]
} -result 0.000

# a step of 2 LSB halfway: blocks of 32 sit 1 LSB either side of the mean
test block-step {blocks on either side of a step} -body {
    format %.3f [sweep::block_error [concat [lrepeat 64 44] [lrepeat 64 46]] 32]
} -result 1.000

test block-few {fewer than four blocks fail} -body {
    sweep::block_error [lrepeat 6 45 46] 4
} -returnCodes error -match glob -result {*fewer than four blocks*}

test main-unknown {an unknown command fails} -body {
    sweep::main {spectrum a b}
} -returnCodes error -match glob -result {usage:*}

test transfer-arguments {a garbled supply fails} -body {
    sweep::main {transfer parameters.txt 1.2V -55 55 out.txt}
} -returnCodes error -match glob -result {*VDD is '1.2V'*}

cleanupTests
