# ==============================================================================
# datasheet.tcl    deck runs and result files of the datasheet sweeps
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval datasheet {}

# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

# Runs ngspice on each deck in its own folder, at most jobs at once, each
# under /usr/bin/time so that its CPU time is kept beside its log. ngspice
# exits non-zero on a stopped transient, so each outcome reads the log.
proc datasheet::run_decks {decks {jobs 3}} {
    deck::run_pool $decks $jobs 1
    set outcomes {}
    foreach path $decks {
        lappend outcomes [outcome $path]
    }
    return $outcomes
}

# Status of one finished deck: complete, stopped (with the time of the stop)
# or failed (with the line that says why), and its CPU seconds.
proc datasheet::outcome {path} {
    set stem [file rootname $path]
    set result [dict create deck $path status complete stop {} reason {} cpu [cpu_seconds $stem.cpu]]
    set log [deck::output $path]
    set stop [deck::stop_time $log]
    if {$stop ne ""} {
        dict set result status stopped
        dict set result stop $stop
        return $result
    }
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|[Mm]ismatched XSPICE|simulation\(s\) aborted} $line]} {
            dict set result status failed
            dict set result reason [string trim $line]
            return $result
        }
    }
    if {![regexp {Simulation executed from \.control section} $log]} {
        dict set result status failed
        dict set result reason "ngspice did not finish its commands"
    }
    return $result
}

# User and system seconds from the last line that /usr/bin/time wrote.
proc datasheet::cpu_seconds {path} {
    if {![file exists $path]} {
        error "datasheet: no CPU time at $path"
    }
    set lines [split [string trim [deck::slurp $path]] "\n"]
    set fields [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
            || ![string is double -strict [lindex $fields 1]]} {
        error "datasheet: $path holds no CPU time"
    }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Unity-gain crossings of a loop gain given in dB with its unwrapped phase in
# degrees, interpolated in log frequency. Each crossing is a pair of its
# frequency and its phase margin, 180 plus the phase there.
proc datasheet::crossings {frequencies gains phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $gains] != $count || [llength $phases] != $count} {
        error "datasheet: loop gain needs equal lists of two points or more"
    }
    foreach value [concat $frequencies $gains $phases] {
        if {![string is double -strict $value]} {
            error "datasheet: loop gain holds '$value'"
        }
    }
    set result {}
    for {set k 1} {$k < $count} {incr k} {
        set g0 [lindex $gains [expr {$k - 1}]]
        set g1 [lindex $gains $k]
        if {($g0 > 0) == ($g1 > 0)} {
            continue
        }
        set fraction [expr {double($g0) / ($g0 - $g1)}]
        set f0 [lindex $frequencies [expr {$k - 1}]]
        set f1 [lindex $frequencies $k]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "datasheet: frequencies must rise from above zero"
        }
        set frequency [expr {$f0 * pow($f1 / $f0, $fraction)}]
        set p0 [lindex $phases [expr {$k - 1}]]
        set p1 [lindex $phases $k]
        lappend result [list $frequency [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

# Commit of the project, marked when tracked files differ from it. Result
# tables and plots are left out, since the runs write them.
proc datasheet::commit {} {
    set root $deck::root
    set commit [string trim [exec git -C $root rev-parse --short=7 HEAD]]
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . \
        ":(exclude)doc/results" ":(exclude)doc/*.png"]
    if {[string trim $changes] ne ""} {
        append commit " with local changes"
    }
    return $commit
}

# The commit is kept in the run folder when the run starts, because the
# tables are written after it and the work tree may have moved on by then.
proc datasheet::record_commit {folder} {
    set channel [open [file join $folder commit.txt] w]
    puts $channel [commit]
    close $channel
}

# First line of a result file: the script that wrote it, the command of the
# run, the commit the run started on, and the views of the blocks.
proc datasheet::provenance {generator command folders} {
    set commits {}
    foreach folder $folders {
        set path [file join $folder commit.txt]
        if {![file exists $path]} {
            error "datasheet: the run in $folder kept no commit"
        }
        lappend commits [string trim [deck::slurp $path]]
    }
    set commits [lsort -unique $commits]
    if {[llength $commits] != 1} {
        error "datasheet: the runs started on different commits: [join $commits {, }]"
    }
    return "# $generator from `$command` on commit [lindex $commits 0], conveyor extracted from its layout (capacitance only), integrator, comparator and bias from their schematics"
}

# Folder of one bench at one corner inside a signoff sim output folder.
proc datasheet::run_folder {run bench corner} {
    set folder [file join $run spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "datasheet: no run of $bench at $corner in $run"
    }
    return $folder
}

# ------------------------------------------------------------------------------
# Command line of the sweep scripts
# ------------------------------------------------------------------------------

# With no mode the script runs its bench; each other mode writes one table
# from a run folder, as "MODE RUN COMMAND TARGET".
proc datasheet::main {name argv bench modes} {
    set mode [lindex $argv 0]
    if {$mode eq ""} {
        {*}$bench
        return
    }
    if {![dict exists $modes $mode]} {
        error "$name: unknown mode '$mode'"
    }
    if {[llength $argv] != 4} {
        error "$name: $mode needs RUN COMMAND TARGET"
    }
    lassign $argv -> run command target
    set text [{*}[dict get $modes $mode] $run $command]
    set channel [open $target w]
    puts $channel $text
    close $channel
}
