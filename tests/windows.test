# ============================================================================
# windows.test  tests of the corner table of the grid windows
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts windows.tcl]

set sample_table {
    {tt  3.3   27   12  21}
    {ss  3.0  -20   13  22}
    {ss  3.0   85   15  28}
    {ff  3.6   85   11  20}
}

proc header {process} {
    return ".lib /kit/models/cornerMOSlv.lib mos_$process\n.lib /kit/models/cornerMOShv.lib mos_$process\n.temp 27\n"
}

# ----------------------------------------------------------------------------
# Process from the header
# ----------------------------------------------------------------------------

test process-known {the MOS library of the header names the process} -body {
    list [windows::process [header ss]] [windows::process [header tt]]
} -result {ss tt}

test process-mixed {a header with two MOS corners is an error} -body {
    windows::process ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ff\n"
} -returnCodes error -match glob -result {the header mixes MOS corners*}

test process-missing {a header without a MOS library is an error} -body {
    windows::process ".temp 27\n.param vdd=3.3\n"
} -returnCodes error -result {no MOS corner library in the header}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

test lookup-own-corner {a run at a measured point takes its own row} -body {
    list [windows::lookup $sample_table tt 3.3 27] [windows::lookup $sample_table ss 3.0 -20] \
        [windows::lookup $sample_table ff 3.6 85]
} -result {{12 21} {13 22} {11 20}}

test lookup-warmer-row {a run between rows takes the next warmer row} -body {
    list [windows::lookup $sample_table ss 3.0 27] [windows::lookup $sample_table tt 3.3 -20] \
        [windows::lookup $sample_table ff 3.6 -20]
} -result {{15 28} {12 21} {11 20}}

test lookup-order {the row is found in either order of the table} -body {
    list [windows::lookup [lreverse $sample_table] ss 3.0 -20] [windows::lookup [lreverse $sample_table] ss 3.0 27]
} -result {{13 22} {15 28}}

test lookup-uncovered {a run that no row covers takes the longest windows} -body {
    list [windows::lookup $sample_table tt 3.3 85] [windows::lookup $sample_table ff 3.0 85]
} -result {{15 28} {15 28}}

test lookup-supply {a plain deck takes the longest windows at its supply} -body {
    list [windows::lookup $sample_table "" 3.0 ""] [windows::lookup $sample_table "" 3.3 ""] \
        [windows::lookup $sample_table "" "" ""]
} -result {{15 28} {12 21} {15 28}}

test longer-both-orders {the longer row wins on each side in either order} -body {
    list [lrange [windows::longer {tt 3.3 27 12 30} {ss 3.0 85 15 28}] 3 4] \
        [lrange [windows::longer {ss 3.0 85 15 28} {tt 3.3 27 12 30}] 3 4]
} -result {{15 30} {15 30}}

test lookup-garbled-row {a garbled row is an error} -body {
    windows::lookup {{tt 3.3 27 12}} tt 3.3 27
} -returnCodes error -match glob -result {a window row needs*}

test lookup-short-window {a window no longer than its margin is an error} -body {
    windows::lookup {{tt 3.3 27 2 21}} tt 3.3 27
} -returnCodes error -match glob -result {a window is no longer than its margin*}

test lookup-bad-temperature {a temperature that is no number is an error} -body {
    windows::lookup $sample_table tt 3.3 warm
} -returnCodes error -match glob -result {supply and temperature must be numbers*}

# ----------------------------------------------------------------------------
# Plain decks
# ----------------------------------------------------------------------------

test supply-expression-known {each supply takes its longest window} -body {
    list [windows::supply_expression $sample_table rise 0] [windows::supply_expression $sample_table fall 24]
} -result {{{vdd < 3.15 ? 15n : vdd < 3.45 ? 12n : 11n}} {{vdd < 3.15 ? 28n : vdd < 3.45 ? 24n : 24n}}}

test supply-expression-side {an unknown side is an error} -body {
    windows::supply_expression $sample_table middle 0
} -returnCodes error -match glob -result {key "middle" not known*}

# ----------------------------------------------------------------------------
# Sign-off rows
# ----------------------------------------------------------------------------

# Rows of a TOML file as dicts of their plain key = value lines
proc spec_rows {path} {
    set channel [open $path]
    set rows {}
    set row ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            if {$row ne ""} {
                lappend rows $row
            }
            set row [dict create table $table]
        } elseif {$row ne "" && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        }
    }
    close $channel
    if {$row ne ""} {
        lappend rows $row
    }
    return $rows
}

# Corner name, process, supply and temperature of each window row
set window_rows {
    tt        tt  3.3   27
    tt_hot    tt  3.3   85
    slow_cold ss  3.0  -20
    fast_hot  ff  3.6   85
    slow_hot  ss  3.0   85
}

test rows-hold-table {each window has a clockgen row at its window less the margin} -body {
    set rows [spec_rows [file join $root signoff scitherm.toml]]
    set found {}
    foreach {name process vdd temp} $window_rows {
        lassign [windows::lookup $windows::table $process $vdd $temp] rise fall
        foreach side {rise fall} width [list $rise $fall] {
            foreach row $rows {
                if {[dict get $row table] eq "spec" && [dict get $row name] eq "grid_${side}_window_$name"} {
                    lappend found [expr {[dict get $row figure] eq "clockgen.${side}_last_ns"
                        && abs([dict get $row max] - ($width - $windows::margin_ns)) < 1e-9}]
                }
            }
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test rows-cover-table {every row of the table is held by a sign-off row} -body {
    set covered {}
    foreach row $windows::table {
        set held 0
        foreach {name process vdd temp} $window_rows {
            if {$process eq [lindex $row 0] && abs($vdd - [lindex $row 1]) < 1e-6
                    && $temp == [lindex $row 2]} {
                set held 1
            }
        }
        lappend covered $held
    }
    lsort -unique $covered
} -result 1

cleanupTests
