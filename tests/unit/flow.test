# ==============================================================================
# flow.test    figures read from the flow's reports
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. .. build tests]
configure -tmpdir [file join $here .. .. build tests]
source [file join $here .. .. scripts flow.tcl]

test drc-count {three listed violations count three} -body {
    set path [makeFile {violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2.MinSpc
    srcs: net3
violation type: Cut spacing
    srcs: net4} drc.rpt]
    flow::route_violations $path
} -result 3

test drc-empty {an empty report counts none} -body {
    flow::route_violations [makeFile {} drc.rpt]
} -result 0

test drc-missing {a missing report fails} -body {
    flow::route_violations [file join [temporaryDirectory] none.rpt]
} -returnCodes error -match glob -result {flow: no route DRC report*}

test figures-signs {negative and positive slacks are read with their signs} -body {
    set found [flow::figures "setup_slack_ns = -0.1250\nhold_slack_ns = 0.3500\nantenna_violations = 2" \
        {setup_slack_ns hold_slack_ns antenna_violations}]
    list [dict get $found setup_slack_ns] [dict get $found hold_slack_ns] [dict get $found antenna_violations]
} -result {-0.1250 0.3500 2}

test figures-missing {a report without hold slack fails} -body {
    flow::figures "setup_slack_ns = 1.0" {setup_slack_ns hold_slack_ns}
} -returnCodes error -match glob -result {flow: no figure hold_slack_ns*}

test figures-garbled {a garbled slack fails} -body {
    flow::figures "setup_slack_ns = 1.O\nhold_slack_ns = 1" {setup_slack_ns hold_slack_ns}
} -returnCodes error -match glob -result {flow: no figure setup_slack_ns*}

cleanupTests
