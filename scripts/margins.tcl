# ============================================================================
# margins.tcl  OTA saturation margins of the stability bench
# ============================================================================
# Usage: tclsh scripts/margins.tcl, after benches/stability.sp, from the
# project root with SIGNOFF_DIR set. Reads run.log and cells.spice there.

namespace eval margins {
    # Matched and bias devices of the OTA schematic whose margins are printed
    variable roles {MT1 MI1 MI2 MC1 MC2 MB3 MB4 MPC1 MPC2 ML1 ML2 MB1 MB2 MF}
    variable instances {xoa xob}
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Returns a dict from device name, in lower case, to {type drain gate
# source} for the MOS devices of one subcircuit. Continuation lines are
# joined first.
proc margins::devices {text cell} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        foreach word [lrange $words 5 end] {
            if {[regexp {^sg13_hv_([np])mos$} $word -> type]} {
                lassign [lrange $words 1 3] drain gate source
                dict set result $first [list $type $drain $gate $source]
                break
            }
        }
    }
    if {[dict size $result] == 0} {
        error "no MOS devices of $cell in the netlist"
    }
    return $result
}

# Devices of the layout that stand for one schematic device: same type and
# gate, with drain and source in either order.
proc margins::matches {reference devices} {
    lassign $reference type drain gate source
    set found {}
    dict for {name terminals} $devices {
        lassign $terminals other_type other_drain other_gate other_source
        if {$other_type ne $type || $other_gate ne $gate} continue
        if {[lsort [list $drain $source]] eq [lsort [list $other_drain $other_source]]} {
            lappend found $name
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

# Reads the tables of 'show n : vds vdss' into a dict from the device name,
# as ngspice shortens it to 21 characters, to {vds vdss}. Devices without
# these parameters (rppd) print question marks, which are kept as read.
proc margins::show_tables {text} {
    set result [dict create]
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            device {
                set names [lrange $words 1 end]
            }
            vds - vdss {
                set values [lrange $words 1 end]
                if {[llength $values] != [llength $names]} {
                    error "show table row with [llength $values] values for [llength $names] devices"
                }
                foreach name $names value $values {
                    dict set result $name [lindex $words 0] $value
                }
            }
        }
    }
    return $result
}

# Margin VDS - VDSAT in mV of one device of one OTA instance
proc margins::device_margin {tables instance device type} {
    set key [string range "n.$instance.$device.nsg13_hv_${type}mos" 0 20]
    if {![dict exists $tables $key vds] || ![dict exists $tables $key vdss]} {
        error "no operating point for $key"
    }
    foreach parameter {vds vdss} {
        if {![string is double -strict [dict get $tables $key $parameter]]} {
            error "garbled $parameter of $key: [dict get $tables $key $parameter]"
        }
    }
    return [expr {1e3 * ([dict get $tables $key vds] - [dict get $tables $key vdss])}]
}

# Returns a list of {role instance margin} and the least margin of each
# instance, each role taking the least margin of the devices that form it.
proc margins::evaluate {schematic layout tables} {
    variable roles
    variable instances
    set rows {}
    foreach instance $instances {set worst($instance) {}}
    foreach role $roles {
        set name x[string tolower $role]
        if {![dict exists $schematic $name]} {
            error "schematic has no $role"
        }
        set reference [dict get $schematic $name]
        set found [matches $reference $layout]
        if {[llength $found] == 0} {
            error "no device of the netlist matches $role ($reference)"
        }
        foreach instance $instances {
            set least {}
            foreach device $found {
                set value [device_margin $tables $instance $device [lindex $reference 0]]
                if {$least eq {} || $value < $least} {set least $value}
            }
            lappend rows [list [string tolower $role] $instance $least]
            if {$worst($instance) eq {} || $least < $worst($instance)} {
                set worst($instance) $least
            }
        }
    }
    return [list $rows [lmap instance $instances {set worst($instance)}]]
}

proc margins::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc margins::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set schematic [devices [read_file build/xschem/ota.spice] ota]
    set layout [devices [read_file [file join $folder cells.spice]] ota]
    set tables [show_tables [read_file [file join $folder run.log]]]
    lassign [evaluate $schematic $layout $tables] rows worst
    foreach row $rows {
        lassign $row role instance value
        puts "sat_${role}_mv = [format %.1f $value]"
    }
    foreach value $worst {
        puts "sat_min_mv = [format %.1f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main} message]} {
        puts stderr "margins.tcl: $message"
        exit 1
    }
}
