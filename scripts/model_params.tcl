# ==============================================================================
# model_params.tcl    block figures that set the real-number model
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval model_params {
    # an ngspice number: no hexadecimal, infinity, NaN or padding
    variable number  {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
    # a value as write gives it, so that a cut line never reads as a number
    variable written {-?[0-9]\.[0-9]{6}e[-+][0-9]{2,3}}

    variable input   50e-9
    variable swing   0.36
    variable window  12.8e-6

    # figures that each deck prints
    variable decks {
        conveyor {
            iout_zero_a copy_pos_a copy_neg_a iout_swing_a
            iout_zero_b copy_pos_b copy_neg_b iout_swing_b
            we_zero we_swing frame_charge
        }
        integrator {
            leak leak_swing iref_pos iref_pos_swing iref_neg iref_neg_swing
            cint cint_integrate cint_ref_pos cint_ref_neg vdump vint_change span
        }
        comparator {
            vth trip_rise trip_fall delay_rise delay_fall
            overdrive_rise overdrive_fall
        }
    }

    # parameters in file order, each with its plausible range
    variable ranges {
        WE_OFFSET             -20e-3    20e-3
        WE_SLOPE              -20e3     20e3
        COPY_GAIN_POS_A        0.95     1.05
        COPY_GAIN_POS_B        0.95     1.05
        COPY_GAIN_NEG_A        0.95     1.05
        COPY_GAIN_NEG_B        0.95     1.05
        COPY_QUIESCENT_A      -5e-9     5e-9
        COPY_QUIESCENT_B      -5e-9     5e-9
        COPY_CONDUCTANCE      -1e-9     1e-9
        SWITCH_CHARGE         -20e-15   20e-15
        IREF_POS               45e-9    70e-9
        IREF_NEG               45e-9    70e-9
        IREF_POS_CONDUCTANCE  -1e-9     1e-9
        IREF_NEG_CONDUCTANCE  -1e-9     1e-9
        CINT                   3.2e-12  5e-12
        C_IOUT                 0        200e-15
        C_REF_POS              0        200e-15
        C_REF_NEG              0        200e-15
        VDUMP                  0.4      0.6
        LEAK                  -1e-9     1e-9
        LEAK_CONDUCTANCE      -1e-9     1e-9
        VTH                    0.4      0.6
        CMP_OFFSET            -30e-3    30e-3
        CMP_DELAY              1e-12    45e-9
        FRAME_NOISE            1e-15    100e-15
    }
}

proc model_params::names {} {
    variable ranges
    set names {}
    foreach {name low high} $ranges {
        lappend names $name
    }
    return $names
}

# ------------------------------------------------------------------------------
# Figures printed by the decks
# ------------------------------------------------------------------------------

proc model_params::figures {text names} {
    return [deck::figures $text $names model_params]
}

# ------------------------------------------------------------------------------
# Parameters from figures
# ------------------------------------------------------------------------------

# Currents are in amperes with the signs of the decks: the conveyor's iout
# current flows into its pin, and the integrator's figures flow into vint.
# Swings are taken over 0.32 to 0.68 V, and the copy conductance is the
# mean of the two dem states. The switch charge is the change of vint over
# its span, as charge on CINT, less the quiescent copy of each half window
# and the leakage over the whole span.
proc model_params::derive {figures} {
    variable input
    variable swing
    variable window
    variable decks
    foreach name [concat {*}[dict values $decks]] {
        if {![dict exists $figures $name]} {
            error "model_params: no figure $name"
        }
    }
    dict with figures {}

    foreach name {overdrive_rise overdrive_fall} sign {1 -1} {
        set overdrive [expr {$sign * [set $name]}]
        if {abs($overdrive - 0.7e-3) > 0.05e-3} {
            error [format "model_params: %s is %.4g mV, not 0.7 mV" $name [expr {$overdrive * 1e3}]]
        }
    }
    if {$span <= $window} {
        error "model_params: switch charge span of $span s is shorter than the window"
    }

    set quiescent [expr {($iout_zero_a + $iout_zero_b) * $window / 2}]
    return [dict create \
        WE_OFFSET            $we_zero \
        WE_SLOPE             [expr {$we_swing / (2 * $input)}] \
        COPY_GAIN_POS_A      [expr {$copy_pos_a / $input}] \
        COPY_GAIN_POS_B      [expr {$copy_pos_b / $input}] \
        COPY_GAIN_NEG_A      [expr {$copy_neg_a / -$input}] \
        COPY_GAIN_NEG_B      [expr {$copy_neg_b / -$input}] \
        COPY_QUIESCENT_A     $iout_zero_a \
        COPY_QUIESCENT_B     $iout_zero_b \
        COPY_CONDUCTANCE     [expr {($iout_swing_a + $iout_swing_b) / (2 * $swing)}] \
        SWITCH_CHARGE        [expr {$cint * $vint_change + $quiescent - $leak * $span}] \
        IREF_POS             $iref_pos \
        IREF_NEG             [expr {-$iref_neg}] \
        IREF_POS_CONDUCTANCE [expr {$iref_pos_swing / $swing}] \
        IREF_NEG_CONDUCTANCE [expr {$iref_neg_swing / $swing}] \
        CINT                 $cint \
        C_IOUT               [expr {$cint_integrate - $cint}] \
        C_REF_POS            [expr {$cint_ref_pos - $cint}] \
        C_REF_NEG            [expr {$cint_ref_neg - $cint}] \
        VDUMP                $vdump \
        LEAK                 $leak \
        LEAK_CONDUCTANCE     [expr {$leak_swing / $swing}] \
        VTH                  $vth \
        CMP_OFFSET           [expr {($trip_rise + $trip_fall) / 2}] \
        CMP_DELAY            [expr {max($delay_rise, $delay_fall)}] \
        FRAME_NOISE          $frame_charge]
}

# Every parameter must be there and lie in its range, and all that do not
# are named together.
proc model_params::check {params} {
    variable ranges
    set faults {}
    foreach {name low high} $ranges {
        if {![dict exists $params $name]} {
            lappend faults "$name missing"
            continue
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || $value != $value || $value < $low || $value > $high} {
            lappend faults [format "%s = %s outside %g to %g" $name $value $low $high]
        }
    }
    if {[llength $faults] > 0} {
        error "model_params: [join $faults {; }]"
    }
    return $params
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# Each deck runs in its own folder under folder, at the given supply and
# temperature on the corner of SIGNOFF_HEADER.
proc model_params::extract {folder vdd temp} {
    variable decks
    set paths {}
    dict for {deck names} $decks {
        set target [file join $folder $deck]
        file mkdir $target
        set path [file join $target $deck.spice]
        deck::write [file join $deck::root bench model $deck.spice] $path $vdd $temp
        lappend paths $path
    }
    deck::run_all $paths

    set figures {}
    foreach path $paths {deck names} $decks {
        set text [deck::slurp "[file rootname $path].log"]
        set figures [dict merge $figures [figures $text $names]]
    }
    return [check [derive $figures]]
}

# analysis seconds of each deck, as ngspice's rusage gives them
proc model_params::seconds {folder} {
    variable decks
    set seconds {}
    foreach deck [dict keys $decks] {
        set text [deck::slurp [file join $folder $deck $deck.log]]
        set found [regexp -all -line -inline {^Total analysis time \(seconds\) = (\S+)} $text]
        if {[llength $found] == 0} {
            error "model_params: no analysis time in the $deck log"
        }
        dict set seconds $deck [lindex $found end]
    }
    return $seconds
}

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

proc model_params::write {path params note} {
    if {[string first "\n" $note] >= 0} {
        error "model_params: the note holds a line break"
    }
    set names [names]
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "model_params: unknown parameter $name"
        }
    }
    set lines [list "# generated by scripts/model_params.tcl: $note"]
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model_params: parameter $name missing"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "model_params: parameter $name is '$value'"
        }
        lappend lines [format "%-22s %.6e" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# A file that write made: the comment, then every parameter once in its
# exact format.
proc model_params::read {path} {
    variable written
    set lines [split [string trimright [deck::slurp $path] "\n"] "\n"]
    if {![string match "# generated by scripts/model_params.tcl*" [lindex $lines 0]]} {
        error "model_params: $path does not begin with its generated line"
    }
    set names [names]
    set params {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {![regexp "^(\\S+)\\s+(\\S+)\$" $line -> name value]} {
            error "model_params: line $row of $path is not a name and a value"
        }
        if {$name ni $names} {
            error "model_params: line $row of $path names an unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "model_params: line $row of $path repeats $name"
        }
        if {![regexp "^${written}\$" $value]} {
            error "model_params: line $row of $path holds '$value' for $name"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "model_params: $path has no $name"
        }
    }
    return $params
}

# ------------------------------------------------------------------------------
# Corner point
# ------------------------------------------------------------------------------

# The supply and temperature that SIGNOFF_HEADER sets, each exactly once.
proc model_params::corner_point {} {
    variable number
    if {![info exists ::env(SIGNOFF_HEADER)]} {
        error "model_params: SIGNOFF_HEADER is not set"
    }
    set text [deck::slurp $::env(SIGNOFF_HEADER)]
    set point {}
    foreach {key pattern} {
        vdd  {^\s*\.param\s+vdd\s*=}
        temp {^\s*\.temp\s}
    } {
        set lines {}
        foreach line [split $text "\n"] {
            if {[regexp -nocase $pattern $line]} {
                lappend lines $line
            }
        }
        if {[llength $lines] != 1} {
            error "model_params: $::env(SIGNOFF_HEADER) sets $key [llength $lines] times"
        }
        if {![regexp -nocase "${pattern}\\s*(${number})\\s*\$" [lindex $lines 0] -> value]} {
            error "model_params: cannot read $key from '[lindex $lines 0]'"
        }
        lappend point $value
    }
    return $point
}
