#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  real-number model from block simulations
# ============================================================================
# Usage: tclsh scripts/model.tcl agreement|sweep
# Runs from the project root inside a signoff command bench, which sets
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts conversion.tcl]

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable kelvin    273.15

    # Front-end temperatures of the VBE(T) fit, the middle one the reference
    variable fit_temps {-20 27 85}

    # Sweep of the datasheet curves and the fine sweep of the largest jump
    variable sweep_first  -20
    variable sweep_last    85
    variable sweep_step    1
    variable fine_first    26.5
    variable fine_last     27.5
    variable fine_step     0.01

    # Offset run of the chop check
    variable offset_check_v 0.010

    # Comparator offsets of the offset check (V): none, the first circuit's,
    # the present one at slow_cold, tt and fast_hot, and tt with four sigma
    # of mismatch added
    variable offset_runs {0 0.00314 0.0238 0.0325 0.0438 0.0613}

    # Noise estimate: conversions a seed list, each seed named
    variable noise_runs 4
    variable noise_seeds {
        kt_over_c_first   11
        kt_over_c_second  23
        kt_over_c_third   37
        kt_over_c_fourth  41
        kt_over_c_fifth   53
        kt_over_c_sixth   67
        kt_over_c_seventh 79
        kt_over_c_eighth  83
    }

    # Unit capacitor of the banks (cap_cmim, 10 x 10 um)
    variable unit_capacitance 150e-15

    # Integration band of the noise estimate. The stability bench's 100M
    # resistors give the held plates a DC path with poles below 3 kHz, and
    # their noise below the band is not in the circuit.
    variable noise_band {10k 10g}

    # Block decks whose includes the header and netlist already supply
    variable supplied_includes {spice/core_sc.spice sg13g2_stdcell.spice}
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Every "name = number" line of a log, as a dict of lists. A line in that
# form whose value is not a number fails.
proc model::parse_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || $value ne [string trim $value]} {
            error "garbled figure $name: $value"
        }
        dict lappend figures $name $value
    }
    return $figures
}

# The single value of a figure that a block deck must print
proc model::figure {figures name source} {
    if {![dict exists $figures $name]} {
        error "no figure $name in $source"
    }
    return [lindex [dict get $figures $name] 0]
}

# ----------------------------------------------------------------------------
# Front-end temperature law
# ----------------------------------------------------------------------------

# VBE(T) = VG0 - (VG0 - VBE(T0)) T/T0 - eta VT ln(T/T0), solved for VG0 and
# eta through the two temperatures other than the reference.
proc model::fit_vbe {temps vbes reference} {
    variable boltzmann
    variable charge
    variable kelvin
    set index [lsearch -exact -real $temps $reference]
    if {$index < 0 || [llength $temps] != 3 || [llength $vbes] != 3} {
        error "VBE fit needs three temperatures with $reference among them"
    }
    set t0 [expr {$reference + $kelvin}]
    set v0 [lindex $vbes $index]
    set rows {}
    foreach temp $temps vbe $vbes {
        if {$temp == $reference} {
            continue
        }
        set t [expr {$temp + $kelvin}]
        lappend rows [list [expr {1.0 - $t / $t0}] \
            [expr {-$boltzmann * $t / $charge * log($t / $t0)}] \
            [expr {$vbe - $v0 * $t / $t0}]]
    }
    lassign [lindex $rows 0] a1 b1 c1
    lassign [lindex $rows 1] a2 b2 c2
    set determinant [expr {$a1 * $b2 - $a2 * $b1}]
    if {abs($determinant) < 1e-12} {
        error "VBE fit is singular"
    }
    return [list [expr {($c1 * $b2 - $c2 * $b1) / $determinant}] \
        [expr {($a1 * $c2 - $a2 * $c1) / $determinant}]]
}

# dVBE(T) = dVBE(T0) T/T0 (1 + tc (T - T0)), least squares over the others
proc model::fit_dvbe {temps dvbes reference} {
    variable kelvin
    set index [lsearch -exact -real $temps $reference]
    if {$index < 0 || [llength $temps] != [llength $dvbes]} {
        error "dVBE fit needs the reference temperature $reference"
    }
    set t0 [expr {$reference + $kelvin}]
    set d0 [lindex $dvbes $index]
    set numerator 0.0
    set denominator 0.0
    foreach temp $temps dvbe $dvbes {
        set t [expr {$temp + $kelvin}]
        set x [expr {$t - $t0}]
        set y [expr {$dvbe / ($d0 * $t / $t0) - 1.0}]
        set numerator [expr {$numerator + $x * $y}]
        set denominator [expr {$denominator + $x * $x}]
    }
    if {$denominator == 0} {
        error "dVBE fit needs two temperatures"
    }
    return [expr {$numerator / $denominator}]
}

