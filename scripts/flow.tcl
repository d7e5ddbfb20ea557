#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl  OpenROAD flow run and layout figures of the logic
# ============================================================================

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable design  scitherm_logic
    variable sources {flow/config.mk flow/scitherm_logic.sdc flow/make_tracks.tcl
                      flow/fastroute.tcl rtl/scitherm_logic.sv}
    variable corners {slow sg13g2_stdcell_slow_1p08V_125C.lib
                      fast sg13g2_stdcell_fast_1p32V_m40C.lib}
}

# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

# Returns the whole number in the last line that matches pattern, whose
# first group holds the number
proc flow::last_count {text pattern what} {
    set lines [regexp -all -inline -line -- $pattern $text]
    if {[llength $lines] == 0} {
        error "missing $what"
    }
    set value [lindex $lines end]
    if {![string is digit -strict $value]} {
        error "garbled $what: $value"
    }
    return [scan $value %d]
}

# The router prints its count after every pass, and again after each antenna
# repair, so the last line of the log is the final one
proc flow::route_violations {text} {
    return [flow::last_count $text \
        {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$} "router violation count"]
}

proc flow::antenna_violations {text} {
    set nets [flow::last_count $text {^\[INFO ANT-0002\] Found (\S+) net violations} "antenna net count"]
    set pins [flow::last_count $text {^\[INFO ANT-0001\] Found (\S+) pin violations} "antenna pin count"]
    return [expr {$nets + $pins}]
}

# Every marker of a KLayout report database is one item
proc flow::drc_violations {text} {
    if {![regexp {^\s*<\?xml.*<report-database>.*</report-database>\s*$} $text]} {
        error "garbled KLayout DRC report"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "no items in KLayout DRC report"
    }
    return [regexp -all {<item>} $items]
}

# Returns {setup hold} in ns from lines "setup_slack_ns X" and
# "hold_slack_ns X". OpenSTA gives a slack of about 1e30 where no path is
# constrained, which would pass any limit, so it is refused.
proc flow::corner_slacks {text} {
    set slacks {}
    foreach check {setup hold} {
        set lines [regexp -all -inline -line "^${check}_slack_ns (\\S+)\\s*\$" $text]
        if {[llength $lines] != 2} {
            error "expected one ${check}_slack_ns line"
        }
        set value [lindex $lines 1]
        if {![string is double -strict $value]} {
            error "garbled ${check}_slack_ns: $value"
        }
        if {abs($value) > 1e6} {
            error "${check}_slack_ns $value has no constrained path"
        }
        lappend slacks $value
    }
    return $slacks
}

# Worst slack over corners, from a dict of corner and timing report text
proc flow::worst_slack {reports} {
    if {[dict size $reports] == 0} {
        error "no corner timed"
    }
    set worst {}
    dict for {corner text} $reports {
        if {[catch {flow::corner_slacks $text} slacks]} {
            error "$corner corner: $slacks"
        }
        foreach slack $slacks {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Flow steps
# ----------------------------------------------------------------------------

# A run folder whose sources are unchanged keeps its finished stages. The
# flow's targets do not depend on the config, so any change clears them all.
proc flow::stage_sources {folder} {
    variable root
    variable sources
    set changed 0
    foreach source $sources {
        set target [file join $folder [file tail $source]]
        set text [flow::read_report [file join $root $source]]
        if {![file exists $target] || [flow::read_report $target] ne $text} {
            set changed 1
        }
    }
    if {!$changed} {
        return
    }
    foreach stage {logs objects reports results} {
        file delete -force [file join $folder $stage]
    }
    foreach source $sources {
        file copy -force [file join $root $source] $folder
    }
}

proc flow::run_make {folder} {
    set log [file join $folder make.log]
    if {[catch {
        exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $folder config.mk] WORK_HOME=$folder >& $log
    }]} {
        set lines [split [string trimright [flow::read_report $log]] \n]
        error "the flow failed, see $log\n[join [lrange $lines end-9 end] \n]"
    }
}

# Each corner is timed in its own session with one Liberty loaded, on the
# final layout with the flow's extracted parasitics
proc flow::time_corner {folder corner liberty} {
    variable design
    set results [file join $folder results ihp-sg13g2 $design base]
    set script [file join $folder timing_$corner.tcl]
    set report [file join $folder timing_$corner.rpt]
    set channel [open $script w]
    puts $channel [join [list \
        "read_db $results/6_final.odb" \
        "read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $liberty]" \
        "read_sdc $results/6_final.sdc" \
        "read_spef $results/6_final.spef" \
        "set_propagated_clock \[all_clocks\]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "puts \"setup_slack_ns \[worst_slack -max\]\"" \
        "puts \"hold_slack_ns \[worst_slack -min\]\""] \n]
    close $channel
    file delete $report
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $report}]} {
        error "timing of the $corner corner failed, see $report"
    }
    return [flow::read_report $report]
}

proc flow::run_drc {folder gds} {
    variable design
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    set output [file join $folder drc]
    file delete -force $output
    set log [file join $folder drc.log]

    # The deck exits with 1 on violations too, so a failed run counts only
    # where its report holds markers
    set failed [catch {
        exec python3 $deck --path=$gds --topcell=$design --run_dir=$output \
            --no_density --mp=2 >& $log
    }]
    set databases [glob -nocomplain -directory $output *.lyrdb]
    if {[llength $databases] != 1} {
        error "expected one KLayout DRC report in $output, see $log"
    }
    set count [flow::drc_violations [flow::read_report [lindex $databases 0]]]
    if {$failed && $count == 0} {
        error "KLayout DRC failed, see $log"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc flow::main {} {
    variable root
    variable design
    variable corners
    if {![info exists ::env(FLOW_HOME)]} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    file mkdir $folder

    flow::stage_sources $folder
    flow::run_make $folder
    set logs [file join $folder logs ihp-sg13g2 $design base]
    set results [file join $folder results ihp-sg13g2 $design base]

    # Counted: the router's final DRC markers, antenna nets and pins after
    # routing, and the kit's KLayout DRC on the final GDS. Density rules are
    # left out, because they apply to the whole chip with its metal fill.
    set route_log [flow::read_report [file join $logs 5_2_route.log]]
    set violations [expr {
        [flow::route_violations $route_log] + [flow::antenna_violations $route_log] +
        [flow::run_drc $folder [file join $results 6_final.gds]]
    }]

    set reports [dict create]
    dict for {corner liberty} $corners {
        dict set reports $corner [flow::time_corner $folder $corner $liberty]
    }
    set worst [flow::worst_slack $reports]

    puts "violations = $violations"
    puts [format "worst_slack_ns = %.4f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
    set status 0
    if {[catch {flow::main} message]} {
        puts stderr "flow: $message"
        set status 1
    }
    measure::print_cpu
    exit $status
}
