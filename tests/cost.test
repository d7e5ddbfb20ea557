# ============================================================================
# cost.test  tests of the bench CPU report
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cost.tcl]

proc tree {name} {
    return [file join $::here cases cost $name]
}

# ----------------------------------------------------------------------------
# Process status
# ----------------------------------------------------------------------------

# Fields 14 to 17 hold 100, 50, 200 and 30 ticks
set status_line {4242 (tcl (sh) x) S 1 4242 4242 0 -1 4194560 900 0 0 0 100 50 200 30 20 0 1 0 5 10 20}

test stat-known {user, system and children's ticks over the tick rate} -body {
    measure::stat_cpu_s $status_line 100
} -result 3.8

test stat-rate {the tick rate divides} -body {
    measure::stat_cpu_s $status_line 50
} -result 7.6

test stat-garbled {a status line without its fields is an error} -body {
    measure::stat_cpu_s {4242 (tclsh) S 1 2 3} 100
} -returnCodes error -match glob -result {garbled process status*}

test stat-no-name {a status line without the command name is an error} -body {
    measure::stat_cpu_s {4242 tclsh S 1 4242 4242 0 -1 4194560 900 0 0 0 100 50 200 30} 100
} -returnCodes error -match glob -result {garbled process status*}

test stat-own {the running process has a CPU time} -body {
    expr {[measure::own_cpu_s] >= 0}
} -result 1

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

test deck-sum {every run of a deck folder is added} -body {
    cost::deck_cpu_s "cpu_s 10.00\ncpu_s 2.50\n"
} -result 12.5

test deck-garbled {a garbled record is an error} -body {
    cost::deck_cpu_s "cpu_s ten\n"
} -returnCodes error -match glob -result {garbled CPU record*}

test deck-empty {an empty record is an error} -body {
    cost::deck_cpu_s ""
} -returnCodes error -result {empty CPU record}

test command-one {a command log gives its one cpu line} -body {
    cost::command_cpu_s "code = 5\n# cpu_s 300.0\n"
} -result 300.0

test command-none {a command log without a cpu line is an error} -body {
    cost::command_cpu_s "code = 5\n"
} -returnCodes error -match glob -result {no single*}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

test report-benches {each bench adds its corners, and faults are kept apart} -body {
    set text [cost::report [list [tree good]]]
    list [regexp -line {^  spec/clockgen +17\.5$} $text] \
        [regexp -line {^  spec/sweep +300\.0$} $text] \
        [regexp -line {^  faults/tied/run/spec/comparator +1\.2$} $text] \
        [regexp -line {^Total CPU of the benches: 318\.8 s \(5\.3 min\)$} $text]
} -result {1 1 1 1}

test report-conversions {every conversion line is listed, an unparsed one too} -body {
    set text [cost::report [list [tree good]]]
    list [regexp -line {^  good/spec/sweep/tt # sweep_27 .* 70000 iterations$} $text] \
        [regexp -line {^  good/spec/sweep/tt # sweep_85 .*counts unparsed$} $text] \
        [regexp -line {retry} $text]
} -result {1 1 0}

test report-shared {a conversion taken from another bench's run is not listed, and its bench counts only its own CPU} -body {
    set text [cost::report [list [tree shared]]]
    list [regexp {iterations|sweep_27} $text] [regexp -line {^  spec/model +2\.5$} $text] \
        [regexp -line {^Total CPU of the benches: 2\.5 s} $text]
} -result {0 1 1}

test report-missing {a deck run without its record is an error} -body {
    cost::report [list [tree missing_record]]
} -returnCodes error -match glob -result {spec/clockgen/tt: no ngspice.cpu*}

test report-garbled {a garbled record names its folder} -body {
    cost::report [list [tree garbled_record]]
} -returnCodes error -match glob -result {spec/clockgen/tt: garbled CPU record*}

test report-no-line {a command bench without its cpu line is an error} -body {
    cost::report [list [tree no_cpu_line]]
} -returnCodes error -match glob -result {spec/sweep/tt: no single*}

test report-two-lines {a command bench with two cpu lines is an error} -body {
    cost::report [list [tree two_cpu_lines]]
} -returnCodes error -match glob -result {spec/sweep/tt: no single*}

test report-empty {a folder without runs is an error} -body {
    cost::report [list [tree empty]]
} -returnCodes error -match glob -result {no bench runs under*}

test report-absent {a missing folder is an error} -body {
    cost::report [list [tree absent]]
} -returnCodes error -match glob -result {no run folder*}

cleanupTests
