# ============================================================================
# measure.test  tests of the conversion bench figures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Ideal sensor with T = 700 mu - 273, so codes follow from temperatures.
# Codes are left unrounded to keep the expected errors exact.
proc ideal_code {temp} {
    return [expr {($temp + 273.0) / 700.0 * 12880}]
}

proc rounded {values} {
    lmap value $values {format %.2f [expr {abs($value) < 0.005 ? 0.0 : $value}]}
}

# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

test parse-good {a clean log gives every figure} -body {
    set result [measure::parse_log [read_case conversion_ok.log]]
    list [dict get $result code] [dict get $result iavg_ua] [dict get $result temp_c]
} -result {5523 5.412 27.000000}

test parse-failed-meas {a failed measurement is an error} -body {
    measure::parse_log [read_case conversion_failed_meas.log]
} -returnCodes error -match glob -result {simulator reported*}

test parse-missing {a log without a code is an error} -body {
    measure::parse_log [read_case conversion_no_code.log]
} -returnCodes error -result {missing code in simulator log}

test parse-garbled {a garbled number is an error} -body {
    measure::parse_log [read_case conversion_garbled.log]
} -returnCodes error -match glob -result {garbled value for code*}

test parse-empty {an empty log is an error} -body {
    measure::parse_log ""
} -returnCodes error -match glob -result {missing*}

test parse-over-scale {a code above full scale is an error} -body {
    measure::parse_log "Doing analysis at TEMP = 27.0 and\ntb code 12881\ntb done_us 1\ntb iavg_ua 1"
} -returnCodes error -match glob -result {code 12881*}

# ----------------------------------------------------------------------------
# Transfer, trim and step
# ----------------------------------------------------------------------------

test reading-known {an ideal code reads its own temperature} -body {
    format %.1f [measure::reading [ideal_code 85] 700 -273]
} -result {85.0}

test trim-ideal {an ideal sensor has no error after trim} -body {
    set temps {-20 27 85}
    set codes [lmap temp $temps {ideal_code $temp}]
    rounded [measure::trimmed_errors $temps $codes 700 -273 27]
} -result {0.00 0.00 0.00}

test trim-offset-removed {an offset moves no trimmed error} -body {
    set temps {-20 27 85}
    set codes [lmap temp $temps {ideal_code [expr {$temp + 3.0}]}]
    rounded [measure::trimmed_errors $temps $codes 700 -273 27]
} -result {0.00 0.00 0.00}

test trim-gain-sign {a sensor reading 2 percent high shows the sign at each end} -body {
    set temps {-20 27 85}
    set codes [lmap temp $temps {ideal_code [expr {27 + 1.02 * ($temp - 27)}]}]
    rounded [measure::trimmed_errors $temps $codes 700 -273 27]
} -result {-0.94 0.00 1.16}

test trim-order {the trimmed errors do not depend on the order of the points} -body {
    set temps {85 -20 27}
    set codes [lmap temp $temps {ideal_code [expr {27 + 1.02 * ($temp - 27)}]}]
    rounded [measure::trimmed_errors $temps $codes 700 -273 27]
} -result {1.16 -0.94 0.00}

test trim-missing {no conversion at the trim temperature is an error} -body {
    measure::trimmed_errors {-20 85} {4000 6000} 700 -273 27
} -returnCodes error -match glob -result {no conversion at the trim temperature*}

test step-known {one LSB of an ideal 700 C span is 0.054 C} -body {
    set temps {-20 27 85}
    set codes [lmap temp $temps {ideal_code $temp}]
    format %.4f [measure::step $temps $codes]
} -result {0.0543}

test step-order {the step takes the coldest and hottest points in any order} -body {
    format %.4f [measure::step {85 27 -20} [list [ideal_code 85] [ideal_code 27] [ideal_code -20]]]
} -result {0.0543}

test step-equal {equal end codes are an error} -body {
    measure::step {-20 85} {5000 5000}
} -returnCodes error -match glob -result {equal codes*}

# ----------------------------------------------------------------------------
# Monotonic flag
# ----------------------------------------------------------------------------

test monotonic-rising {rising codes are monotonic} -body {
    measure::monotonic {-20 27 85} {4500 5500 6500}
} -result 1

test monotonic-any-order {the flag sorts by temperature first} -body {
    measure::monotonic {85 -20 27} {6500 4500 5500}
} -result 1

test monotonic-falling {falling codes are not monotonic} -body {
    measure::monotonic {-20 27 85} {6500 5500 4500}
} -result 0

test monotonic-dip {a dip in the middle is not monotonic} -body {
    measure::monotonic {-20 27 85} {4500 4400 6500}
} -result 0

test monotonic-full-scale {a code at full scale is not a conversion} -body {
    measure::monotonic {-20 27 85} {4500 5500 12880}
} -result 0

