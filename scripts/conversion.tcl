#!/usr/bin/env tclsh
# ============================================================================
# conversion.tcl  whole-sensor conversions for the sign-off benches
# ============================================================================
# Usage: tclsh scripts/conversion.tcl sweep|codes|conversion|test_mode|settings|
#            powerup|stopped [-tstop_us N] [-grid NAME] [-retry_grid NAME] [-jobs N]
# Runs from the project root inside a signoff command bench, which sets
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP.
# make passes the options through signoff as SCITHERM_TSTOP_US, SCITHERM_GRID,
# SCITHERM_RETRY_GRID and SCITHERM_JOBS.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts windows.tcl]

# Datasheet transfer constants, fitted by make transfer
set transfer_file [file join $root scripts transfer.tcl]

# Converter reference of the test inputs, VBE + a dVBE at 27 C of twelve
# parallel bipolars at Iu (563.2 and 42.6 mV, bench frontend at tt)
set test_reference 1.03
set trim_temp      27
set sweep_temps    {-20 27 85}
set test_ratios    {0.25 0.75}

set clock_sources  {Vclk Vclk_resume}

# Conversion timing: after rst_n the logic settles for SETTLE_CYCLES rising
# edges, a start is taken at a later rising edge, and done rises CYCLES
# edges after it.
proc logic_parameter {name} {
    set path [file join $::root rtl scitherm_logic.sv]
    if {[catch {open $path} channel]} {
        error "missing $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value]} {
        error "no parameter $name in $path"
    }
    return $value
}

set clock_us       10
set first_edge_us  5
set release_us     12
set cycles         [logic_parameter CYCLES]
set settle_cycles  [logic_parameter SETTLE_CYCLES]
set stop_ms        33

# Power-up decks: clock held low until both rails are up
set powerup_edge_us    25
set powerup_release_us 22

# First edge that may take a start: edge SETTLE_CYCLES + 1 after the release
# of rst_n, on a clock whose first rising edge is at first_edge
proc settled_edge {release first_edge} {
    set first_after [expr {$first_edge + $::clock_us * int(ceil(double($release - $first_edge) / $::clock_us))}]
    if {$first_after <= $release} {
        set first_after [expr {$first_after + $::clock_us}]
    }
    return [expr {$first_after + $::settle_cycles * $::clock_us}]
}

proc done_after {start} {
    return [expr {$start + $::cycles * $::clock_us}]
}

set start_us       [settled_edge $release_us $first_edge_us]
set conversion_us  [expr {[done_after $start_us] + $clock_us / 2}]

# start rises this long before the edge that sees it and falls after it
set start_lead_us  7
set start_hold_us  3

# Weight of one LSB where no transfer constants exist yet
set default_lsb_c  0.055

# ----------------------------------------------------------------------------
# Time grids
# ----------------------------------------------------------------------------

# Every fast edge of the circuit starts a few gate delays after a clk edge,
# inside the windows that scripts/windows.tcl gives for the run's process,
# supply and temperature. A grid keeps the step short over these windows in
# one of two ways. A ladder places breakpoints every step_ns; the step after
# a breakpoint starts at a tenth of the spacing and may double twice before
# the next, so every rung costs about four time points. A burst drives a
# windowed sine of burst_mhz into 1 pF, whose truncation error holds the
# step short without restarting it, at the price of rejected points. One
# sine lets the step swing with its phase, so the second phase adds a
# cosine on its own 1 pF, and the step stays near its shortest. A grid may
# set least_ns, windows that it never runs shorter than. Steps longer than
# those of the 0.5 ns ladder (0.26 ns) stopped conversions at the strobe,
# at phi2 and after phi2 falls.
#
# The first grid is the burst. A run that stops on it is run again on the
# 0.5 ns ladder over at least 14 and 24 ns, the first grid of every
# conversion before the burst, whose step sequence differs from the burst's.
#
# pivtol is lowered because the conductances of off devices at -20 C fall
# below the default, which makes Sparse pivot again and multiplies the
# factor time by 20. rshunt puts 1e13 ohm from every node to ground
# (0.33 pA at 3.3 V), because the midpoints of CMOS stacks whose devices
# are both off have no other DC path than their subthreshold leakage, and
# the operating point of mismatch sample 9 at tt failed on them (design
# notes, section 3.7).
set grids [dict create \
    burst [dict create \
        kind       burst \
        burst_mhz  540 \
        phases     2 \
        least_ns   {0 0} \
        tmax_ns    1000 \
        method     trap \
        reltol     1e-3 \
        chgtol     1e-13 \
        pivtol     1e-16 \
        rshunt     1e13 \
        xtrtol     7 \
        tstep_ns   10] \
    standard [dict create \
        kind       ladder \
        step_ns    0.5 \
        least_ns   {14 24} \
        tmax_ns    1000 \
        method     trap \
        reltol     1e-3 \
        chgtol     1e-13 \
        pivtol     1e-16 \
        rshunt     1e13 \
        xtrtol     7 \
        tstep_ns   10]]

