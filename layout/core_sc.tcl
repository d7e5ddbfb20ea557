# ============================================================================
# core_sc.tcl  switches, chopper and capacitor array of the core
# ============================================================================

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via is painted as a square contact area centred on the point.
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

set nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.5 guard 1]
set pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.0 l 0.5 guard 1]
set unit [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]

load core_sc -silent
drc off

# ----------------------------------------------------------------------------
# Switch table
# ----------------------------------------------------------------------------
# name, gate, drain, source

set nmos_switches {
    ci1   chop        vg_p   ota_inp
    ci2   chop        vg_n   ota_inn
    ci3   chop_b      vg_p   ota_inn
    ci4   chop_b      vg_n   ota_inp
    co1   chop        vo_p   ota_outn
    co2   chop        vo_n   ota_outp
    co3   chop_b      vo_p   ota_outp
    co4   chop_b      vo_n   ota_outn
    bp1   phi1        bkb_p  vssa
    bp2   phi2_zero   bkb_p  vssa
    bp3   phi2_one    bkb_p  s_n
    bn1   phi1        bkb_n  s_n
    bn2   phi2_one    bkb_n  vssa
    bn3   phi2_zero   bkb_n  s_p
    t1ap  phi1e       t1_p   vcm
    t1rp  rst         t1_p   vcm
    t1vp  phi2e       t1_p   vg_p
    y1vp  phi2_run    y1_p   vo_p
    t1an  phi1e       t1_n   vcm
    t1rn  rst         t1_n   vcm
    t1vn  phi2e       t1_n   vg_n
    y1vn  phi2_run    y1_n   vo_n
    s2vp  phi2        cs2_p  vo_p
    t2ap  phi2e       t2_p   vcm
    t2rp  rst         t2_p   vcm
    t2vp  phi1e       t2_p   vg_p
    y2vp  phi1_run    y2_p   vo_p
    s2vn  phi2        cs2_n  vo_n
    t2an  phi2e       t2_n   vcm
    t2rn  rst         t2_n   vcm
    t2vn  phi1e       t2_n   vg_n
    y2vn  phi1_run    y2_n   vo_n
    f1vp  phi2        ff1_p  y1_p
    f2vp  phi1        ff2_p  y2_p
    qap   phiq        sum_n  vcm
    qrp   rst         sum_n  vcm
    f1vn  phi2        ff1_n  y1_n
    f2vn  phi1        ff2_n  y2_n
    qan   phiq        sum_p  vcm
    qrn   rst         sum_p  vcm
}

set pmos_switches {
    co1   chop_b      vo_p   ota_outn
    co2   chop_b      vo_n   ota_outp
    co3   chop        vo_p   ota_outp
    co4   chop        vo_n   ota_outn
    y1vp  phi2_run_b  y1_p   vo_p
    y1rp  rst_b       y1_p   vocm
    y1vn  phi2_run_b  y1_n   vo_n
    y1rn  rst_b       y1_n   vocm
    s2vp  phi2_b      cs2_p  vo_p
    s2rp  phi1_b      cs2_p  vocm
    y2vp  phi1_run_b  y2_p   vo_p
    y2rp  rst_b       y2_p   vocm
    s2vn  phi2_b      cs2_n  vo_n
    s2rn  phi1_b      cs2_n  vocm
    y2vn  phi1_run_b  y2_n   vo_n
    y2rn  rst_b       y2_n   vocm
    f1vp  phi2_b      ff1_p  y1_p
    f1sp  phis_b      ff1_p  vocm
    f1rp  rst_b       ff1_p  vocm
    f2vp  phi1_b      ff2_p  y2_p
    f2sp  phis_b      ff2_p  vocm
    f2rp  rst_b       ff2_p  vocm
    f1vn  phi2_b      ff1_n  y1_n
    f1sn  phis_b      ff1_n  vocm
    f1rn  rst_b       ff1_n  vocm
    f2vn  phi1_b      ff2_n  y2_n
    f2sn  phis_b      ff2_n  vocm
    f2rn  rst_b       ff2_n  vocm
}

