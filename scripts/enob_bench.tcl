# ==============================================================================
# enob_bench.tcl    ENOB of the model over a 15 Hz full-scale sine
# ==============================================================================

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts deck.tcl]
source [file join $scripts model.tcl]
source [file join $scripts model_params.tcl]

namespace eval bench {
    variable frame     28.8e-6
    variable record    6944
    variable cycles    3
    variable skip      2
    variable amplitude 50
}

# 3 cycles in 6944 frames of 28.8 us is 15.0010 Hz, coherent, and 3 shares
# no factor with 6944, so the codes do not repeat within the record.
proc bench::frequency {} {
    variable frame
    variable record
    variable cycles
    return [expr {$cycles / ($record * $frame)}]
}

proc bench::codes {frames} {
    variable skip
    variable record
    set kept [lrange $frames $skip [expr {$skip + $record - 1}]]
    if {[llength $kept] != $record} {
        error "enob bench: [llength $kept] frames, $record needed"
    }
    set codes {}
    foreach frame $kept {
        if {![dict get $frame valid]} {
            error "enob bench: frame [dict get $frame index] is not valid"
        }
        lappend codes [dict get $frame code]
    }
    return $codes
}

proc bench::write_codes {path codes} {
    set channel [open $path w]
    puts $channel "# codes of the model, one per frame, written by scripts/enob_bench.tcl"
    puts $channel [join $codes "\n"]
    close $channel
}

proc bench::main {} {
    variable record
    variable cycles
    variable skip
    variable amplitude
    set folder $::env(SIGNOFF_DIR)
    lassign [model_params::corner_point] vdd temp

    set blocks [file join $folder blocks]
    file mkdir $blocks
    set params [model_params::extract $blocks $vdd $temp]
    model_params::write [file join $blocks parameters.txt] $params "block benches at $vdd V and $temp C"

    # with and without the frame noise, side by side
    set plusargs [list +frames=[expr {$record + $skip}] +sine_na=$amplitude +sine_hz=[format %.6f [frequency]]]
    set runs {}
    foreach {name noise} [list noisy [dict get $params FRAME_NOISE] quiet 0.0] {
        set image [model::compile [file join $folder $name.vvp] $params $vdd [list FRAME_NOISE $noise]]
        set output [file join $folder $name.log]
        lappend runs $name [open |[list sh -c "exec vvp -n $image [join $plusargs] > $output 2>&1"] r] $output
    }
    set results {}
    foreach {name channel output} $runs {
        if {[catch {close $channel} message]} {
            error "enob bench: the $name run failed: $message"
        }
        set codes [codes [model::frames [deck::slurp $output]]]
        write_codes [file join $folder codes_$name.txt] $codes
        dict set results $name [model::enob $codes $cycles]
    }

    puts [format "sine %.4f Hz, %d nA, %d frames, frame noise %.3e C rms" \
        [frequency] $amplitude $record [dict get $params FRAME_NOISE]]
    foreach name {noisy quiet} {
        set result [dict get $results $name]
        puts [format "%s: SINAD %.2f dB, amplitude %.2f LSB, noise %.3f LSB rms" $name \
            [dict get $result sinad_db] [dict get $result amplitude] [dict get $result noise_rms]]
    }
    puts "enob_bits = [format %.3f [dict get $results noisy enob]]"
    puts "enob_bits_quiet = [format %.3f [dict get $results quiet enob]]"
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch bench::main message]} {
        puts stderr $message
        exit 1
    }
}
