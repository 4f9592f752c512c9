# ---------------------------------------------------------------------------
# nwr_bias.tcl   layout of the bias block and power-on hold
# ---------------------------------------------------------------------------

set cell    nwr_bias
set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/layout"}]
set gds     [file join $out_dir $cell.gds]

# Magic exits 0 after a script error, so a stale GDS must not survive one.
file delete -force $gds

drc off
cellname rename (UNNAMED) $cell
load $cell
units microns

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# wire between two centre points, square ends
proc wire {layer x1 y1 x2 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Cuts are painted last, so that no later wire is painted over one.
set cuts {}
proc cut {layer x y {half 0.1}} {
    lappend ::cuts [list $layer $x $y $half]
}

# one cut from metal$low upwards, with narrow pads that fit a diffusion strip
proc via {low x y} {
    foreach level [list $low [expr {$low + 1}]] {
        rect metal$level [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    }
    cut via$low $x $y
}

# via stack from metal$low to metal$high with square pads
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        cut via$level $x $y
    }
}

# substrate (p) or well (n) tie under a Metal1 rail
proc rail {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# channel track k of the Metal3 bus between the NMOS and PMOS rows
proc track {k} {expr {41.9 + 0.6 * $k}}

proc bus {k x1 x2} {
    set y [track $k]
    rect metal3 [expr {max($x1 - 0.2, 0.0)}] [expr {$y - 0.15}] \
                [expr {min($x2 + 0.2, $::width)}] [expr {$y + 0.15}]
}

# Metal2 riser from (x, y) to track k, landed with a via2
proc riser {x y k} {
    wire metal2 $x $y $x [track $k]
    via 2 $x [track $k]
}

# Metal2 column from y1 to y2 that lands on track k on the way
proc column {x y1 y2 k} {
    wire metal2 $x $y1 $x $y2
    via 2 $x [track $k]
}

# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------
# MOS cells are placed by the bottom (gate contact on top) or top edge of
# their channel. The generator centres the cell on the poly, so the channel
# sits 0.095 um off the origin, away from the gate contact.

set mos {conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}

proc kit {name device x y orient params} {
    box values 0 0 0 0
    set def [magic::gencell_makecell sg13g2::$device {*}$params]
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# side top puts the channel bottom at edge, side bottom its top
proc fet {name device x edge side w l {nf 1} {extra {}}} {
    global mos geometry
    if {$side eq "top"} {
        set y [expr {$edge + $w / 2.0 + 0.095}]
        set bottom $edge
        set flags {topc 1 botc 0}
    } else {
        set y [expr {$edge - $w / 2.0 - 0.095}]
        set bottom [expr {$edge - $w}]
        set flags {topc 0 botc 1}
    }
    kit $name $device $x $y 0 [concat $mos $flags [list w $w l $l nf $nf m 1] $extra]
    set geometry($name) [dict create x $x bottom $bottom top [expr {$bottom + $w}] \
        side $side l $l nf $nf device $device]
}

proc strip {name index} {
    dict with ::geometry($name) {
        return [expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}]
    }
}

# centre line of the gate contact
proc gate_y {name} {
    dict with ::geometry($name) {
        return [expr {$side eq "top" ? $top + 0.22 : $bottom - 0.22}]
    }
}

# Via on a diffusion strip, just outside the channel on the far side from
# the gate contact; returns its y
proc strip_via {name index} {
    set x [strip $name $index]
    set g $::geometry($name)
    if {[dict get $g side] eq "top"} {
        set edge [dict get $g bottom]
        set y [expr {$edge - 0.1}]
        rect metal1 [expr {$x - 0.13}] [expr {$edge - 0.3}] [expr {$x + 0.13}] [expr {$edge + 0.1}]
    } else {
        set edge [dict get $g top]
        set y [expr {$edge + 0.1}]
        rect metal1 [expr {$x - 0.13}] [expr {$edge - 0.1}] [expr {$x + 0.13}] [expr {$edge + 0.3}]
    }
    via 1 $x $y
    return $y
}

# diffusion strip run out on Metal1 to a rail edge
proc strip_rail {name index edge} {
    set x [strip $name $index]
    set g $::geometry($name)
    if {[dict get $g side] eq "top"} {
        set near [expr {[dict get $g bottom] + 0.1}]
    } else {
        set near [expr {[dict get $g top] - 0.1}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {min($near, $edge)}] [expr {$x + 0.13}] [expr {max($near, $edge)}]
}

# Via on the gate contact at x (the contact is widened to reach x); returns its y
proc gate_via {name x} {
    set g [gate_y $name]
    set centre [dict get $::geometry($name) x]
    set out [expr {[dict get $::geometry($name) side] eq "top" ? 1 : -1}]
    rect metal1 [expr {min($x, $centre)}] [expr {$g - 0.08}] [expr {max($x, $centre)}] [expr {$g + 0.08}]
    rect metal1 [expr {$x - 0.2}] [expr {min($g - $out * 0.08, $g + $out * 0.32)}] \
                [expr {$x + 0.2}] [expr {max($g - $out * 0.08, $g + $out * 0.32)}]
    set y [expr {$g + $out * 0.12}]
    via 1 $x $y
    return $y
}

# two strips of one device joined by a Metal2 bridge at level
proc jumper {name first second level} {
    foreach index [list $first $second] {
        set x [strip $name $index]
        wire metal2 $x [strip_via $name $index] $x $level
    }
    wire metal2 [strip $name $first] $level [strip $name $second] $level 0.3
}

# End dummy finger beside strip index of a device, on side dir (-1 left, 1
# right). Its gate and outer strip are tied to that strip, so the dummy is
# shorted. It has its own gate contact, clear of the device's gate bar.
proc dummy {name host index dir} {
    set g $::geometry($host)
    set l [dict get $g l]
    set w [expr {[dict get $g top] - [dict get $g bottom]}]
    set side [dict get $g side]
    set inner [strip $host $index]
    set centre [expr {$inner + $dir * ($l + 0.38) / 2.0}]
    set outer  [expr {$inner + $dir * ($l + 0.38)}]
    set edge [expr {$side eq "top" ? [dict get $g bottom] : [dict get $g top]}]
    fet $name [dict get $g device] $centre $edge $side $w $l 1 {conn_gates 0}

    set gate [gate_y $name]
    set bottom [dict get $g bottom]
    set top    [dict get $g top]
    rect metal1 [expr {min($centre + $dir * ($l / 2.0 - 0.3), $outer + $dir * 0.13)}] [expr {$gate - 0.08}] \
                [expr {max($centre + $dir * ($l / 2.0 - 0.3), $outer + $dir * 0.13)}] [expr {$gate + 0.08}]
    if {$side eq "top"} {
        rect metal1 [expr {$outer - 0.13}] [expr {$top - 0.1}] [expr {$outer + 0.13}] [expr {$gate + 0.08}]
        set y1 [expr {$bottom - 0.3}]
        set y2 [expr {$bottom + 0.1}]
    } else {
        rect metal1 [expr {$outer - 0.13}] [expr {$gate - 0.08}] [expr {$outer + 0.13}] [expr {$bottom + 0.1}]
        set y1 [expr {$top - 0.1}]
        set y2 [expr {$top + 0.3}]
    }
    rect metal1 [expr {min($inner, $outer) - 0.13}] $y1 [expr {max($inner, $outer) + 0.13}] $y2
}

# ---------------------------------------------------------------------------
# Resistor strips
# ---------------------------------------------------------------------------
# rppd strips turned to run along x at a 0.98 um pitch, strip 0 lowest. The
# heads carry Metal1 only; a lead adds its own via.

set res_left 3.5

proc ladder {name l count y_first} {
    global res_left resistors
    set x [expr {$res_left + 0.43 + $l / 2.0}]
    set y [expr {$y_first + ($count - 1) * 0.49}]
    kit $name rppd $x $y 90 [list w 0.5 l $l nx $count bar 0 guard 0 vias 0 doports 0]
    set resistors($name) [list $x $l $y_first]
}

proc head {name side index} {
    lassign $::resistors($name) x l y_first
    set sign [expr {$side eq "left" ? -1 : 1}]
    return [list [expr {$x + $sign * ($l / 2.0 + 0.24)}] [expr {$y_first + $index * 0.98}]]
}

proc link {name side first second} {
    lassign [head $name $side $first] x y1
    lassign [head $name $side $second] x y2
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.23}] [expr {$x + 0.145}] [expr {$y2 + 0.23}]
}

