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

# Measurement scripts
set status [catch {exec tclsh [file join $here measure.test] 2>@1} text]
puts $text
tally measure $text {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)}

# OTA saturation margins
set status [catch {exec tclsh [file join $here margins.test] 2>@1} text]
puts $text
tally margins $text {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)}

# Model parameters and agreement
set status [catch {exec tclsh [file join $here model.test] 2>@1} text]
puts $text
tally model $text {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)}

# Logic testbench results
set status [catch {exec tclsh [file join $here logic.test] 2>@1} text]
puts $text
tally logic_results $text {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)}

# Layout flow figures
set status [catch {exec tclsh [file join $here flow.test] 2>@1} text]
puts $text
tally flow $text {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)}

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
