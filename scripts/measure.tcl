# ============================================================================
# measure.tcl  figures of the scitherm conversion benches
# ============================================================================

namespace eval measure {
    variable full_scale 12880
}

# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------

# Returns a dict with code, done_us, iavg_ua and temp_c. Every value must be
# present and numeric, and no measurement may have failed, because a failed
# .meas in ngspice keeps an old value.
proc measure::parse_log {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*tb (\w+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "garbled value for $name: $value"
            }
            dict set result $name $value
        } elseif {[regexp {Doing analysis at TEMP = (\S+)} $line -> temp]} {
            if {[dict exists $result temp_c] && [dict get $result temp_c] != $temp} {
                error "two analysis temperatures in one log"
            }
            dict set result temp_c $temp
        } elseif {[regexp -nocase {meas\S*\s.*failed|^\s*error} $line]} {
            error "simulator reported: [string trim $line]"
        }
    }
    foreach name {code done_us iavg_ua temp_c} {
        if {![dict exists $result $name]} {
            error "missing $name in simulator log"
        }
    }
    set code [dict get $result code]
    if {$code != int($code) || $code < 0 || $code > $measure::full_scale} {
        error "code $code is no integer inside full scale"
    }
    dict set result code [expr {int($code)}]
    return $result
}

# ----------------------------------------------------------------------------
# Transfer and errors
# ----------------------------------------------------------------------------

proc measure::ratio {code} {
    return [expr {double($code) / $measure::full_scale}]
}

# Temperature read from a code with T = A mu + B
proc measure::reading {code slope offset} {
    return [expr {$slope * [measure::ratio $code] + $offset}]
}

# Error after a one-point offset trim at the trim temperature. Arguments are
# lists of temperatures and codes in the same order.
proc measure::trimmed_errors {temps codes slope offset trim_temp} {
    set index [lsearch -real $temps $trim_temp]
    if {$index < 0} {
        error "no conversion at the trim temperature $trim_temp"
    }
    set trim [expr {[measure::reading [lindex $codes $index] $slope $offset] - $trim_temp}]
    set errors {}
    foreach temp $temps code $codes {
        lappend errors [expr {[measure::reading $code $slope $offset] - $trim - $temp}]
    }
    return $errors
}

# 1 when the codes rise strictly with temperature inside full scale
proc measure::monotonic {temps codes} {
    if {[llength $temps] != [llength $codes] || [llength $temps] < 2} {
        error "monotonic needs matching lists of two or more points"
    }
    set pairs [lsort -real -index 0 [lmap temp $temps code $codes {list $temp $code}]]
    set previous -1
    foreach pair $pairs {
        set code [lindex $pair 1]
        if {$code <= $previous || $code <= 0 || $code >= $measure::full_scale} {
            return 0
        }
        set previous $code
    }
    return 1
}

# Temperature weight of one LSB between the coldest and hottest conversions
proc measure::step {temps codes} {
    set pairs [lsort -real -index 0 [lmap temp $temps code $codes {list $temp $code}]]
    lassign [lindex $pairs 0] cold_temp cold_code
    lassign [lindex $pairs end] hot_temp hot_code
    if {$hot_code == $cold_code} {
        error "equal codes at $cold_temp and $hot_temp"
    }
    return [expr {($hot_temp - $cold_temp) / double($hot_code - $cold_code)}]
}

# Test-mode code against the ideal ratio, in percent of full scale
proc measure::ratio_error_pct {code ratio} {
    return [expr {100.0 * ($code - $ratio * $measure::full_scale) / $measure::full_scale}]
}

proc measure::power_uw {iavg_ua vdd} {
    return [expr {$iavg_ua * $vdd}]
}

# Least-squares line T = A mu + B through the conversions
proc measure::fit_transfer {temps codes} {
    set count [llength $temps]
    if {$count < 2 || $count != [llength $codes]} {
        error "a fit needs matching lists of two or more points"
    }
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach temp $temps code $codes {
        set mu [measure::ratio $code]
        set sum_x  [expr {$sum_x + $mu}]
        set sum_y  [expr {$sum_y + $temp}]
        set sum_xx [expr {$sum_xx + $mu * $mu}]
        set sum_xy [expr {$sum_xy + $mu * $temp}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "codes do not span a line"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    set offset [expr {($sum_y - $slope * $sum_x) / $count}]
    return [list $slope $offset]
}