# Metal1 from a head out to a vss bar at bar
proc tie {name side index bar} {
    lassign [head $name $side $index] x y
    rect metal1 [expr {min($x, $bar)}] [expr {$y - 0.23}] [expr {max($x, $bar)}] [expr {$y + 0.23}]
}

# Metal2 from a head out to x
proc lead {name side index x_to} {
    lassign [head $name $side $index] x y
    via 1 $x $y
    wire metal2 $x $y $x_to $y 0.3
    return $y
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# From the bottom: the three ladders, vss rail, the DAC reference NMOS, vss
# rail, the other NMOS, the Metal3 bus, vdd rail, PMOS cascodes and timer,
# the PMOS unit row and its vdd rail. The MIM capacitors cover the cell.

set width        156.2
set height        65.5

set y_vthr_ladder  0.6     ;# strip 0 of each ladder
set y_nu_ladder    7.78
set y_amp_ladder  17.9
set y_vss_low      29.5     ;# rail bottoms
set y_vss_high      35.3
set y_vdd_low    48.1
set y_vdd_high    57.6
set y_dac         32.5     ;# channel edges
set y_nmos        36.6
set y_pmos        49.5
set y_unit        54.9

set x_bar_left     2.6     ;# vss bars beside the strips
set x_bar_right  142.0
set x_bar_amp     73.4
set x_vset         0.6     ;# Metal2 leads up the left edge
set x_nus          1.2
set x_vset_amp     1.8

# ---------------------------------------------------------------------------
# Ladders and the degeneration resistor
# ---------------------------------------------------------------------------
# RL1..RL5 and RA1..RA10 are equal strips at one pitch, each group with an
# end dummy strip on both sides, tied to vss at both heads. LVS adds the
# lengths of series strips, so RNU1..RNU4 (4 x 335 um) are drawn as ten
# strips of 134 um that fit the cell width.

ladder RL  137.3  7 $y_vthr_ladder
ladder RNU 134.0 10 $y_nu_ladder
ladder RA   68.65 12 $y_amp_ladder

# RL: vset, vthr, l2, l3, l4, vss
foreach {a b} {2 3  4 5} {link RL left $a $b}
foreach {a b} {1 2  3 4} {link RL right $a $b}
foreach index {0 6} {tie RL left $index $x_bar_left}
foreach index {0 5 6} {tie RL right $index [expr {$x_bar_right + 0.4}]}
set y_vset [lead RL left 1 $x_vset]
set y_vthr [lead RL right 1 155.7]

# RNU: nus at strip 0, vss at strip 9, both on the left
foreach {a b} {1 2  3 4  5 6  7 8} {link RNU left $a $b}
foreach {a b} {0 1  2 3  4 5  6 7  8 9} {link RNU right $a $b}
tie RNU left 9 $x_bar_left
set y_nus [lead RNU left 0 $x_nus]

# RA: vset_amp at strip 1, vss at strip 10
foreach {a b} {2 3  4 5  6 7  8 9} {link RA left $a $b}
foreach {a b} {1 2  3 4  5 6  7 8  9 10} {link RA right $a $b}
foreach index {0 10 11} {tie RA left $index $x_bar_left}
foreach index {0 11} {tie RA right $index [expr {$x_bar_amp + 0.4}]}
set y_vset_amp [lead RA left 1 $x_vset_amp]

# vss bars and rails
set y_bar [expr {$y_vthr_ladder - 0.23}]
rect metal1 $x_bar_left  $y_bar [expr {$x_bar_left + 0.4}] [expr {$y_vss_high + 0.5}]
rect metal1 $x_bar_right $y_bar [expr {$x_bar_right + 0.4}] [expr {$y_vss_low + 0.5}]
rect metal1 $x_bar_amp [expr {$y_amp_ladder - 0.23}] [expr {$x_bar_amp + 0.4}] [expr {$y_vss_low + 0.5}]
rail p $x_bar_left $y_vss_low [expr {$x_bar_right + 0.4}] [expr {$y_vss_low + 0.5}]
rail p $x_bar_left $y_vss_high 125.0 [expr {$y_vss_high + 0.5}]

# leads up the left edge to the bus
wire metal2 $x_vset     $y_vset     $x_vset     [track 8]
wire metal2 $x_nus      $y_nus      $x_nus      [track 4]
wire metal2 $x_vset_amp $y_vset_amp $x_vset_amp [track 9]
via 2 $x_vset     [track 8]
via 2 $x_nus      [track 4]
via 2 $x_vset_amp [track 9]

# ---------------------------------------------------------------------------
# DAC reference NMOS: MND3..6 and MNM1..4
# ---------------------------------------------------------------------------
# Eight W 2u L 16u fingers on vbnd. Strips from the left: nmc, mm, vss, nm,
# ndc, nm, vss, mm, nmc, so MNDx sit in the middle and MNMx around them. The
# paired strips meet in nested Metal2 bridges underneath.

fet dac_mirror sg13_lv_nmos 70.0 $y_dac top 2 16 8

foreach index {2 6} {strip_rail dac_mirror $index [expr {$y_vss_low + 0.5}]}
jumper dac_mirror 3 5 31.6
jumper dac_mirror 1 7 31.0
jumper dac_mirror 0 8 30.4

# ndc and nmc up to the cascodes
set y_under [expr {$y_nmos - 0.1}]
set y_ndc   [strip_via dac_mirror 4]
wire metal2 [strip dac_mirror 4] $y_ndc [strip dac_mirror 4] $y_under
wire metal2 [strip dac_mirror 0] 30.4 [strip dac_mirror 0] $y_under

# ---------------------------------------------------------------------------
# NMOS row
# ---------------------------------------------------------------------------

set vss_high_top [expr {$y_vss_high + 0.5}]

# MNMC and MNDC, the cascodes of the DAC reference
fet MNMC sg13_lv_nmos  7.67 $y_nmos top 4 6
fet MNDC sg13_lv_nmos 73.19 $y_nmos top 4 6
foreach name {MNMC MNDC} {strip_via $name 0}
riser [strip MNMC 1] [strip_via MNMC 1] 0
riser  7.67 [gate_via MNMC  7.67] 2
riser 73.19 [gate_via MNDC 73.19] 2

# vbnd: mirror gates, MNDC drain, up to the bus
strip_via MNDC 1
riser 76.38 [gate_via dac_mirror 76.38] 7

# MND1, MND2 and MNP1..4: vbn, nd1, vss, np1, np2, np3, vbpc, with a
# dummy at each end
fet nmos_units sg13_lv_nmos 23.5 $y_nmos top 1 2 6
dummy nmos_units_left  nmos_units 0 -1
dummy nmos_units_right nmos_units 6  1
strip_rail nmos_units 2 $vss_high_top
riser [strip nmos_units 0] [strip_via nmos_units 0] 1
riser 17.55 [gate_via nmos_units 17.55] 1
riser [strip nmos_units 6] [strip_via nmos_units 6] 3

# MNU1 on vbnc, source nus
fet MNU1 sg13_lv_nmos 42.0 $y_nmos top 0.5 12
riser [strip MNU1 0] [strip_via MNU1 0] 2
riser [strip MNU1 1] [strip_via MNU1 1] 4
riser 42.0 [gate_via MNU1 42.0] 2

# MCL, gate and drain on vss
fet MCL sg13_lv_nmos 51.5 $y_nmos top 0.3 2
strip_rail MCL 0 $vss_high_top
set x [strip MCL 0]
rect metal1 [expr {$x - 0.13}] $y_nmos [expr {$x + 0.13}] [expr {[gate_y MCL] + 0.08}]
riser [strip MCL 1] [strip_via MCL 1] 5

# RREF from iref to vbp
kit RREF rppd 57.5 36.85 90 {w 0.5 l 4 nx 1 bar 0 guard 0 vias 0 doports 0}
foreach {x k} {55.26 5  59.74 6} {
    via 1 $x 36.85
    riser $x 36.85 $k
}

# ---------------------------------------------------------------------------
# Timer NMOS: MRS, MRN, MT1N, MT2N
# ---------------------------------------------------------------------------

fet MRS  sg13_lv_nmos 100.445 $y_nmos top 1   0.13
fet MRN  sg13_lv_nmos 110.0   $y_nmos top 0.3 2
fet MT1N sg13_lv_nmos 117.0   $y_nmos top 0.3 2
fet MT2N sg13_lv_nmos 121.0   $y_nmos top 0.5 0.13
foreach name {MRS MRN MT1N MT2N} index {1 0 0 0} {
    strip_rail $name $index $vss_high_top
}
riser 101.045 [gate_via MRS 101.045] 4
riser 110.0   [gate_via MRN 110.0]   5
riser [strip MRN 1] [strip_via MRN 1] 4

# ---------------------------------------------------------------------------
# PMOS cascodes: MRC, MLC, MLAC, MPDC
# ---------------------------------------------------------------------------
# Each cascode sits under the unit strip that feeds it, so its source is a
# straight Metal2 riser. Drains go down to the bus.

foreach {name x drain source k} {
    MRC  22.22  0 1 5
    MLC  29.36  0 1 8
    MLAC 37.38  1 0 9
    MPDC 49.28  1 0 7
} {
    fet $name sg13_lv_pmos $x $y_pmos top 2 0.5
    riser [strip $name $drain] [strip_via $name $drain] $k
    set xs [strip $name $source]
    wire metal2 $xs [strip_via $name $source] $xs [expr {$y_unit + 0.1}]
}

# vbpc gate line
wire metal1 22.22 [gate_y MRC] 49.28 [gate_y MRC] 0.16
riser 25.5 [gate_via MRC 25.5] 3

# ---------------------------------------------------------------------------
# PMOS unit row
# ---------------------------------------------------------------------------
# Twenty W 2u L 2u units on vbp in one row at one pitch, all gates at the
# bottom, with a shorted dummy at both ends of each diffusion.
# Left group strips: vbnc, pb3, pb2, pb1, vdd, rmid, rdrain, rmid, vdd, lsrc.
# Right group strips: lsa, vdd, mpd1, mpd2, mpd3, dd, mpd3, mpd2, mpd1, vdd,
# pn1, vbn.
# The reference MR1..4 and the ladder feeds ML1 and MLA sit in the middle.

fet units_left  sg13_lv_pmos 19.09 $y_unit bottom 2 2  9
fet units_right sg13_lv_pmos 50.03 $y_unit bottom 2 2 11
dummy units_left_end  units_left   0 -1
dummy units_left_gap  units_left   9  1
dummy units_right_gap units_right  0 -1
dummy units_right_end units_right 11  1

foreach {name index} {units_left 4  units_left 8  units_right 1  units_right 9} {
    strip_rail $name $index $y_vdd_high
}
jumper units_left  5 7 55.8
jumper units_right 4 6 55.8
jumper units_right 3 7 56.4
jumper units_right 2 8 57.0

# outputs down to the cascode sources and the bus; one vbp riser per bar
foreach {name index} {units_left 6  units_left 9  units_right 0  units_right 5} {strip_via $name $index}
riser [strip units_left 0]   [strip_via units_left 0]   2
riser [strip units_right 11] [strip_via units_right 11] 1
riser 14.33 [gate_via units_left  14.33] 6
riser 42.89 [gate_via units_right 42.89] 6

# MPU1, the vbpc load, beside the units
fet MPU1 sg13_lv_pmos 77.5 $y_unit bottom 0.3 20
strip_rail MPU1 1 $y_vdd_high
riser [strip MPU1 0] [strip_via MPU1 0] 3
riser 68.5 [gate_via MPU1 68.5] 3

# ---------------------------------------------------------------------------
# Timer PMOS: MTS, MT, MTF, MRP, MT1P, MT2P
# ---------------------------------------------------------------------------

fet MTS  sg13_lv_pmos  81.0 $y_pmos top 0.5  0.13
fet MT   sg13_lv_pmos  92.0 $y_pmos top 0.5  16
fet MTF  sg13_lv_pmos 102.0 $y_pmos top 0.3  0.13
fet MRP  sg13_lv_pmos 109.0 $y_pmos top 0.15 10 1 {conn_gates 0}
fet MT1P sg13_lv_pmos 117.5 $y_pmos top 2    1
fet MT2P sg13_lv_pmos 121.0 $y_pmos top 1    0.13

set vdd_low_top [expr {$y_vdd_low + 0.5}]
foreach {name index} {MTS 0  MTF 1  MRP 0  MT1P 0  MT2P 0} {
    strip_rail $name $index $vdd_low_top
}

# tsrc and the tcap pair under the channels
set bar_y1 [expr {$y_pmos - 0.3}]
set bar_y2 [expr {$y_pmos + 0.1}]
rect metal1 [expr {[strip MTS 1] - 0.13}] $bar_y1 [expr {[strip MT 0] + 0.13}] $bar_y2
rect metal1 [expr {[strip MT 1] - 0.13}]  $bar_y1 [expr {[strip MTF 0] + 0.13}] $bar_y2

riser 80.4  [gate_via MTS 80.4]  4
riser 92.0  [gate_via MT 92.0]   6
riser 102.6 [gate_via MTF 102.6] 1
riser 109.0 [gate_via MRP 109.0] 5
riser [strip MRP 1] [strip_via MRP 1] 4

# ---------------------------------------------------------------------------
# Timer columns
# ---------------------------------------------------------------------------
# tcap, tb and rdy each run as one Metal2 column from the NMOS to the PMOS
# device above it, landing on the bus on the way. The tcap gate column keeps
# to the supply side of the MT1 pair, away from the tb column.

column [strip MRS 0]  [strip_via MRS 0]  [strip_via MT 1]   8
column [strip MT1N 1] [strip_via MT1N 1] [strip_via MT1P 1] 1
column [strip MT2N 1] [strip_via MT2N 1] [strip_via MT2P 1] 0
column 117.3 [gate_via MT1N 117.3] [gate_via MT1P 117.3] 8
column 120.4 [gate_via MT2N 120.4] [gate_via MT2P 120.4] 1

# ---------------------------------------------------------------------------
# Bus
# ---------------------------------------------------------------------------

bus 0   0.0  10.86
bus 0 121.255 $width
bus 1   0.0  63.12
bus 1 102.6 120.4
bus 2   0.0 138.0
bus 3   0.0  68.5
bus 4   1.2  48.19
bus 4  80.4 114.19
bus 5   0.0 110.0
bus 6   0.0  92.0
bus 7  49.72 76.38
bus 8   0.0  28.92
bus 8 100.19 117.3
bus 9   0.0  38.5

# ---------------------------------------------------------------------------
# Wells and vdd rails
# ---------------------------------------------------------------------------

rect nwell 3.5 [expr {$y_vdd_low - 0.4}] 123.5 [expr {$y_vdd_high + 0.9}]
rail n 3.9 $y_vdd_low 123.0 [expr {$y_vdd_low + 0.5}]
rail n 3.9 $y_vdd_high  88.2 [expr {$y_vdd_high + 0.5}]
rect metal1 3.9 $y_vdd_low 4.3 [expr {$y_vdd_high + 0.5}]

# ---------------------------------------------------------------------------
# MIM capacitors
# ---------------------------------------------------------------------------
# All bottom plates are vss and share one Metal5 plate, tied down to the
# vss rail above the ladders.
# Each top plate leaves on a TopMetal1 tab to a TopVia1 on a Metal5 island
# outside the plate; tcap drops straight onto its bus stub above the timer.

kit CA  cap_cmim  31.2 31.0 0 {w 60 l 60}
kit CT  cap_cmim  92.4 30.0 0 {w 58 l 58}
kit CTH cap_cmim 138.6 16.0 0 {w 30 l 30}
kit CNU cap_cmim 138.6 48.2 0 {w 30 l 30}

rect metal5 0.6 0.4 154.2 63.8
foreach x {60.0 100.0 130.0} {stack $x [expr {$y_vss_low + 0.25}] 1 5}

proc island {x y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    cut via5 $x $y 0.31
}

# top strip: CA (vset_amp), CT (tcap), CNU (vbnc)
set y_island [expr {$height - 0.9}]
foreach {x plate_top k} {38.5 60.8 9  110.0 58.8 8  138.0 63.0 2} {
    island $x $y_island
    rect metal6 [expr {$x - 1.0}] $plate_top [expr {$x + 1.0}] $height
    stack $x $y_island 4 5
    wire metal4 $x $y_island $x [track $k] 0.3
    stack $x [track $k] 3 4
}

# right edge: CTH (vthr) onto the RL lead. The tab must not reach below the
# MIM where it overlaps it, or the TopMetal1 left off the plate gets narrow.
island 155.0 2.2
rect metal6 153.2 1.2 155.9 3.2
wire metal2 155.0 $y_vthr 155.0 2.2
stack 155.0 2.2 2 5

# ---------------------------------------------------------------------------
# Cuts and ports
# ---------------------------------------------------------------------------

foreach item $cuts {
    lassign $item layer x y half
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

pin vss      metal1  2.6  $y_vss_low  4.0  [expr {$y_vss_low + 0.5}]
pin vdd      metal1  3.9  $y_vdd_high 5.5 [expr {$y_vdd_high + 0.5}]
pin vthr     metal2 155.4 [expr {$y_vthr - 0.15}] 155.85 [expr {$y_vthr + 0.15}]
pin rdy      metal3 155.7 [expr {[track 0] - 0.15}] $width [expr {[track 0] + 0.15}]
foreach {name k} {vbpd 0  vbn 1  vbnc 2  vbpc 3  iref 5  vbp 6  vset 8  vset_amp 9} {
    pin $name metal3 0.0 [expr {[track $k] - 0.15}] 0.5 [expr {[track $k] + 0.15}]
}

# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------
# Magic writes rppd without EXTBlock; resistor_layers.py adds it.

file mkdir $out_dir
select top cell
gds write $gds
quit -noprompt