# One sine of 400 MHz, which stopped the typical conversion at the strobe
# (design notes, section 3.8)
dict set grids single [dict merge [dict get $grids burst] {burst_mhz 400 phases 1}]

# Settings spread: the first grid with one setting changed in each run
set spread_settings {
    {tmax_ns 100}
    {tmax_ns 200}
    {tmax_ns 500}
    {tmax_ns 1000}
    {tmax_ns 1500}
    {reltol 1e-4}
    {method gear}
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

# jobs caps the conversions of one bench that run at once (0: no cap).
# Beyond its first, a bench starts a conversion only while a processor has
# no simulator (run_scripts), because signoff already starts one bench run
# for each processor, and two to three simulator runs on every processor
# raised the CPU time of each by about half (design notes, section 4.1).
# An empty tstop_us runs every job to its own end.
set default_options [dict create tstop_us "" grid burst retry_grid standard jobs 0]
set options $default_options

proc read_options {arguments} {
    set ::options $::default_options
    foreach name [dict keys $::options] {
        set variable SCITHERM_[string toupper $name]
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            dict set ::options $name $::env($variable)
        }
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $::options $name]} {
            error "unknown option $flag"
        }
        dict set ::options $name $value
    }

    set stop [dict get $::options tstop_us]
    if {$stop ne "" && (![string is double -strict $stop] || $stop <= 0)} {
        error "tstop_us must be a positive time: $stop"
    }
    if {![string is entier -strict [dict get $::options jobs]] || [dict get $::options jobs] < 0} {
        error "jobs must be a count: [dict get $::options jobs]"
    }
    foreach name {grid retry_grid} {
        if {![dict exists $::grids [dict get $::options $name]]} {
            error "no grid named [dict get $::options $name]: [dict keys $::grids]"
        }
    }
}

proc option {name} {
    return [dict get $::options $name]
}

# Stop time of a job whose whole run lasts span microseconds
proc run_stop {span} {
    set stop [option tstop_us]
    if {$stop eq "" || $stop >= $span} {
        return $span
    }
    return $stop
}

proc whole_run {{span ""}} {
    if {$span eq ""} {
        set span $::conversion_us
    }
    return [expr {[run_stop $span] >= $span}]
}

# ----------------------------------------------------------------------------
# Stimuli
# ----------------------------------------------------------------------------

# PWL of a rail rising from zero as a raised cosine over 10 us from start_us
proc rail_ramp {start_us level} {
    set points [list 0 0]
    if {$start_us > 0} {
        lappend points ${start_us}u 0
    }
    for {set step 1} {$step <= 10} {incr step} {
        set fraction [expr {(1.0 - cos(acos(-1) * $step / 10.0)) / 2.0}]
        lappend points [format %gu [expr {$start_us + $step}]] [format "{%.5f*%s}" $fraction $level]
    }
    return "PWL([join $points { }])"
}

# Tokens of a start pulse seen at the edge at time edge
proc start_tokens {edge} {
    set rise [expr {$edge - $::start_lead_us}]
    set fall [expr {$edge + $::start_hold_us}]
    return [list {$START_RISE_US} $rise {$START_RISE_END_US} [expr {$rise + 0.01}] \
        {$START_FALL_US} $fall {$START_FALL_END_US} [expr {$fall + 0.01}]]
}

# A stimulus is a dict of its file, the tokens put into it, the span of the
# run, the window of its one conversion and whether the run starts from zero
# (uic) instead of an operating point. Every deck starts its conversion after
# the settling that follows rst_n.
proc stimulus {name} {
    set done [done_after $::start_us]
    set release [list {$RELEASE_US} $::release_us {$RELEASE_END_US} [expr {$::release_us + 0.01}]]
    set tokens [concat $release [start_tokens $::start_us]]
    set plan [dict create file stimulus_normal.inc tokens $tokens span_us $::conversion_us \
        window [list $::start_us $done] zero_start 0]
    switch -- $name {
        normal {}
        powerup_logic_first -
        powerup_logic_last {
            set logic_start [expr {$name eq "powerup_logic_first" ? 0 : 10}]
            set analog_start [expr {10 - $logic_start}]
            set start [settled_edge $::powerup_release_us $::powerup_edge_us]
            set done [done_after $start]
            dict set plan file stimulus_powerup.inc
            dict set plan span_us [expr {$done + $::clock_us / 2}]
            dict set plan window [list $start $done]
            dict set plan tokens [list \
                {$CLOCK_EDGE_US}   $::powerup_edge_us \
                {$RELEASE_US}      $::powerup_release_us \
                {$RELEASE_END_US}  [expr {$::powerup_release_us + 0.01}] \
                {$ANALOG_RAMP}     [rail_ramp $analog_start {vdd}] \
                {$LOGIC_RAMP}      [rail_ramp $logic_start {vdd_logic}] \
                {$ANALOG_START_US} $analog_start \
                {$LOGIC_START_US}  $logic_start \
                {$SHIFT_START_US}  [expr {$logic_start + 3}] \
                {*}[start_tokens $start]]
            dict set plan zero_start 1
        }
        stopped {
            set stop [expr {$::start_us + $::clock_us / 2}]
            set resume [expr {$stop + $::stop_ms * 1000}]
            set done [done_after $resume]
            dict set plan tokens [list {*}$release \
                {$STOP_US}        $stop \
                {$RESUME_US}      $resume \
                {$CLOCK_COUNT}    [expr {($::start_us - $::first_edge_us) / $::clock_us + 1}] \
                {*}[start_tokens $resume]]
            dict set plan file stimulus_stopped.inc
            dict set plan span_us [expr {$done + $::clock_us / 2}]
            dict set plan window [list $resume $done]
        }
        default {
            error "no stimulus named $name"
        }
    }
    return $plan
}

