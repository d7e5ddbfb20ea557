# ============================================================================
# model.test  tests of the model parameters and agreement
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# VBE of a known law, VG0 = 1.2 V and eta = 3.5 about 27 C
proc known_vbe {temp} {
    set t [expr {$temp + 273.15}]
    set t0 300.15
    set vt [expr {1.380649e-23 * $t / 1.602176634e-19}]
    return [expr {1.2 - (1.2 - 0.6) * $t / $t0 - 3.5 * $vt * log($t / $t0)}]
}

proc known_dvbe {temp tc} {
    set t [expr {$temp + 273.15}]
    return [expr {0.0426 * $t / 300.15 * (1.0 + $tc * ($t - 300.15))}]
}

# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

test figures-good {every figure line is read, repeated names in order} -body {
    set figures [model::parse_figures [read_case model_block_ok.log]]
    list [model::figure $figures vbe_mv frontend] [dict get $figures phase_margin_deg]
} -result {581.02 {90.1 88.5}}

test figures-garbled {a figure that is not a number is an error} -body {
    model::parse_figures [read_case model_block_garbled.log]
} -returnCodes error -result {garbled figure vbe_mv: 581.0.2}

test figures-missing {a figure that a block deck did not print is an error} -body {
    model::figure [model::parse_figures [read_case model_block_ok.log]] offset_mv comparator
} -returnCodes error -result {no figure offset_mv in comparator}

# ----------------------------------------------------------------------------
# Capacitor ratios
# ----------------------------------------------------------------------------

test ratios-good {unit counts of core_sc, not of a later subcircuit} -body {
    set ratios [measure::capacitor_ratios [read_case model_core_sc.spice]]
    lmap name {bank_ratio cint1_units cs2_ratio cff_ratio} {format %.4f [dict get $ratios $name]}
} -result {11.0000 4.0000 0.5000 0.5000}

test ratios-unequal {halves that differ are an error} -body {
    measure::capacitor_ratios [read_case model_core_sc_unequal.spice]
} -returnCodes error -match glob -result {halves differ in bank_ratio*}

test ratios-missing {a netlist without core_sc is an error} -body {
    measure::capacitor_ratios ".subckt other a b\n.ends other\n"
} -returnCodes error -result {no whole core_sc subcircuit in the netlist}

test spice-number {scale letters and plain numbers} -body {
    lmap text {10u 1.5e-6 2p} {format %.3g [measure::spice_number $text]}
} -result {1e-05 1.5e-06 2e-12}

test spice-number-garbled {text that is no number is an error} -body {
    measure::spice_number 10x
} -returnCodes error -result {not a SPICE number: 10x}

# ----------------------------------------------------------------------------
# Temperature laws
# ----------------------------------------------------------------------------

test halves-mean {a figure of both halves gives their mean} -body {
    format %.4f [model::halves_mean [dict create ratio_a {11.004 11.006}] ratio_a bank_ratio]
} -result 11.0050

test halves-one {a figure printed once is an error} -body {
    model::halves_mean [dict create ratio_a {11.004}] ratio_a bank_ratio
} -returnCodes error -match glob -result {bank_ratio must print ratio_a once for each half}

test halves-missing {a missing figure is an error} -body {
    model::halves_mean [dict create other {1 2}] ratio_a bank_ratio
} -returnCodes error -match glob -result {bank_ratio must print*}

test vbe-fit {VG0 and eta of a known law come back} -body {
    set temps {-20 27 85}
    lmap value [model::fit_vbe $temps [lmap temp $temps {known_vbe $temp}] 27] {format %.4f $value}
} -result {1.2000 3.5000}

test vbe-fit-order {the reference may stand anywhere in the list} -body {
    set temps {85 -20 27}
    lmap value [model::fit_vbe $temps [lmap temp $temps {known_vbe $temp}] 27] {format %.4f $value}
} -result {1.2000 3.5000}

test vbe-fit-no-reference {a list without the reference is an error} -body {
    model::fit_vbe {-20 0 85} {0.65 0.62 0.48} 27
} -returnCodes error -match glob -result {VBE fit needs*}

test dvbe-fit {the departure from PTAT comes back with its sign} -body {
    set temps {-20 27 85}
    list [format %.2e [model::fit_dvbe $temps [lmap temp $temps {known_dvbe $temp 1.7e-4}] 27]] \
        [format %.2e [model::fit_dvbe $temps [lmap temp $temps {known_dvbe $temp -3.4e-4}] 27]]
} -result {1.70e-04 -3.40e-04}

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

test agreement-sign {the model reading less the circuit reading, in C} -body {
    list [format %.4f [model::agreement_c 5751 5753 639.499]] \
        [format %.4f [model::agreement_c 5753 5751 639.499]]
} -result {-0.0993 0.0993}

test agreement-scale {forty codes at A = 644 C are two degrees} -body {
    format %.4f [model::agreement_c 5793 5753 644.0]
} -result {2.0000}

test agreement-garbled {a code that is not a whole number is an error} -body {
    model::agreement_c 5751.5 5753 639.499
} -returnCodes error -result {not a code: 5751.5}

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

test sweep-good {sweep lines in order, other lines skipped} -body {
    model::parse_sweep [read_case model_sweep_ok.log]
} -result {{-20.0000 4819} {-19.0000 4838} {-18.0000 4858}}

test sweep-garbled {a sweep line without a code is an error} -body {
    model::parse_sweep [read_case model_sweep_garbled.log]
} -returnCodes error -result {garbled sweep line: sweep -19.0000 48x8}

test sweep-missing {output without sweep lines is an error} -body {
    model::parse_sweep "sweep_tb: no +params=FILE\n"
} -returnCodes error -result {no sweep lines}

test range-good {range lines give the lowest and highest x2} -body {
    model::parse_range "sweep 27.0000 5751\nrange 27.0000 -0.211500 0.142300\nrange 85.0000 -0.156800 0.197300\n"
} -result {{27.0000 -0.211500 0.142300} {85.0000 -0.156800 0.197300}}

test range-swapped {a range whose ends are swapped is an error} -body {
    model::parse_range "range 27.0000 0.142300 -0.211500\n"
} -returnCodes error -match glob -result {range with its ends swapped*}

test range-garbled {a range line with a garbled value is an error} -body {
    model::parse_range "range 27.0000 -0.21x 0.142300\n"
} -returnCodes error -match glob -result {garbled range line*}

test range-missing {output without range lines is an error} -body {
    model::parse_range "sweep 27.0000 5751\n"
} -returnCodes error -result {no range lines}

test jump-first {the largest jump is found at the start} -body {
    model::largest_jump {100 104 105 106 107}
} -result 4

test jump-last {the largest jump is found at the end, and a fall counts} -body {
    list [model::largest_jump {100 101 102 103 107}] [model::largest_jump {100 101 102 99}]
} -result {4 3}

test jump-short {one code has no jump} -body {
    model::largest_jump {100}
} -returnCodes error -result {a jump needs two codes}

test sigma-known {sample deviation of a known set} -body {
    format %.4f [model::sigma {2 4 4 4 5 5 7 9}]
} -result 2.1381

test noise-sampling {kT/C of twelve units in each half, seen on Cint1 of four} -body {
    format %.3e [model::noise_per_cycle 0 11 4 26.85]
} -result 8.141e-04

test noise-sum {the two noise parts add in power} -body {
    format %.3e [model::noise_per_cycle 3e-4 11 4 26.85]
} -result 1.450e-03

cleanupTests
