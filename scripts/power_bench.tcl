# ==============================================================================
# power_bench.tcl    channel with gates, then kit-cell logic alone
# ==============================================================================

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts deck.tcl]
source [file join $scripts frames.tcl]

namespace eval power {
    variable edge      200e-12
    variable aligned   5e-9
}

# ------------------------------------------------------------------------------
# Log and table reading
# ------------------------------------------------------------------------------

# Every figure the bench needs from a log, each printed exactly once.
proc power::figures {path names} {
    set text [deck::slurp $path]
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "power: $path prints $name [expr {[llength $found] / 2}] times, expected once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "power: $name in $path is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Two columns, time and cmp, as ngspice wrdata writes them.
proc power::read_cmp {path} {
    set lines [split [string trim [deck::slurp $path]] "\n"]
    set times {}
    set values {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            error "power: line $number of $path is not a time and a cmp value"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 2} {
        error "power: $path has no cmp data"
    }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# cmp as a PWL source
# ------------------------------------------------------------------------------

# The channel's cmp is redrawn as full-swing steps at its mid-supply
# crossings, each a 200 ps ramp centred on the crossing, behind 1 kOhm.
proc power::cmp_source {times values vdd} {
    variable edge
    set half [expr {$vdd / 2.0}]
    set rises [frames::rising_edges $times $values $half]
    set falls [frames::falling_edges $times $values $half]
    set crossings {}
    foreach time $rises {
        lappend crossings [list $time 1]
    }
    foreach time $falls {
        lappend crossings [list $time 0]
    }
    set crossings [lsort -real -index 0 $crossings]
    set level [expr {[lindex $values 0] > $half ? 1 : 0}]
    set points [list 0 [expr {$level * $vdd}]]
    set previous 0.0
    foreach crossing $crossings {
        lassign $crossing time high
        if {$high == $level} {
            error "power: cmp crossings out of order at $time s"
        }
        if {$time - $edge / 2.0 <= $previous} {
            error "power: cmp crossings closer than [expr {$edge * 1e12}] ps at $time s"
        }
        lappend points [format %.6e [expr {$time - $edge / 2.0}]] [expr {$level * $vdd}]
        lappend points [format %.6e [expr {$time + $edge / 2.0}]] [expr {$high * $vdd}]
        set level $high
        set previous [expr {$time + $edge / 2.0}]
    }
    set lines {}
    lappend lines "* cmp of the channel run, [llength $crossings] edges"
    set body {}
    foreach {time value} $points {
        lappend body "+ $time $value"
    }
    lappend lines "Vcmp cmp_src 0 pwl(" {*}$body "+ )"
    lappend lines "Rcmp cmp_src cmp 1k"
    return [list [join $lines "\n"] [llength $crossings]]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc power::main {} {
    variable aligned
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)

    # channel with the logic as XSPICE gates
    set channel_dir [file join $folder channel]
    file mkdir $channel_dir
    set channel_deck [file join $channel_dir power.spice]
    deck::write [file join $deck::root bench power.spice] $channel_deck $vdd $temp
    set began [clock milliseconds]
    deck::run_all [list $channel_deck]
    set channel_seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set channel [figures [file join $channel_dir power.log] \
        {frame_start_s frame_end_s channel_uw buffer_uw}]
    set frame_start [dict get $channel frame_start_s]
    set frame_end [dict get $channel frame_end_s]
    if {$frame_end - $frame_start < 25e-6 || $frame_end - $frame_start > 33e-6} {
        error "power: channel frame from $frame_start to $frame_end s is not one frame"
    }

    # kit-cell logic alone, from the channel's cmp
    lassign [read_cmp [file join $channel_dir cmp.dat]] times values
    lassign [cmp_source $times $values $vdd] source edges
    if {$edges < 2} {
        error "power: cmp of the channel run has $edges edges"
    }
    set logic_dir [file join $folder logic]
    file mkdir $logic_dir
    set channel_file [open [file join $logic_dir cmp.spice] w]
    puts $channel_file $source
    close $channel_file
    set stop [format %.6e [expr {$frame_end + 20e-9}]]
    set commands [join [list \
        "tran 10n $stop 0 50n" \
        "let half = v(vdd_src)\[0\] / 2" \
        "meas tran logic_start when v(l_int_en)=\$&half rise=1" \
        "meas tran logic_end   when v(l_int_en)=\$&half rise=2" \
        "meas tran supply_avg  avg i(vdd) from=$frame_start to=$frame_end" \
        "let clock_power = v(clk) * (v(clk_src) - v(clk)) / 50" \
        "meas tran clock_avg   avg clock_power from=$frame_start to=$frame_end" \
        "let supply_uw = -supply_avg * v(vdd_src)\[0\] * 1e6" \
        "let clock_uw = clock_avg * 1e6" \
        "echo \"logic_start_s = \$&logic_start\"" \
        "echo \"logic_end_s = \$&logic_end\"" \
        "echo \"supply_uw = \$&supply_uw\"" \
        "echo \"clock_uw = \$&clock_uw\"" \
        "rusage time"] "\n"]
    set logic_deck [file join $logic_dir power_logic.spice]
    deck::write [file join $deck::root bench power_logic.spice] $logic_deck $vdd $temp {} $commands
    set began [clock milliseconds]
    deck::run_all [list $logic_deck]
    set logic_seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set logic [figures [file join $logic_dir power_logic.log] {logic_start_s logic_end_s supply_uw clock_uw}]

    # the logic must have run the same frame as the channel
    foreach {name channel_time} [list logic_start_s $frame_start logic_end_s $frame_end] {
        if {abs([dict get $logic $name] - $channel_time) > $aligned} {
            error "power: kit-cell logic frame edge [dict get $logic $name] s is not the channel's $channel_time s"
        }
    }

    set analog [dict get $channel channel_uw]
    set buffer [dict get $channel buffer_uw]
    set logic_uw [expr {[dict get $logic supply_uw] + [dict get $logic clock_uw]}]
    foreach {name value} [list analog $analog buffer $buffer logic $logic_uw] {
        if {$value <= 0} {
            error "power: $name power $value uW is not positive"
        }
    }
    puts [format "frame from %.3f to %.3f us, cmp with %d edges" \
        [expr {$frame_start * 1e6}] [expr {$frame_end * 1e6}] $edges]
    puts "analog_uw = [format %.3f $analog]"
    puts "buffer_uw = [format %.3f $buffer]"
    puts "logic_supply_uw = [format %.3f [dict get $logic supply_uw]]"
    puts "logic_clock_uw = [format %.3f [dict get $logic clock_uw]]"
    puts "logic_uw = [format %.3f $logic_uw]"
    puts "total_uw = [format %.3f [expr {$analog + $buffer + $logic_uw}]]"
    puts "channel_run_s = $channel_seconds"
    puts "logic_run_s = $logic_seconds"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch power::main message]} {
        puts stderr $message
        exit 1
    }
}