proc stimulus_text {plan} {
    set text [read_file [file join $::root benches [dict get $plan file]]]
    return [string map [concat [list {$ROOT} $::root] [dict get $plan tokens]] $text]
}

# ----------------------------------------------------------------------------
# Files and environment
# ----------------------------------------------------------------------------

proc env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run inside a signoff command bench"
    }
    return $::env($name)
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

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc load_transfer {} {
    if {![file exists $::transfer_file]} {
        error "no transfer constants: run make transfer"
    }
    uplevel #0 [list source $::transfer_file]
    return [list $::transfer_slope $::transfer_offset]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc check_grid {grid} {
    switch -- [dict get $grid kind] {
        ladder { set sizes {step_ns} }
        burst  {
            set sizes {burst_mhz}
            if {[dict get $grid phases] ni {1 2}} {
                error "a burst has one or two phases: [dict get $grid phases]"
            }
        }
        default { error "grid kind must be ladder or burst: [dict get $grid kind]" }
    }
    if {[dict get $grid method] ni {trap gear}} {
        error "method must be trap or gear: [dict get $grid method]"
    }
    foreach name [concat $sizes {tmax_ns reltol chgtol pivtol rshunt tstep_ns}] {
        set value [dict get $grid $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be positive: $value"
        }
    }
    set xtrtol [dict get $grid xtrtol]
    if {![string is entier -strict $xtrtol] || $xtrtol < 1} {
        error "xtrtol must be a whole number of at least 1: $xtrtol"
    }

    # ngspice merges breakpoints that lie within tmax * 5e-5 of each other,
    # so a ladder finer than that would silently lose its rungs.
    if {[dict get $grid kind] eq "ladder"
            && [dict get $grid step_ns] <= [dict get $grid tmax_ns] * 5e-5} {
        error "ladder spacing [dict get $grid step_ns] ns is merged by ngspice at tmax [dict get $grid tmax_ns] ns"
    }
}

# Windows of a run in ns, rising then falling, from the corner table and the
# grid's own least windows. The process comes from the sign-off header.
proc run_windows {grid temp} {
    set process [windows::process [read_file [env_value SIGNOFF_HEADER]]]
    set found [windows::lookup $windows::table $process [env_value SIGNOFF_VDD] $temp]
    return [lmap side $found least [dict get $grid least_ns] {expr {max($side, $least)}}]
}

# Breakpoint ladder or forcing burst after every clk edge of the testbench,
# over windows given in ns or, for plain decks, as SPICE expressions
proc grid_source {body grid windows} {
    lassign $windows rise fall
    set edge_list {}
    foreach source $::clock_sources {
        if {$source eq [lindex $::clock_sources 0]
                || [regexp -nocase -line "^$source\\s" $body]} {
            lappend edge_list [measure::clock_edges $body $source]
        }
    }
    if {[dict get $grid kind] eq "ladder"} {
        return [ladder_text $edge_list $grid $rise $fall]
    }
    return [burst_text $edge_list $grid $rise $fall]
}

proc ladder_text {edge_list grid rise fall} {
    set step [dict get $grid step_ns]
    set pulses {}
    foreach edges $edge_list {
        lappend pulses {*}[measure::ladder_pulses $edges \
            [measure::ladder_offsets $step $rise] [measure::ladder_offsets $step $fall]]
    }
    set text "* Breakpoint ladder after every clk edge, bench only. The sources drive\n"
    append text "* nothing but their own resistor.\n"
    set node 0
    foreach pulse $pulses {
        lassign $pulse delay rise width fall period count
        set next [expr {$node + 1}]
        set tail ""
        if {$count > 0} {
            set tail " $count"
        }
        append text [format "Vgrid%-3d grid%d %s PULSE(0 1 %.4fn %.4fn %.4fn %.4fn %.4fn%s)\n" \
            $next $next [expr {$node ? "grid$node" : "0"}] $delay $rise $width $fall $period $tail]
        set node $next
    }
    append text "Rgrid    grid$node 0 1k\n"
    return $text
}

proc burst_text {edge_list grid rise fall} {
    set text "* Forcing burst over the windows after every clk edge, bench only. Its\n"
    append text "* truncation error keeps the step short, and it drives nothing but 1 pF.\n"
    set terms {}
    set index 0
    foreach edges $edge_list {
        foreach pulse [measure::burst_windows $edges $rise $fall] {
            lassign $pulse delay edge width period count
            incr index
            set tail ""
            if {$count > 0} {
                set tail " $count"
            }
            if {[string is double -strict $width]} {
                set width [format %.4fn $width]
            }
            append text [format "Vwin%-4d win%d 0 PULSE(0 1 %.4fn %.4fn %.4fn %s %.4fn%s)\n" \
                $index $index $delay $edge $edge $width $period $tail]
            append text [format "Rwin%-4d win%d 0 1k\n" $index $index]
            lappend terms "v(win$index)"
        }
    }
    set omega [format %.6e [expr {2 * acos(-1) * [dict get $grid burst_mhz] * 1e6}]]
    set names [lrange {burst burstq} 0 [expr {[dict get $grid phases] - 1}]]
    foreach name $names wave {sin cos} {
        if {$name eq ""} {
            continue
        }
        append text [format "B%-7s %s 0 V = (%s) * %s(%s * time)\n" $name $name [join $terms { + }] $wave $omega]
        append text [format "R%-7s %s %s_c 1\n" $name $name $name]
        append text [format "C%-7s %s_c 0 1p\n" $name $name]
    }
    return $text
}

proc control_section {grid plan} {
    set span [dict get $plan span_us]
    lassign [dict get $plan window] window_from window_to
    set lines {}
    lappend lines ".control" "set num_threads=1" ""
    lappend lines "* XSPICE lowers trtol to 1 whenever an A device is present, which makes the"
    lappend lines "* analog part several times slower. xtrtol sets it for this run."
    lappend lines "set xtrtol=[dict get $grid xtrtol]" ""
    lappend lines "option method=[dict get $grid method] reltol=[dict get $grid reltol]\
        chgtol=[dict get $grid chgtol] pivtol=[dict get $grid pivtol]\
        rshunt=[dict get $grid rshunt]"
    lappend lines "save vdd#branch done bitstream c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13"
    set start [expr {[dict get $plan zero_start] ? " uic" : ""}]
    lappend lines "tran [dict get $grid tstep_ns]n [run_stop $span]u 0 [dict get $grid tmax_ns]n$start"
    lappend lines "rusage all" ""
    lappend lines "* Time reached"
    lappend lines "let last = length(time) - 1"
    lappend lines "let end_us = time\[last\] * 1e6"
    lappend lines "echo \"tb end_us \$&end_us\""
    if {[whole_run $span]} {
        lappend lines "" "* Code after done"
        lappend lines "meas tran tdone when v(done)=0.5 rise=1"
        lappend lines "let code = 0"
        lappend lines "foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13"
        lappend lines "  let code = code + (v(c\$bit)\[last\] gt 0.5) * 2^\$bit"
        lappend lines "end" ""
        lappend lines "" "* Analog supply over the conversion, from its start edge to done"
        lappend lines "meas tran iavg avg vdd#branch from=${window_from}u to=${window_to}u"
        lappend lines "let iavg_ua = -iavg * 1e6"
        lappend lines "let tdone_us = tdone * 1e6" ""
        lappend lines "echo \"tb code \$&code\""
        lappend lines "echo \"tb done_us \$&tdone_us\""
        lappend lines "echo \"tb iavg_ua \$&iavg_ua\""
    }
    lappend lines ".endc"
    return [join $lines \n]
}

proc write_deck {path job} {
    set root $::root
    set plan [stimulus [dict get $job stimulus]]
    set body [string map [list {$ROOT} $root] [read_file [file join $root benches conversion_tb.spi]]]
    append body \n [stimulus_text $plan]
    if {[regexp -nocase -line {^\s*\.control} $body]} {
        error "the testbench holds its own .control section: the runner writes it"
    }
    if {[regexp {\$[A-Z_]+} $body token]} {
        error "token $token of the stimulus is not filled in"
    }
    set grid [dict get $job grid]
    check_grid $grid
    set windows [run_windows $grid [dict get $job temp]]

    set deck [open $path w]
    puts $deck "scitherm conversion at [dict get $job temp] C, stimulus [dict get $job stimulus]"
    puts $deck ".include [env_value SIGNOFF_HEADER]"
    puts $deck ".temp [dict get $job temp]"
    puts $deck ".include [env_value SIGNOFF_NETLIST]"
    # core_sc is a listed cell and comes extracted in the netlist
    foreach level {core modulator scitherm} {
        puts $deck ".include [file join $root spice $level.spice]"
    }
    puts $deck ".param tb_test=[dict get $job test] tb_vtp=[dict get $job vtp] tb_vtn=[dict get $job vtn]"
    puts $deck ".model logic d_cosim simulation=\"ivlng\"\
        sim_args=\[\"[file join $root build scitherm_logic.vvp]\"\]"
    puts $deck $body
    puts $deck "* Grid [dict get $job grid_name], windows [join $windows { and }] ns"
    puts $deck [grid_source $body $grid $windows]
    puts $deck [control_section $grid $plan]
    puts $deck ".end"
    close $deck
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A folder for one ngspice run of deck.sp: the kit's .spiceinit, no results
# of an earlier run, and a script that records the exit status and the CPU
# time. Returns the script.
proc spice_folder {folder} {
    set ::env(PDK) ihp-sg13g2
    file mkdir $folder
    foreach name {deck.log status cpu shared} {
        file delete -force [file join $folder $name]
    }
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set script [file join $folder run.sh]
    write_file $script \
        "cd '$folder' || exit 1\nngspice -b deck.sp > deck.log 2>&1\necho \$? > status\ntimes > cpu\n"
    return $script
}

# ----------------------------------------------------------------------------
# Shared runs
# ----------------------------------------------------------------------------

# Benches of one sign-off run write some decks more than once: the typical
# conversion at 27 C serves the sweep, conversion, model and power-up
# benches. The first job to claim a deck's key runs it, and the others read
# its log once it has ended. Comments and the paths of the project's own
# include files are not part of the key, their text is. The key takes the
# job's temperature in place of the .temp lines, because the sign-off header
# gives the corner's own and the deck then sets the job's. read_run checks
# the temperature of the log that it reads against the job's.

# Store of the claims: shared_runs in the nearest folder above dir that
# signoff marks as its run folder, or "" outside a sign-off run
proc shared_store {dir} {
    set dir [file normalize $dir]
    while {1} {
        if {[file exists [file join $dir .signoff]]} {
            return [file join $dir shared_runs]
        }
        set parent [file dirname $dir]
        if {$parent eq $dir} {
            return ""
        }
        set dir $parent
    }
}

# Deck text with every include outside the kit replaced by its text, the
# logic image by its checksum, and comments, blank lines and .temp lines
# left out
proc deck_key_text {path {depth 0}} {
    if {$depth > 8} {
        error "includes nested deeper than 8 at $path"
    }
    set kit [file normalize $::env(PDK_ROOT)]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*$} $line] || [regexp {^\s*\*} $line] || [regexp -nocase {^\s*\.temp\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]
                && [string first $kit/ [file normalize $included]] != 0} {
            lappend lines [deck_key_text $included [expr {$depth + 1}]]
            continue
        }
        if {[regexp {sim_args=\["([^"]+)"\]} $line -> image]} {
            if {![file exists $image]} {
                error "missing logic image $image"
            }
            set line [string map [list $image [lindex [exec sha256sum $image] 0]] $line]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc deck_key {path temp} {
    return [lindex [exec sha256sum << "temp $temp\n[deck_key_text $path]"] 0]
}

# Claims the deck of folder. Returns {own DONE} for a run that this job
# makes, where DONE is the file that its script writes at its end, {shared
# CLAIM} for a run that another job has claimed, and {own ""} outside a
# sign-off run.
proc claim_deck {folder temp store} {
    if {$store eq ""} {
        return [list own ""]
    }
    file mkdir $store
    set key [deck_key [file join $folder deck.sp] $temp]
    set claim [file join $store $key.claim]
    if {[catch {open $claim {WRONLY CREAT EXCL}} channel]} {
        if {![file exists $claim]} {
            error "cannot claim $claim: $channel"
        }
        return [list shared $claim]
    }
    puts $channel "[pid] $folder"
    close $channel
    return [list own [file join $store $key.done]]
}

# Appends to a run script the line that marks its run as ended for the jobs
# that share it
proc mark_end {script folder done} {
    set channel [open $script a]
    puts $channel "echo '$folder' > '$done.part' && mv '$done.part' '$done'"
    close $channel
}

# Folder of a shared run below the sign-off run folder that holds it
proc shared_name {folder} {
    set store [shared_store $folder]
    if {$store eq ""} {
        return $folder
    }
    set top [file dirname $store]
    return [string range [file normalize $folder] [expr {[string length $top] + 1}] end]
}

# Waits for the run of a claim to end and returns its folder. A claim whose
# process has ended without that mark fails. The claiming process writes its
# process number just after it creates the claim, so an empty claim is read
# again a few times.
proc await_claim {claim {poll_ms 2000}} {
    set done "[file rootname $claim].done"
    set empty 0
    while {![file exists $done]} {
        lassign [read_file $claim] owner folder
        if {$owner eq "" && [incr empty] <= 5} {
            after $poll_ms
            continue
        }
        if {![string is entier -strict $owner] || ![script_running $owner]} {
            if {[file exists $done]} {
                break
            }
            error "the run of the same deck in $folder ended without a result"
        }
        after $poll_ms
    }
    return [string trim [read_file $done]]
}

# Text of a file under /proc, empty for a process that has ended. A process
# can end between the open and the read, which then fails.
proc process_file {path} {
    if {[catch {open $path} channel]} {
        return ""
    }
    if {[catch {read $channel} text]} {
        set text ""
    }
    catch {close $channel}
    return [string trim $text]
}

# Simulator runs on the whole machine, by process name
proc busy_simulators {} {
    set count 0
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[process_file [file join $path comm]] eq "ngspice"} {
            incr count
        }
    }
    return $count
}

# signoff sets OMP_NUM_THREADS=1 for its benches, which nproc would report
proc processors {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is entier -strict $count] || $count < 1} {
        error "no processor count: $count"
    }
    return $count
}

