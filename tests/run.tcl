#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  project unit tests with one closing count
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0

proc tally {name text pattern} {
    if {![regexp $pattern $text -> good bad]} {
        puts "$name: no closing count in its output"
        incr ::failed
        return
    }
    incr ::passed $good
    incr ::failed $bad
}

# Measurement, window, margin, model, logic-result, flow and cost scripts
foreach name {measure windows margins model logic flow cost} {
    catch {exec tclsh [file join $here $name.test] 2>@1} text
    puts $text
    tally $name $text {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)}
}

# Logic against known bit patterns
set image [file join $root build filter_tb.vvp]
if {[catch {
    exec iverilog -g2012 -o $image [file join $here logic filter_tb.sv] \
        [file join $root rtl scitherm_logic.sv] 2>@1
    set text [exec vvp -n $image 2>@1]
} message]} {
    puts "logic: $message"
    incr failed
} else {
    puts $text
    tally logic $text {logic: (\d+) passed, (\d+) failed}
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
