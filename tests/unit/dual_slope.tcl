# ==============================================================================
# dual_slope.tcl    ideal dual-slope waveforms with known codes
# ==============================================================================

# Writes a table in the column order of frames.tcl for an ideal converter:
# integrate N cycles, de-integrate with the reference that brings vint back
# over vth, stop on the first cycle that crosses, output at the frame end.
# Positive input current pulls vint down.  A schedule of {time current} pairs
# replaces the constant input from each time on; rows after until are left out.
proc dual_slope_table {path args} {
    set options [dict merge {
        input 20e-9 iref_pos 56e-9 iref_neg 56e-9 capacitance 4e-12
        period 100e-9 cycles 128 frame 288 frames 4 vstart 0.5 vth 0.5
        vdd 1.2 samples 8 swap_valid 0 schedule {} until 1.0
    } $args]
    dict with options {}

    set channel [open $path w]
    puts $channel "time v(vint) v(int_en) v(ref_pos) v(ref_neg) v(valid) v(ovr) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(input)"
    set v $vstart
    set time 0.0
    set dt [expr {$period / $samples}]
    set code 0
    set valid 0
    for {set k 0} {$k < $frames} {incr k} {
        set mode integrate
        set count 0
        set polarity 0
        for {set cycle 0} {$cycle < $frame} {incr cycle} {
            if {$cycle == $cycles} {
                set polarity [expr {$v < $vth ? 1 : -1}]
                set mode deintegrate
            }
            foreach change $schedule {
                if {$time >= [lindex $change 0]} {
                    set input [lindex $change 1]
                }
            }
            set current 0.0
            set int_en 0
            set ref_pos 0
            set ref_neg 0
            if {$mode eq "integrate"} {
                set current [expr {-$input}]
                set int_en 1
            } elseif {$mode eq "deintegrate" && $cycle > $cycles} {
                if {$polarity > 0} {
                    set current $iref_pos
                    set ref_pos 1
                } else {
                    set current [expr {-$iref_neg}]
                    set ref_neg 1
                }
            }
            if {$cycle == $frame - 1} {
                set code [expr {$polarity * $count}]
                set valid 1
            }
            for {set s 0} {$s < $samples} {incr s} {
                set bits [expr {$code & 255}]
                set row [list $time $v [expr {$int_en * $vdd}] [expr {$ref_pos * $vdd}] [expr {$ref_neg * $vdd}] \
                    [expr {$valid * $vdd}] 0.0]
                for {set bit 0} {$bit < 8} {incr bit} {
                    lappend row [expr {(($bits >> $bit) & 1) * $vdd}]
                }
                lappend row [expr {$input * 1e9}]
                if {$swap_valid} {
                    set row [lreplace $row 5 6 [lindex $row 6] [lindex $row 5]]
                }
                if {$time <= $until} {
                    puts $channel [join $row " "]
                }
                set time [expr {$time + $dt}]
                set v [expr {$v + $current * $dt / $capacitance}]
            }
            if {$mode eq "deintegrate" && $cycle > $cycles} {
                incr count
                if {($polarity > 0 && $v >= $vth) || ($polarity < 0 && $v <= $vth)} {
                    set mode idle
                }
            }
        }
    }
    if {$time <= $until} {
        puts $channel [join [list $time $v [expr {$vdd}] 0 0 [expr {$valid * $vdd}] 0 0 0 0 0 0 0 0 0 [expr {$input * 1e9}]] " "]
    }
    close $channel
}