proc script_running {pid} {
    set stat [process_file /proc/$pid/stat]
    return [expr {$stat ne "" && ![regexp {^\d+ \(.*\) Z} $stat]}]
}

# Runs the scripts, at most parallel of them at once. The first starts at
# once, and each later one only while fewer simulators than free run on the
# machine (by default its processors), so that a bench adds runs where
# signoff's own runs leave processors free and never waits with none of its
# own running. free "all" starts them without that wait.
proc run_scripts {scripts parallel {poll_ms 2000} {free ""}} {
    if {$free eq ""} {
        set free [processors]
    }
    set waiting $scripts
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        set running [lmap pid $running {
            if {![script_running $pid]} {
                continue
            }
            set pid
        }]
        if {[llength $waiting] > 0 && [llength $running] < $parallel
                && ([llength $running] == 0 || $free eq "all" || [busy_simulators] < $free)} {
            lappend running [exec sh [lindex $waiting 0] > /dev/null 2>@ stderr &]
            set waiting [lrange $waiting 1 end]
        }
        if {[llength $waiting] > 0 || [llength $running] > 0} {
            after $poll_ms
        }
    }

    # Tcl waits for ended background children only inside a later exec, and
    # only then does their CPU time count in this process's own.
    exec true
}

# A job is a dict of name, folder, temp, test, vtp, vtn, grid_name and grid.
# Every job gets its own folder and ngspice process, at most jobs of them at
# once (0: all), and the shell's times builtin records their CPU time.
proc run_batch {jobs {free ""}} {
    set store [shared_store [env_value SIGNOFF_DIR]]
    set scripts {}
    set claims {}
    foreach job $jobs {
        set folder [file join [env_value SIGNOFF_DIR] [dict get $job folder]]
        set script [spice_folder $folder]
        write_deck [file join $folder deck.sp] $job
        lassign [claim_deck $folder [dict get $job temp] $store] kind path
        if {$kind eq "shared"} {
            lappend claims $folder $path
            continue
        }
        if {$path ne ""} {
            mark_end $script $folder $path
        }
        lappend scripts $script
    }
    set parallel [option jobs]
    if {$parallel == 0} {
        set parallel [expr {max(1, [llength $scripts])}]
    }
    run_scripts $scripts $parallel 2000 $free
    foreach {folder claim} $claims {
        write_file [file join $folder shared] [await_claim $claim]\n
    }

    set results [dict create]
    foreach job $jobs {
        dict set results [dict get $job name] [read_run $job]
    }
    return $results
}

