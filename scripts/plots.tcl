#!/usr/bin/env tclsh
# ============================================================================
# plots.tcl  datasheet curves from the model sweeps
# ============================================================================
# Usage: tclsh scripts/plots.tcl MODEL_FOLDER DOC_FOLDER
# Reads sweep_CORNER.csv and trim/sample_N.csv written by make model_sweep
# and make trim, and draws the datasheet's PNG curves with gnuplot.

set corners {tt slow_cold fast_hot}

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

proc require {path} {
    if {![file exists $path]} {
        fail "missing $path: run make model_sweep and make trim first"
    }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        fail "gnuplot: $message"
    }
}

lassign $argv model doc
if {$model eq "" || $doc eq ""} {
    fail "usage: plots.tcl MODEL_FOLDER DOC_FOLDER"
}

set header {
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set datafile separator ","
set key top left
set grid
set xlabel "Temperature (C)"
set xrange [-20:85]
}

# ----------------------------------------------------------------------------
# Code against temperature
# ----------------------------------------------------------------------------
set lines {}
foreach corner $corners {
    set path [require [file join $model sweep_$corner.csv]]
    lappend lines "'$path' skip 2 using 1:2 with lines lw 2 title '$corner'"
}
gnuplot "$header
set output '[file join $doc datasheet_code.png]'
set title 'Code against temperature (model, make model_sweep)'
set ylabel 'Code'
plot [join $lines {, }]
"

# ----------------------------------------------------------------------------
# Error after the one-point trim at 27 C
# ----------------------------------------------------------------------------
set lines {}
foreach corner $corners {
    lappend lines "'[file join $model sweep_$corner.csv]' skip 2 using 1:4 with lines lw 2 title '$corner'"
}
gnuplot "$header
set output '[file join $doc datasheet_trimmed_error.png]'
set title 'Error after one-point trim at 27 C (model, make model_sweep)'
set ylabel 'Error (C)'
set yrange \[-2:2\]
plot [join $lines {, }]
"

# ----------------------------------------------------------------------------
# Mismatch spread before and after trim
# ----------------------------------------------------------------------------
set samples [lsort -dictionary [glob -nocomplain [file join $model trim sample_*.csv]]]
if {[llength $samples] == 0} {
    fail "no trim samples in [file join $model trim]: run make trim first"
}
set untrimmed {}
set trimmed {}
foreach path $samples {
    lappend untrimmed "'$path' skip 2 using 1:3 with lines lc rgb '#cc4444' notitle"
    lappend trimmed "'$path' skip 2 using 1:4 with lines lc rgb '#3366aa' notitle"
}
gnuplot "$header
set output '[file join $doc datasheet_mismatch.png]'
set title 'Error of [llength $samples] mismatch samples at tt, before (red) and after (blue) trim (model, make trim)'
set ylabel 'Error (C)'
plot [join [concat $untrimmed $trimmed] {, }]
"
