# ---------------------------------------------------------------------------
# nwr_comp.tcl   layout of the hysteretic threshold comparator
# ---------------------------------------------------------------------------

set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/layout"}]
file mkdir $out_dir

# Magic exits 0 after a script error, so a stale GDS must not survive one.
file delete -force $out_dir/nwr_comp.gds

cellname create nwr_comp
load nwr_comp

# ---------------------------------------------------------------------------
# Helpers (lengths in um)
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via stack from metal $low to metal $high. Pads are painted at once and
# the cuts at the end, so that no later wire is painted over a cut.
set cuts {}
proc via {x y {low 1} {high 2}} {
    for {set level $low} {$level <= $high} {incr level} {
        set h [expr {$level == $low || $level == $high ? 0.15 : 0.2}]
        rect m$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set level $low} {$level < $high} {incr level} {
        lappend ::cuts [list via$level $x $y]
    }
}

# Transistor with its channel centred on (x, y), gate contact on the top or
# bottom side. The generator centres its cell on the poly, so a one-sided
# gate contact moves the channel by 0.095 um, which is undone here.
array set cells {}
proc fet {name model w l x y side {nf 1}} {
    set key [list $model $w $l $side $nf]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$model \
            w $w l $l nf $nf m 1 \
            topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
            guard 0 conn_gates [expr {$nf > 1}] \
            viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    set shift [expr {$side eq "top" ? 0.095 : -0.095}]
    box values 0 0 0 0
    getcell $::cells($key) child 0 0 parent ${x}um [expr {$y + $shift}]um
    identify $name
}

