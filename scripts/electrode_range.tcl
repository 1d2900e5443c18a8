# ==============================================================================
# electrode_range.tcl    potentiostat margin over the electrode's Rs and Cdl
# ==============================================================================

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts datasheet.tcl]

namespace eval range {
    variable currents {0 1e-9 -1e-9 50e-9 -50e-9}
    variable names    {0n +1n -1n +50n -50n}
    variable template [file join $deck::root bench loop.spice]
    variable corners  {tt slow fast}
    variable bench_rs  5e3
    variable bench_cdl 1e-9

    # four points a decade, 0.5 to 50 kOhm and 100 pF to 100 nF
    variable resistances {}
    variable capacitances {}
    for {set k 0} {$k <= 8} {incr k} {
        lappend resistances [format %.0f [expr {500.0 * pow(10, $k / 4.0)}]]
    }
    for {set k 0} {$k <= 12} {incr k} {
        lappend capacitances [format %.4g [expr {100e-12 * pow(10, $k / 4.0)}]]
    }
}

# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

# The loop bench with its own control section replaced: Rs, Cdl and the input
# current are altered in place, so one ngspice holds the whole grid.
proc range::write_deck {path vdd temp} {
    variable template
    variable resistances
    variable capacitances
    variable currents
    set text [string map [list {$ROOT} $deck::root {$PDK_ROOT} $::env(PDK_ROOT)] [deck::slurp $template]]
    set lines [split $text "\n"]
    set body [join [lrange $lines 1 end] "\n"]
    set control [string first "\n.control" $body]
    if {$control < 0} {
        error "range: $template has no control section"
    }
    foreach element {Rs Cdl Iin} {
        if {![regexp -line "^$element\\s" $body]} {
            error "range: $template has no element $element"
        }
    }

    set commands {.control set\ num_threads=1 set\ wr_singlescale set\ wr_vecnames {save v(we) v(vcmd)}}
    foreach resistance $resistances r [indices $resistances] {
        foreach capacitance $capacitances c [indices $capacitances] {
            foreach current $currents i [indices $currents] {
                lappend commands \
                    "alter rs = $resistance" \
                    "alter cdl = $capacitance" \
                    "alter @iin\[dc\] = $current" \
                    "ac dec 40 1 10meg" \
                    "let closed = v(we) / v(vcmd)" \
                    "let loop = closed / (1 - closed)" \
                    "let gain = db(loop)" \
                    "let phase = 180 / pi * cph(loop)" \
                    "wrdata [point_name $r $c $i] gain phase" \
                    "destroy all"
            }
        }
    }
    lappend commands .endc .end

    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel [deck::header $vdd $temp]
    puts $channel [string range $body 0 $control]
    puts $channel [join $commands "\n"]
    close $channel
}

proc range::indices {values} {
    set result {}
    for {set k 0} {$k < [llength $values]} {incr k} {
        lappend result $k
    }
    return $result
}

proc range::point_name {r c i} {
    return [format "point_r%d_c%02d_i%d.dat" $r $c $i]
}

# Frequency, gain in dB and phase in degrees of one point.
proc range::read_point {path} {
    if {![file exists $path]} {
        error "range: no loop gain at $path"
    }
    set lines [split [string trim [deck::slurp $path]] "\n"]
    set frequencies {}
    set gains {}
    set phases {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "range: $path has a line of [llength $fields] fields"
        }
        lassign $fields frequency gain phase
        lappend frequencies $frequency
        lappend gains $gain
        lappend phases $phase
    }
    return [list $frequencies $gains $phases]
}

