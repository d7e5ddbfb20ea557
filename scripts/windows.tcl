# ============================================================================
# windows.tcl  breakpoint windows of the time grids per corner
# ============================================================================

namespace eval windows {
    # Every window ends margin_ns after the last clock-generator edge that
    # holds it, the 50% crossing of the latest of phi1, phi1_run and the
    # chop master latch after a rising clk edge and of phi2 and phi2_run
    # after a falling one. The margin covers the tail of that edge and a
    # slower cycle. signoff/scitherm.toml holds every row below with a
    # clockgen row whose limit is the window less the margin.
    variable margin_ns 3

    # Process, supply (V), temperature (C), rising and falling window (ns)
    variable table {
        {tt  3.3   27   12  21}
        {tt  3.3   85   13  24}
        {ss  3.0  -20   13  22}
        {ss  3.0   85   15  28}
        {ff  3.6   85   12  21}
    }
}

# Process of a sign-off header from its MOS corner library (mos_tt, mos_ss,
# mos_ff, mos_sf, mos_fs)
proc windows::process {header} {
    set found [regexp -all -inline -line {^\s*\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_(\w+)\s*$} $header]
    if {[llength $found] == 0} {
        error "no MOS corner library in the header"
    }
    set processes [lsort -unique [lmap {line process} $found {string tolower $process}]]
    if {[llength $processes] != 1} {
        error "the header mixes MOS corners: $processes"
    }
    return [lindex $processes 0]
}

proc windows::check_table {table} {
    if {[llength $table] == 0} {
        error "the window table is empty"
    }
    foreach row $table {
        if {[llength $row] != 5} {
            error "a window row needs process, supply, temperature and two windows: $row"
        }
        lassign $row process vdd temp rise fall
        foreach value [list $vdd $temp $rise $fall] {
            if {![string is double -strict $value]} {
                error "garbled window row: $row"
            }
        }
        if {$rise <= $windows::margin_ns || $fall <= $windows::margin_ns} {
            error "a window is no longer than its margin: $row"
        }
    }
}

# Rising and falling window in ns for a run. Gate delays grow with
# temperature, so a run takes the row of its own process and supply with the
# lowest temperature at or above its own. A run that no row covers takes the
# longest windows of the table. An empty process takes the longest windows
# at the supply, and an empty process and supply those of the whole table.
proc windows::lookup {table process vdd temp} {
    windows::check_table $table
    if {$process eq "" && $vdd eq ""} {
        set best ""
        foreach row $table {
            set best [windows::longer $best $row]
        }
        return [lrange $best 3 4]
    }
    if {![string is double -strict $vdd] || ($process ne "" && ![string is double -strict $temp])} {
        error "supply and temperature must be numbers: $vdd $temp"
    }
    set best ""
    foreach row $table {
        lassign $row row_process row_vdd row_temp
        if {abs($row_vdd - $vdd) > 1e-6} {
            continue
        }
        if {$process eq ""} {
            set best [windows::longer $best $row]
            continue
        }
        if {$row_process ne $process || $row_temp < $temp} {
            continue
        }
        if {$best eq "" || $row_temp < [lindex $best 2]} {
            set best $row
        }
    }
    if {$best eq ""} {
        foreach row $table {
            set best [windows::longer $best $row]
        }
    }
    return [lrange $best 3 4]
}

# The row with the longer windows on both sides, or the longest of each side
# where neither row covers the other
proc windows::longer {first second} {
    if {$first eq ""} {
        return $second
    }
    lassign $first process vdd temp rise fall
    set rise [expr {max($rise, [lindex $second 3])}]
    set fall [expr {max($fall, [lindex $second 4])}]
    return [list $process $vdd $temp $rise $fall]
}

# A window as a SPICE expression of the supply parameter vdd, for plain
# decks. Each supply of the table takes its longest window, never less than
# least_ns, and the bounds lie halfway between the supplies.
proc windows::supply_expression {table side least_ns} {
    windows::check_table $table
    set column [dict get {rise 3 fall 4} $side]
    set longest [dict create]
    foreach row $table {
        set vdd [format %.3f [lindex $row 1]]
        set width [expr {max([lindex $row $column], $least_ns)}]
        if {![dict exists $longest $vdd] || $width > [dict get $longest $vdd]} {
            dict set longest $vdd $width
        }
    }
    set supplies [lsort -real [dict keys $longest]]
    set text "[format %g [dict get $longest [lindex $supplies end]]]n"
    for {set index [expr {[llength $supplies] - 2}]} {$index >= 0} {incr index -1} {
        set vdd [lindex $supplies $index]
        set bound [format %g [expr {($vdd + [lindex $supplies [expr {$index + 1}]]) / 2}]]
        set text "vdd < $bound ? [format %g [dict get $longest $vdd]]n : $text"
    }
    return "{$text}"
}