test monotonic-zero {a zero code is not a conversion} -body {
    measure::monotonic {-20 27 85} {0 5500 6500}
} -result 0

# ----------------------------------------------------------------------------
# Test mode, power and fit
# ----------------------------------------------------------------------------

test ratio-exact {the ideal code has no error} -body {
    measure::ratio_error_pct 3220 0.25
} -result 0.0

test ratio-sign {a code one percent high reads plus one percent} -body {
    format %.3f [measure::ratio_error_pct [expr {3220 + 128.8}] 0.25]
} -result {1.000}

test ratio-low {a code one percent low reads minus one percent} -body {
    format %.3f [measure::ratio_error_pct [expr {9660 - 128.8}] 0.75]
} -result {-1.000}

test power-known {5 uA at 3.3 V is 16.5 uW} -body {
    measure::power_uw 5.0 3.3
} -result 16.5

test shift-known {ten codes at a slope of 644 C are 0.5 C} -body {
    format %.3f [measure::code_shift_c 5830 5820 644]
} -result 0.500

test shift-sign {a code below the reference reads negative} -body {
    format %.3f [measure::code_shift_c 5810 5820 644]
} -result -0.500

test shift-garbled {a garbled code is an error} -body {
    measure::code_shift_c 58x0 5820 644
} -returnCodes error -match glob -result {no code inside full scale*}

test shift-missing {a missing reference is an error} -body {
    measure::code_shift_c 5820 {} 644
} -returnCodes error -match glob -result {no code inside full scale*}

test shift-full-scale {a code at full scale is no conversion} -body {
    measure::code_shift_c 12880 5820 644
} -returnCodes error -match glob -result {no code inside full scale*}

test shift-slope {a garbled slope is an error} -body {
    measure::code_shift_c 5830 5820 abc
} -returnCodes error -match glob -result {garbled transfer slope*}

test fit-ideal {the fit returns the line it was made from} -body {
    set temps {-20 27 85}
    set codes [lmap temp $temps {ideal_code $temp}]
    lmap value [measure::fit_transfer $temps $codes] {format %.0f $value}
} -result {700 -273}

test fit-short {one point is no fit} -body {
    measure::fit_transfer {27} {5000}
} -returnCodes error -match glob -result {a fit needs*}

# ----------------------------------------------------------------------------
# Clock pin and breakpoint ladder
# ----------------------------------------------------------------------------

test spice-value-suffix {scale suffixes are read} -body {
    list [measure::spice_value 4.998u] [measure::spice_value 2n] [measure::spice_value 1MEG]
} -result {4.998e-6 2e-9 1000000.0}

test spice-value-garbled {a garbled number is an error} -body {
    measure::spice_value 4.9.98u
} -returnCodes error -match glob -result {not a SPICE number*}

test clock-edges-known {the deck's clock pin gives rising and falling edge starts} -body {
    lmap value [measure::clock_edges \
        "Vclk      clk_src   0 PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u)" Vclk] {format %.3f $value}
} -result {5000.000 10000.000 10000.000 0.000}

test clock-edges-count {a pulse count after the period is read} -body {
    lindex [measure::clock_edges \
        "Vclk      clk_mid   0 PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u 164)" Vclk] 3
} -result 164

test clock-edges-bad-count {a count that is no whole number of pulses is an error} -body {
    measure::clock_edges "Vclk clk_mid 0 PULSE(0 1.2 5u 2n 2n 4.998u 10u 1.5)" Vclk
} -returnCodes error -match glob -result {PULSE of Vclk has no valid count*}

test clock-edges-missing {a deck without the clock source is an error} -body {
    measure::clock_edges "Vclk clk_src 0 DC 0" Vclk
} -returnCodes error -match glob -result {no PULSE source*}

test clock-edges-short {a PULSE with a missing field is an error} -body {
    measure::clock_edges "Vclk clk_src 0 PULSE(0 1.2 5u 2n 2n 4.998u)" Vclk
} -returnCodes error -match glob -result {PULSE of Vclk needs seven fields*}

test ladder-known {four offsets after each kind of edge make one periodic source} -body {
    lmap pulse [measure::ladder_pulses {5000 10000 10000} {0.1 0.3 0.6 1} {0.2 0.5 0.9 2}] {
        lmap value $pulse {format %.1f $value}
    }
} -result {{5000.1 0.2 0.3 0.4 10000.0 0.0} {10000.2 0.3 0.4 1.1 10000.0 0.0}}

test ladder-pulse-count {the ladder stops with a clock of limited count} -body {
    lsort -unique [lmap pulse [measure::ladder_pulses {5000 10000 10000 164} {0.1 0.3 0.6 1} {0.2 0.5 0.9 2}] {
        lindex $pulse 5
    }]
} -result 164

