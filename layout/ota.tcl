# ============================================================================
# ota.tcl  layout of the shared telescopic OTA
# ============================================================================

drc off
snap internal
load ota -silent

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Every device terminal is taken up on a metal2 stub to a metal3 track of its
# net, gates to the channel above the row and diffusions to the one below.
# Metal4 trunks join a net's tracks in different channels and the capacitor
# plates. The kit's device procedures draw a one-sided gate contact 95 nm
# below the box centre, which offset carries.

set track_pitch  0.8
set track_width  0.3
set stub_width   0.3
set device_gap   1.5
set gate_offset  0.22
set draw_offset  -0.095
set trunk_pitch  1.2

array set track {}
array set span {}
array set trunks {}
set channels {}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc widen {net channel x} {
    global span
    if {[info exists span($channel,$net)]} {
        lassign $span($channel,$net) low high
        set span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($channel,$net) [list $x $x]
    }
}

# Channel of metal3 tracks from y0 upwards, one per net; returns its top
proc channel {name y0 nets} {
    global track track_pitch channels
    set k 0
    foreach net $nets {
        set track($name,$net) [expr {$y0 + 0.5 + $k * $track_pitch}]
        incr k
    }
    lappend channels $name
    return [expr {$y0 + 0.5 + ($k - 1) * $track_pitch + 0.5}]
}

# Metal2 stub from a terminal at (x, y) to the net's track in a channel
proc connect {net channel x y} {
    global track stub_width
    set ytrack $track($channel,$net)
    set half [expr {$stub_width / 2.0}]
    if {$ytrack < $y} {
        rect metal2 [expr {$x - $half}] [expr {$ytrack - 0.2}] [expr {$x + $half}] $y
    } else {
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$ytrack + 0.2}]
    }
    via via2 $x $ytrack
    widen $net $channel $x
}

# Kit device drawn once at the origin of its own cell, then placed
proc device {name procedure parameters x y} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        sg13g2::${procedure}_draw [dict merge [sg13g2::${procedure}_defaults] $parameters]
        load ota
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Row of MOS groups. Each group is {type w l drain-source nets gate nets};
# a group of the word tap takes the row's tap strip to its supply.
proc mos_row {groups type x0 ybottom below above supply} {
    global device_gap gate_offset draw_offset
    set x $x0
    set top $ybottom
    foreach group $groups {
        if {$group eq "tap"} {
            set xtap [expr {$x - $device_gap / 2.0}]
            via via1 $xtap [expr {$ybottom - 1.5}]
            connect $supply $below $xtap [expr {$ybottom - 1.5}]
            continue
        }
        lassign $group w l contacts gates
        set nf [llength $gates]
        set pitch [expr {$l + 0.38}]
        set width [expr {$nf * $pitch + 0.30}]
        set xc [expr {$x + $width / 2.0}]
        set yc [expr {$ybottom + $w / 2.0 - $draw_offset}]
        set name [string map {. p} "ota_${type}_${w}_${l}_${nf}"]
        device $name sg13_hv_$type [list w $w l $l nf $nf guard 0 botc 0 doports 0] $xc $yc
        set i 0
        foreach net $contacts {
            connect $net $below [expr {$xc + ($i - $nf / 2.0) * $pitch}] [expr {$ybottom + $w / 2.0}]
            incr i
        }
        set j 0
        foreach net $gates {
            connect $net $above [expr {$xc + ($j - ($nf - 1) / 2.0) * $pitch}] \
                [expr {$ybottom + $w + $gate_offset}]
            incr j
        }
        set top [expr {max($top, $ybottom + $w + $gate_offset + 0.4)}]
        set x [expr {$x + $width + $device_gap}]
    }
    return [list $x $top]
}

