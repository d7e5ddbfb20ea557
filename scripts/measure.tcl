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

# Temperature shift of a code against a reference code of the same corner
# and temperature, through the slope A of the transfer function
proc measure::code_shift_c {code reference slope} {
    foreach value [list $code $reference] {
        if {![string is entier -strict $value] || $value <= 0 || $value >= $measure::full_scale} {
            error "no code inside full scale: $value"
        }
    }
    if {![string is double -strict $slope] || $slope <= 0} {
        error "garbled transfer slope: $slope"
    }
    return [expr {double($code - $reference) * $slope / $measure::full_scale}]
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

# ----------------------------------------------------------------------------
# Simulator values and the clock pin
# ----------------------------------------------------------------------------

# A SPICE number with an optional scale suffix (2n, 4.998u, 1meg)
proc measure::spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "not a SPICE number: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Rising edge, falling edge, period and pulse count of the clock pin in ns,
# from its PULSE source in the testbench. A count of 0 means that the clock
# runs to the end.
proc measure::clock_edges {text source} {
    if {![regexp -nocase -line "^$source\\s+\\S+\\s+\\S+\\s+PULSE\\s*\\((\[^)\]*)\\)" $text -> fields]} {
        error "no PULSE source $source in the testbench"
    }
    if {[llength $fields] ni {7 8}} {
        error "PULSE of $source needs seven fields and an optional count: $fields"
    }
    lassign [lmap field [lrange $fields 2 6] {expr {[measure::spice_value $field] * 1e9}}] \
        delay rise fall width period
    if {$period <= 0 || $rise + $width + $fall > $period} {
        error "PULSE of $source has no valid period: $fields"
    }
    set count 0
    if {[llength $fields] == 8} {
        set count [lindex $fields 7]
        if {![string is entier -strict $count] || $count < 1} {
            error "PULSE of $source has no valid count: $fields"
        }
    }
    return [list $delay [expr {$delay + $rise + $width}] $period $count]
}

# Breakpoint ladder as periodic PULSE sources: each takes four offsets after
# one kind of clk edge and puts a breakpoint on every corner, once a period,
# for as many periods as the clock runs. Returns one list a source of delay,
# rise, width, fall, period in ns and the pulse count (0 for no end).
proc measure::ladder_pulses {edges rise_offsets fall_offsets} {
    lassign $edges rising falling period count
    if {$count eq ""} {
        set count 0
    }
    set pulses {}
    foreach edge [list $rising $falling] offsets [list $rise_offsets $fall_offsets] {
        if {[llength $offsets] % 4} {
            error "a ladder side needs a multiple of four offsets: $offsets"
        }
        foreach {first second third fourth} $offsets {
            if {!($first > 0 && $second > $first && $third > $second && $fourth > $third)} {
                error "ladder offsets must rise from zero: $offsets"
            }
            if {$fourth >= $period / 2} {
                error "ladder offset $fourth ns reaches the next clk edge"
            }
            lappend pulses [list [expr {$edge + $first}] [expr {$second - $first}] \
                [expr {$third - $second}] [expr {$fourth - $third}] $period $count]
        }
    }
    return $pulses
}

# Rung offsets in ns of a ladder that covers a window, in whole sources of
# four rungs each
proc measure::ladder_offsets {step window} {
    if {![string is double -strict $step] || $step <= 0
            || ![string is double -strict $window] || $window <= 0} {
        error "a ladder needs a positive step and window: $step $window"
    }
    set rungs [expr {4 * int(ceil($window / $step / 4.0 - 1e-9))}]
    set offsets {}
    for {set index 1} {$index <= $rungs} {incr index} {
        lappend offsets [format %g [expr {$index * $step}]]
    }
    return $offsets
}

# Burst windows as periodic PULSE sources, one after the rising and one after
# the falling clk edge. Each opens over 0.5 ns before its edge and stays open
# for its width after it, given in ns or as a SPICE expression in braces.
# Returns one list a window of delay, edge, width, period in ns and the pulse
# count (0 for no end).
proc measure::burst_windows {edges rise fall} {
    lassign $edges rising falling period count
    if {$count eq ""} {
        set count 0
    }
    set opening 0.5
    set windows {}
    foreach edge [list $rising $falling] width [list $rise $fall] {
        if {[string is double -strict $width]} {
            if {$width <= 0} {
                error "a burst window must be positive: $width"
            }
            if {$width + 2 * $opening >= $period / 2} {
                error "burst window $width ns reaches the next clk edge"
            }
        } elseif {![regexp {^\{[^{}]+\}$} $width]} {
            error "a burst window is a number or a braced expression: $width"
        }
        lappend windows [list [expr {$edge - $opening}] $opening $width $period $count]
    }
    return $windows
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

# Unit counts of the capacitor groups in the core_sc subcircuit, from the
# cap_cmim areas. Both halves must agree.
proc measure::capacitor_ratios {netlist} {
    set body {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*\.subckt\s+core_sc\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "no whole core_sc subcircuit in the netlist"
    }
    set areas [dict create]
    foreach line $body {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> first second rest]} {
            continue
        }
        if {![regexp -nocase {\yw=(\S+)} $rest -> width] || ![regexp -nocase {\yl=(\S+)} $rest -> length]} {
            error "cap_cmim without w and l: $line"
        }
        set pair [join [lsort [list $first $second]] " "]
        set area [expr {[spice_number $width] * [spice_number $length]}]
        if {[dict exists $areas $pair]} {
            set area [expr {$area + [dict get $areas $pair]}]
        }
        dict set areas $pair $area
    }

    set groups {
        bank_a {s_HALF t1_HALF}
        bank_b {bkb_HALF t1_HALF}
        cint1  {t1_HALF y1_HALF}
        cs2    {cs2_HALF t2_HALF}
        cint2  {t2_HALF y2_HALF}
        cff1   {ff1_HALF sum_OTHER}
        cff2   {ff2_HALF sum_OTHER}
    }
    set ratios {}
    foreach {half other} {p n n p} {
        set area [dict create]
        foreach {group nodes} $groups {
            set pair [join [lsort [string map [list HALF $half OTHER $other] $nodes]] " "]
            if {![dict exists $areas $pair] || [dict get $areas $pair] <= 0} {
                error "no cap_cmim between $pair"
            }
            dict set area $group [dict get $areas $pair]
        }
        set bank_b [dict get $area bank_b]
        lappend ratios [dict create \
            bank_ratio  [expr {[dict get $area bank_a] / $bank_b}] \
            cint1_units [expr {[dict get $area cint1] / $bank_b}] \
            cs2_ratio   [expr {[dict get $area cs2] / [dict get $area cint2]}] \
            cff_ratio   [expr {[dict get $area cff1] / [dict get $area cff2]}]]
    }
    lassign $ratios positive negative
    dict for {name value} $positive {
        if {abs($value - [dict get $negative $name]) > 1e-9 * abs($value)} {
            error "halves differ in $name: $value and [dict get $negative $name]"
        }
    }
    return $positive
}