# ----------------------------------------------------------------------------
# Track tables
# ----------------------------------------------------------------------------
# The two halves of a net run side by side as one group, and a vssa shield
# track separates the groups, so a wire that crosses a group couples
# equally into both halves. With one track per net and no shields, up to
# 22 fF lay between a switched plate and a floating integrator plate
# (cs2_p beside y1_n) and 6 to 7 fF between an integrator output and the
# shared virtual ground, and the test-mode codes read 0.7% of full scale
# high.

set array_groups {
    {t1_p t1_n} {t2_p t2_n} {sum_n sum_p} {s_p s_n} {bkb_p bkb_n}
    {y1_p y1_n} {cs2_p cs2_n} {y2_p y2_n} {ff1_p ff1_n} {ff2_p ff2_n}
}
set core_groups {{vg_p vg_n} {ota_inp ota_inn} {ota_outp ota_outn} vcm vocm {vo_p vo_n}}
set array_nets [concat vssa {*}$array_groups]

# Signal channel, top first. A switch's two stubs run side by side as far
# as the nearer of its two tracks, so the integrator plates y1 and y2 sit
# next to the PMOS row and vo next to the NMOS row. With y1 in the middle,
# vo coupled 2.6 fF into each y1 plate through the stubs of y1v, which
# moved the stored state of integrator 1 while it held in phi1.
set signal_groups {
    {y1_p y1_n} {y2_p y2_n} {t1_p t1_n} {t2_p t2_n} {sum_n sum_p} {s_p s_n}
    {bkb_p bkb_n} {cs2_p cs2_n} {ff1_p ff1_n} {ff2_p ff2_n}
}

# Track order of a channel, top first, with shield standing for a vssa track
proc track_order {groups} {
    set order vssa
    foreach group $groups {
        lappend order {*}$group shield
    }
    return $order
}
set signal_order [track_order [concat $signal_groups $core_groups]]
set collected    [llength [track_order $signal_groups]]