# Tap strip one micron wide under a row
proc tap_strip {type x1 x2 y} {
    rect hv${type}subdiff $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect hv${type}subdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.3}] [expr {$x2 - 0.2}] [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------

set top [channel ndrain 0 {vssa tail nbn dn1 dn2 outn outp vpc sa_p1 sa_n1 sb_p1 sb_n1 cmg}]
set nbottom [expr {$top + 2.6}]

# sampling and reset switches
set ngroups {
    {0.5 0.5 {sa_p1 outp sb_p1} {phi2 phi1}}
    {0.5 0.5 {sa_n1 outn sb_n1} {phi2 phi1}}
    {0.5 0.5 {outp outn} {rst}}
    tap
}
# PMOS cascode bias sink
lappend ngroups {5 1 {vpc nbn vpc nbn vpc} {vbnc vbnc vbnc vbnc}}
# NMOS cascodes, common centroid
lappend ngroups \
    tap \
    {1 2 {vssa vssa} {vssa}} \
    {1 2 {dn1 outn} {vnc}} \
    {1 2 {outp dn2} {vnc}} \
    {1 2 {dn2 outp} {vnc}} \
    {1 2 {outn dn1} {vnc}} \
    {1 2 {vssa vssa} {vssa}}
# input pair, common centroid
lappend ngroups \
    {5 1 {vssa vssa} {vssa}} \
    {5 1 {dn1 tail dn2 tail dn1} {inp inn inn inp}} \
    {5 1 {vssa vssa} {vssa}} \
    tap
# tail source and its bias mirror
lappend ngroups {1 10 {nbn vssa tail vssa tail vssa tail vssa} {vbn vbn vbn vbn vbn vbn vbn}}

set nchannel_top [expr {$nbottom + 8.0}]
channel ngate $nchannel_top {vbn inp inn vnc vbnc vssa phi1 phi2 rst cmc}

# CMFB gate resistor, with bar 0 for the contact rule
set xres 2.5
set yres [expr {$nbottom + 1.5}]
device ota_rppd rppd {w 0.5 l 2 bar 0 guard 0 doports 0} $xres $yres
connect cmg ndrain $xres [expr {$yres - 1.24}]
connect cmc ngate $xres [expr {$yres + 1.24}]

lassign [mos_row $ngroups nmos 4.0 $nbottom ndrain ngate vssa] nend ntop
tap_strip p 1.0 [expr {$nend - 0.5}] [expr {$nbottom - 1.5}]
set width [expr {$nend + 0.5}]

# ----------------------------------------------------------------------------
# PMOS rows
# ----------------------------------------------------------------------------

set y [expr {$nchannel_top + 0.5 + 9 * $track_pitch + 2.0}]
set top [channel pdrain $y {vdda dp1 dp2 outn outp}]
set pbottom [expr {$top + 3.0}]

# PMOS cascodes, common centroid
set pgroups {
    {2 1 {vdda vdda} {vdda}}
    {2 1 {dp1 outn} {vpc}}
    {2 1 {outp dp2} {vpc}}
    {2 1 {dp2 outp} {vpc}}
    {2 1 {outn dp1} {vpc}}
    {2 1 {vdda vdda} {vdda}}
    tap
}
# loads, common centroid with dummies
lappend pgroups \
    {3 20 {vdda vdda} {vdda}} \
    tap \
    {3 20 {dp1 vdda dp2 vdda dp1} {cmg cmg cmg cmg}} \
    tap \
    {3 20 {vdda vdda} {vdda}}

set pchannel_top [expr {$pbottom + 3.0 + 0.4 + 1.5}]
channel pgate $pchannel_top {cmg vpc vdda}
lassign [mos_row $pgroups pmos 2.0 $pbottom pdrain pgate vdda] pend ptop
tap_strip n 1.0 [expr {$pend - 0.5}] [expr {$pbottom - 1.5}]
rect nwell 0.0 [expr {$pbottom - 2.8}] [expr {$pend + 0.5}] [expr {$ptop + 1.0}]
set width [expr {max($width, $pend + 1.0)}]

# bias and switch row
set y [expr {$pchannel_top + 0.5 + 2 * $track_pitch + 2.0}]
set top [channel bdrain $y {vdda nbp vnc vpc vssa vocm vbp outp outn cmc
    sa_p1 sa_p2 sa_n1 sa_n2 sb_p1 sb_p2 sb_n1 sb_n2}]
set bbottom [expr {$top + 3.0}]

# CMFB sampling switches and reset
set bgroups {
    {1 0.5 {vocm sa_p1 outp} {phi1_b phi2_b}}
    {1 0.5 {vbp sa_p2 cmc} {phi1_b phi2_b}}
    {1 0.5 {vocm sa_n1 outn} {phi1_b phi2_b}}
    {1 0.5 {vbp sa_n2 cmc} {phi1_b phi2_b}}
    {1 0.5 {vocm sb_p1 outp} {phi2_b phi1_b}}
    {1 0.5 {vbp sb_p2 cmc} {phi2_b phi1_b}}
    {1 0.5 {vocm sb_n1 outn} {phi2_b phi1_b}}
    {1 0.5 {vbp sb_n2 cmc} {phi2_b phi1_b}}
    {1 0.5 {outp outn} {rst_b}}
    tap
}
# PMOS cascode bias diode
lappend bgroups {1 30 {vpc vdda} {vpc}} tap
# NMOS cascode bias
lappend bgroups \
    {4 1 {vnc nbp vnc} {vbpc vbpc}} \
    {2 20 {nbp vdda} {vbp}} \
    tap

set bchannel_top [expr {$bbottom + 4.0 + 0.4 + 1.5}]
channel bgate $bchannel_top {vbp vbpc vpc tail phi1_b phi2_b rst_b}
lassign [mos_row $bgroups pmos 2.0 $bbottom bdrain bgate vdda] bend btop
tap_strip n 1.0 [expr {$bend - 0.5}] [expr {$bbottom - 1.5}]
rect nwell 0.0 [expr {$bbottom - 2.8}] [expr {$bend + 0.5}] [expr {$btop + 1.0}]

# Level shifter MF sits in its own well, which is tied to its source vnc.
set xf [expr {$bend + 4.0}]
lassign [mos_row {{1 20 {vssa vnc} {tail}}} pmos $xf $bbottom bdrain bgate vdda] fend ftop
set fright [expr {$fend - $device_gap}]
tap_strip n $xf $fright [expr {$bbottom - 1.5}]
set xtap [expr {($xf + $fright) / 2.0}]
via via1 $xtap [expr {$bbottom - 1.5}]
connect vnc bdrain $xtap [expr {$bbottom - 1.5}]
rect nwell [expr {$xf - 0.8}] [expr {$bbottom - 2.8}] [expr {$fright + 0.8}] [expr {$ftop + 1.0}]
set width [expr {max($width, $fright + 2.0)}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Each plate is taken down on a metal4 trunk. The bottom plate (metal5) has
# a tab with a via4, the top plate a TopMetal1 strap to a via5 and via4 island
# below the plate.

set ycap [expr {$bchannel_top + 0.5 + 6 * $track_pitch + 9.0}]
set x 4.0
foreach {name size topnet bottomnet} {
    cc1 10 cmc   outp
    cc2 10 cmc   outn
    cs1 5  sa_p2 sa_p1
    cs2 5  sa_n2 sa_n1
    cs3 5  sb_p2 sb_p1
    cs4 5  sb_n2 sb_n1
} {
    set half [expr {$size / 2.0 + 0.6}]
    set xc [expr {$x + $half}]
    set yc [expr {$ycap + $half}]
    device ota_cmim_$size cap_cmim [list w $size l $size doports 0] $xc $yc
    set xbottom [expr {$xc - $half + 1.0}]
    rect metal5 [expr {$xbottom - 0.5}] [expr {$ycap - 2.0}] [expr {$xbottom + 0.5}] [expr {$ycap + 0.5}]
    via via4 $xbottom [expr {$ycap - 1.6}] 0.6
    lappend trunks($bottomnet) [list $xbottom [expr {$ycap - 1.6}]]
    set xtop [expr {$xc + $half - 1.9}]
    rect metal6 [expr {$xtop - 0.9}] [expr {$ycap - 4.6}] [expr {$xtop + 0.9}] [expr {$yc}]
    rect metal5 [expr {$xtop - 0.9}] [expr {$ycap - 4.6}] [expr {$xtop + 0.9}] [expr {$ycap - 1.8}]
    via via5 $xtop [expr {$ycap - 2.7}] 0.9
    via via4 $xtop [expr {$ycap - 4.1}] 0.6
    lappend trunks($topnet) [list $xtop [expr {$ycap - 4.1}]]
    set x [expr {$x + 2 * $half + 3.0}]
}

# ----------------------------------------------------------------------------
# Trunks and tracks
# ----------------------------------------------------------------------------

# bias trunks on the left, supplies and tail on the right
set x -1.0
foreach net {vpc vnc vbp cmg} {
    lappend trunks($net) [list $x {}]
    set x [expr {$x - $trunk_pitch}]
}
set x [expr {$width + 1.0}]
foreach net {vssa vdda tail} {
    lappend trunks($net) [list $x {}]
    set x [expr {$x + $trunk_pitch}]
}

foreach net [array names trunks] {
    set levels {}
    foreach channel $channels {
        if {[info exists track($channel,$net)] && [info exists span($channel,$net)]} {
            lappend levels [list $channel $track($channel,$net)]
        }
    }
    foreach trunk $trunks($net) {
        lassign $trunk xt yend
        set ys {}
        foreach level $levels {
            lassign $level channel ytrack
            lappend ys $ytrack
            via via3 $xt $ytrack
            widen $net $channel $xt
        }
        if {$yend ne {}} {lappend ys $yend}
        rect metal4 [expr {$xt - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$xt + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) low high
    set ytrack $track($key)
    set half [expr {$track_width / 2.0}]
    rect metal3 [expr {$low - 0.2}] [expr {$ytrack - $half}] \
        [expr {max($high + 0.2, $low + 1.0)}] [expr {$ytrack + $half}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach net {vdda vssa inp inn outp outn vbn vbnc vbp vbpc vocm
             phi1 phi1_b phi2 phi2_b rst rst_b} {
    foreach channel $channels {
        if {[info exists span($channel,$net)]} {
            set xl [expr {[lindex $span($channel,$net) 0]}]
            set yt $track($channel,$net)
            box values [um [expr {$xl - 0.1}]] [um [expr {$yt - 0.1}]] \
                [um [expr {$xl + 0.1}]] [um [expr {$yt + 0.1}]]
            label $net c metal3
            port make $index
            incr index
            break
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/ota.gds

# Magic leaves EXTBlock (111/0) out of its GDS, and without it the rppd is no
# device. It is added here, 0.18 um beyond the resistor poly as Magic's own
# rule would draw it.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set extblock [list [expr {$xres - 0.43}] [expr {$yres - 1.61}] \
    [expr {$xres + 0.43}] [expr {$yres + 1.61}]]
exec $python -c [string map [list @BOX@ [join $extblock ,]] {
import klayout.db as db
layout = db.Layout()
layout.read("build/layout/ota.gds")
layout.top_cell().shapes(layout.layer(111, 0)).insert(db.DBox(@BOX@))
layout.write("build/layout/ota.gds")
}]
quit -noprompt
