#!/usr/bin/env tclsh
# ============================================================================
# cost.tcl  CPU time of the sign-off benches
# ============================================================================
# Usage: tclsh scripts/cost.tcl RUN_FOLDER...
# Each RUN_FOLDER is a signoff run folder (build/signoff/NAME). A deck run
# folder holds run.sp and the ngspice.cpu that scripts/bin/ngspice writes,
# and a command bench folder holds command.log with its own "# cpu_s" line.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

namespace eval cost {}

# Run folders below top: a command bench's with command.log, a deck's with
# run.sp. A planted fault's folder holds a whole run below it.
proc cost::run_folders {top} {
    set found {}
    foreach entry [lsort [glob -nocomplain -directory $top -type d *]] {
        if {[file exists [file join $entry command.log]] || [file exists [file join $entry run.sp]]} {
            lappend found $entry
        } else {
            lappend found {*}[cost::run_folders $entry]
        }
    }
    return $found
}

proc cost::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sum of the "cpu_s N" lines of an ngspice.cpu file
proc cost::deck_cpu_s {text} {
    set total 0.0
    set count 0
    foreach line [split [string trim $text] \n] {
        if {![regexp {^cpu_s (\S+)$} [string trim $line] -> value]
                || ![string is double -strict $value] || $value < 0} {
            error "garbled CPU record: [string trim $line]"
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        error "empty CPU record"
    }
    return $total
}

# The one "# cpu_s N" line of a command bench's log
proc cost::command_cpu_s {text} {
    set values [regexp -all -inline -line {^# cpu_s (.*)$} $text]
    if {[llength $values] != 2} {
        error "no single '# cpu_s' line in the command log"
    }
    set value [string trim [lindex $values 1]]
    if {![string is double -strict $value] || $value < 0} {
        error "garbled '# cpu_s' line: $value"
    }
    return $value
}

# Conversion run lines of a command log, as written by conversion.tcl
proc cost::conversion_lines {text} {
    return [regexp -all -inline -line {^# .*(?:iterations|counts unparsed)$} $text]
}

# Returns a list of {bench cpu_s conversion_lines} for one run folder, with
# bench the path below top less its last folder (the corner).
proc cost::measure_folder {top folder} {
    set relative [string range $folder [expr {[string length $top] + 1}] end]
    set bench [file dirname $relative]
    if {[file exists [file join $folder command.log]]} {
        set text [cost::read_text [file join $folder command.log]]
        if {[catch {cost::command_cpu_s $text} cpu]} {
            error "$relative: $cpu"
        }
        return [list $bench $cpu [cost::conversion_lines $text]]
    }
    set record [file join $folder ngspice.cpu]
    if {![file exists $record]} {
        error "$relative: no ngspice.cpu, so its simulator did not run through scripts/bin"
    }
    if {[catch {cost::deck_cpu_s [cost::read_text $record]} cpu]} {
        error "$relative: $cpu"
    }
    return [list $bench $cpu {}]
}

proc cost::report {tops} {
    set lines {}
    set total 0.0
    foreach top $tops {
        set top [file normalize $top]
        if {![file isdirectory $top]} {
            error "no run folder $top"
        }
        set folders [cost::run_folders $top]
        if {[llength $folders] == 0} {
            error "no bench runs under $top"
        }
        set benches [dict create]
        set conversions {}
        foreach folder $folders {
            lassign [cost::measure_folder $top $folder] bench cpu runs
            if {![dict exists $benches $bench]} {
                dict set benches $bench 0.0
            }
            dict set benches $bench [expr {[dict get $benches $bench] + $cpu}]
            foreach run $runs {
                lappend conversions "[file tail $top]/$bench/[file tail $folder] $run"
            }
        }
        lappend lines "CPU seconds of each bench of [file tail $top], all corners and samples:"
        dict for {bench cpu} $benches {
            lappend lines [format "  %-48s %9.1f" $bench $cpu]
            set total [expr {$total + $cpu}]
        }
        if {[llength $conversions] > 0} {
            lappend lines "Conversions of [file tail $top], with their CPU time and Newton iterations:"
            foreach run $conversions {
                lappend lines "  $run"
            }
        }
    }
    lappend lines [format "Total CPU of the benches: %.1f s (%.1f min)" $total [expr {$total / 60.0}]]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: cost.tcl RUN_FOLDER..."
        exit 2
    }
    if {[catch {puts [cost::report $argv]} message]} {
        puts stderr "cost.tcl: $message"
        exit 1
    }
}