test ladder-swapped-edges {rising offsets never follow a falling edge} -body {
    lmap pulse [measure::ladder_pulses {5000 10000 10000} {0.2 0.5 0.9 2} {0.1 0.3 0.6 1}] {
        format %.1f [lindex $pulse 0]
    }
} -result {5000.2 10000.1}

test ladder-count {a side whose offsets do not fill whole sources is an error} -body {
    measure::ladder_pulses {5000 10000 10000} {0.1 0.3 0.6} {0.1 0.3 0.6 1}
} -returnCodes error -match glob -result {a ladder side needs a multiple of four*}

test ladder-order {offsets out of order within a source are an error} -body {
    measure::ladder_pulses {5000 10000 10000} {0.1 0.3 0.6 1} {0.1 0.6 0.3 1}
} -returnCodes error -match glob -result {ladder offsets must rise*}

test ladder-reach {an offset that reaches the next edge is an error} -body {
    measure::ladder_pulses {5000 10000 10000} {0.1 0.3 0.6 5000} {0.1 0.3 0.6 1}
} -returnCodes error -match glob -result {ladder offset 5000 ns reaches*}

test ladder-offsets-known {a window is covered in whole sources of four rungs} -body {
    list [llength [measure::ladder_offsets 0.5 12]] [lindex [measure::ladder_offsets 0.5 21] end] \
        [lrange [measure::ladder_offsets 0.7 2] 0 1]
} -result {24 22 {0.7 1.4}}

test ladder-offsets-bad {a window that is no positive number is an error} -body {
    measure::ladder_offsets 0.5 twelve
} -returnCodes error -match glob -result {a ladder needs a positive step*}

test burst-windows-known {each window opens 0.5 ns before its own clk edge} -body {
    measure::burst_windows {5000 10000 10000} 12 21
} -result {{4999.5 0.5 12 10000 0} {9999.5 0.5 21 10000 0}}

test burst-windows-swapped {the rising width never follows the falling edge} -body {
    lmap window [measure::burst_windows {5000 10000 10000 164} 21 12] {lrange $window 2 4}
} -result {{21 10000 164} {12 10000 164}}

test burst-windows-expression {a braced expression is passed on untouched} -body {
    lindex [measure::burst_windows {5000 10000 10000} {{vdd < 3.15 ? 15n : 12n}} 21] 0 2
} -result {{vdd < 3.15 ? 15n : 12n}}

test burst-windows-reach {a window that reaches the next clk edge is an error} -body {
    measure::burst_windows {5000 10000 10000} 12 4999.5
} -returnCodes error -match glob -result {burst window 4999.5 ns reaches*}

test burst-windows-garbled {a window that is neither number nor expression is an error} -body {
    measure::burst_windows {5000 10000 10000} 12 21n
} -returnCodes error -match glob -result {a burst window is a number*}

# ----------------------------------------------------------------------------
# Run cost, stops and retry
# ----------------------------------------------------------------------------

test cost-known {rusage counts are read} -body {
    measure::parse_cost [read_case short_run_ok.log]
} -result {accepted 980 rejected 187 iterations 5340}

test cost-missing {a missing count is an error} -body {
    measure::parse_cost [read_case rusage_missing.log]
} -returnCodes error -result {missing 'Rejected timepoints' in simulator log}

test cost-garbled {a garbled count is an error} -body {
    measure::parse_cost [read_case rusage_garbled.log]
} -returnCodes error -match glob -result {garbled 'Accepted timepoints'*}

test cost-empty {an empty log has no cost} -body {
    measure::parse_cost ""
} -returnCodes error -match glob -result {missing*}

test cpu-known {the children's user and system time add up} -body {
    measure::parse_cpu [read_case cpu_ok.txt]
} -result 63.75

test cpu-one-line {times without the children's line is an error} -body {
    measure::parse_cpu [read_case cpu_one_line.txt]
} -returnCodes error -match glob -result {garbled CPU times*}

test cpu-garbled {a garbled time is an error} -body {
    measure::parse_cpu [read_case cpu_garbled.txt]
} -returnCodes error -match glob -result {garbled CPU times*}

test stop-none-short {a short run that reaches its stop time has no stop} -body {
    measure::stop_reason [read_case short_run_ok.log] 0 30 0
} -result {}

test stop-none-whole {a whole conversion with a code has no stop} -body {
    measure::stop_reason [read_case conversion_whole.log] 0 1640 1
} -result {}

test stop-timestep {timestep too small is a stop at its time} -body {
    measure::stop_reason [read_case run_timestep.log] 1 30 0
} -result {timestep too small at 5.040 us}

test stop-ended-early {a run that ends before its stop time is a stop} -body {
    measure::stop_reason [read_case run_ended_early.log] 0 30 0
} -result {ended at 12.500 us}

test stop-no-done {a whole conversion without done is a stop} -body {
    measure::stop_reason [read_case conversion_no_done.log] 1 1640 1
} -result {no done}

