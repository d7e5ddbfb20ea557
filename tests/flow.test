# ============================================================================
# flow.test  tests of the layout flow figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]

proc read_case {name} {
    return [flow::read_report [file join $::here cases $name]]
}

proc corners {args} {
    set reports [dict create]
    foreach {corner name} $args {
        dict set reports $corner [read_case $name]
    }
    return $reports
}

# ----------------------------------------------------------------------------
# Router and antenna counts
# ----------------------------------------------------------------------------

test route-known {the router's last count is the final one} -body {
    flow::route_violations [read_case flow_route.log]
} -result 2

test antenna-known {nets and pins of the last antenna check add up} -body {
    flow::antenna_violations [read_case flow_route.log]
} -result 1

test route-garbled {a garbled count is an error} -body {
    flow::route_violations [read_case flow_route_garbled.log]
} -returnCodes error -result {garbled router violation count: 2O}

test route-unfinished {a log without a final count is an error} -body {
    flow::route_violations [read_case flow_route_unfinished.log]
} -returnCodes error -result {missing router violation count}

test antenna-missing {a log without an antenna check is an error} -body {
    flow::antenna_violations [read_case flow_route_unfinished.log]
} -returnCodes error -result {missing antenna net count}

test report-missing {a missing report is an error} -body {
    read_case flow_no_such.log
} -returnCodes error -match glob -result {missing report *flow_no_such.log}

# ----------------------------------------------------------------------------
# KLayout DRC
# ----------------------------------------------------------------------------

test drc-known {each marker is one violation} -body {
    flow::drc_violations [read_case flow_drc.lyrdb]
} -result 2

test drc-empty {a report with no items has no violation} -body {
    flow::drc_violations [regsub {<items>.*</items>} [read_case flow_drc.lyrdb] "<items>\n </items>"]
} -result 0

test drc-truncated {a truncated report is an error} -body {
    flow::drc_violations [read_case flow_drc_truncated.lyrdb]
} -returnCodes error -result {garbled KLayout DRC report}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

test slack-known {both checks of one corner are read} -body {
    lmap value [flow::corner_slacks [read_case flow_timing_slow.rpt]] {format %.4f $value}
} -result {3997.7414 0.3697}

test slack-fast-worse {the fast corner's hold wins over the slow corner} -body {
    format %.4f [flow::worst_slack [corners slow flow_timing_slow.rpt fast flow_timing_fast.rpt]]
} -result 0.0954

test slack-fast-worse-first {the fast corner wins when it is read first} -body {
    format %.4f [flow::worst_slack [corners fast flow_timing_fast.rpt slow flow_timing_slow.rpt]]
} -result 0.0954

test slack-slow-worse {the slow corner wins over the fast corner} -body {
    format %.4f [flow::worst_slack [corners slow flow_timing_setup.rpt fast flow_timing_fast.rpt]]
} -result -0.2134

test slack-slow-worse-last {the slow corner wins when it is read last} -body {
    format %.4f [flow::worst_slack [corners fast flow_timing_fast.rpt slow flow_timing_setup.rpt]]
} -result -0.2134

test slack-setup-worse {setup wins where it is below hold} -body {
    format %.4f [flow::worst_slack [corners slow flow_timing_setup.rpt]]
} -result -0.2134

test slack-hold-worse {hold wins where it is below setup} -body {
    format %.4f [flow::worst_slack [corners fast flow_timing_fast.rpt]]
} -result 0.0954

test slack-garbled {a garbled slack is an error naming its corner} -body {
    flow::worst_slack [corners slow flow_timing_slow.rpt fast flow_timing_garbled.rpt]
} -returnCodes error -result {fast corner: garbled hold_slack_ns: 0.0954-e1}

test slack-missing-hold {a session that stopped before hold is an error} -body {
    flow::worst_slack [corners slow flow_timing_no_hold.rpt]
} -returnCodes error -result {slow corner: expected one hold_slack_ns line}

test slack-unconstrained {a slack with no constrained path is an error} -body {
    flow::worst_slack [corners fast flow_timing_unconstrained.rpt]
} -returnCodes error -match glob -result {fast corner: setup_slack_ns * has no constrained path}

test slack-no-corner {no corner is no slack} -body {
    flow::worst_slack {}
} -returnCodes error -result {no corner timed}

cleanupTests
