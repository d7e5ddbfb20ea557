#!/usr/bin/env tclsh
# ============================================================================
# conversion.tcl  whole-sensor conversions for the sign-off benches
# ============================================================================
# Usage: tclsh scripts/conversion.tcl sweep|codes|conversion|test_mode
# Runs from the project root inside a signoff command bench, which sets
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

# Datasheet transfer constants, fitted by make transfer
set transfer_file [file join $root scripts transfer.tcl]

# Converter reference of the test inputs, VBE + a dVBE at 27 C of four
# parallel bipolars at 0.25 uA
set test_reference 1.06
set bank_ratio     11
set trim_temp      27
set sweep_temps    {-20 27 85}
set test_ratios    {0.25 0.75}

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run inside a signoff command bench"
    }
    return $::env($name)
}

proc load_transfer {} {
    if {![file exists $::transfer_file]} {
        error "no transfer constants: run make transfer"
    }
    source $::transfer_file
    return [list $::transfer_slope $::transfer_offset]
}

# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------

proc write_deck {path temp test vtp vtn} {
    set root $::root
    set body [read [set channel [open [file join $root benches conversion_tb.spi]]]]
    close $channel
    set deck [open $path w]
    puts $deck "scitherm conversion at $temp C"
    puts $deck ".include [env_value SIGNOFF_HEADER]"
    puts $deck ".temp $temp"
    puts $deck ".include [env_value SIGNOFF_NETLIST]"
    foreach level {core modulator scitherm} {
        puts $deck ".include [file join $root spice $level.spice]"
    }
    puts $deck ".param tb_test=$test tb_vtp=$vtp tb_vtn=$vtn"
    puts $deck ".model logic d_cosim simulation=\"ivlng\"\
        sim_args=\[\"[file join $root build scitherm_logic.vvp]\"\]"
    puts $deck $body
    puts $deck ".end"
    close $deck
}

proc convert {name temp {test 0} {vtp 0} {vtn 0}} {
    set folder [file join [env_value SIGNOFF_DIR] $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write_deck [file join $folder deck.sp] $temp $test $vtp $vtn
    set ::env(PDK) ihp-sg13g2
    set log [file join $folder deck.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > deck.log 2>&1"} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    set result [measure::parse_log $text]
    if {abs([dict get $result temp_c] - $temp) > 1e-6} {
        error "simulator ran at [dict get $result temp_c] C, not $temp C"
    }
    puts "# $name: code [dict get $result code] at [dict get $result temp_c] C"
    return $result
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc sweep_codes {} {
    set codes {}
    foreach temp $::sweep_temps {
        set result [convert sweep_$temp $temp]
        lappend codes [dict get $result code]
        puts "temp_c = [dict get $result temp_c]"
        puts "code = [dict get $result code]"
    }
    return $codes
}

proc bench_sweep {} {
    lassign [load_transfer] slope offset
    set codes [sweep_codes]
    puts "monotonic = [measure::monotonic $::sweep_temps $codes]"
    foreach temp $::sweep_temps error [measure::trimmed_errors $::sweep_temps $codes $slope $offset $::trim_temp] {
        if {$temp != $::trim_temp} {
            puts "trimmed_error_c = [format %.4f $error]"
        }
    }
    puts "step_c = [format %.5f [measure::step $::sweep_temps $codes]]"
}

proc bench_conversion {} {
    lassign [load_transfer] slope offset
    set result [convert conversion $::trim_temp]
    set code [dict get $result code]
    puts "code = $code"
    puts "error_c = [format %.4f [expr {[measure::reading $code $slope $offset] - $::trim_temp}]]"
    puts "power_uw = [format %.3f [measure::power_uw [dict get $result iavg_ua] [env_value SIGNOFF_VDD]]]"
}

proc bench_test_mode {} {
    set temp [env_value SIGNOFF_TEMP]
    foreach ratio $::test_ratios {
        set vtn [expr {(1.0 - $ratio) * $::test_reference}]
        set vtp [expr {$vtn + $ratio * $::test_reference / $::bank_ratio}]
        set result [convert test_$ratio $temp 1 $vtp $vtn]
        puts "code = [dict get $result code]"
        puts "ratio_error_pct_fs = [format %.4f [measure::ratio_error_pct [dict get $result code] $ratio]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        sweep      { bench_sweep }
        codes      { sweep_codes }
        conversion { bench_conversion }
        test_mode  { bench_test_mode }
        default    { puts stderr "usage: conversion.tcl sweep|codes|conversion|test_mode"; exit 2 }
    }
}