set nmos_gates {
    chop chop_b phi1 phi2 phi1e phi2e phi1_run phi2_run phi2_one phi2_zero
    phiq rst
}
set pmos_gates {
    chop chop_b phi1_b phi2_b phi1_run_b phi2_run_b phis_b rst_b
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# From the bottom: NMOS gate channel, NMOS row, signal channel, PMOS row,
# PMOS gate channel, capacitor array. Collectors run left of everything.

# Tracks sit 0.9 um apart. At 0.5 um their coupling cost the integrator
# loops about 15% of their unity-gain frequency.
set pitch      1.2
set width      0.3
set site       4.4
set x_switch   20.0
set x_end      [expr {$x_switch + [llength $nmos_switches] / 4 * $site + 2.0}]

set y_ngate    1.0
set y_nmos     [expr {$y_ngate + ([llength $nmos_gates] - 1) * $pitch + 2.5}]
set y_signal   [expr {$y_nmos + 2.0}]
set signal_top [expr {$y_signal + ([llength $signal_order] - 1) * $pitch}]
set y_pmos     [expr {$signal_top + 2.5}]
set y_pgate    [expr {$y_pmos + 2.5}]
set y_array    [expr {$y_pgate + ([llength $pmos_gates] - 1) * $pitch + 2.5}]

set index 0
foreach net $nmos_gates {
    set ngate_y($net) [expr {$y_ngate + $index * $pitch}]
    incr index
}
set index 0
foreach net $pmos_gates {
    set pgate_y($net) [expr {$y_pgate + $index * $pitch}]
    incr index
}
# Collectors stand in the same order, right to left, for the array nets
# and their shields.
set index 0
foreach net $signal_order {
    set y [expr {$signal_top - $index * $pitch}]
    set x [expr {$x_switch - 1.5 - $index * $pitch}]
    if {$net eq "shield"} {
        lappend shield_y $y
        if {$index < $collected} {lappend shield_column $x $y}
    } else {
        set signal_y($net) $y
        set collector_x($net) $x
    }
    incr index
}
set x_left [lindex $shield_column end-1]

# ----------------------------------------------------------------------------
# Gate and signal channels
# ----------------------------------------------------------------------------
# Gate tracks are Metal3 and signal tracks Metal4. Device stubs reach them
# on Metal2 and Metal3 respectively, and collectors come down on Metal3.

set half [expr {$width / 2.0}]
foreach net $nmos_gates {
    set y $ngate_y($net)
    rect m3 $x_switch [expr {$y - $half}] $x_end [expr {$y + $half}]
}
foreach net $pmos_gates {
    set y $pgate_y($net)
    rect m3 $x_switch [expr {$y - $half}] $x_end [expr {$y + $half}]
}

# A signal track ends just past its last stub, and a port track at the
# edge, to keep the wiring load of the integrator nodes down.
set ports {vssa vcm vocm s_p s_n sum_p sum_n ota_inp ota_inn ota_outp ota_outn}
foreach switches [list $nmos_switches $pmos_switches] x_first {2.2 4.4} {
    set index 0
    foreach {name gate drain source} $switches {
        set x [expr {$x_switch + $x_first + $index * $site}]
        foreach net [list $drain $source] dx {-0.44 0.44} {
            set end [expr {$x + $dx + 0.5}]
            if {![info exists signal_end($net)] || $end > $signal_end($net)} {
                set signal_end($net) $end
            }
        }
        incr index
    }
}
foreach net $ports {set signal_end($net) $x_end}

# Both halves of a group end together
foreach group [concat $array_groups $core_groups] {
    set end 0
    foreach net $group {
        if {$signal_end($net) > $end} {set end $signal_end($net)}
    }
    foreach net $group {set signal_end($net) $end}
}

# vssa and the shields start at the leftmost collector, which ties them
foreach net $signal_order {
    if {$net in {vssa shield}} continue
    set y $signal_y($net)
    set x_start $x_switch
    if {$net in $array_nets} {
        set x_start [expr {$collector_x($net) - $half}]
        lappend collector_vias $collector_x($net) $y
    }
    rect m4 $x_start [expr {$y - $half}] $signal_end($net) [expr {$y + $half}]
}
foreach y [concat $signal_y(vssa) $shield_y] {
    rect m4 [expr {$x_left - $half}] [expr {$y - $half}] $x_end [expr {$y + $half}]
    lappend shield_tracks $y
}

# chop and chop_b drive both rows
foreach net {chop chop_b} offset {1.0 2.0} {
    set x [expr {$x_end - 3.0 + $offset}]
    rect m2 [expr {$x - 0.14}] [expr {$ngate_y($net) - 0.15}] \
        [expr {$x + 0.14}] [expr {$pgate_y($net) + 0.15}]
    via via2 $x $ngate_y($net) 0.2
    via via2 $x $pgate_y($net) 0.2
}

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------

set index 0
foreach {name gate drain source} $nmos_switches {
    set x [expr {$x_switch + 2.2 + $index * $site}]
    place $nmos $x $y_nmos

    # The spare gate pad and the source and drain pads are grown to the
    # Metal2 minimum area (M2.d).
    rect m2 [expr {$x - 0.14}] [expr {$y_nmos + 0.325}] \
        [expr {$x + 0.14}] [expr {$y_nmos + 0.9}]
    foreach net [list $drain $source] dx {-0.44 0.44} {
        set xs [expr {$x + $dx}]
        rect m2 [expr {$xs - 0.1 + 0.2 * ($dx < 0 ? -1 : 0)}] [expr {$y_nmos - 0.22}] \
            [expr {$xs + 0.1 + 0.2 * ($dx > 0 ? 1 : 0)}] [expr {$y_nmos + 0.22}]

        set y $signal_y($net)
        rect m3 [expr {$xs - 0.1}] [expr {$y_nmos - 0.15}] \
            [expr {$xs + 0.1}] [expr {$y + 0.15}]
        via via2 $xs $y_nmos 0.2
        via via3 $xs $y 0.2
    }
    set y $ngate_y($gate)
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.15}] \
        [expr {$x + 0.14}] [expr {$y_nmos - 0.4}]
    via via2 $x $y 0.2
    incr index
}

# Guard rings to vssa
set x_last [expr {$x_switch + 2.2 + ($index - 1) * $site}]
set y [expr {$y_nmos - 0.84}]
rect m1 [expr {$x_switch + 0.4}] [expr {$y - 0.08}] \
    [expr {$x_last + 1.0}] [expr {$y + 0.08}]
set x [expr {$x_switch + 0.6}]
rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.8}]
via via1 $x $y 0.2
via via2 $x [expr {$y + 0.5}] 0.2
rect m3 [expr {$x - $half}] [expr {$y + 0.3}] \
    [expr {$x + $half}] [expr {$signal_y(vssa) + $half}]