proc read_run {job} {
    set folder [file join [env_value SIGNOFF_DIR] [dict get $job folder]]
    set result [dict create grid [dict get $job grid_name] folder $folder]
    if {[file exists [file join $folder shared]]} {
        set folder [string trim [read_file [file join $folder shared]]]
        dict set result shared $folder
    }
    if {[catch {read_file [file join $folder deck.log]} log]} {
        dict set result reason "no simulator log"
        return $result
    }
    set status [string trim [read_file [file join $folder status]]]
    if {[regexp {Doing analysis at TEMP = (\S+)} $log -> temp]
            && abs($temp - [dict get $job temp]) > 1e-6} {
        error "simulator ran at $temp C, not [dict get $job temp] C, in $folder"
    }

    set span [dict get [stimulus [dict get $job stimulus]] span_us]
    set reason [measure::stop_reason $log $status [run_stop $span] [whole_run $span]]
    if {![catch {measure::parse_cost $log} cost]} {
        set result [dict merge $result $cost]
    }
    if {[catch {measure::parse_cpu [read_file [file join $folder cpu]]} cpu]} {
        if {$reason eq ""} {
            set reason "unparsed: $cpu"
        }
    } else {
        dict set result cpu_s $cpu
    }
    if {$reason eq "" && [whole_run $span]} {
        set result [dict merge $result [measure::parse_log $log]]
    }
    dict set result reason $reason
    return $result
}