test stop-garbled-code {an unparsed code is a stop} -body {
    measure::stop_reason [read_case conversion_whole_garbled.log] 0 1640 1
} -result {unparsed: garbled value for code: 61x9}

test stop-short-log-whole {a short run's log is no whole conversion} -body {
    measure::stop_reason [read_case short_run_ok.log] 0 1640 1
} -result {ended at 30.000 us}

test stop-no-cost {a log without rusage counts is a stop} -body {
    measure::stop_reason "tb end_us 30" 0 30 0
} -returnCodes ok -match glob -result {unparsed: missing 'Accepted timepoints'*}

test stop-exit-status {a failed exit with a clean log is a stop} -body {
    measure::stop_reason [read_case short_run_ok.log] 1 30 0
} -result {ngspice exited with 1}

test stop-empty {an empty log is a stop} -body {
    measure::stop_reason "" 0 30 0
} -result {no end time}

test retry-accept {a clean run is accepted at either attempt} -body {
    list [measure::next_step 1 ""] [measure::next_step 2 ""]
} -result {accept accept}

test retry-once {a first stop is retried, a second one fails} -body {
    list [measure::next_step 1 "no done"] [measure::next_step 2 "no done"] [measure::next_step 3 "no done"]
} -result {retry fail fail}

# ----------------------------------------------------------------------------
# Settings spread
# ----------------------------------------------------------------------------

test spread-known {17 LSB at 0.055 C} -body {
    lassign [measure::spread {6119 6108 6102} 0.055] lsb celsius
    list $lsb [format %.3f $celsius]
} -result {17 0.935}

test spread-order-high-first {the spread does not depend on order, largest first} -body {
    lindex [measure::spread {6119 6102 6110} 0.055] 0
} -result 17

test spread-order-low-first {the spread does not depend on order, smallest first} -body {
    lindex [measure::spread {6102 6119 6110} 0.055] 0
} -result 17

test spread-one {one code is no spread} -body {
    measure::spread {6119} 0.055
} -returnCodes error -match glob -result {a spread needs*}

test spread-garbled {a garbled code is an error} -body {
    measure::spread {6119 61x0} 0.055
} -returnCodes error -match glob -result {garbled code*}

# ----------------------------------------------------------------------------
# Sweep log and transfer fit
# ----------------------------------------------------------------------------

test sweep-known {temperatures and codes come in printed order, comments aside} -body {
    measure::parse_sweep [read_case sweep_ok.log]
} -result {{-20.000000 27.000000 85.000000} {4590 5520 6951}}

test sweep-missing {a missing code is an error} -body {
    measure::parse_sweep [read_case sweep_no_code.log]
} -returnCodes error -match glob -result {expected matching*}

test sweep-garbled {a garbled code is an error} -body {
    measure::parse_sweep [read_case sweep_garbled.log]
} -returnCodes error -result {garbled code: 69.51}

set fit_script [file join $here .. scripts fit_transfer.tcl]

test fit-script-known {the fit writes A and B under a generated first line} -body {
    set lines [split [exec tclsh $fit_script [file join $here cases sweep_ok.log]] \n]
    list [string match "# Generated by make transfer*" [lindex $lines 0]] \
        [lsearch -inline $lines {set transfer_slope*}] [lsearch -inline $lines {set transfer_offset*}]
} -result {1 {set transfer_slope  568.5196} {set transfer_offset -220.3559}}

test fit-script-falling {codes that fall with temperature are not fitted} -body {
    exec tclsh $fit_script [file join $here cases sweep_falling.log]
} -returnCodes error -match glob -result {*do not rise*}

test fit-script-missing {a sweep without a code is not fitted} -body {
    exec tclsh $fit_script [file join $here cases sweep_no_code.log]
} -returnCodes error -match glob -result {*expected matching*}

test fit-script-no-file {a missing log is not fitted} -body {
    exec tclsh $fit_script [file join $here cases no_such.log]
} -returnCodes error -match glob -result {*no_such.log*}

# ----------------------------------------------------------------------------
# Runner grids and control section
# ----------------------------------------------------------------------------

source [file join $here .. scripts conversion.tcl]
foreach variable [array names env SCITHERM_*] {
    unset env($variable)
}

test grids-valid {every named grid passes its own check} -body {
    foreach name [dict keys $grids] {
        check_grid [dict get $grids $name]
    }
    lrange [dict keys $grids] 0 1
} -result {burst standard}

test grid-defaults {conversions run the burst first and the ladder on a retry} -body {
    read_options {}
    list [option grid] [option retry_grid] [dict get $grids standard step_ns] [dict get $grids standard least_ns]
} -result {burst standard 0.5 {14 24}}