via via3 $x $signal_y(vssa) 0.2

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# PMOS sites sit half a site off the NMOS sites, so the stubs that enter
# the signal channel from both rows never share a column.

set index 0
foreach {name gate drain source} $pmos_switches {
    set x [expr {$x_switch + 4.4 + $index * $site}]
    place $pmos $x $y_pmos

    # Spare gate pad grown to the Metal2 minimum area
    rect m2 [expr {$x - 0.14}] [expr {$y_pmos - 1.15}] \
        [expr {$x + 0.14}] [expr {$y_pmos - 0.575}]
    foreach net [list $drain $source] dx {-0.44 0.44} {
        set xs [expr {$x + $dx}]
        set y $signal_y($net)
        rect m3 [expr {$xs - 0.1}] [expr {$y - 0.15}] \
            [expr {$xs + 0.1}] [expr {$y_pmos + 0.15}]
        via via2 $xs $y_pmos 0.2
        via via3 $xs $y 0.2
    }
    set y $pgate_y($gate)
    rect m2 [expr {$x - 0.14}] [expr {$y_pmos + 0.6}] \
        [expr {$x + 0.14}] [expr {$y + 0.15}]
    via via2 $x $y 0.2
    incr index
}

# Guard rings to vdda
set x_last [expr {$x_switch + 4.4 + ($index - 1) * $site}]
rect m1 [expr {$x_switch + 2.4}] [expr {$y_pmos - 1.17}] \
    [expr {$x_last + 1.0}] [expr {$y_pmos - 1.01}]

# ----------------------------------------------------------------------------
# Stub shields
# ----------------------------------------------------------------------------
# Stubs of neighbouring switches run side by side across the signal
# channel. Unshielded, the stub of t1_p took 1.9 fF from a vo_n stub and
# that of t1_n 1.4 fF from a y2_p stub, both of which swing between the
# phases, so a vssa column stands in every gap between two switches.

