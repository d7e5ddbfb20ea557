#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl  runs the logic testbenches and prints their figures
# ============================================================================

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------

# Returns a dict of the named results in a bench's output. Each name must
# appear on exactly one "name = N" line with N a count, and no other line
# may have that form, because sign-off judges every such line. A simulator
# error or fatal stops the reading, since the bench then ended early.
proc logic::results {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(ERROR|FATAL)\M} $line]} {
            error "bench reported: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            error "unexpected result line: [string trim $line]"
        }
        if {[dict exists $found $name]} {
            error "two results for $name"
        }
        if {![string is digit -strict $value]} {
            error "garbled value for $name: $value"
        }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "missing $name in bench output"
        }
    }
    return $found
}

proc logic::result {text name} {
    return [dict get [logic::results $text [list $name]] $name]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# Compiles benches/BENCH.sv with the sources in folder, keeps its output in
# BENCH.log and returns it. A compile error, a crash or a non-zero exit is
# an error.
proc logic::run_bench {folder bench sources arguments} {
    variable root
    set image [file join $folder $bench.vvp]
    set files [lmap path [linsert $sources 0 benches/$bench.sv] {file join $root $path}]
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1} message]} {
        regsub {\s*child process exited abnormally$} $message {} message
        error "$bench does not compile: $message"
    }
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} text options]
    set channel [open [file join $folder $bench.log] w]
    puts -nonewline $channel $text
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set last [lindex [lsearch -all -inline -regexp [split $text \n] {^\s*(ERROR|FATAL)}] 0]
            error "$bench exited with [lindex $code 2]: [string trim $last]"
        }
        if {[lindex $code 0] eq "CHILDKILLED"} {
            error "$bench was killed by [lindex $code 2]"
        }
        error "$bench did not run: $text"
    }
    return $text
}

proc logic::main {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    set params [file join $root model typical.params]
    set checks [run_bench $folder logic_tb {model/scitherm_analog.sv model/scitherm_model.sv model/bench_clock.sv rtl/scitherm_logic.sv} \
                    [list +params=$params]]
    set reset  [run_bench $folder logic_reset_tb {rtl/scitherm_logic.sv} {}]

    set failures [result $checks failures]
    set unknowns [result $reset reset_unknowns]

    # Misses ahead of the figures
    foreach line [split $checks\n$reset \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

# Errors end the bench with their message alone, so that signoff quotes it.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $logic::root scripts measure.tcl]
    set status 0
    if {[catch {logic::main} message]} {
        puts stderr "logic.tcl: $message"
        set status 1
    }
    measure::print_cpu
    exit $status
}
