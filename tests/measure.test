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

test fit-ideal {the fit returns the line it was made from} -body {
    set temps {-20 27 85}
    set codes [lmap temp $temps {ideal_code $temp}]
    lmap value [measure::fit_transfer $temps $codes] {format %.0f $value}
} -result {700 -273}

test fit-short {one point is no fit} -body {
    measure::fit_transfer {27} {5000}
} -returnCodes error -match glob -result {a fit needs*}

cleanupTests