# SPICE number with an optional scale letter
proc measure::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa letter]
            && [string is double -strict $mantissa]} {
        if {$letter eq ""} {
            return $mantissa
        }
        return [expr {$mantissa * [dict get $scales [string tolower $letter]]}]
    }
    error "not a SPICE number: $text"
}

# ----------------------------------------------------------------------------
# Run cost and stops
# ----------------------------------------------------------------------------

# Counts printed by rusage all after the transient
proc measure::parse_cost {text} {
    set labels {
        accepted   {Accepted timepoints}
        rejected   {Rejected timepoints}
        iterations {Transient iterations}
    }
    set cost [dict create]
    foreach {name label} $labels {
        set values [regexp -all -inline -line "^$label = (.*)\$" $text]
        if {[llength $values] == 0} {
            error "missing '$label' in simulator log"
        }
        if {[llength $values] > 2} {
            error "'$label' printed more than once"
        }
        set value [string trim [lindex $values 1]]
        if {![string is entier -strict $value] || $value < 0} {
            error "garbled '$label': $value"
        }
        dict set cost $name $value
    }
    return $cost
}

# CPU seconds of the children of a shell, from its times builtin: the second
# line holds their user and system time.
proc measure::parse_cpu {text} {
    set lines [split [string trim $text] \n]
    set pattern {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> \
            user_minutes user_seconds system_minutes system_seconds]} {
        error "garbled CPU times: [string trim $text]"
    }
    return [expr {60 * ($user_minutes + $system_minutes) + $user_seconds + $system_seconds}]
}