test grid-merged-rungs {a ladder finer than ngspice keeps at that tmax is an error} -body {
    check_grid [dict replace [dict get $grids standard] tmax_ns 2000 step_ns 0.05]
} -returnCodes error -match glob -result {ladder spacing 0.05 ns is merged*}

test grid-method {an unknown method is an error} -body {
    check_grid [dict replace [dict get $grids standard] method euler]
} -returnCodes error -match glob -result {method must be trap or gear*}

test grid-kind {an unknown grid kind is an error} -body {
    check_grid [dict replace [dict get $grids standard] kind comb]
} -returnCodes error -match glob -result {grid kind must be*}

test grid-burst-frequency {a burst without a positive frequency is an error} -body {
    check_grid [dict replace [dict get $grids burst] burst_mhz -400]
} -returnCodes error -match glob -result {burst_mhz must be positive*}

test burst-text-known {the burst runs at its frequency over both windows of each clock} -body {
    set body "Vclk clk_src 0 PULSE(0 1.2 5u 2n 2n 4.998u 10u 20)\nVclk_resume clk_r 0 PULSE(0 1.2 40m 2n 2n 4.998u 10u)"
    set text [grid_source $body [dict get $grids single] {12 21}]
    list [regexp -all -line {^Vwin} $text] \
        [regexp -line {^Bburst +burst 0 V = \(v\(win1\) \+ v\(win2\) \+ v\(win3\) \+ v\(win4\)\) \* sin\(2.513274e\+09 \* time\)$} $text] \
        [regexp -line {^Vwin1 +win1 0 PULSE\(0 1 4999.5000n 0.5000n 0.5000n 12.0000n 10000.0000n 20\)$} $text] \
        [regexp -line {^Vwin2 +win2 0 PULSE\(0 1 9999.5000n 0.5000n 0.5000n 21.0000n 10000.0000n 20\)$} $text]
} -result {4 1 1 1}

test burst-text-quadrature {a two-phase burst adds a cosine on its own capacitor} -body {
    set body "Vclk clk_src 0 PULSE(0 1.2 5u 2n 2n 4.998u 10u)"
    set text [grid_source $body [dict replace [dict get $grids burst] phases 2 burst_mhz 700] {12 21}]
    list [regexp -line {^Bburst +burst 0 V = \(v\(win1\) \+ v\(win2\)\) \* sin\(4.398230e\+09 \* time\)$} $text] \
        [regexp -line {^Bburstq +burstq 0 V = \(v\(win1\) \+ v\(win2\)\) \* cos\(4.398230e\+09 \* time\)$} $text] \
        [regexp -all -line {^C\S+ +\S+ 0 1p$} $text]
} -result {1 1 2}

test grid-burst-phases {a burst of three phases is an error} -body {
    check_grid [dict replace [dict get $grids burst] phases 3]
} -returnCodes error -match glob -result {a burst has one or two phases*}