# Tap row 0.3 um high, centred on y
proc tap {diff x1 x2 y} {
    set cont [dict get {psd psc nsd nsc} $diff]
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# From the bottom: vss rail, NMOS row, Metal3 channel, input pair in its own
# n-well on tail with the other PMOS to its right, Metal3 channel, tail
# source MT, vdd rail. The MIM capacitor covers the whole cell.

set y_vss         2.0     ;# rail centres
set y_vdd         14.5
set y_nmos        3.25    ;# channel centres
set y_pair        7.0
set y_mt          12.6
set y_right       6.0     ;# channel bottom of the PMOS right of the pair

# Metal3 tracks
set track(det)   3.7
set track(b)     3.0
set track(o)     5.1     ;# o on the left, n1 on the right
set track(n1)    5.1
set track(tail)  9.6
set track(vbp)   10.2
set track(vdd)   10.8

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------

hwire m1 $y_vss 0 20.6 0.6
tap psd 0.3 20.3 $y_vss

hwire m1 $y_vdd 0 20.6 0.6
tap nsd 1.0 20.0 $y_vdd

rect nwell 0.6 11.1 20.3 15.0
rect nwell 8.6 5.69 20.3 11.1
rect nwell 1.15 5.69 6.75 9.29

# ---------------------------------------------------------------------------
# Input pair: dummy, M2, M1, M1, M2, dummy on a 0.78 um pitch
# ---------------------------------------------------------------------------
# M1 takes the two inner fingers and M2 the two outer ones, so both have
# one centroid. The dummies are shorted to b, a low-impedance node.

set pitch   0.78
set x_pair  2.0
set i 0
foreach side {bottom top bottom bottom top bottom} {
    set gate_x($i) [expr {$x_pair + $i * $pitch}]
    fet pair$i sg13_lv_pmos 2 0.4 $gate_x($i) $y_pair $side
    incr i
}
for {set k 0} {$k <= 6} {incr k} {
    set strip_x($k) [expr {$x_pair + ($k - 0.5) * $pitch}]
}

# dummies and outer strips on b
foreach {d left right} {0 0 1 5 5 6} {
    rect m1 [expr {$strip_x($left) - 0.13}] 5.55 [expr {$strip_x($right) + 0.13}] 5.95
    vwire m1 $strip_x($left) 5.55 6.1 0.26
    vwire m1 $strip_x($right) 5.55 6.1 0.26
    via $gate_x($d) 5.7
    vwire m2 $gate_x($d) $track(b) 5.7
    via $gate_x($d) $track(b) 2 3
}

# vamp strap under the M1 fingers, out to the left on Metal3
hwire m1 5.78 3.2 4.54 0.16
via 3.35 5.7 1 3
hwire m3 5.7 0 3.55

# vthr strap over the M2 fingers, out to the left on Metal1
hwire m1 8.22 0 5.32 0.16

# o from the centre strip down to the M4 drain
via $strip_x(3) 6.5
vwire m2 $strip_x(3) $track(o) 6.65
via $strip_x(3) $track(o) 2 3

# tail strips up to the tail track, through the well tap
tap nsd 1.6 6.3 8.83
hwire m1 8.83 1.55 6.35 0.16
foreach k {2 4} {
    via $strip_x($k) 7.5
    via $strip_x($k) 8.83
    vwire m2 $strip_x($k) 7.5 $track(tail)
    via $strip_x($k) $track(tail) 2 3
}

# ---------------------------------------------------------------------------
# Mirror M3, M4 under the pair, each with a dummy on its outer side
# ---------------------------------------------------------------------------
# Strips from the left: vss, vss, b | o, vss, vss. M4 sits far enough right
# that its drain drops from the o track clear of the pair dummy's riser.

set y_mirror 3.0
fet dummy_l sg13_lv_nmos 1 2 1.5   $y_mirror top
fet M3      sg13_lv_nmos 1 2 3.88  $y_mirror top
fet M4      sg13_lv_nmos 1 2 7.79  $y_mirror top
fet dummy_r sg13_lv_nmos 1 2 10.17 $y_mirror top

foreach x {0.31 2.69 8.98 11.36} {
    vwire m1 $x $y_vss 3.43 0.26
}
rect m1 0.18 3.07 1.5 3.8
rect m1 10.17 3.07 11.49 3.8

# gate bar on b, diode to the M3 drain
hwire m1 3.72 3.88 7.79 0.16
rect m1 4.94 3.07 5.2 3.8
via 3.88 3.72
vwire m2 3.88 3.72 $track(b)
via 3.88 $track(b) 2 3

# M4 drain from the o track
via 6.6 3.15
vwire m2 6.6 3.15 $track(o)
via 6.6 $track(o) 2 3

# ---------------------------------------------------------------------------
# Output NMOS: M7 (gate o, drain n1) and M9 (gate n1, drain det)
# ---------------------------------------------------------------------------
# Each gate is taken out sideways on Metal1, clear of the drain's Metal2.

fet M7 sg13_lv_nmos 2 0.2 12.2 4.0 top
vwire m1 11.91 $y_vss 4.93 0.26
hwire m1 5.22 8.75 12.2 0.16
via 8.9 5.22
via 12.49 4.0
vwire m2 12.49 4.0 $track(n1)
via 12.49 $track(n1) 2 3

fet M9 sg13_lv_nmos 0.5 0.13 16.61 $y_nmos top
vwire m1 16.355 $y_vss 3.43 0.26
hwire m1 3.72 15.66 16.61 0.16
via 15.81 3.72
vwire m2 15.81 3.72 5.55
via 15.81 $track(n1) 2 3
via 16.865 $y_nmos
vwire m2 16.865 $y_nmos $track(det)
via 16.865 $track(det) 2 3

# ---------------------------------------------------------------------------
# PMOS right of the pair: M5, M6 (steering), MH, M8, M10
# ---------------------------------------------------------------------------

set y_small [expr {$y_right + 0.15}]
fet M5  sg13_lv_pmos 0.3 0.13 9.6 $y_small bottom
fet M6  sg13_lv_pmos 0.3 0.13 11.0 $y_small bottom
fet MH  sg13_lv_pmos 0.35 2 13.6 [expr {$y_right + 0.175}] bottom
fet M8  sg13_lv_pmos 2 2 17.0 [expr {$y_right + 1.0}] top
fet M10 sg13_lv_pmos 1 0.13 19.4 [expr {$y_right + 0.5}] bottom

# s: sources of M5, M6 and drain of MH
hwire m1 7.1 9.725 12.54 0.26
foreach x {9.855 10.745 12.41} {
    vwire m1 $x 6.07 7.23 0.26
}

# M5 drain o, jogged left past its own gate, down to the M7 gate
vwire m1 9.345 6.07 6.7 0.26
via 9.345 6.55
hwire m2 6.55 8.75 9.495
vwire m2 8.9 $track(o) 6.7
via 8.9 $track(o) 2 3

# M6 drain b, jogged right
vwire m1 11.255 6.07 6.7 0.26
via 11.255 6.55
hwire m2 6.55 11.105 11.95
vwire m2 11.8 $track(b) 6.7
via 11.8 $track(b) 2 3

# gates of M5 (n1) and M6 (det)
via 9.6 5.72
vwire m2 9.6 $track(n1) 5.72
via 9.6 $track(n1) 2 3
via 11.0 5.72
vwire m2 11.0 $track(det) 5.72
via 11.0 $track(det) 2 3

# MH: gate vbp and source vdd up
via 13.6 5.72
vwire m2 13.6 5.72 $track(vbp)
via 13.6 $track(vbp) 2 3
vwire m1 14.79 6.07 6.7 0.26
via 14.79 6.55
vwire m2 14.79 6.55 $track(vdd)
via 14.79 $track(vdd) 2 3

# M8: drain n1 down, gate vbp and source vdd up
vwire m1 15.81 5.4 7.0 0.26
via 15.81 5.55
via 17.0 8.3
vwire m2 17.0 8.3 $track(vbp)
via 17.0 $track(vbp) 2 3
via 18.19 7.0
vwire m2 18.19 7.0 $track(vdd)
via 18.19 $track(vdd) 2 3

# M10: gate n1 down, source vdd up, drain det jogged right and down
via 19.4 5.72
vwire m2 19.4 $track(n1) 5.72
via 19.4 $track(n1) 2 3
via 19.145 6.75
vwire m2 19.145 6.75 $track(vdd)
via 19.145 $track(vdd) 2 3
via 19.655 6.25
hwire m2 6.25 19.505 20.35
vwire m2 20.2 $track(det) 6.4
via 20.2 $track(det) 2 3

# ---------------------------------------------------------------------------
# Tail source MT: six 2 um fingers, strips alternate tail and vdd
# ---------------------------------------------------------------------------

set x_mt 8.6
fet MT sg13_lv_pmos 2 2 $x_mt $y_mt bottom 6
for {set k 0} {$k <= 6} {incr k} {
    set x [expr {$x_mt + ($k - 3) * 2.38}]
    if {$k % 2 == 0} {
        via $x $y_mt
        vwire m2 $x $track(tail) $y_mt
        via $x $track(tail) 2 3
    } else {
        vwire m1 $x 13.5 $y_vdd 0.26
    }
}

# gate strap to the vbp track, one vdd strip to the vdd track
via 12.2 11.3
vwire m2 12.2 $track(vbp) 11.3
via 12.2 $track(vbp) 2 3
via 8.6 12.2
vwire m2 8.6 $track(vdd) 12.2
via 8.6 $track(vdd) 2 3

# ---------------------------------------------------------------------------
# Metal3 tracks
# ---------------------------------------------------------------------------

hwire m3 $track(det)  11.0 23.3
hwire m3 $track(b)    2.0  11.8
hwire m3 $track(o)    3.95 8.9
hwire m3 $track(n1)   9.6  19.4
hwire m3 $track(tail) 1.46 22.5
hwire m3 $track(vbp)  0    17.0
hwire m3 $track(vdd)  8.6  19.145

# ---------------------------------------------------------------------------
# Tail capacitor CT over the cell
# ---------------------------------------------------------------------------
# Top plate (TopMetal1) on tail, bottom plate (Metal5) on vdd. The top plate
# is taken right, off the MIM, to a TopVia1 on a Metal5 island.

set ct [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]
box values 0 0 0 0
getcell $ct child 0 0 parent 10.6um 10.6um
identify CT

rect m6 20.0 8.6 23.3 10.6
rect m5 22.0 9.1 23.0 10.1
lappend cuts {via5 22.5 9.6}
via 22.5 $track(tail) 3 5

foreach x {4.0 11.0 18.0} {
    via $x $y_vdd 1 5
}

# ---------------------------------------------------------------------------
# Cuts and ports
# ---------------------------------------------------------------------------

foreach cut $cuts {
    lassign $cut layer x y
    set h [expr {$layer eq "via5" ? 0.31 : 0.1}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

pin vdd  m1  0     14.2   1.4   14.8
pin vss  m1  0     1.7    1.4   2.3
pin vbp  m3  0     10.05  0.4   10.35
pin vamp m3  0     5.55   0.4   5.85
pin vthr m1  0     8.14   0.4   8.3
pin det  m3  22.9  3.55   23.3  3.85

gds write $out_dir/nwr_comp.gds
quit -noprompt
