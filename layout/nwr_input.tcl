# ---------------------------------------------------------------------------
# nwr_input.tcl   layout of the nanowire load and quench switch
# ---------------------------------------------------------------------------

set cell    nwr_input
set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/layout"}]
set gds     [file join $out_dir $cell.gds]

# Magic exits 0 after a script error, so a stale GDS must not survive one.
file delete -force $gds

drc off
cellname rename (UNNAMED) $cell
load $cell

# ---------------------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------------------
# Each bit has a band of height H between a vss rail (local y 0) and a vdd
# rail (local y H). Bands alternate in direction, so that neighbours share
# a rail; band sets the local frame and frame 7 is the plain cell frame.

set H    6.4
set base 0.0
set sign 1

proc band {index} {
    set ::base [expr {$index == 7 ? 0 : $::H * ($index % 2 ? $index : $index + 1)}]
    set ::sign [expr {$index == 7 || $index % 2 ? 1 : -1}]
}

proc gy {y} {expr {$::base + $::sign * $y}}

proc um {v} {format %.3fum [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc lrect {layer x1 y1 x2 y2} {rect $layer $x1 [gy $y1] $x2 [gy $y2]}

# Cuts are painted last, so that no later wire is painted over one
set cuts {}
proc cut {type x y} {lappend ::cuts [list $type $x [gy $y]]}

# via stack with pads 0.26 x 0.36, upright or lying
proc via {x y low high {lying 0}} {
    lassign [expr {$lying ? {0.18 0.13} : {0.13 0.18}}] dx dy
    for {set m $low} {$m <= $high} {incr m} {
        lrect metal$m [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    for {set m $low} {$m < $high} {incr m} {cut via$m $x $y}
}

# square pad for a lone via in a stack
proc pad {layer x y} {lrect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

proc hwire {layer y x1 x2 {width 0.3}} {
    lrect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    lrect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Kit MOS with stripe 0 at x0 and its channel from local yb to yb + w; the
# gate contacts face local up or down, or are left out (none). Narrow
# fingers get the generator's dog-bone diffusion, with its own pitch and
# contact offset.
array set made {}
proc mos {name device x0 yb w l nf side {joined 1}} {
    global geometry made
    set narrow [expr {$w < 0.3}]
    set pitch  [expr {$l + ($narrow ? 0.44 : 0.38)}]
    set top    [expr {$side ne "none" && ($side eq "up") == ($::sign > 0)}]
    set bottom [expr {$side ne "none" && !$top}]
    set key    [list $device $w $l $nf $top $bottom $joined]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 \
            topc $top botc $bottom conn_gates $joined guard 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    set shift [expr {($narrow ? 0.135 : 0.095) * ($top - $bottom)}]
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent [um [expr {$x0 + $nf * $pitch / 2.0}]] \
        [um [expr {[gy [expr {$yb + $w / 2.0}]] + $shift}]]
    identify $name
    set gate [expr {$narrow ? 0.295 : 0.22}]
    set geometry($name) [dict create x0 $x0 pitch $pitch \
        gate [expr {$side eq "up" ? $yb + $w + $gate : $yb - $gate}]]
}

proc stripe {name i} {
    dict with ::geometry($name) {expr {$x0 + $i * $pitch}}
}
proc gate {name} {dict get $::geometry($name) gate}

# substrate (p) or well (n) tie along x, centred on local y
proc tie {kind x1 x2 y} {
    lrect ${kind}sd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lrect ${kind}sc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    lrect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# From the left: load, vss spine (Metal2), snspd strap (Metal1, 1.6 um),
# quench fingers, drivers. Bit 6 is at the bottom next to the snspd pin and
# bit 0 at the top. The common stage shares the band of bit 3; the damper
# resistor sits in that of bit 4.

set spine     {2.9 4.1}
set strap     {4.9 6.5}
set q_x0      7.15
set q_pitch   0.66
set half_pair 0.8
set right     44.4

# driver rows in the band frame
set y_sgate   0.41     ;# starving gates (vbn)
set y_srow    0.63
set y_sk      {1.74 1.94}
set y_nrow    2.2
set y_prow    4.58
set y_esc     3.99     ;# gate escapes between the rows
set y_svia    1.13
set y_nvia    2.5
set y_pvia    4.88
set y_nwell   3.9

# Metal3 tracks, and Metal4 spines across the bands
array set track {vbn 0.46 g4 1.3 low 1.3 qb 2.0 qs 2.9 m4 3.4 nk 3.99 qb_c 3.99
                 hold_c 4.6 c4 4.6 quench 5.3 hold 5.95 q 5.95}
array set spine_x {qs 25.0 vbn 25.6 hold 26.2 qb 26.8}

# fingers per row, rows in two mirrored pairs
array set rows {6 {16 16 16 16} 5 {8 8 8 8} 4 {4 4 4 4} 3 {2 2 2 2} 2 {1 1 1 1} 1 {1 1} 0 {1}}
proc q_end {bit} {expr {$::q_x0 + [lindex $::rows($bit) 0] * $::q_pitch}}

# driver inverter: P finger width and count, N finger width and count;
# starving fingers in the bottom row and in the N row
array set inverter {6 {1.2 4 1.2 2} 5 {0.85 4 0.85 2} 4 {1.2 2 1.2 2} 3 {0.85 2 0.85 1}
                    2 {1.2 1 0.6 1} 1 {1.2 1 0.6 1} 0 {1.2 1 0.6 1}}
array set starving {6 {7 6} 5 {7 0} 4 {5 0} 3 {3 0} 2 {1 0} 1 {1 0} 0 {1 0}}

# Bands that share a vdd rail start their drivers after the wider of
# their two quench arrays, so that the n well clears both.
array set partner {6 6 5 4 4 5 3 2 2 3 1 0 0 1}
array set vss_partner {6 5 5 6 4 3 3 4 2 1 1 2 0 0}
proc driver_x {bit} {expr {max([q_end $bit], [q_end $::partner($bit)]) + 0.9}}

# ---------------------------------------------------------------------------
# Wiring helpers (band frame)
# ---------------------------------------------------------------------------

# stripe down to the vss rail on Metal2
proc to_vss {x y} {
    cut via1 $x $y
    vwire metal2 $x -0.1 [expr {$y + 0.15}] 0.3
    cut via1 $x 0
}

proc to_vdd {x} {vwire metal1 $x [expr {$::y_prow + 0.07}] $::H}

proc to_sk {x} {vwire metal1 $x [lindex $::y_sk 0] [expr {$::y_nrow + 0.12}]}

# Metal2 between a via on an N stripe and one on a P stripe
proc drain {x {y1 ""} {y2 ""}} {
    if {$y1 eq ""} {set y1 $::y_nvia}
    if {$y2 eq ""} {set y2 $::y_pvia}
    cut via1 $x $y1
    cut via1 $x $y2
    vwire metal2 $x [expr {$y1 - 0.18}] [expr {$y2 + 0.18}]
}

# N gate contact up to the P gate contact
proc link {x ngate} {vwire metal1 $x [expr {$ngate - 0.08}] [expr {$::y_prow - 0.14}] 0.2}

proc escape {x1 x2} {hwire metal1 $::y_esc $x1 $x2 0.22}

# via1 on an escape, Metal2 to a track, via2 onto it
proc riser {x y} {
    cut via1 $x $::y_esc
    vwire metal2 $x [expr {min($y, $::y_esc) - 0.15}] [expr {max($y, $::y_esc) + 0.15}] 0.3
    cut via2 $x $y
    hwire metal3 $y [expr {$x - 0.18}] [expr {$x + 0.18}]
}

# Two-input NAND at x c: input a drives the vss-side device, b the
# output-side one; a rises to its track left of the gate, b right of it.
proc nand {name c track_a track_b} {
    mos ${name}n sg13_lv_nmos $c $::y_nrow 1 0.13 2 up 0
    mos ${name}p sg13_lv_pmos $c $::y_prow 0.6 0.13 2 down 0
    to_vss $c $::y_nvia
    to_vdd [expr {$c + 0.51}]
    foreach dx {0.255 0.765} {link [expr {$c + $dx}] [gate ${name}n]}
    drain [expr {$c + 1.02}]
    cut via1 $c $::y_pvia
    hwire metal2 $::y_pvia [expr {$c - 0.13}] [expr {$c + 1.15}] 0.36
    escape [expr {$c - 0.7}] [expr {$c + 0.355}]
    escape [expr {$c + 0.665}] [expr {$c + 1.77}]
    riser [expr {$c - 0.55}] $::track($track_a)
    riser [expr {$c + 1.62}] $::track($track_b)
}

# Starving fingers with gates on the vss side; returns the sk stripes
proc starving_row {name x0 nf} {
    mos $name sg13_lv_nmos $x0 $::y_srow 1 2 $nf down
    set sk {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [stripe $name $i]
        if {$i % 2} {
            vwire metal1 $x 1.5 [lindex $::y_sk 1]
            lappend sk $x
        } else {
            to_vss $x $::y_svia
        }
    }
    return $sk
}

# vbn from a starving gate bar to its track
proc vbn_stack {x} {
    hwire metal1 $::y_sgate [expr {$x - 0.8}] [expr {$x + 0.18}] 0.16
    via $x $::track(vbn) 1 3 1
    lrect metal2 [expr {$x - 0.25}] 0.31 [expr {$x + 0.25}] 0.61
}

proc sk_bar {xs} {
    lrect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [lindex $::y_sk 0] \
                 [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [lindex $::y_sk 1]
}

# Metal3 track into a spine
proc to_spine {net x} {
    hwire metal3 $::track($net) $x $::spine_x($net)
    via $::spine_x($net) $::track($net) 3 4 1
}

# ---------------------------------------------------------------------------
# Quench switch
# ---------------------------------------------------------------------------
# Each row is one kit device of unit fingers (0.15/0.22). Its gates are
# joined by a poly bar on the tie side, contacted once past the last
# stripe, so that the sources drop to the tie on Metal1 with no via and
# nothing of vss comes near the drains. The drains rise into a Metal1 bar
# that the two rows of a pair share, and the bars run straight into the
# strap.

for {set bit 6} {$bit >= 0} {incr bit -1} {
    band [expr {6 - $bit}]
    set gate_x [expr {[q_end $bit] + 0.65}]
    set gates  [list [expr {$y_nvia - 0.05}] [expr {$y_nvia + 0.05}]]
    set row    -1
    foreach nf $rows($bit) {
        incr row
        set pair   [expr {$H / 4 + ($row / 2) * $H / 2}]
        set dir    [expr {$row % 2 ? -1 : 1}]
        set centre [expr {$pair - $dir * $half_pair}]
        set tie_y  [expr {$pair - $dir * $H / 4}]
        set name   q${bit}_$row
        mos $name sg13_lv_nmos $q_x0 [expr {$centre - 0.075}] 0.15 0.22 $nf none

        for {set i 0} {$i <= $nf} {incr i} {
            set x [stripe $name $i]
            set end [expr {$i % 2 ? $pair : $tie_y}]
            lrect metal1 [expr {$x - 0.13}] [expr {$centre - ($i % 2 ? $dir : -$dir) * 0.08}] [expr {$x + 0.13}] $end
        }
        set last [stripe $name $nf]
        set g    [expr {$centre - $dir * 0.37}]
        lrect poly [expr {$q_x0 + 0.22}] [expr {$g - 0.15}] [expr {$last + 0.6}] [expr {$g + 0.15}]
        lrect pc   [expr {$last + 0.37}] [expr {$g - 0.08}] [expr {$last + 0.53}] [expr {$g + 0.08}]
        lrect metal1 [expr {$last + 0.32}] [expr {$g - 0.08}] [expr {$gate_x + 0.18}] [expr {$g + 0.08}]
        via $gate_x [expr {$g + $dir * 0.05}] 1 2 1
        lappend gates [expr {$g + $dir * 0.05}]

        set drain [stripe $name [expr {$nf - ($nf % 2 ? 0 : 1)}]]
        lrect metal1 [lindex $strap 1] [expr {$pair - 0.35}] [expr {$drain + 0.13}] [expr {$pair + 0.35}]
    }
    vwire metal2 $gate_x [expr {[tcl::mathfunc::min {*}$gates] - 0.13}] [expr {[tcl::mathfunc::max {*}$gates] + 0.13}]

    # Ties at both band edges and between the pairs, stitched to Metal2
    # along their length and over the strap to the vss spine. A tie shared
    # with the next band stops short of the narrower band's gate line.
    foreach y [list 0 [expr {$H / 2}] $H] next [list $vss_partner($bit) $bit $partner($bit)] {
        set end [expr {min([q_end $bit], [q_end $next]) + 0.25}]
        tie p 6.85 [expr {[q_end $bit] + 0.3}] $y
        hwire metal2 $y [lindex $spine 0] $end 0.26
        lrect via1 6.9 [expr {$y - 0.1}] [expr {$end - 0.05}] [expr {$y + 0.1}]
    }
}

# ---------------------------------------------------------------------------
# Drivers
# ---------------------------------------------------------------------------
# Bottom to top in each band: starving row (vbn), its sk bar, N row, gate
# escapes, P row. The inverter sits next to the quench array, so that gk
# reaches the gate line on one short Metal2 run; the NAND follows.

proc driver {bit} {
    global y_nrow y_prow y_nvia y_pvia track spine_x right H y_nwell
    band [expr {6 - $bit}]
    set xd [driver_x $bit]
    set a  [expr {$xd + 1.6}]

    # The NAND of bit 6 lands its vss via on the starving stripe below,
    # clear of the vias of bit 5 across the shared rail; bit 4 leaves room
    # for MD4R.
    set c  [expr {$a + ($bit == 4 ? 3.2 : ($bit == 6 ? 3.46 : 2.6))}]
    lassign $::inverter($bit) wp nfp wn nfn
    lassign $::starving($bit) ns extra

    # inverter, gk on stripe a (and a + 1.02)
    mos md${bit}p sg13_lv_pmos [expr {$a - 0.51}] $y_prow $wp 0.13 $nfp down
    if {$bit == 4} {
        mos md4n sg13_lv_nmos $a $y_nrow $wn 0.13 2 up 0
    } else {
        mos md${bit}n sg13_lv_nmos [expr {$nfn == 1 ? $a - 0.51 : $a}] $y_nrow $wn 0.13 $nfn up
    }
    for {set i 0} {$i <= $nfp} {incr i} {
        set x [expr {$a - 0.51 + $i * 0.51}]
        if {$i % 2} {drain $x} else {to_vdd $x}
    }
    set sk [expr {$bit == 4 ? $a + 1.02 : ($nfn == 1 ? $a - 0.51 : $a + 0.51)}]
    to_sk $sk
    if {$bit == 4} {vwire metal2 $a [expr {$track(g4) - 0.18}] $y_nvia}
    set xl [expr {$nfn == 1 ? $a - 0.255 : $a + 0.255}]
    link $xl [gate md${bit}n]
    escape [expr {$a - 1.25}] [expr {$xl + 0.1}]
    cut via1 [expr {$a - 1.1}] $::y_esc
    pad metal2 [expr {$a - 1.1}] $::y_esc
    cut via2 [expr {$a - 1.1}] $::y_esc
    hwire metal3 $track(nk) [expr {$a - 1.28}] [expr {$c + 1.2}]

    # gk out to the gate line of the quench array
    hwire metal2 $y_nvia [expr {[q_end $bit] + 0.52}] [expr {$a + ($nfn == 2 && $bit != 4 ? 1.15 : 0.13)}] 0.26

    # quench3 runs low, away from q in the common stage
    set code [expr {$bit == 3 ? "low" : "quench"}]
    nand mg$bit $c $code qs
    cut via2 [expr {$c + 1.02}] $track(nk)
    hwire metal3 $track($code) [expr {$c - 0.73}] $right
    to_spine qs [expr {$c + 1.62}]

    # starving fingers, sk bar and vbn
    set s0 [expr {$xd + 0.3}]
    set sks [concat $sk [starving_row md${bit}s $s0 $ns]]
    set send [expr {$s0 + $ns * 2.38 + 0.65}]
    vbn_stack $send
    if {$extra} {
        set x0 [expr {$s0 + 3 * 2.38}]
        mos md${bit}t sg13_lv_nmos $x0 $y_nrow 1 2 $extra up
        for {set j 0} {$j <= $extra} {incr j} {
            set x [stripe md${bit}t $j]
            if {$j % 2} {to_vss $x $y_nvia} else {to_sk $x; lappend sks $x}
        }
        set xr [expr {[stripe md${bit}t $extra] + 0.65}]
        hwire metal1 [gate md${bit}t] [expr {$xr - 0.8}] [expr {$xr + 0.18}] 0.16
        via $xr [gate md${bit}t] 1 1 1
        via $xr $track(vbn) 1 1 1
        cut via1 $xr [gate md${bit}t]
        cut via1 $xr $track(vbn)
        vwire metal2 $xr [expr {$track(vbn) - 0.13}] [expr {[gate md${bit}t] + 0.13}] 0.3
        hwire metal1 $::y_sgate $send [expr {$xr + 0.18}] 0.16
    }
    sk_bar $sks
    hwire metal3 $track(vbn) [expr {min($send, $spine_x(vbn))}] [expr {max($send, $spine_x(vbn))}]
    via $spine_x(vbn) $track(vbn) 3 4 1

    # rails and n well
    tie p [expr {[q_end $bit] + 0.3}] $right 0
    set nw [expr {$bit == 4 ? $c + 4.4 : ($bit == 3 ? 27.7 : $c + 1.6)}]
    lrect nwell [expr {$xd + 0.4}] $y_nwell $nw [expr {$H + 0.45}]
    tie n [expr {$xd + 0.7}] [expr {$nw - 0.3}] $H
    hwire metal1 $H [expr {$xd + 0.7}] $right
    return $c
}

foreach bit {6 5 3 2 1 0} {driver $bit}

# ---------------------------------------------------------------------------
# Damper bit 4
# ---------------------------------------------------------------------------
# MD4R (gate m4) stands right of MD4P; MD4N and MD4M are one stack of two
# fingers. m4 = not (qb and hold) crosses the NAND of bit 4 on
# Metal4. RCL4 is four equal rhigh segments, each shortened by the 320 ohm
# of its heads, so that the extracted resistor equals the schematic's.

set c4x [driver 4]
set a4  [expr {[driver_x 4] + 1.6}]
set c2  [expr {$c4x + 2.8}]
mos md4r sg13_lv_pmos [expr {$a4 + 1.02}] $y_prow 0.6 0.13 1 down
to_vdd [expr {$a4 + 1.02}]
vwire metal1 [expr {$a4 + 0.765}] [expr {[gate md4n] - 0.08}] $y_esc 0.2
vwire metal1 [expr {$a4 + 1.275}] $y_esc [expr {$y_prow - 0.14}] 0.2
escape [expr {$a4 + 0.665}] [expr {$a4 + 1.77}]
cut via1 [expr {$a4 + 1.62}] $y_esc
vwire metal2 [expr {$a4 + 1.62}] [expr {$track(m4) - 0.15}] [expr {$y_esc + 0.15}] 0.3
via [expr {$a4 + 1.62}] $track(m4) 2 4 1
hwire metal3 $track(m4) [expr {$a4 + 1.32}] [expr {$a4 + 1.92}] 0.26
hwire metal4 $track(m4) [expr {$a4 + 1.44}] [expr {$c2 + 1.2}]
via [expr {$c2 + 1.02}] $track(m4) 2 4 1
hwire metal3 $track(m4) [expr {$c2 + 0.72}] [expr {$c2 + 1.32}] 0.26

nand mr4 $c2 hold qb
to_spine hold [expr {$c2 - 0.55}]
to_spine qb [expr {$c2 + 1.62}]

# c4 from the MD4R drain, g4 from the gk line, both to the serpentine
cut via1 [expr {$a4 + 1.53}] $y_pvia
vwire metal2 [expr {$a4 + 1.53}] [expr {$track(c4) - 0.18}] [expr {$y_pvia + 0.18}]
cut via2 [expr {$a4 + 1.53}] $track(c4)
cut via2 $a4 $track(g4)

set rcl_l  9.925
set rcl_x  [expr {27.6 + $rcl_l / 2 + 0.43}]
set rcl_h  [expr {$rcl_l / 2 + 0.28}]
set left   [expr {$rcl_x - $rcl_h}]
box values 0 0 0 0
getcell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $rcl_l nx 4 bar 0 guard 0 vias 0 doports 0] \
    90 child 0 0 parent [um $rcl_x] [um [gy 3.2]]
identify RCL4
proc rcl_y {k} {expr {3.2 + ($k - 1.5) * 0.98}}
foreach {k x} [list 0 [expr {$rcl_x + $rcl_h}] 1 $left 2 [expr {$rcl_x + $rcl_h}]] {
    vwire metal1 $x [expr {[rcl_y $k] - 0.23}] [expr {[rcl_y [expr {$k + 1}]] + 0.23}] 0.3
}
via $left [rcl_y 0] 1 3 1
pad metal2 $left [rcl_y 0]
vwire metal3 $left [rcl_y 0] [expr {$track(g4) - 0.15}] 0.36
hwire metal3 $track(g4) [expr {$a4 - 0.18}] $left
via $left [rcl_y 3] 1 3 1
pad metal2 $left [rcl_y 3]
hwire metal3 $track(c4) [expr {$a4 + 1.35}] [expr {$left + 0.18}]

# ---------------------------------------------------------------------------
# Common stage
# ---------------------------------------------------------------------------
# In the band of bit 3, after its driver: q -> qb (MHI), qb -> hy (MHS,
# starved), hy -> hyb (MHB), hyb -> hold (MHD), qb -> qs (MSL, starved).
# Each column has its N and P stripes one above the other; MHS is drawn
# mirrored so that its source lands on the hys bar alone. CH lies over the
# stage on Metal5 and TopMetal1.

band 3
set xc 18.0
set e_i [expr {$xc + 0.3}]
set e_s [expr {$xc + 2.17}]
set e_b [expr {$xc + 3.5}]
set e_d [expr {$xc + 0.3 + 2 * 2.38}]
set e_l [expr {$xc + 6.3 + 2.38}]

starving_row mhss [expr {$xc + 0.3}] 2
set sls [starving_row msls [expr {$xc + 6.3}] 8]
hwire metal1 $y_sgate 16.8 [expr {$xc + 6.4}] 0.16
sk_bar [expr {$e_s + 0.51}]
sk_bar [concat $e_l $sls]

# narrow N stripes take their via below the contact, clear of the gate
proc narrow_via {x} {
    vwire metal1 $x 2.1 2.43 0.28
    return 2.265
}

foreach {name e wn wp order} [list mhi $e_i 0.3 0.6 sd  mhs $e_s 0.3 0.6 ds \
                                   mhb $e_b 0.3 0.6 sd  mhd $e_d 0.3 0.6 sd  msl $e_l 0.6 1.2 sd] {
    mos ${name}n sg13_lv_nmos $e $y_nrow $wn 0.13 1 up
    mos ${name}p sg13_lv_pmos $e $y_prow $wp 0.13 1 down
    lassign [expr {$order eq "sd" ? [list $e [expr {$e + 0.51}]] : [list [expr {$e + 0.51}] $e]}] src out
    to_vdd $src
    set ny [expr {$wn < 0.6 ? [narrow_via $out] : $y_nvia}]
    drain $out $ny
    link [expr {$e + 0.255}] [gate ${name}n]
    set out_x($name) $out
    set src_x($name) $src
}
foreach name {mhi mhb mhd} {
    narrow_via $src_x($name)
    to_vss $src_x($name) 2.265
}
vwire metal1 $src_x(mhs) [lindex $y_sk 0] 2.43
to_sk $src_x(msl)

# q into MHI, qb out along its track to MHS, MSL and the spine
escape [expr {$e_i - 0.75}] [expr {$e_i + 0.355}]
riser [expr {$e_i - 0.6}] $track(q)
hwire metal3 $track(q) [expr {$e_i - 0.78}] $right
cut via2 $out_x(mhi) $track(qb_c)
foreach {name e} [list mhs $e_s msl $e_l] {
    escape [expr {$e - 0.75}] [expr {$e + 0.355}]
    via [expr {$e - 0.6}] $y_esc 2 3 1
    vwire metal2 [expr {$e - 0.6}] [expr {$y_esc - 0.2}] [expr {$y_esc + 0.2}] 0.36
    cut via1 [expr {$e - 0.6}] $y_esc
}
hwire metal3 $track(qb_c) [expr {$out_x(mhi) - 0.18}] $spine_x(qb)
via $spine_x(qb) $track(qb_c) 3 4 1

# hy into MHB and hyb into MHD over Metal2 jumpers
foreach {name from} {mhb mhs mhd mhb} {
    set e [set e_[string index $name 2]]
    escape [expr {$e - 0.65}] [expr {$e + 0.355}]
    cut via1 [expr {$e - 0.5}] $y_esc
    hwire metal2 $y_esc [expr {$out_x($from) - 0.13}] [expr {$e - 0.35}]
}

# qs and hold out to their spines
cut via2 $out_x(msl) $track(qs)
hwire metal3 $track(qs) $spine_x(qs) [expr {$out_x(msl) + 0.18}]
cut via2 $out_x(mhd) $track(hold_c)
hwire metal3 $track(hold_c) [expr {$out_x(mhd) - 0.18}] $spine_x(hold)
via $spine_x(hold) $track(hold_c) 3 4 1

# CH: top plate on hy through a Metal5 island, bottom plate to vss
set ch_x 23.6
set ch_y 3.7
box values 0 0 0 0
getcell [magic::gencell_makecell sg13g2::cap_cmim w 3.6 l 3.6] child 0 0 parent [um $ch_x] [um [gy $ch_y]]
identify CH
via $out_x(mhs) $track(hold_c) 2 5 1
pad metal3 $out_x(mhs) $track(hold_c)
pad metal4 $out_x(mhs) $track(hold_c)
lrect metal5 [expr {$out_x(mhs) - 0.31}] [expr {$track(hold_c) - 0.31}] [expr {$out_x(mhs) + 0.31}] [expr {$track(hold_c) + 0.31}]
cut via5 $out_x(mhs) $track(hold_c)
lrect metal6 [expr {$out_x(mhs) - 0.7}] [expr {$ch_y - 1.6}] [expr {$ch_x - 1.2}] [expr {$ch_y + 1.6}]
set vss_x [expr {$xc + 6.3 + 2 * 2.38}]
lrect metal5 [expr {$ch_x + 1.9}] -0.2 [expr {$vss_x + 0.3}] 1.5
via $vss_x 0 2 5 1
pad metal3 $vss_x 0
pad metal4 $vss_x 0

# ---------------------------------------------------------------------------
# snspd strap, vss spine, load and spines
# ---------------------------------------------------------------------------
# RLOAD is two equal rhigh segments joined at the top. Each is shortened by
# half the 160 ohm of the extra pair of heads, so that the extracted load
# equals the schematic's single 13.45 um resistor.

band 7
set top [expr {7 * $H}]
rect metal1 [lindex $strap 0] 0 [lindex $strap 1] [expr {$top - $H / 4 + 0.35}]
rect metal2 [lindex $spine 0] -0.15 [lindex $spine 1] [expr {$top + 0.15}]

set load_l 6.67
set load_y [expr {0.7 + $load_l / 2 + 0.43}]
box values 0 0 0 0
getcell [magic::gencell_makecell sg13g2::rhigh w 1 l $load_l nx 2 bar 0 guard 0 vias 0 doports 0] \
    child 0 0 parent 1.24um [um $load_y]
identify RLOAD
set head_top    [expr {$load_y + $load_l / 2 + 0.28}]
set head_bottom [expr {$load_y - $load_l / 2 - 0.28}]
hwire metal1 $head_top    0.02 2.46
hwire metal1 $head_bottom 0.02 0.98
hwire metal1 $head_bottom 1.5  [lindex $strap 0]
hwire metal2 $head_bottom 0.36 [lindex $spine 1]
cut via1 0.5 $head_bottom

foreach net {qs vbn} {
    rect metal4 [expr {$spine_x($net) - 0.15}] 0 [expr {$spine_x($net) + 0.15}] [expr {$top - 0.2}]
}
foreach net {hold qb} {
    rect metal4 [expr {$spine_x($net) - 0.15}] [expr {2 * $H + 0.2}] [expr {$spine_x($net) + 0.15}] [expr {4 * $H + 0.4}]
}

# vdd rails joined at the right edge
rect metal2 [expr {$right - 0.45}] -0.15 [expr {$right - 0.15}] [expr {6 * $H + 0.15}]
foreach i {0 2 4 6} {cut via1 [expr {$right - 0.3}] [expr {$i * $H}]}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin vdd    metal1 [expr {$right - 1.5}] -0.15 $right 0.15
pin vss    metal2 [lindex $spine 0] -0.15 [lindex $spine 1] 0.5
pin snspd  metal1 [lindex $strap 0] 0 [lindex $strap 1] 0.5
pin vbn    metal4 [expr {$spine_x(vbn) - 0.15}] 0 [expr {$spine_x(vbn) + 0.15}] 0.5
band 3
pin q      metal3 [expr {$right - 0.5}] [gy [expr {$track(q) - 0.15}]] $right [gy [expr {$track(q) + 0.15}]]
for {set bit 6} {$bit >= 0} {incr bit -1} {
    band [expr {6 - $bit}]
    set y [expr {$bit == 3 ? $track(low) : $track(quench)}]
    pin quench$bit metal3 [expr {$right - 0.5}] [gy [expr {$y - 0.15}]] $right [gy [expr {$y + 0.15}]]
}

# ---------------------------------------------------------------------------
# Cuts and GDS
# ---------------------------------------------------------------------------

band 7
foreach c $cuts {
    lassign $c type x y
    set h [expr {$type eq "via5" ? 0.31 : 0.1}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

file mkdir $out_dir
select top cell
gds write $gds
quit -noprompt