# Temperature difference of two codes under the datasheet slope
proc model::agreement_c {model_code circuit_code slope} {
    foreach code [list $model_code $circuit_code] {
        if {![string is entier -strict $code]} {
            error "not a code: $code"
        }
    }
    return [expr {($model_code - $circuit_code) * $slope / $measure::full_scale}]
}

# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

proc model::block_deck {bench temp {extra ""}} {
    variable supplied_includes
    set text [read_file [file join $::root benches $bench.sp]]
    set lines [split [string map [list {$ROOT} $::root] $text] \n]
    set deck [list "[lindex $lines 0] at $temp C, model parameters" \
        ".include [env_value SIGNOFF_HEADER]" ".temp $temp" ".include [env_value SIGNOFF_NETLIST]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set supplied 0
            foreach name $supplied_includes {
                if {[string match *$name $path]} {
                    set supplied 1
                }
            }
            if {$supplied} {
                continue
            }
        }
        if {$extra ne "" && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend deck $line
    }
    if {$extra ne ""} {
        lappend deck $extra ".end"
    }
    return [join $deck \n]
}

# Output noise of integrator 1 in its amplifying phase, from the stability
# bench's configuration with every probe source at zero
proc model::noise_control {} {
    variable noise_band
    lassign $noise_band low high
    return [join [list ".control" "set num_threads=1" \
        "alterparam vac_dm=0" "alterparam iac_dm=0" "alterparam vac_cm=0" "alterparam iac_cm=0" \
        "reset" "alter @vsa\[acmag\] = 1" \
        "noise v(ooa_p,ooa_n) vsa dec 20 $low $high" \
        "let int1_noise_uv = 1e6 * onoise_total" \
        "echo \"int1_noise_uv = \$&int1_noise_uv\"" ".endc"] \n]
}

# Runs each {name bench temp} in its own folder, all at once, and returns
# the figures of each by name.
proc model::run_blocks {jobs} {
    set scripts {}
    foreach job $jobs {
        lassign $job name bench temp extra
        set folder [file join [env_value SIGNOFF_DIR] blocks $name]
        lappend scripts [spice_folder $folder]
        write_file [file join $folder deck.sp] [block_deck $bench $temp $extra]
    }
    run_scripts $scripts [llength $scripts]

    set results [dict create]
    foreach job $jobs {
        lassign $job name bench temp
        set folder [file join [env_value SIGNOFF_DIR] blocks $name]
        set log [read_file [file join $folder deck.log]]
        set status [string trim [read_file [file join $folder status]]]
        if {$status ne "0" || [regexp -line {^\s*ERROR} $log]} {
            error "block deck $name failed (status $status), see $folder/deck.log"
        }
        if {![regexp {Doing analysis at TEMP = (\S+)} $log -> used] || abs($used - $temp) > 1e-6} {
            error "block deck $name did not run at $temp C"
        }
        dict set results $name [parse_figures $log]
    }
    return $results
}

# Mean of a figure that a block deck prints once for each half
proc model::halves_mean {figures name source} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 2} {
        error "$source must print $name once for each half"
    }
    lassign [dict get $figures $name] first second
    return [expr {($first + $second) / 2.0}]
}

# Model parameters at one corner
proc model::parameters {{with_noise 0}} {
    variable fit_temps
    set reference $::trim_temp
    set jobs {}
    foreach temp $fit_temps {
        lappend jobs [list frontend_$temp frontend $temp]
    }
    lappend jobs [list comparator comparator $reference] [list stability stability $reference] \
        [list bank_ratio bank_ratio $reference]
    if {$with_noise} {
        lappend jobs [list noise stability $reference [noise_control]]
    }
    set blocks [run_blocks $jobs]

    set vbe_p {}
    set vbe_n {}
    set dvbe_p {}
    foreach temp $fit_temps {
        set figures [dict get $blocks frontend_$temp]
        lappend vbe_p  [expr {[figure $figures vbe_mv frontend] * 1e-3}]
        lappend vbe_n  [expr {[figure $figures vbe_n_mv frontend] * 1e-3}]
        lappend dvbe_p [expr {[figure $figures dvbe_mv frontend] * 1e-3}]
    }
    set front [dict get $blocks frontend_$reference]
    lassign [fit_vbe $fit_temps $vbe_p $reference] bandgap curvature

    set stability [dict get $blocks stability]
    set parameters [dict create \
        vbe_p_ref           [expr {[figure $front vbe_mv frontend] * 1e-3}] \
        vbe_n_ref           [expr {[figure $front vbe_n_mv frontend] * 1e-3}] \
        dvbe_p_ref          [expr {[figure $front dvbe_mv frontend] * 1e-3}] \
        dvbe_n_ref          [expr {[figure $front dvbe_n_mv frontend] * 1e-3}] \
        ref_temp_c          $reference \
        bandgap_v           $bandgap \
        curvature           $curvature \
        dvbe_tc             [fit_dvbe $fit_temps $dvbe_p $reference] \
        ota_gain_db         [figure $stability ota_dc_gain_db stability] \
        ota_offset_v        [expr {[figure $stability int1_output_offset_mv stability] * 1e-3}] \
        comparator_offset_v [expr {[figure [dict get $blocks comparator] offset_mv comparator] * 1e-3}] \
        noise_rms_v         0]
    set parameters [dict merge $parameters [measure::capacitor_ratios [read_file [env_value SIGNOFF_NETLIST]]]]

    # The loop integrates bank A less the couplings that work against it, so
    # the simulated ratio stands in for the unit count.
    dict set parameters bank_ratio [halves_mean [dict get $blocks bank_ratio] ratio_a bank_ratio]
    if {$with_noise} {
        set amplifying [expr {[figure [dict get $blocks noise] int1_noise_uv noise] * 1e-6}]
        dict set parameters noise_rms_v [noise_per_cycle $amplifying \
            [dict get $parameters bank_ratio] [dict get $parameters cint1_units] $reference]
    }
    return $parameters
}