# Worst margin over the crossings of one point, with the crossing it is at and
# the number of crossings. A loop still above unity at 10 MHz has no figure.
proc range::margin {path} {
    set crossings [datasheet::crossings {*}[read_point $path]]
    if {[llength $crossings] == 0} {
        return [list {} {} 0]
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    return [list [lindex $worst 1] [lindex $worst 0] [llength $crossings]]
}

# ------------------------------------------------------------------------------
# Bench, one corner
# ------------------------------------------------------------------------------

proc range::bench {} {
    variable resistances
    variable capacitances
    variable currents
    variable bench_rs
    variable bench_cdl
    set folder $::env(SIGNOFF_DIR)
    datasheet::record_commit $folder
    set deck [file join $folder sweep.spice]
    write_deck $deck $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)
    set outcome [lindex [datasheet::run_decks [list $deck] 1] 0]
    if {[dict get $outcome status] ne "complete"} {
        error "range: sweep [dict get $outcome status] [dict get $outcome stop][dict get $outcome reason]"
    }

    set channel [open [file join $folder range.txt] w]
    puts $channel "# rs_ohm  cdl_f  current_a  margin_deg  unity_hz  crossings"
    set worst {}
    foreach resistance $resistances r [indices $resistances] {
        foreach capacitance $capacitances c [indices $capacitances] {
            foreach current $currents i [indices $currents] {
                lassign [margin [file join $folder [point_name $r $c $i]]] degrees unity count
                if {$degrees eq ""} {
                    puts $channel [format "%-8s %-9s %-7s %8s %11s %d" $resistance $capacitance $current - - 0]
                    continue
                }
                puts $channel [format "%-8s %-9s %-7s %8.2f %11.4g %d" $resistance $capacitance $current $degrees $unity $count]
                if {$resistance == $bench_rs && $capacitance == $bench_cdl} {
                    if {$worst eq "" || $degrees < $worst} {
                        set worst $degrees
                    }
                }
            }
        }
    }
    close $channel
    puts "bench_electrode_margin_deg = [format %.2f $worst]"
    puts "sweep_cpu_s = [format %.1f [dict get $outcome cpu]]"
}

# ------------------------------------------------------------------------------
# Result tables
# ------------------------------------------------------------------------------

# Margin of every point at every corner from a run folder, as a dict keyed by
# corner, Rs and Cdl, each the worst over the currents ({} where a current
# has no crossing).
proc range::collect {run} {
    variable corners
    set margins [dict create]
    foreach corner $corners {
        set path [file join [datasheet::run_folder $run electrode_range $corner] range.txt]
        foreach line [split [string trim [deck::slurp $path]] "\n"] {
            if {[string index $line 0] eq "#"} {
                continue
            }
            lassign [regexp -all -inline {\S+} $line] resistance capacitance current degrees
            set key [list $corner $resistance $capacitance]
            if {$degrees eq "-"} {
                dict set margins $key none
            } elseif {![dict exists $margins $key]} {
                dict set margins $key $degrees
            } elseif {[dict get $margins $key] ne "none"} {
                dict set margins $key [expr {min([dict get $margins $key], $degrees)}]
            }
        }
    }
    return $margins
}

# Cdl span in which every point keeps the margin, at one Rs, as the lowest
# and highest Cdl of the longest run of grid points that do.
proc range::span {margins resistance limit} {
    variable corners
    variable capacitances
    set best {}
    set run {}
    foreach capacitance $capacitances {
        set keeps 1
        foreach corner $corners {
            set degrees [dict get $margins [list $corner $resistance $capacitance]]
            if {$degrees eq "none" || $degrees < $limit} {
                set keeps 0
            }
        }
        if {$keeps} {
            lappend run $capacitance
            if {[llength $run] > [llength $best]} {
                set best $run
            }
        } else {
            set run {}
        }
    }
    if {[llength $best] == 0} {
        return {}
    }
    return [list [lindex $best 0] [lindex $best end]]
}

# Smallest time constant Rs Cdl from which every point of the grid keeps the
# margin at every corner, or {} when the largest one fails. Products within
# 0.1 % count as equal, since the grid repeats them at other Rs and Cdl.
proc range::time_constant {margins limit} {
    variable corners
    variable resistances
    variable capacitances
    set failing 0.0
    set points {}
    foreach resistance $resistances {
        foreach capacitance $capacitances {
            set product [expr {$resistance * $capacitance}]
            lappend points $product
            foreach corner $corners {
                set degrees [dict get $margins [list $corner $resistance $capacitance]]
                if {$degrees eq "none" || $degrees < $limit} {
                    set failing [expr {max($failing, $product)}]
                }
            }
        }
    }
    set result {}
    foreach product $points {
        if {$product > 1.001 * $failing && ($result eq "" || $product < $result)} {
            set result $product
        }
    }
    return $result
}