set shield_bottom [expr {$y_signal - $half}]
set shield_top    [expr {$signal_top + $half}]
set columns_n     [expr {[llength $nmos_switches] / 4}]
for {set index 0} {$index < $columns_n} {incr index} {
    set x_n [expr {$x_switch + 2.2 + $index * $site}]
    foreach offset {1.1 3.3} {
        set x [expr {$x_n + $offset}]
        if {$x > $x_end - 0.5} continue
        rect m3 [expr {$x - 0.1}] $shield_bottom [expr {$x + 0.1}] $shield_top
        foreach y [concat $signal_y(vssa) $shield_y] {
            via via3 $x $y 0.2
        }
    }
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Uppercase units belong to the positive half and lowercase ones to the
# negative half. Each unit has its mirror of the other half at the same
# distance across the array centre, and d marks a dummy.

set floor {
    dddddddddddd
    dAZyazSzaaZd
    dYAYaFsAAAAd
    dyGgABbaGgYd
    daaaaSfAyayd
    dzAAZsZAYzad
    dddddddddddd
}

# unit letter: top plate, bottom plate
array set plates {
    A {t1_p  s_p}     a {t1_n  s_n}
    B {t1_p  bkb_p}   b {t1_n  bkb_n}
    Y {t1_p  y1_p}    y {t1_n  y1_n}
    S {t2_p  cs2_p}   s {t2_n  cs2_n}
    Z {t2_p  y2_p}    z {t2_n  y2_n}
    F {sum_n ff1_p}   f {sum_p ff1_n}
    G {sum_n ff2_p}   g {sum_p ff2_n}
    d {vssa  vssa}
}

# Each row gets a channel below it: vssa along the plates, then every
# group with a unit in the row, each followed by a shield.
set rows    [llength $floor]
set columns [string length [lindex $floor 0]]
set most 0
foreach line $floor {
    set nets {}
    foreach letter [split $line ""] {
        lappend nets {*}$plates($letter)
    }
    set row_groups {}
    foreach group $array_groups {
        foreach net $group {
            if {$net in $nets} {
                lappend row_groups $group
                break
            }
        }
    }
    lappend channel_groups $row_groups
    set order [track_order $row_groups]
    if {[llength $order] > $most} {set most [llength $order]}
}

set unit_x   12.2
set unit_y   [expr {11.2 + 1.2 + ($most - 1) * $pitch + 1.6}]
set x_array  [expr {$x_switch + 2.0}]

foreach net $array_nets {set collector_top($net) $signal_y($net)}

for {set row 0} {$row < $rows} {incr row} {
    set y_unit [expr {$y_array + ($rows - $row - 1) * $unit_y + $unit_y - 5.6 - 0.4}]
    set line [lindex $floor $row]
    set row_groups [lindex $channel_groups $row]

    # Channel tracks, each group ending past the last unit of either half
    array unset track_end
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_array + ($column + 0.5) * $unit_x}]
        lassign $plates([string index $line $column]) top bottom
        set track_end($bottom) [expr {$x - 2.5}]
        set track_end($top) [expr {$x + 3.0}]
    }
    foreach group $row_groups {
        set end 0
        foreach net $group {
            if {[info exists track_end($net)] && $track_end($net) > $end} {
                set end $track_end($net)
            }
        }
        foreach net $group {set track_end($net) $end}
    }
    set index 0
    foreach net [track_order $row_groups] {
        set y [expr {$y_unit - 6.8 - $index * $pitch}]
        incr index
        if {$net in {vssa shield}} {
            set track_y($net) $y
            rect m4 [expr {$x_left - $half}] [expr {$y - $half}] \
                $track_end(vssa) [expr {$y + $half}]
            lappend shield_tracks $y
            continue
        }
        set track_y($net) $y
        set x $collector_x($net)
        rect m4 [expr {$x - $half}] [expr {$y - $half}] $track_end($net) [expr {$y + $half}]
        lappend collector_vias $x $y
        if {$y > $collector_top($net)} {set collector_top($net) $y}
    }

    # Units and plate stubs
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_array + ($column + 0.5) * $unit_x}]
        place $unit $x $y_unit
        lassign $plates([string index $line $column]) top bottom

        set xb [expr {$x - 3.0}]
        set y $track_y($bottom)
        rect m5 [expr {$xb - 0.2}] [expr {$y - 0.15}] \
            [expr {$xb + 0.2}] [expr {$y_unit - 5.4}]
        via via4 $xb $y 0.2

        set xt [expr {$x + 2.5}]
        set y $track_y($top)
        rect m6 [expr {$xt - 0.82}] [expr {$y - 0.16}] \
            [expr {$xt + 0.82}] [expr {$y_unit - 4.5}]
        rect m5 [expr {$xt - 0.31}] [expr {$y - 0.15}] \
            [expr {$xt + 0.31}] [expr {$y + 0.5}]
        via via5 $xt [expr {$y + 0.5}] 0.62
        via via4 $xt $y 0.2
    }
}

# Collectors from the array channels down to the signal channel
foreach net $array_nets {
    if {$net eq "vssa"} continue
    set x $collector_x($net)
    rect m3 [expr {$x - $half}] [expr {$signal_y($net) - $half}] \
        [expr {$x + $half}] [expr {$collector_top($net) + $half}]
}
foreach {x y} $collector_vias {
    via via3 $x $y 0.2
}

# The vssa collector and the shield collectors take every vssa track they
# cross. The leftmost one also reaches the shields of the signal channel.
set family_top    [tcl::mathfunc::max {*}$shield_tracks]
set family_bottom [tcl::mathfunc::min {*}$shield_tracks]
set verticals [list $collector_x(vssa) $signal_y(vssa) {*}$shield_column]
lset verticals end $family_bottom
foreach {x bottom} $verticals {
    rect m3 [expr {$x - $half}] [expr {$bottom - $half}] \
        [expr {$x + $half}] [expr {$family_top + $half}]
    foreach y $shield_tracks {
        if {$y >= $bottom - 0.01} {via via3 $x $y 0.2}
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net $ports {
    pin $net m4 [expr {$x_end - 0.3}] $signal_y($net)
}
foreach net $nmos_gates {
    pin $net m3 [expr {$x_end - 0.3}] $ngate_y($net)
}
foreach net $pmos_gates {
    if {$net in {chop chop_b}} continue
    pin $net m3 [expr {$x_end - 0.3}] $pgate_y($net)
}
pin vdda m1 [expr {$x_switch + 2.6}] [expr {$y_pmos - 1.09}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/core_sc.gds
quit -noprompt