# Noise of one cycle in the model's units (charge over one unit capacitor):
# the integrator output noise of the amplifying phase from .noise, and the
# kT/C of both halves' banks sampled in phi1.
proc model::noise_per_cycle {amplifying_v bank_ratio cint1_units temp} {
    variable boltzmann
    variable kelvin
    variable unit_capacitance
    set sampling_v [expr {sqrt(2.0 * $boltzmann * ($temp + $kelvin) * ($bank_ratio + 1.0)
        / $unit_capacitance) / $cint1_units}]
    return [expr {$cint1_units * hypot($amplifying_v, $sampling_v)}]
}

proc model::write_parameters {path parameters} {
    set text "# Written by scripts/model.tcl from the block simulations of this run\n"
    dict for {name value} $parameters {
        append text [format "%-20s %.9g\n" $name $value]
    }
    write_file $path $text
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc model::image {testbench} {
    set folder [file join [env_value SIGNOFF_DIR] model]
    file mkdir $folder
    set image [file join $folder $testbench.vvp]
    exec iverilog -g2012 -o $image \
        [file join $::root model scitherm_analog.sv] \
        [file join $::root model scitherm_model.sv] \
        [file join $::root model bench_clock.sv] \
        [file join $::root model $testbench.sv] \
        [file join $::root rtl scitherm_logic.sv] 2>@1
    return $image
}

# Code of one model conversion
proc model::convert {image parameters temp} {
    set pairs [sweep $image $parameters $temp $temp 1]
    if {[llength $pairs] != 1} {
        error "one conversion at $temp C gave [llength $pairs] codes"
    }
    return [lindex $pairs 0 1]
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc model::bench_agreement {} {
    variable offset_check_v
    set parameters [parameters]
    write_parameters [file join [env_value SIGNOFF_DIR] model.params] $parameters
    dict for {name value} $parameters {
        puts "# $name [format %.6g $value]"
    }

    set image [image sweep_tb]
    set model_code [convert $image $parameters $::trim_temp]
    set offset_code [convert $image [dict replace $parameters ota_offset_v $offset_check_v] $::trim_temp]
    puts "# model at an OTA offset of [expr {$offset_check_v * 1e3}] mV: code $offset_code"

    set result [dict get [convert_all [list [list conversion $::trim_temp 0 0 0]]] conversion]
    whole_or_exit
    set circuit_code [dict get $result code]
    lassign [load_transfer] slope

    puts "circuit_code = $circuit_code"
    puts "model_code = $model_code"
    puts "agreement_c = [format %.4f [agreement_c $model_code $circuit_code $slope]]"
}

# Largest code step between neighbours of a sweep
proc model::largest_jump {codes} {
    if {[llength $codes] < 2} {
        error "a jump needs two codes"
    }
    set largest 0
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        set largest [expr {max($largest, abs($code - $previous))}]
    }
    return $largest
}

# Sample standard deviation
proc model::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Lines "sweep TEMP CODE" of sweep_tb as a list of temperature and code pairs
proc model::parse_sweep {text} {
    set pairs {}
    foreach line [split $text \n] {
        if {[regexp {^sweep\s+(\S+)\s+(\S+)\s*$} $line -> temp code]} {
            if {![string is double -strict $temp] || ![string is entier -strict $code]} {
                error "garbled sweep line: $line"
            }
            lappend pairs [list $temp $code]
        }
    }
    if {[llength $pairs] == 0} {
        error "no sweep lines"
    }
    return $pairs
}

# Lines "range TEMP LOW HIGH" of sweep_tb with +range, as a list of
# temperature, lowest and highest x2 in V
proc model::parse_range {text} {
    set ranges {}
    foreach line [split $text \n] {
        if {[regexp {^range\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> temp low high]} {
            foreach value [list $temp $low $high] {
                if {![string is double -strict $value]} {
                    error "garbled range line: $line"
                }
            }
            if {$low > $high} {
                error "range with its ends swapped: $line"
            }
            lappend ranges [list $temp $low $high]
        }
    }
    if {[llength $ranges] == 0} {
        error "no range lines"
    }
    return $ranges
}

proc model::sweep {image parameters first last step args} {
    set folder [file dirname $image]
    set path [file join $folder sweep.params]
    write_parameters $path $parameters
    return [parse_sweep [exec vvp -n $image +params=$path +first=$first +last=$last +step=$step \
        {*}$args 2>@1]]
}

# Full sweep, one-point trim and noise estimate at one corner, written to
# sweep.csv in the run folder for the datasheet
proc model::bench_sweep {} {
    variable sweep_first
    variable sweep_last
    variable sweep_step
    variable fine_first
    variable fine_last
    variable fine_step
    variable noise_seeds
    variable noise_runs

    set parameters [parameters 1]
    write_parameters [file join [env_value SIGNOFF_DIR] model.params] $parameters
    dict for {name value} $parameters {
        puts "# $name [format %.6g $value]"
    }
    set image [image sweep_tb]
    lassign [load_transfer] slope offset

    # Temperature sweep without noise, trimmed at one point
    set quiet [dict replace $parameters noise_rms_v 0]
    set temps {}
    set codes {}
    foreach pair [sweep $image $quiet $sweep_first $sweep_last $sweep_step] {
        lassign $pair temp code
        lappend temps [format %g $temp]
        lappend codes $code
    }
    set trimmed [measure::trimmed_errors $temps $codes $slope $offset $::trim_temp]
    set lines [list "# Written by scripts/model.tcl sweep (model figures)" \
        "temp_c,code,error_c,trimmed_error_c"]
    foreach temp $temps code $codes error $trimmed {
        set reading [measure::reading $code $slope $offset]
        lappend lines [format "%.2f,%d,%.4f,%.4f" $temp $code [expr {$reading - $temp}] $error]
    }
    write_file [file join [env_value SIGNOFF_DIR] sweep.csv] [join $lines \n]\n
    puts "monotonic = [measure::monotonic $temps $codes]"
    puts "trimmed_error_min_c = [format %.4f [tcl::mathfunc::min {*}$trimmed]]"
    puts "trimmed_error_max_c = [format %.4f [tcl::mathfunc::max {*}$trimmed]]"

    # Fine sweep about the trim point
    set fine [lmap pair [sweep $image $quiet $fine_first $fine_last $fine_step] {lindex $pair 1}]
    puts "largest_jump_lsb = [largest_jump $fine]"

    # Noise estimate: repeated conversions at the trim point
    set noisy {}
    dict for {name seed} $noise_seeds {
        foreach pair [sweep $image $parameters $::trim_temp $::trim_temp 1 +seed=$seed +runs=$noise_runs] {
            lappend noisy [lindex $pair 1]
        }
    }
    puts "# noise estimate from [llength $noisy] conversions, seeds [dict keys $noise_seeds]"
    puts "noise_rms_c_estimate = [format %.4f [expr {[sigma $noisy] * $slope / $measure::full_scale}]]"
}

# Code and range of the second integrator at the typical parameters, with
# the comparator offsets that offset_runs lists, at the sweep temperatures
proc model::bench_offset {} {
    variable offset_runs
    set parameters [dict create]
    foreach line [split [read_file [file join $::root model typical.params]] \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s+(\S+)\s*$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    set image [image sweep_tb]
    set folder [file dirname $image]
    foreach offset $offset_runs {
        set path [file join $folder offset.params]
        write_parameters $path [dict replace $parameters comparator_offset_v $offset]
        foreach temp $::sweep_temps {
            set text [exec vvp -n $image +params=$path +first=$temp +last=$temp +step=1 +range 2>@1]
            set code [lindex [parse_sweep $text] 0 1]
            lassign [lindex [parse_range $text] 0] -> low high
            puts [format "offset %5.2f mV  %4d C  code %5d  x2 %7.1f to %6.1f mV" \
                [expr {$offset * 1e3}] $temp $code [expr {$low * 1e3}] [expr {$high * 1e3}]]
        }
    }
}

proc model::main {arguments} {
    set benches {agreement sweep offset}
    set bench [lindex $arguments 0]
    if {$bench ni $benches} {
        puts stderr "usage: model.tcl [join $benches |] \[-OPTION VALUE\]..."
        exit 2
    }
    read_options [lrange $arguments 1 end]
    bench_$bench
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status 0
    if {[catch {model::main $argv} message]} {
        puts stderr "model.tcl: $message"
        set status 1
    }
    measure::print_cpu
    exit $status
}
