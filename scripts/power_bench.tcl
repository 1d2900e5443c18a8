# ==============================================================================
# power_bench.tcl    channel, buffer and kit-cell logic power over one frame
# ==============================================================================

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts deck.tcl]
source [file join $scripts power.tcl]

namespace eval power_bench {
    variable settings [dict create trst 0.5u trim4 1 trim3 0 trim2 0 trim1 0 trim0 0]
    variable controls {int_en ref_pos ref_neg}
    # the logic runs on past the frame end, to see its last edges
    variable margin   0.2e-6
}

proc power_bench::run_channel {folder vdd temp} {
    variable settings
    file mkdir $folder
    set path [file join $folder power.spice]
    deck::write [file join $deck::root bench power.spice] $path $vdd $temp $settings
    deck::run_all [list $path]
    set log [power::slurp [file join $folder power.log]]
    set found [power::figures $log {frame_start frame_end supply_avg buffer_avg}]
    dict set found table [power::read_table [file join $folder channel.dat] {cmp int_en ref_pos ref_neg}]
    return $found
}

# Trapezoidal integration at reltol 1e-3 and a 50 ns maximum step: the run
# measures the average supply current, which the charge balance of each
# edge fixes, and 1e-2 stopped on 'timestep too small' within 1 us.
proc power_bench::run_logic {folder vdd temp channel} {
    variable settings
    variable margin
    file mkdir $folder
    set table [dict get $channel table]
    set half [expr {$vdd / 2.0}]
    set cmp [dict get $table cmp]
    set points [power::pwl [expr {[lindex $cmp 0] >= $half}] \
        [power::edges [dict get $table time] $cmp $half] $vdd]
    set stimulus [open [file join $folder stimulus.spice] w]
    puts $stimulus "* comparator output of the channel run"
    puts $stimulus "Vcmp cmp 0 pwl("
    foreach {time level} $points {
        puts $stimulus [format "+ %.6e %.4f" $time $level]
    }
    puts $stimulus "+ )"
    close $stimulus

    set start [dict get $channel frame_start]
    set end [dict get $channel frame_end]
    set stop [expr {$end + $margin}]
    set commands [join [list \
        [format "tran 10n %.4e 0 50n" $stop] \
        [format "meas tran logic_avg avg i(vdd) from=%.6e to=%.6e" $start $end] \
        "wrdata logic.dat l_int_en l_ref_pos l_ref_neg" \
        "rusage time"] "\n"]
    set path [file join $folder power_logic.spice]
    deck::write [file join $deck::root bench power_logic.spice] $path $vdd $temp $settings $commands
    deck::run_all [list $path]
    set log [power::slurp [file join $folder power_logic.log]]
    set found [power::figures $log {logic_avg}]
    dict set found table [power::read_table [file join $folder logic.dat] {l_int_en l_ref_pos l_ref_neg}]
    return $found
}

proc power_bench::main {} {
    variable controls
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set temp $::env(SIGNOFF_TEMP)
    set began [clock milliseconds]

    # The logic replays the channel's comparator, so the two runs go one
    # after the other.
    set channel [run_channel [file join $folder channel] $vdd $temp]
    set logic [run_logic [file join $folder logic] $vdd $temp $channel]

    set half [expr {$vdd / 2.0}]
    set channel_table [dict get $channel table]
    set logic_table [dict get $logic table]
    set channel_edges {}
    set logic_edges {}
    foreach name $controls {
        dict set channel_edges $name [power::edges [dict get $channel_table time] [dict get $channel_table $name] $half]
        dict set logic_edges $name [power::edges [dict get $logic_table time] [dict get $logic_table l_$name] $half]
    }
    power::same_sequence $channel_edges $logic_edges [expr {[dict get $channel frame_end] + 50e-9}]

    set shares [power::shares [dict get $channel supply_avg] [dict get $channel buffer_avg] \
        [dict get $logic logic_avg] $vdd]
    puts [format "frame %.4f us to %.4f us" [expr {[dict get $channel frame_start] * 1e6}] \
        [expr {[dict get $channel frame_end] * 1e6}]]
    foreach run {channel logic} {
        puts [format "%s run %s s of analysis" $run [power::analysis_seconds [file join $folder $run]]]
    }
    puts "wall_seconds = [expr {([clock milliseconds] - $began) / 1000.0}]"
    foreach name {analog_uw buffer_uw logic_uw total_uw} {
        puts [format "%s = %.4f" $name [dict get $shares $name]]
    }
}

if {[catch power_bench::main message]} {
    puts stderr $message
    exit 1
}
