# ---------------------------------------------------------------------------
# nwr_servo.tcl   layout of the servo OTA and Miller bank
# ---------------------------------------------------------------------------

set cell    nwr_servo
set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/layout"}]
file mkdir $out_dir

# Magic exits 0 after a script error, so a stale GDS must not survive one.
file delete -force $out_dir/$cell.gds

drc off
cellname rename (UNNAMED) $cell
load $cell

# ---------------------------------------------------------------------------
# Drawing helpers (um)
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Wire along x or y between centre points
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc path {layer args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 ne ""} {wire $layer $x1 $y1 $x2 $y2}
    }
}

# Via with 0.4 um pads; cut lands on the device's own metal
array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc via {type x y {lower_pad 1}} {
    lassign $::via_metals($type) lower upper
    if {$lower_pad} {rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc cut {type x y} {via $type $x $y 0}

proc stack {x y types} {
    foreach type $types {via $type $x $y}
}

# Generator cell with its origin at (x, y). The generators draw no vias of
# their own: theirs break the Metal2 spacing on small devices.
proc device {name generator x y orient args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args doports 0]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
set novia {viasrc 0 viadrn 0 viagate 0}
set roomy {guard 1 set_x_to_guard 1.2 set_y_to_guard 1.2}

# Minimum-length devices sit in rings pushed out by 1.2 um, with room to widen
# a gate contact outwards (side 1 top, -1 bottom) and to lead a strip sideways
# to a via1 or to the ring. An unused contact is widened too (Metal1 area).
proc gate_contact {x y w side {used 1}} {
    set g [expr {$y + $side * ($w / 2.0 + 0.22)}]
    rect m1 [expr {$x - 0.15}] [expr {min($g - $side * 0.08, $g + $side * 0.3)}] \
            [expr {$x + 0.15}] [expr {max($g - $side * 0.08, $g + $side * 0.3)}]
    if {$used} {cut via1 $x [expr {$g + $side * 0.11}]}
}

proc ear {x y side {to_ring 0}} {
    set inner [expr {$x + $side * 0.125}]
    set outer [expr {$x + $side * ($to_ring ? 1.6 : 1.0)}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y - 0.08}] [expr {max($inner, $outer)}] [expr {$y + 0.08}]
    if {!$to_ring} {via via1 [expr {$x + $side * 0.8}] $y}
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set width        130.0
set height        54.0

set mirror_x      64.2
set mirror_y       2.13
set mirror_pitch  20.44
set dummy_offset  51.9
set pair_x        13.0
set pair_y         8.1
set pair_pitch     2.38
set tail_x        [expr {$pair_x + 10.24}]
set tail_y        11.97
set inv_x         {63.5 58.5}
set inv_p_y       15.1
set inv_n_y       19.85
set switch_s      70.5
set switch_t      74.7
set centre_y      30.0
set switch_y      [list [expr {$centre_y + 5.2}] $centre_y [expr {$centre_y - 5.2}]]
set array_x       [expr {$width - 0.5 - 23.45}]
set res_x         39.8
set res_y         49.5

set vss_rail      {0 0.6}
set vdd_rail      {13.1 13.8}
set da_bus         4.4
set vservo_track   5.2
set vset_track     5.95
set inp_track     10.6
set vbp_track     14.5
set tap_track     17.5
set mn_track      [expr {$height - 0.4}]
set n_bus         [list [expr {[lindex $inv_x 0] - 0.8}] [expr {[lindex $inv_x 1] - 0.8}]]
set miller_bus    {67.0 60.8}
set mn_bus        68.0
set vservo_spine  77.6
set jog_near      79.0
set jog_far       80.0
set vservo_drop   81.0

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Pair fingers from left: dummy, Mb, Ma, Ma, Mb, dummy
device pair sg13_lv_pmos $pair_x $pair_y 0 w 2 l 2 nf 6 conn_gates 0 guard 1 {*}$novia
device tail sg13_lv_pmos $tail_x $tail_y 0 w 0.4 l 20 guard 1 {*}$novia

# Mirror fingers from left: Mc, Md, Md, Mc (each half of its device), all
# gates on da. The ring is stretched along x to hold a dummy at each end.
device mirror sg13_lv_nmos $mirror_x $mirror_y 0 w 0.25 l 20 nf 4 conn_gates 1 botc 0 \
    guard 1 set_x_to_guard 21.7 set_y_to_guard 1.2 {*}$novia
foreach side {-1 1} name {dummy_left dummy_right} {
    device $name sg13_lv_nmos [expr {$mirror_x + $side * $dummy_offset}] $mirror_y 0 \
        w 0.25 l 20 botc 0 guard 0 {*}$novia
}

foreach row {1 2 3} y $switch_y {
    device s$row sg13_lv_nmos $switch_s $y 0 w 1 l 0.13 {*}$roomy {*}$novia
    device t$row sg13_lv_nmos $switch_t $y 0 w 1 l 0.13 {*}$roomy {*}$novia
}

foreach code {0 1} x $inv_x {
    device mp$code sg13_lv_pmos $x $inv_p_y 0 w 0.5 l 0.13 {*}$roomy {*}$novia
    device mn$code sg13_lv_nmos $x $inv_n_y 0 w 0.3 l 0.13 {*}$roomy {*}$novia
}

# Eight equal rhigh segments, turned to run along x
device resistors rhigh $res_x $res_y 90 w 0.5 l 77.25 nx 8 bar 0 guard 0

# Miller units in a 2 x 2 array around an 8 um cross-shaped channel
foreach {unit dx dy} {c0 -1 1  c1 1 1  c2 1 -1  c3 -1 -1} {
    device $unit cap_cmim [expr {$array_x + $dx * 13.725}] [expr {$centre_y + $dy * 13.725}] 0 \
        w 18.25 l 18.25
}

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------

lassign $vss_rail bottom top
rect m1 0 $bottom $width $top
pin vss m1 0 $bottom 0.6 $top

lassign $vdd_rail bottom top
rect m1 0 $bottom [expr {[lindex $inv_x 0] + 2.5}] $top
pin vdd m1 0 $bottom 0.6 $top

# The pair and tail rings face long gate contacts, so they join vdd through
# narrow straps: a wide rail merged onto such a ring breaks M1.e.
foreach x [list [expr {$tail_x - 8.0}] [expr {$tail_x + 8.0}]] {
    rect m1 [expr {$x - 0.14}] [expr {$tail_y + 0.8}] [expr {$x + 0.14}] [expr {$bottom + 0.1}]
}
set x [expr {$pair_x + 5.6}]
rect m1 [expr {$x - 0.14}] [expr {$pair_y + 1.6}] [expr {$x + 0.14}] [expr {$tail_y - 0.8}]
rect nwell [expr {$pair_x - 8.11}] [expr {$pair_y - 2.05}] [expr {$tail_x + 11.16}] [expr {$tail_y + 1.25}]

# Switch and inverter rings down to the mirror ring
lassign $switch_y y1 y2 y3
set x [expr {$switch_t + 1.685}]
rect m1 [expr {$x - 0.3}] [expr {$mirror_y + 1.6}] $x [expr {$y1 + 2.0}]
rect m1 [expr {[lindex $inv_x 1] - 1.685}] [expr {$inv_n_y + 1.64}] $x [expr {$inv_n_y + 2.1}]
foreach y $switch_y {
    rect m1 [expr {$switch_s + 1.6}] [expr {$y + 0.9}] [expr {$switch_t - 1.6}] [expr {$y + 1.18}]
}

# ---------------------------------------------------------------------------
# Input and nulling resistors
# ---------------------------------------------------------------------------

# Rows 3 to 0 form Rin0..Rin3 (vamp to inp), rows 4 to 7 Rn0..Rn3 (vamp to
# mn). Both strings start at the vamp pin, so the port carries only their
# two contact heads.
set res_left  [expr {$res_x - 38.865}]
set res_right [expr {$res_x + 38.865}]
proc res_row {i} {expr {$::res_y + ($i - 3.5) * 0.98}}
proc res_link {x i j} {
    rect m2 [expr {$x - 0.185}] [expr {[res_row $i] - 0.18}] [expr {$x + 0.185}] [expr {[res_row $j] + 0.18}]
}

foreach {i j} {1 2  5 6} {res_link $res_left $i $j}
foreach {i j} {0 1  2 3  4 5  6 7} {res_link $res_right $i $j}
pin vamp m2 0 [expr {[res_row 3] - 0.18}] [expr {$res_left + 0.185}] [expr {[res_row 4] + 0.18}]

via via2 $res_left [res_row 0]
wire m3 $res_left [res_row 0] $res_left $inp_track
via via2 $res_left $inp_track

path m2 $res_left [res_row 7] $res_left $mn_track $mn_bus $mn_track
via via2 $mn_bus $mn_track

# ---------------------------------------------------------------------------
# Pair and tail
# ---------------------------------------------------------------------------

proc pair_strip {k} {expr {$::pair_x + ($k - 3) * $::pair_pitch}}
proc pair_gate {k} {expr {$::pair_x + ($k - 2.5) * $::pair_pitch}}

# Gate contact of the pair widened towards the channel for a via1
proc pair_contact {k side} {
    set x [pair_gate $k]
    set y [expr {$::pair_y + $side * 1.15}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    cut via1 $x $y
}

# vservo on the outer strips. The dummies sit on vservo, not da, because
# Magic books all Metal1 of a dummy's net as the dummy's junction area.
foreach {a b g} {0 1 0  5 6 5} {
    cut via1 [pair_strip $a] $pair_y
    cut via1 [pair_strip $b] $pair_y
    wire m2 [pair_strip $a] $pair_y [pair_strip $b] $pair_y
    via via2 [pair_gate $g] $pair_y
    wire m3 [pair_gate $g] $pair_y [pair_gate $g] $vservo_track
    via via2 [pair_gate $g] $vservo_track
}
wire m2 [pair_gate 0] $vservo_track $vservo_spine $vservo_track

# Dummy gates to their outer strip
rect m1 [expr {[pair_strip 0] - 0.15}] [expr {$pair_y + 0.8}] [expr {[pair_strip 0] + 0.74}] [expr {$pair_y + 1.325}]
rect m1 [expr {[pair_strip 6] - 0.74}] [expr {$pair_y + 0.8}] [expr {[pair_strip 6] + 0.15}] [expr {$pair_y + 1.325}]

# inp on the top contacts of Ma
rect m1 [expr {$pair_x - 0.4}] [expr {$pair_y + 1.115}] [expr {$pair_x + 0.4}] [expr {$pair_y + 1.325}]
pair_contact 2 1
wire m2 [pair_gate 2] [expr {$pair_y + 1.15}] [pair_gate 2] $inp_track
wire m2 $res_left $inp_track [pair_gate 2] $inp_track

# vset on the bottom contacts of Mb
foreach g {1 4} {
    pair_contact $g -1
    wire m2 [pair_gate $g] [expr {$pair_y - 1.15}] [pair_gate $g] $vset_track
}
wire m2 0.3 $vset_track [pair_gate 4] $vset_track
pin vset m2 0 [expr {$vset_track - 0.15}] 0.6 [expr {$vset_track + 0.15}]

# da down to the mirror
cut via1 $pair_x [expr {$pair_y - 0.6}]
via via2 $pair_x [expr {$pair_y - 0.6}]
wire m3 $pair_x [expr {$pair_y - 0.6}] $pair_x $da_bus
via via2 $pair_x $da_bus

# tail up to the tail drain
foreach k {2 4} {
    cut via1 [pair_strip $k] [expr {$pair_y + 0.6}]
    via via2 [pair_strip $k] [expr {$pair_y + 0.6}]
}
wire m3 [pair_strip 2] [expr {$pair_y + 0.6}] [pair_strip 4] [expr {$pair_y + 0.6}]
wire m3 $pair_x [expr {$pair_y + 0.6}] $pair_x $tail_y
rect m1 [expr {$tail_x - 10.42}] [expr {$tail_y - 0.13}] [expr {$tail_x - 10.06}] [expr {$tail_y + 0.13}]
cut via1 $pair_x $tail_y
via via2 $pair_x $tail_y

# Tail source and gate
rect m1 [expr {$tail_x + 10.06}] [expr {$tail_y - 0.13}] [expr {$tail_x + 10.78}] [expr {$tail_y + 0.13}]
rect m1 [expr {$tail_x - 0.2}] [expr {$tail_y + 0.2}] [expr {$tail_x + 0.2}] [expr {$tail_y + 0.5}]
cut via1 $tail_x [expr {$tail_y + 0.35}]
path m2 $tail_x [expr {$tail_y + 0.35}] $tail_x $vbp_track 0.3 $vbp_track
pin vbp m2 0 [expr {$vbp_track - 0.15}] 0.6 [expr {$vbp_track + 0.15}]

# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------

proc mirror_strip {k} {expr {$::mirror_x + ($k - 2) * $::mirror_pitch}}

# Strips down inside the ring

foreach k {1 3} {
    set x [mirror_strip $k]
    rect m1 [expr {$x - 0.13}] [expr {$mirror_y - 1.6}] [expr {$x + 0.13}] [expr {$mirror_y - 0.015}]
}
foreach k {0 2 4} {
    set x [mirror_strip $k]
    rect m1 [expr {$x - 0.13}] [expr {$mirror_y - 0.75}] [expr {$x + 0.13}] [expr {$mirror_y - 0.015}]
    via via1 $x [expr {$mirror_y - 0.75}]
}

# Mc drains to the gate row
foreach k {0 4} {
    set x [mirror_strip $k]
    rect m1 [expr {$x - 0.13}] [expr {$mirror_y - 0.1}] [expr {$x + 0.13}] [expr {$mirror_y + 0.33}]
}
set x [mirror_strip 0]
wire m2 $x [expr {$mirror_y - 0.75}] $x $da_bus
rect m2 [expr {$pair_x - 0.2}] [expr {$da_bus - 0.2}] [expr {$x + 0.2}] [expr {$da_bus + 0.2}]

# vservo from the shared Md drain
set x [mirror_strip 2]
via via2 $x [expr {$mirror_y - 0.75}]
rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $vservo_track
via via2 $x $vservo_track
pin vservo m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6

# Dummies tied to vss
foreach side {-1 1} {
    set x [expr {$mirror_x + $side * $dummy_offset}]
    foreach s {-1 1} {
        set strip [expr {$x + $s * 10.22}]
        rect m1 [expr {$strip - 0.13}] [expr {$mirror_y - 1.6}] [expr {$strip + 0.13}] [expr {$mirror_y - 0.015}]
    }
    rect m1 [expr {$x - 0.15}] [expr {$mirror_y + 0.17}] [expr {$x + 0.15}] [expr {$mirror_y + 1.6}]
}

# ---------------------------------------------------------------------------
# Code inverters
# ---------------------------------------------------------------------------

foreach x $inv_x bus $miller_bus {
    gate_contact $x $inv_p_y 0.5 1
    gate_contact $x $inv_p_y 0.5 -1 0
    gate_contact $x $inv_n_y 0.3 -1
    gate_contact $x $inv_n_y 0.3 1 0
    wire m2 $x [expr {$inv_p_y + 0.58}] $x [expr {$inv_n_y - 0.48}]
    wire m2 $x $tap_track $bus $tap_track
    via via2 $bus $tap_track
    foreach y [list $inv_p_y $inv_n_y] {
        ear $x $y -1
        ear $x $y 1 1
        via via2 [expr {$x - 0.8}] $y
    }
}

# ---------------------------------------------------------------------------
# Switch rows
# ---------------------------------------------------------------------------

# Row k holds Sk (mn to plate node, left) and Tk (plate node to vservo)
lassign $miller_bus miller0 miller1
lassign $n_bus n0 n1
set plate_x [expr {($switch_s + $switch_t) / 2.0}]

foreach y $switch_y miller [list $miller0 $miller1 $miller1] code [list $n0 $n1 $n1] {
    gate_contact $switch_s $y 1 1
    gate_contact $switch_s $y 1 -1 0
    gate_contact $switch_t $y 1 -1
    gate_contact $switch_t $y 1 1 0
    ear $switch_s $y -1
    ear $switch_s $y 1
    ear $switch_t $y -1
    ear $switch_t $y 1

    # Terminals
    wire m2 $mn_bus $y [expr {$switch_s - 0.8}] $y
    via via2 $mn_bus $y
    wire m2 [expr {$switch_s + 0.8}] $y [expr {$switch_t - 0.8}] $y
    via via2 $plate_x $y
    wire m2 [expr {$switch_t + 0.8}] $y $vservo_spine $y

    # Gates, out to the left inside the rings
    rect m2 [expr {$switch_s - 0.2}] [expr {$y + 0.63}] [expr {$switch_s + 0.2}] [expr {$y + 1.45}]
    wire m2 $switch_s [expr {$y + 1.3}] $miller [expr {$y + 1.3}]
    via via2 $miller [expr {$y + 1.3}]
    rect m2 [expr {$switch_t - 0.2}] [expr {$y - 1.45}] [expr {$switch_t + 0.2}] [expr {$y - 0.63}]
    wire m2 $switch_t [expr {$y - 1.3}] $code [expr {$y - 1.3}]
    via via2 $code [expr {$y - 1.3}]
}

# Buses
rect m3 [expr {$miller0 - 0.15}] 0 [expr {$miller0 + 0.15}] [expr {$y1 + 1.45}]
rect m3 [expr {$miller1 - 0.15}] 0 [expr {$miller1 + 0.15}] [expr {$y2 + 1.45}]
pin miller0 m3 [expr {$miller0 - 0.15}] 0 [expr {$miller0 + 0.15}] 0.6
pin miller1 m3 [expr {$miller1 - 0.15}] 0 [expr {$miller1 + 0.15}] 0.6
wire m3 $n0 $inv_p_y $n0 [expr {$y1 - 1.3}]
wire m3 $n1 $inv_p_y $n1 [expr {$y2 - 1.3}]
wire m3 $mn_bus $mn_track $mn_bus $y3
wire m2 $vservo_spine $vservo_track $vservo_spine $y1 0.4

# ---------------------------------------------------------------------------
# Miller array
# ---------------------------------------------------------------------------

# Each top plate reaches the channel centre through an equal corner tab and
# drops to Metal3 there. The tab overlaps the plate by 2 um so that the neck
# keeps the TopMetal1 width.
foreach dx {-1 1} {
    foreach dy {-1 1} {
        set x [expr {$array_x + $dx * 2.4}]
        set y [expr {$centre_y + $dy * 2.4}]
        rect m6 [expr {min($x - 0.82, $array_x + $dx * 6.8)}] [expr {min($y - 0.82, $centre_y + $dy * 6.8)}] \
                [expr {max($x + 0.82, $array_x + $dx * 6.8)}] [expr {max($y + 0.82, $centre_y + $dy * 6.8)}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        stack $x $y {via4 via3}
    }
}

# Plate nodes into the channel in top-to-bottom order: C0 (mn) top left,
# C1 (p0) top right, C2 (p1a) bottom right, C3 (p1b) bottom left
set left  [expr {$array_x - 2.4}]
set right [expr {$array_x + 2.4}]
set c     $centre_y
path m3 $mn_bus [expr {$c + 6.5}] $jog_far [expr {$c + 6.5}] $jog_far [expr {$c + 2.4}] $left [expr {$c + 2.4}]
path m3 $plate_x $y1 $jog_near $y1 $jog_near [expr {$c + 0.8}] $right [expr {$c + 0.8}] $right [expr {$c + 2.4}]
path m3 $plate_x $y2 $jog_near $y2 $jog_near [expr {$c - 0.8}] $right [expr {$c - 0.8}] $right [expr {$c - 2.4}]
path m3 $plate_x $y3 $jog_far $y3 $jog_far [expr {$c - 2.4}] $left [expr {$c - 2.4}]

# Bottom plates (vservo) joined across each end of the channel
foreach {dx dy} {-1 0  1 0  0 -1  0 1} {
    set x  [expr {$array_x + $dx * 21.95}]
    set y  [expr {$centre_y + $dy * 21.95}]
    set hx [expr {$dx == 0 ? 5.0 : 1.5}]
    set hy [expr {$dy == 0 ? 5.0 : 1.5}]
    rect m5 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
set y [expr {$centre_y - 4.6}]
rect m5 [expr {$vservo_drop - 0.4}] [expr {$y - 0.4}] [expr {$array_x - 21.95}] [expr {$y + 0.4}]
stack $vservo_drop $y {via2 via3 via4}
wire m2 $vservo_spine $y $vservo_drop $y

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# vbn is a port of the block that this cell does not use
pin vbn m2 0 20.5 0.6 20.9

select top cell
gds write $out_dir/$cell.gds
quit -noprompt
