# ============================================================================
# logic.test  tests of the logic testbench result reading
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# One result
# ----------------------------------------------------------------------------

test result-known {the count follows the miss lines} -body {
    logic::result [read_case logic_known.log] failures
} -result 3

test result-missing {an output without its result line is an error} -body {
    logic::result [read_case logic_missing.log] failures
} -returnCodes error -result {missing failures in bench output}

test result-garbled {a count that is no number is an error} -body {
    logic::result [read_case logic_garbled.log] failures
} -returnCodes error -result {garbled value for failures: 0x}

test result-empty {an empty output is an error} -body {
    logic::result "" failures
} -returnCodes error -result {missing failures in bench output}

test result-fatal {a fatal stop is an error} -body {
    logic::result [read_case logic_fatal.log] failures
} -returnCodes error -match glob -result {bench reported: FATAL*}

test result-negative {a negative count is an error} -body {
    logic::result "failures = -1" failures
} -returnCodes error -result {garbled value for failures: -1}

test result-twice {a second line of the same result is an error} -body {
    logic::result "failures = 0\nfailures = 2" failures
} -returnCodes error -result {two results for failures}

test result-other {a line of another result is an error} -body {
    logic::result "code = 5751\nfailures = 0" failures
} -returnCodes error -result {unexpected result line: code = 5751}

# ----------------------------------------------------------------------------
# Two results
# ----------------------------------------------------------------------------

test results-in-order {both results are read in the order printed} -body {
    logic::results [read_case logic_both.log] {failures reset_unknowns}
} -result {failures 0 reset_unknowns 1}

test results-swapped {both results are read in the other order} -body {
    set result [logic::results [read_case logic_both_swapped.log] {failures reset_unknowns}]
    list [dict get $result failures] [dict get $result reset_unknowns]
} -result {0 1}

test results-one-missing {a missing second result is an error} -body {
    logic::results [read_case logic_known.log] {failures reset_unknowns}
} -returnCodes error -result {missing reset_unknowns in bench output}

cleanupTests
