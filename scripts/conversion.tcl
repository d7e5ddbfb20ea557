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
    uplevel #0 [list source $::transfer_file]
    return [list $::transfer_slope $::transfer_offset]
}

# ----------------------------------------------------------------------------
# One conversion
# ----------------------------------------------------------------------------

proc write_deck {path temp test vtp vtn} {
    set root $::root
    set body [read_file [file join $root benches conversion_tb.spi]]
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

# Each job is a list: name temp test vtp vtn. The jobs run in parallel, one
# ngspice process and one folder each, and a dict of results by name comes
# back once every job has ended.
proc convert_all {jobs} {
    set ::env(PDK) ihp-sg13g2
    set script ""
    foreach job $jobs {
        lassign $job name temp test vtp vtn
        set folder [file join [env_value SIGNOFF_DIR] $name]
        file mkdir $folder
        file delete -force [file join $folder deck.log] [file join $folder status]
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        write_deck [file join $folder deck.sp] $temp $test $vtp $vtn
        append script "(cd '$folder' && ngspice -b deck.sp > deck.log 2>&1; echo \$? > status) &\n"
    }
    append script "wait\n"
    exec sh -c $script

    set results [dict create]
    foreach job $jobs {
        lassign $job name temp
        set folder [file join [env_value SIGNOFF_DIR] $name]
        set status [read_file [file join $folder status]]
        if {[string trim $status] ne "0"} {
            error "ngspice exited with [string trim $status] in $folder"
        }
        set result [measure::parse_log [read_file [file join $folder deck.log]]]
        if {abs([dict get $result temp_c] - $temp) > 1e-6} {
            error "simulator ran at [dict get $result temp_c] C, not $temp C"
        }
        puts "# $name: code [dict get $result code] at [dict get $result temp_c] C"
        dict set results $name $result
    }
    return $results
}

proc read_file {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc sweep_codes {} {
    set jobs [lmap temp $::sweep_temps {list sweep_$temp $temp 0 0 0}]
    set results [convert_all $jobs]
    set codes {}
    foreach temp $::sweep_temps {
        set result [dict get $results sweep_$temp]
        lappend codes [dict get $result code]
        puts "temp_c = [dict get $result temp_c]"
        puts "code = [dict get $result code]"
    }
    return $codes
}

proc bench_sweep {} {
    set codes [sweep_codes]
    lassign [load_transfer] slope offset
    puts "monotonic = [measure::monotonic $::sweep_temps $codes]"
    foreach temp $::sweep_temps error [measure::trimmed_errors $::sweep_temps $codes $slope $offset $::trim_temp] {
        if {$temp != $::trim_temp} {
            puts "trimmed_error_c = [format %.4f $error]"
        }
    }
    puts "step_c = [format %.5f [measure::step $::sweep_temps $codes]]"
}

proc bench_conversion {} {
    set result [dict get [convert_all [list [list conversion $::trim_temp 0 0 0]]] conversion]
    set code [dict get $result code]
    puts "code = $code"
    lassign [load_transfer] slope offset
    puts "error_c = [format %.4f [expr {[measure::reading $code $slope $offset] - $::trim_temp}]]"
    puts "power_uw = [format %.3f [measure::power_uw [dict get $result iavg_ua] [env_value SIGNOFF_VDD]]]"
}

proc bench_test_mode {} {
    set temp [env_value SIGNOFF_TEMP]
    set jobs {}
    foreach ratio $::test_ratios {
        set vtn [expr {(1.0 - $ratio) * $::test_reference}]
        set vtp [expr {$vtn + $ratio * $::test_reference / $::bank_ratio}]
        lappend jobs [list test_$ratio $temp 1 $vtp $vtn]
    }
    set results [convert_all $jobs]
    foreach ratio $::test_ratios {
        set code [dict get $results test_$ratio code]
        puts "code = $code"
        puts "ratio_error_pct_fs = [format %.4f [measure::ratio_error_pct $code $ratio]]"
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
