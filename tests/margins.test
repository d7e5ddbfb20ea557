# ============================================================================
# margins.test  tests of the OTA saturation margins
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts margins.tcl]

proc read_case {name} {
    return [margins::read_file [file join $::here cases $name]]
}

set margins::roles {MT1 MI1 MI2 ML1}
set schematic [margins::devices [read_case margins_schematic.spice] ota]
set layout    [margins::devices [read_case margins_layout.spice] ota]
set tables    [margins::show_tables [read_case margins_show.log]]

proc formatted {result} {
    lassign $result rows worst
    list [lmap row $rows {lassign $row role instance value; format "%s %s %.1f" $role $instance $value}] \
        [lmap value $worst {format %.1f $value}]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

test devices-continuation {a continued device line keeps its model} -body {
    dict get $schematic xml1
} -result {p dn1 cmg vdda}

test devices-none {a netlist without the cell is an error} -body {
    margins::devices [read_case margins_layout.spice] comparator
} -returnCodes error -result {no MOS devices of comparator in the netlist}

test matches-swapped {drain and source match in either order} -body {
    lsort [margins::matches [dict get $schematic xmi1] $layout]
} -result {x1 x2}

test matches-type {a PMOS never stands for an NMOS on the same nets} -body {
    margins::matches {n dn1 cmg vdda} $layout
} -result {}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

test evaluate-known {each role reads VDS - VDSAT in mV, the least of its parts} -body {
    formatted [margins::evaluate $schematic $layout $tables]
} -result {{{mt1 xoa 400.0} {mt1 xob 400.0} {mi1 xoa 450.0} {mi1 xob 450.0} {mi2 xoa 450.0} {mi2 xob 450.0} {ml1 xoa 780.0} {ml1 xob -70.0}} {400.0 -70.0}}

test show-garbled {a garbled value of a device in use is an error} -body {
    set text [string map {0.65 0.6x} [read_case margins_show.log]]
    margins::evaluate $schematic $layout [margins::show_tables $text]
} -returnCodes error -match glob -result {garbled vds of n.xoa.x3*}

test show-missing {a device without an operating point is an error} -body {
    set text [string map {n.xob.x4.nsg13_hv_pmo n.xob.x9.nsg13_hv_pmo} [read_case margins_show.log]]
    margins::evaluate $schematic $layout [margins::show_tables $text]
} -returnCodes error -match glob -result {no operating point for n.xob.x4*}

test show-short-row {a row with too few values is an error} -body {
    margins::show_tables "     device a b\n        vds 0.1\n"
} -returnCodes error -match glob -result {show table row*}

test show-empty {an empty log is an error} -body {
    margins::evaluate $schematic $layout [margins::show_tables ""]
} -returnCodes error -match glob -result {no operating point*}

test evaluate-unmatched {a role with no device in the netlist is an error} -body {
    set text [string map {{X3 dn2 inn tail} {X3 dn2 inp tail}} [read_case margins_layout.spice]]
    margins::evaluate $schematic [margins::devices $text ota] $tables
} -returnCodes error -match glob -result {no device of the netlist matches MI2*}

cleanupTests