test ladder-text-windows {a ladder covers each window in whole sources of four rungs} -body {
    set body "Vclk clk_src 0 PULSE(0 1.2 5u 2n 2n 4.998u 10u)"
    set text [grid_source $body [dict get $grids standard] {12 21}]
    list [regexp -all -line {^Vgrid} $text] [regexp -line {PULSE\(0 1 10020.5000n 0.5000n 0.5000n 0.5000n} $text]
} -result {17 1}

test control-short {a short run sets the grid and measures no code} -body {
    read_options {-tstop_us 30}
    set text [control_section [dict get $grids standard] [stimulus normal]]
    list [regexp -line {^tran 10n 30u 0 1000n$} $text] [regexp -line {^option method=trap reltol=1e-3 chgtol=1e-13 pivtol=1e-16 rshunt=1e13$} $text] \
        [regexp {tb code} $text]
} -result {1 1 0}

test control-whole {a whole conversion measures code, done and current} -body {
    read_options {}
    set text [control_section [dict get $grids burst] [stimulus normal]]
    list [regexp -line "^tran 10n ${conversion_us}u 0 1000n\$" $text] [regexp -all {echo "tb } $text]
} -result {1 4}

test control-xtrtol {the run sets the grid's trtol for XSPICE, 7 unless changed} -body {
    read_options {}
    set plain [control_section [dict get $grids burst] [stimulus normal]]
    set job [grid_job {name test_0.75} burst {xtrtol 1}]
    set changed [control_section [dict get $job grid] [stimulus normal]]
    list [regexp -all -line {^set xtrtol=7$} $plain] [regexp -all -line {^set xtrtol=1$} $changed] \
        [regexp -line {^set xtrtol=7$} $changed] [dict get $job grid_name] [dict get $grids burst xtrtol]
} -result {1 1 0 burst 7}

test grid-xtrtol {a trtol that is not a whole number of at least 1 is an error} -body {
    list [catch {check_grid [dict replace [dict get $grids burst] xtrtol 0]} zero] $zero \
        [catch {check_grid [dict replace [dict get $grids burst] xtrtol 2.5]} half] \
        [catch {check_grid [dict remove [dict get $grids burst] xtrtol]}]
} -result {1 {xtrtol must be a whole number of at least 1: 0} 1 1}

test control-powerup {a power-up run starts from zero with no operating point} -body {
    read_options {}
    set text [control_section [dict get $grids standard] [stimulus powerup_logic_first]]
    regexp -line {^tran 10n \S+ 0 1000n uic$} $text
} -result 1

test control-stopped {the stopped run judges its one conversion at the first rise of done} -body {
    read_options {}
    set text [control_section [dict get $grids standard] [stimulus stopped]]
    list [regexp {rise=1} $text] [regexp -all {echo "tb } $text] [regexp {code_first} $text]
} -result {1 4 0}

test stimulus-stopped-timing {the clock stops for 33 ms after the settling and one idle edge} -body {
    set plan [stimulus stopped]
    set tokens [dict get $plan tokens]
    set stop [dict get $tokens {$STOP_US}]
    set resume [dict get $tokens {$RESUME_US}]
    list [expr {$resume - $stop}] [expr {$stop - $start_us}] \
        [expr {5 + ([dict get $tokens {$CLOCK_COUNT}] - 1) * 10 == $start_us}] \
        [expr {[dict get $tokens {$START_RISE_US}] < $resume && [dict get $tokens {$START_FALL_US}] > $resume}] \
        [expr {[dict get $plan span_us] - [done_after $resume]}] [dict get $plan window]
} -result [list 33000 5 1 1 5 [list 33180 34780]]

test stimulus-stopped-filled {every token of the stopped stimulus is filled in} -body {
    set text [stimulus_text [stimulus stopped]]
    list [regexp {\$[A-Z_]+} $text] [regexp -line {^Vclk +clk_mid +0 +PULSE\(.* 18\)$} $text] \
        [regexp -line {^Vclk_resume +clk_src +clk_mid +PULSE\(0 \{vdd_logic\} 33180u } $text]
} -result {0 1 1}

# ----------------------------------------------------------------------------
# Shared runs
# ----------------------------------------------------------------------------

test shared-store-found {the store lies in the nearest folder that signoff marks} -setup {
    set top [makeDirectory shared_top]
    file mkdir [file join $top spec sweep tt]
    write_file [file join $top .signoff] ""
    file mkdir [file join $top faults fault run spec model tt]
    write_file [file join $top faults fault run .signoff] ""
} -body {
    list [expr {[shared_store [file join $top spec sweep tt]] eq [file join [file normalize $top] shared_runs]}] \
        [expr {[shared_store [file join $top faults fault run spec model tt]] eq [file join [file normalize $top] faults fault run shared_runs]}] \
        [shared_store /]
} -cleanup {
    removeDirectory shared_top
} -result {1 1 {}}

# Two decks of the same circuit that include it from different folders, with
# other comments and header temperatures
proc shared_decks {top} {
    foreach name {first second} temp {27 85} {
        file mkdir [file join $top $name]
        write_file [file join $top $name header.spice] "* header of $name\n.lib $::env(PDK_ROOT)/x.lib mos_tt\n.temp $temp\n"
        write_file [file join $top $name cells.spice] "* cells of $name\nR1 a b 1k\n"
        write_file [file join $top $name deck.sp] "title\n.include [file join $top $name header.spice]\n.temp 85\n\n.include \"[file join $top $name cells.spice]\"\n.end\n"
    }
}

test deck-key-same {include paths, comments and .temp lines do not move the key} -setup {
    set top [makeDirectory shared_keys]
    shared_decks $top
} -body {
    set first [deck_key [file join $top first deck.sp] 85]
    set second [deck_key [file join $top second deck.sp] 85]
    list [expr {$first eq $second}] [string length $first] \
        [regexp {R1 a b 1k} [deck_key_text [file join $top first deck.sp]]] \
        [regexp {\.temp|header of} [deck_key_text [file join $top first deck.sp]]]
} -cleanup {
    removeDirectory shared_keys
} -result {1 64 1 0}

test deck-key-differs {an included line or the temperature moves the key} -setup {
    set top [makeDirectory shared_differs]
    shared_decks $top
} -body {
    set first [deck_key [file join $top first deck.sp] 85]
    set cold [deck_key [file join $top first deck.sp] -20]
    write_file [file join $top second cells.spice] "* cells of second\nR1 a b 2k\n"
    set changed [deck_key [file join $top second deck.sp] 85]
    list [expr {$first ne $cold}] [expr {$first ne $changed}]
} -cleanup {
    removeDirectory shared_differs
} -result {1 1}

test deck-key-missing {a missing include is an error} -setup {
    set top [makeDirectory shared_missing]
    write_file [file join $top deck.sp] "title\n.include [file join $top none.spice]\n.end\n"
} -body {
    deck_key [file join $top deck.sp] 27
} -cleanup {
    removeDirectory shared_missing
} -returnCodes error -match glob -result {missing *none.spice}

test claim-deck-once {the first job owns a deck, the next shares it, and no store is no sharing} -setup {
    set top [makeDirectory shared_claims]
    shared_decks $top
} -body {
    set store [file join $top store]
    lassign [claim_deck [file join $top first] 85 $store] first first_path
    lassign [claim_deck [file join $top second] 85 $store] second second_path
    lassign [claim_deck [file join $top second] 85 ""] outside outside_path
    list $first [file extension $first_path] $second [file extension $second_path] \
        [expr {[file rootname $first_path] eq [file rootname $second_path]}] \
        [lindex [read_file $second_path] 0] $outside $outside_path
} -cleanup {
    removeDirectory shared_claims
} -result [list own .done shared .claim 1 [pid] own {}]

test await-claim-done {a claim ends with the folder that its script marks} -setup {
    set top [makeDirectory shared_done]
    shared_decks $top
    set store [file join $top store]
    lassign [claim_deck [file join $top first] 85 $store] kind done
    set script [file join $top run.sh]
    write_file $script "sleep 0.2\n"
    mark_end $script [file join $top first] $done
    lassign [claim_deck [file join $top second] 85 $store] kind claim
} -body {
    run_scripts [list $script] 1 50
    expr {[await_claim $claim 50] eq [file join $top first]}
} -cleanup {
    removeDirectory shared_done
} -result 1

test await-claim-gone {a claim whose process ended without a result fails} -setup {
    set top [makeDirectory shared_gone]
    set claim [file join $top key.claim]
    set gone [exec sh -c {echo $$}]
    write_file $claim "$gone [file join $top first]\n"
} -body {
    await_claim $claim 50
} -cleanup {
    removeDirectory shared_gone
} -returnCodes error -match glob -result {the run of the same deck in *first ended without a result}

test await-claim-garbled {a claim without a process number fails} -setup {
    set top [makeDirectory shared_garbled]
    set claim [file join $top key.claim]
    write_file $claim "\n"
} -body {
    await_claim $claim 10
} -cleanup {
    removeDirectory shared_garbled
} -returnCodes error -match glob -result {the run of the same deck in * ended without a result}

test run-line-shared {a shared run names the run it took and counts no CPU} -setup {
    set top [makeDirectory shared_line]
    write_file [file join $top .signoff] ""
} -body {
    set result [dict create reason "" code 5852 cpu_s 1153.6 accepted 1 rejected 1 iterations 1 \
        shared [file join $top spec sweep tt sweep_27]]
    run_line "normal at 27 C, grid burst" $result
} -cleanup {
    removeDirectory shared_line
} -result {# normal at 27 C, grid burst: code 5852, the run of spec/sweep/tt/sweep_27}

test run-scripts-all {every script runs, and one at a time when capped at one} -setup {
    set folder [makeDirectory run_scripts]
    set scripts {}
    foreach name {first second third} {
        set script [file join $folder $name.sh]
        write_file $script "echo $name >> '[file join $folder order]'\nsleep 0.2\necho $name >> '[file join $folder order]'\n"
        lappend scripts $script
    }
} -body {
    run_scripts $scripts 1 50
    read_file [file join $folder order]
} -cleanup {
    removeDirectory run_scripts
} -result "first\nfirst\nsecond\nsecond\nthird\nthird\n"

test run-scripts-free {with no processor free the scripts run one after another, and all at once when asked} -setup {
    set folder [makeDirectory run_scripts_free]
    set scripts {}
    foreach name {first second} {
        set script [file join $folder $name.sh]
        write_file $script "echo start >> '[file join $folder order]'\nsleep 0.4\necho end >> '[file join $folder order]'\n"
        lappend scripts $script
    }
} -body {
    run_scripts $scripts 2 50 0
    set waited [read_file [file join $folder order]]
    file delete [file join $folder order]
    run_scripts $scripts 2 50 all
    list $waited [read_file [file join $folder order]]
} -cleanup {
    removeDirectory run_scripts_free
} -result [list "start\nend\nstart\nend\n" "start\nstart\nend\nend\n"]

test processors-threads {the processor count ignores a thread limit of one} -setup {
    set saved [expr {[info exists env(OMP_NUM_THREADS)] ? $env(OMP_NUM_THREADS) : ""}]
} -body {
    set env(OMP_NUM_THREADS) 1
    expr {[processors] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    if {$saved eq ""} { unset -nocomplain env(OMP_NUM_THREADS) } else { set env(OMP_NUM_THREADS) $saved }
} -result 1

test run-scripts-cpu {the CPU time of the scripts counts in the runner's own} -setup {
    set folder [makeDirectory run_scripts_cpu]
    set script [file join $folder busy.sh]
    write_file $script "i=0\nwhile \[ \$i -lt 300000 \]; do i=\$((i + 1)); done\n"
} -body {
    set before [measure::own_cpu_s]
    run_scripts [list $script] 1 50
    expr {[measure::own_cpu_s] - $before > 0.2}
} -cleanup {
    removeDirectory run_scripts_cpu
} -result 1

test run-scripts-empty {no scripts is no run} -body {
    run_scripts {} 4 50
} -result {}

test busy-simulators-count {the machine count is a whole number} -body {
    string is entier -strict [busy_simulators]
} -result 1

test process-file-read {a file of a running process is read, and a missing one is empty} -body {
    list [process_file /proc/[pid]/comm] [process_file /proc/0/no_such_file]
} -result {tclsh {}}

test script-running-gone {a process that has ended is not running} -body {
    set pid [exec sh -c {exit 0} &]
    after 300
    script_running $pid
} -result 0

test logic-parameter-known {the runner takes the cycle counts from the logic} -body {
    list [logic_parameter CYCLES] [logic_parameter SETTLE_CYCLES] \
        [expr {$conversion_us == $start_us + $cycles * $clock_us + 5}]
} -result {160 16 1}

test settled-edge-known {the first start is taken at edge 17 after the release} -body {
    list [settled_edge 12 5] [settled_edge 22 25] [settled_edge 0 5]
} -result {175 185 165}

test settled-edge-on-edge {a release on an edge counts from the next edge} -body {
    list [settled_edge 15 5] [settled_edge 14.99 5]
} -result {185 175}

test stimulus-windows {every judged conversion lasts 160 cycles after the settling} -body {
    lmap name {normal powerup_logic_first powerup_logic_last stopped} {
        set plan [stimulus $name]
        lassign [dict get $plan window] from to
        list [expr {$to - $from}] [expr {[dict get $plan span_us] - $to}]
    }
} -result {{1600 5} {1600 5} {1600 5} {1600 5}}

test stimulus-start-pulses {each start pulse covers its edge and follows the settling} -body {
    lmap name {normal powerup_logic_first} release {12 22} {
        set plan [stimulus $name]
        set tokens [dict get $plan tokens]
        set edge [lindex [dict get $plan window] 0]
        list [expr {[dict get $tokens {$START_RISE_US}] < $edge && [dict get $tokens {$START_FALL_US}] > $edge}] \
            [expr {$edge - [dict get $tokens {$RELEASE_US}] > $settle_cycles * $clock_us}] \
            [expr {[dict get $tokens {$RELEASE_US}] == $release}]
    }
} -result {{1 1 1} {1 1 1}}

test logic-parameter-missing {a parameter that the logic lacks is an error} -body {
    logic_parameter WARMUP_CYCLES
} -returnCodes error -match glob -result {no parameter WARMUP_CYCLES*}

test stimulus-unknown {an unknown stimulus is an error} -body {
    stimulus warm
} -returnCodes error -result {no stimulus named warm}

test stimulus-filled {every token of each stimulus file is filled in} -body {
    lmap name {normal powerup_logic_first powerup_logic_last stopped} {
        regexp {\$[A-Z_]+} [stimulus_text [stimulus $name]]
    }
} -result {0 0 0 0}

test rail-ramp-known {a rail rises as a raised cosine from its start} -body {
    rail_ramp 10 {vdd}
} -result {PWL(0 0 10u 0 11u {0.02447*vdd} 12u {0.09549*vdd} 13u {0.20611*vdd} 14u {0.34549*vdd} 15u {0.50000*vdd} 16u {0.65451*vdd} 17u {0.79389*vdd} 18u {0.90451*vdd} 19u {0.97553*vdd} 20u {1.00000*vdd})}

test rail-ramp-zero {a ramp from time zero has no repeated first point} -body {
    lrange [split [rail_ramp 0 {vdd_logic}]] 0 2
} -result {PWL(0 0 1u}

test grid-include-current {the committed ladder of the plain decks is the generator's output} -body {
    read_options {}
    string equal [grid_include] [read_file [file join $here .. benches edge_grid.inc]]
} -result 1

test options-unknown {an unknown runner option is an error} -body {
    read_options {-tmax 1u}
} -returnCodes error -result {unknown option -tmax}

test options-bad-stop {a stop time that is no positive time is an error} -body {
    read_options {-tstop_us -30}
} -returnCodes error -match glob -result {tstop_us must be a positive time*}

test options-long-stop {a stop time past a run's span runs it whole} -body {
    read_options {-tstop_us 5000}
    list [run_stop $conversion_us] [whole_run $conversion_us] [whole_run [dict get [stimulus stopped] span_us]]
} -result [list $conversion_us 1 0]

cleanupTests