# One comment line a run, which signoff does not read as a figure
proc run_line {label result} {
    if {[dict get $result reason] ne ""} {
        set outcome "stopped, [dict get $result reason]"
    } elseif {[dict exists $result code]} {
        set outcome "code [dict get $result code]"
    } else {
        set outcome "reached [option tstop_us] us"
    }
    if {[dict exists $result shared]} {
        return "# $label: $outcome, the run of [shared_name [dict get $result shared]]"
    }
    if {[dict exists $result cpu_s]} {
        append outcome ", cpu [format %.1f [dict get $result cpu_s]] s"
    }
    if {[dict exists $result accepted]} {
        append outcome ", [dict get $result accepted] accepted,\
            [dict get $result rejected] rejected, [dict get $result iterations] iterations"
    } else {
        append outcome ", counts unparsed"
    }
    return "# $label: $outcome"
}

proc grid_job {job grid_name changes} {
    set grid [dict merge [dict get $::grids $grid_name] $changes]
    return [dict merge $job [dict create grid_name $grid_name grid $grid]]
}

# Each job is a list: name temp test vtp vtn and, where it is not normal, the
# stimulus. changes replace settings of both grids, and free is that of
# run_scripts. A run that stops is run once more on the retry grid, and the
# bench fails if that run stops too.
proc convert_all {jobs {changes {}} {free ""}} {
    set first [option grid]
    set second [option retry_grid]
    set batch [lmap job $jobs {
        lassign $job name temp test vtp vtn stimulus
        if {$stimulus eq ""} {
            set stimulus normal
        }
        grid_job [dict create name $name folder $name temp $temp test $test vtp $vtp vtn $vtn \
            stimulus $stimulus] $first $changes
    }]
    set results [run_batch $batch $free]

    set retries {}
    foreach job $batch {
        set name [dict get $job name]
        set result [dict get $results $name]
        puts [run_line "$name at [dict get $job temp] C, grid $first" $result]
        if {[measure::next_step 1 [dict get $result reason]] eq "retry"} {
            puts "# retry $name: [dict get $result reason], run again on grid $second"
            lappend retries [grid_job [dict replace $job folder ${name}_retry] $second $changes]
        }
    }
    if {[llength $retries] == 0} {
        return $results
    }

    set failures {}
    set second_results [run_batch $retries $free]
    foreach job $retries {
        set name [dict get $job name]
        set result [dict get $second_results $name]
        puts [run_line "$name at [dict get $job temp] C, grid $second" $result]
        if {[measure::next_step 2 [dict get $result reason]] eq "fail"} {
            lappend failures "$name ([dict get $result reason])"
        }
        dict set results $name $result
    }
    if {[llength $failures] > 0} {
        error "stopped on both grids: [join $failures {, }]"
    }
    return $results
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# A short run gives no code, so its bench stops after the run lines.
proc whole_or_exit {{span ""}} {
    if {![whole_run $span]} {
        puts "# short run to [option tstop_us] us: no code, no figures"
        measure::print_cpu
        exit 0
    }
}

proc sweep_codes {} {
    set jobs [lmap temp $::sweep_temps {list sweep_$temp $temp 0 0 0}]
    set results [convert_all $jobs]
    whole_or_exit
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
    whole_or_exit
    set code [dict get $result code]
    puts "code = $code"
    puts "power_uw = [format %.3f [measure::power_uw [dict get $result iavg_ua] [env_value SIGNOFF_VDD]]]"
    lassign [load_transfer] slope offset
    puts "error_c = [format %.4f [expr {[measure::reading $code $slope $offset] - $::trim_temp}]]"
}

proc bench_test_mode {} {
    set temp [env_value SIGNOFF_TEMP]
    set bank_ratio [dict get [measure::capacitor_ratios [read_file [env_value SIGNOFF_NETLIST]]] bank_ratio]
    set jobs {}
    foreach ratio $::test_ratios {
        set vtn [expr {(1.0 - $ratio) * $::test_reference}]
        set vtp [expr {$vtn + $ratio * $::test_reference / $bank_ratio}]
        lappend jobs [list test_$ratio $temp 1 $vtp $vtn]
    }

    # trtol 3, because at 7 the 75% code at fast_hot read one code lower than
    # at 1 to 3, and that code decided the row. Both conversions start at
    # once, because they are the longest runs of a sign-off run and start
    # late in it.
    set results [convert_all $jobs {xtrtol 3} all]
    whole_or_exit
    foreach ratio $::test_ratios {
        set code [dict get $results test_$ratio code]
        set error($ratio) [format %.4f [measure::ratio_error_pct $code $ratio]]
        puts "code = $code"
        puts "ratio_error_pct_fs = $error($ratio)"
    }
    puts "ratio_error_high_pct_fs = $error([tcl::mathfunc::max {*}$::test_ratios])"
}

# First conversion after the supplies ramp from zero, with the logic rail
# first and last, against a normal conversion at the same temperature
proc bench_powerup {} {
    set temp [env_value SIGNOFF_TEMP]
    set orders {powerup_logic_first powerup_logic_last}
    set jobs [list [list normal $temp 0 0 0 normal]]
    foreach order $orders {
        lappend jobs [list $order $temp 0 0 0 $order]
    }
    # All three start at once: the bench starts late in a sign-off run, and
    # one after another its three conversions and a retry would end the run.
    set results [convert_all $jobs {} all]
    whole_or_exit [dict get [stimulus [lindex $orders 0]] span_us]
    lassign [load_transfer] slope
    set reference [dict get $results normal code]
    puts "reference_code = $reference"
    foreach order $orders {
        set code [dict get $results $order code]
        puts "code = $code"
        puts "shift_c = [format %.4f [measure::code_shift_c $code $reference $slope]]"
    }
}

# Conversion after a 33 ms stop of the clock while idle, against a normal
# conversion at the same corner and temperature
proc bench_stopped {} {
    set temp [env_value SIGNOFF_TEMP]
    set jobs [list [list normal $temp 0 0 0 normal] [list stopped $temp 0 0 0 stopped]]
    # Both start at once, because the bench starts late in a sign-off run.
    set results [convert_all $jobs {} all]
    whole_or_exit [dict get [stimulus stopped] span_us]
    lassign [load_transfer] slope
    set reference [dict get $results normal code]
    set code [dict get $results stopped code]
    puts "reference_code = $reference"
    puts "code = $code"
    puts "shift_c = [format %.4f [measure::code_shift_c $code $reference $slope]]"
}

proc lsb_weight {} {
    if {[file exists $::transfer_file]} {
        lassign [load_transfer] slope
        return [expr {$slope / $measure::full_scale}]
    }
    puts "# no transfer constants: one LSB taken as $::default_lsb_c C"
    return $::default_lsb_c
}

# The 27 C conversion once for each entry of the spread settings, with no
# retry, since a stop is itself a result of those settings
proc bench_settings {} {
    set base [option grid]
    set jobs {}
    foreach change $::spread_settings {
        set grid [dict merge [dict get $::grids $base] $change]
        set name settings_[join $change _]
        lappend jobs [dict create name $name folder $name temp $::trim_temp test 0 vtp 0 vtn 0 \
            stimulus normal grid_name $base grid $grid]
    }
    set results [run_batch $jobs]

    set codes {}
    set stopped {}
    foreach job $jobs {
        set grid [dict get $job grid]
        set label "settings tmax [dict get $grid tmax_ns] ns, reltol [dict get $grid reltol],\
            [dict get $grid method], ladder $base"
        set result [dict get $results [dict get $job name]]
        puts [run_line $label $result]
        if {[dict get $result reason] ne ""} {
            lappend stopped [dict get $job name]
        } elseif {[dict exists $result code]} {
            lappend codes [dict get $result code]
        }
    }
    if {[llength $stopped] > 0} {
        error "no spread: [join $stopped {, }] stopped"
    }
    whole_or_exit

    lassign [measure::spread $codes [lsb_weight]] lsb celsius
    puts "spread_lsb = $lsb"
    puts "spread_c = [format %.3f $celsius]"
}

# The first grid's ladder for the plain decks that run the clocked loop
proc grid_include {} {
    set grid [dict get $::grids [option grid]]
    check_grid $grid
    set body [stimulus_text [stimulus normal]]
    set text "* Generated by make grid from the [option grid] grid of scripts/conversion.tcl.\n"
    append text "* Use it at tmax [dict get $grid tmax_ns]n, [dict get $grid method], reltol\
        [dict get $grid reltol], chgtol [dict get $grid chgtol] and pivtol [dict get $grid pivtol].\n"
    append text "* A plain deck sees only its supply, so it runs the longest windows of\n"
    append text "* the corner table at that supply (bursts) or in the whole table (ladders).\n"
    if {[dict get $grid kind] eq "burst"} {
        set windows [lmap side {rise fall} least [dict get $grid least_ns] {
            windows::supply_expression $windows::table $side $least
        }]
    } else {
        set windows [windows::lookup $windows::table "" "" ""]
        set windows [lmap side $windows least [dict get $grid least_ns] {expr {max($side, $least)}}]
    }
    append text [grid_source $body $grid $windows]
    return $text
}

proc main {arguments} {
    set benches {sweep codes conversion test_mode settings powerup stopped grid}
    set bench [lindex $arguments 0]
    if {$bench ni $benches} {
        puts stderr "usage: conversion.tcl [join $benches |] \[-OPTION VALUE\]..."
        exit 2
    }
    read_options [lrange $arguments 1 end]
    switch -- $bench {
        sweep      { bench_sweep }
        codes      { sweep_codes }
        conversion { bench_conversion }
        test_mode  { bench_test_mode }
        settings   { bench_settings }
        powerup    { bench_powerup }
        stopped    { bench_stopped }
        grid       { puts -nonewline [grid_include] }
    }
}

# Errors end the bench with their message alone, so that signoff quotes it.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status 0
    if {[catch {main $argv} message]} {
        puts stderr "conversion.tcl: $message"
        set status 1
    }
    measure::print_cpu
    exit $status
}