# CPU seconds of a process and its waited-for children, from the text of
# /proc/PID/stat and the clock ticks a second. The command name in brackets
# may hold spaces, so the fields are counted after its closing bracket.
proc measure::stat_cpu_s {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "garbled process status: [string trim $text]"
    }
    set fields [string trim [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 15 || ![string is entier -strict $ticks] || $ticks <= 0} {
        error "garbled process status: [string trim $text]"
    }
    set total 0
    foreach value [lrange $fields 11 14] {
        if {![string is entier -strict $value] || $value < 0} {
            error "garbled process status: [string trim $text]"
        }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

proc measure::own_cpu_s {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    return [measure::stat_cpu_s $text [exec getconf CLK_TCK]]
}

# The closing line of a command bench, read by scripts/cost.tcl
proc measure::print_cpu {} {
    puts "# cpu_s [format %.1f [measure::own_cpu_s]]"
}

# Why a run gave no result, or "" when it reached its stop time (and, for a
# whole conversion, a code). status is the exit status of ngspice.
proc measure::stop_reason {text status stop_us whole} {
    if {[regexp -nocase {timestep too small; time = ([^,;\s]+)} $text -> time]
            && [string is double -strict $time]} {
        return "timestep too small at [format %.3f [expr {$time * 1e6}]] us"
    }
    if {[regexp -nocase {timestep too small} $text]} {
        return "timestep too small"
    }
    if {![regexp -line {^tb end_us (\S+)$} $text -> end] || ![string is double -strict $end]} {
        return "no end time"
    }
    if {$end < $stop_us * (1 - 1e-6)} {
        return "ended at [format %.3f $end] us"
    }
    if {$whole && ![regexp -line {^tb done_us \S+$} $text]} {
        return "no done"
    }
    if {$whole && [catch {measure::parse_log $text} message]} {
        return "unparsed: $message"
    }
    if {[catch {measure::parse_cost $text} message]} {
        return "unparsed: $message"
    }
    if {$status ne "0"} {
        return "ngspice exited with $status"
    }
    return ""
}

# What follows a run: accept it, run it once more on the second grid, or
# fail the bench
proc measure::next_step {attempt reason} {
    if {$reason eq ""} {
        return accept
    }
    if {$attempt == 1} {
        return retry
    }
    return fail
}

# Largest minus smallest code, in LSB and in C
proc measure::spread {codes lsb_c} {
    if {[llength $codes] < 2} {
        error "a spread needs two or more codes"
    }
    foreach code $codes {
        if {![string is entier -strict $code]} {
            error "garbled code: $code"
        }
    }
    set sorted [lsort -integer $codes]
    set lsb [expr {[lindex $sorted end] - [lindex $sorted 0]}]
    return [list $lsb [expr {$lsb * $lsb_c}]]
}

# Temperatures and codes of a sweep log, in the order printed
proc measure::parse_sweep {text} {
    set temps {}
    set codes {}
    foreach line [split $text \n] {
        if {[regexp {^temp_c = (.*)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "garbled temperature: $value"
            }
            lappend temps $value
        } elseif {[regexp {^code = (.*)$} $line -> value]} {
            if {![string is entier -strict $value]} {
                error "garbled code: $value"
            }
            lappend codes $value
        }
    }
    if {[llength $temps] != [llength $codes] || [llength $temps] < 2} {
        error "expected matching temperatures and codes, got [llength $temps] and [llength $codes]"
    }
    if {[llength [lsort -real -unique $temps]] != [llength $temps]} {
        error "a temperature is repeated: $temps"
    }
    return [list $temps $codes]
}