proc range::engineering {value unit} {
    foreach {scale prefix} {1e3 k 1 "" 1e-9 n 1e-12 p} {
        if {abs($value) >= $scale * 0.999} {
            return [format "%g %s%s" [format %.3g [expr {$value / $scale}]] $prefix $unit]
        }
    }
    return [format "%g %s" $value $unit]
}

proc range::table {run command} {
    variable corners
    variable resistances
    variable capacitances
    set margins [collect $run]
    set folders {}
    foreach corner $corners {
        lappend folders [datasheet::run_folder $run electrode_range $corner]
    }
    set out {}
    lappend out [datasheet::provenance scripts/electrode_range.tcl $command $folders]
    lappend out "#"
    lappend out "# Potentiostat loop phase margin in degrees, the worst over 0, +1, -1, +50"
    lappend out "# and -50 nA and over every unity crossing, with Rct 100 MOhm, from the loop"
    lappend out "# bench with Rs and Cdl altered. 'none' has no crossing below 10 MHz."
    lappend out "#"
    lappend out [format "# %-9s %-10s %8s %8s %8s %8s" rs_ohm cdl_f tt slow fast worst]
    foreach resistance $resistances {
        foreach capacitance $capacitances {
            set row [format "%-11s %-10s" $resistance $capacitance]
            set worst {}
            foreach corner $corners {
                set degrees [dict get $margins [list $corner $resistance $capacitance]]
                append row [format " %8s" $degrees]
                if {$degrees eq "none" || $worst eq "none"} {
                    set worst none
                } elseif {$worst eq "" || $degrees < $worst} {
                    set worst $degrees
                }
            }
            append row [format " %8s" $worst]
            lappend out $row
        }
    }

    lappend out "#"
    lappend out "# Cdl span that keeps each margin at every corner, for each Rs"
    lappend out [format "# %-9s %-24s %-24s" rs_ohm "45 deg" "50 deg"]
    foreach resistance $resistances {
        set row [format "# %-9s" $resistance]
        foreach limit {45 50} {
            set span [span $margins $resistance $limit]
            if {$span eq ""} {
                append row [format " %-24s" none]
            } else {
                append row [format " %-24s" "[engineering [lindex $span 0] F] to [engineering [lindex $span 1] F]"]
            }
        }
        lappend out $row
    }
    lappend out "#"
    foreach limit {45 50} {
        set product [time_constant $margins $limit]
        if {$product eq ""} {
            lappend out "# $limit deg: not kept at the largest Rs Cdl of the grid"
        } else {
            lappend out [format "# %d deg: kept at every point of the grid with Rs Cdl of %.2f us or more" $limit [expr {$product * 1e6}]]
        }
    }
    return [join $out "\n"]
}

# Loop gain and phase at the bench electrode and tt, every fourth point of the
# sweep (ten a decade).
proc range::gain_table {run command} {
    variable resistances
    variable capacitances
    variable names
    variable bench_rs
    variable bench_cdl
    set folder [datasheet::run_folder $run electrode_range tt]
    set r [lsearch -exact -real $resistances $bench_rs]
    set c [lsearch -exact -real $capacitances $bench_cdl]
    if {$r < 0 || $c < 0} {
        error "range: the bench electrode is not on the grid"
    }
    set columns {}
    foreach name $names i [indices $names] {
        lappend columns [read_point [file join $folder [point_name $r $c $i]]]
    }
    set out {}
    lappend out [datasheet::provenance scripts/electrode_range.tcl $command [list $folder]]
    lappend out "#"
    lappend out "# Potentiostat loop gain (dB) and phase (degrees) at tt, Rs 5 kOhm, Cdl 1 nF,"
    lappend out "# Rct 100 MOhm, for each input current."
    lappend out "#"
    set header [format "# %-12s" frequency_hz]
    foreach name $names {
        append header [format " %9s %9s" gain_$name phase_$name]
    }
    lappend out $header
    set count [llength [lindex $columns 0 0]]
    for {set k 0} {$k < $count} {incr k 4} {
        set row [format "%-14.6g" [lindex $columns 0 0 $k]]
        foreach column $columns {
            append row [format " %9.3f %9.3f" [lindex $column 1 $k] [lindex $column 2 $k]]
        }
        lappend out $row
    }
    return [join $out "\n"]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main range $argv range::bench {table range::table gain range::gain_table}} message]} {
        puts stderr $message
        exit 1
    }
}
