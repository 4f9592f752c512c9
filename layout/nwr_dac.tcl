# ---------------------------------------------------------------------------
# nwr_dac.tcl   layout of the 6-bit PMOS bias DAC
# ---------------------------------------------------------------------------

set cell    nwr_dac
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

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# wire along x or y between centre points
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Via cuts go into a list and are painted last: a via shares its plane
# with the lower metal, so a later wire on that metal would erase it.
set cuts {}
proc cut {level x y} {
    lappend ::cuts [list $level $x $y]
}

# via stack from metal $low to metal $high with 0.4 um pads
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        cut $level $x $y
    }
}

# n (well) or p (substrate) tie with its contact row and Metal1
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Kit device with its generator origin at (x, y), gate contacts on top.
# Diffusion strips sit at a pitch of l + 0.38 (0.06 more for the dogboned
# 0.15 um fingers); the channel centre is 0.095 below the origin (0.135 for
# 0.15 um fingers).
array set cells {}
proc device {name model x y w l nf {joined 0}} {
    set key [list $model $w $l $nf $joined]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$model \
            w $w l $l nf $nf m 1 topc 1 botc 0 conn_gates $joined guard 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    box values 0 0 0 0
    getcell $::cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
    set ::geometry($name) [list x $x y $y w $w l $l nf $nf]
}

proc pitch {name} {
    dict with ::geometry($name) {
        return [expr {$l + 0.38 + ($w < 0.16 ? 0.06 : 0)}]
    }
}

# strip i (0 .. nf) centre x
proc strip {name i} {
    dict with ::geometry($name) {
        return [expr {$x + ($i - $nf / 2.0) * [pitch $name]}]
    }
}

# finger i (0 .. nf-1) centre x
proc finger {name i} {
    expr {[strip $name $i] + [pitch $name] / 2.0}
}

# via1 with its Metal2 pad
proc drop {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut 1 $x $y
}

# gate contact of finger i led sideways on Metal1 to a via1 at px
proc gate_pin {name i px} {
    set gx [finger $name $i]
    set gy [level $name gate]
    rect m1 [expr {min($px - 0.15, $gx - 0.13)}] [expr {$gy - 0.08}] \
            [expr {max($px + 0.15, $gx + 0.13)}] [expr {$gy + 0.08}]
    rect m1 [expr {$px - 0.15}] [expr {$gy - 0.08}] [expr {$px + 0.15}] [expr {$gy + 0.33}]
    drop $px [expr {$gy + 0.165}]
    return [expr {$gy + 0.165}]
}

# strip i extended down to a via1 at py
proc strip_pin {name i py} {
    set sx [strip $name $i]
    rect m1 [expr {$sx - 0.13}] [expr {$py - 0.145}] [expr {$sx + 0.13}] [level $name top]
    drop $sx $py
}

# strip i run down on Metal1 into a rail whose top edge is at rail
proc strip_tie {name i rail} {
    set sx [strip $name $i]
    rect m1 [expr {$sx - 0.13}] [expr {$rail - 0.05}] [expr {$sx + 0.13}] [level $name top]
}

# y of a device's contact rows (bottom, top) and of its gate contact
proc level {name what} {
    dict with ::geometry($name) {
        set off [expr {$w < 0.16 ? 0.135 : 0.095}]
        switch $what {
            bottom  {return [expr {$y - $off - max($w / 2.0 - 0.07, 0.08)}]}
            top     {return [expr {$y - $off + max($w / 2.0 - 0.07, 0.08)}]}
            gate    {return [expr {$y + max($w / 2.0 + 0.125, 0.235)}]}
        }
    }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set pitch_x     5.5                           ;# unit pair cell
set pitch_y     4.2
set array_x     3.87                          ;# origin of the bottom-left ring cell
set array_y     28.07
set track_top   0.3                           ;# first Metal3 track above a cell origin
set track_step  0.55
set strip_via   0.6                           ;# via1 on a unit strip, above the cell origin
set gate_via    1.205                         ;# via1 on the unit gate bar

# rows below the array, from the top: cascodes (A), switch pairs (B),
# vdd_bias PMOS (C), NMOS (D) and the vdd inverter PMOS (E)
set tie_bottom  [expr {$array_y - 2.195}]
set y_bar       [expr {$tie_bottom - 0.5}]    ;# cascode gate contacts
set y_xbar      [expr {$y_bar - 4.65}]        ;# cascode drain bars
set y_switch    [expr {$y_bar - 5.4}]         ;# switch gate contacts
set y_gw        [expr {$y_switch + 0.65}]
set y_gv        [expr {$y_switch + 2.0}]
set y_x         [expr {$y_switch - 1.5}]
set y_snspd     [expr {$y_switch - 2.1}]
set y_tie_b     [expr {$y_switch - 2.93}]     ;# bottom edge of the row B tie
set y_c         [expr {$y_switch - 4.5}]      ;# gate contacts of rows C, D, E
set y_d         [expr {$y_c - 1.775}]
set y_e         [expr {$y_d - 2.7}]
set y_vbpcd     [expr {$y_d - 2.6}]
set y_p         [expr {$y_e - 2.0}]           ;# steering PMOS gate contacts
set y_n         [expr {$y_p - 5.4}]           ;# steering NMOS gate contacts
set y_bottom    [expr {$y_n - 3.6}]
set channel     [expr {$array_y + 0.3}]       ;# top drain track under the array

set column_x    15.0                          ;# bit 0; the reference column lies to its left
set column_step 5.3
set x_gw        50.6                          ;# gw and gv risers from the steering channel
set x_gv        52.0
set x_steer     35.5                          ;# steer down to the bottom edge
set x_jog       36.1                          ;# gw from the second channel track to the first

# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------
# Each position holds one LSB: two W 2u L 2u units in series sharing the
# middle strip (A on the left, B on the right). Digits name the bit, R a
# reference pair on vdd_bias (MRB1/2, MRB5/6), r a reference pair on rd
# (MRB3/4, MRB7/8), D a dummy pair. Every bit is point-symmetric about the
# centre, so a linear gradient along x or y cancels in each of them.

set map {
    {D D D D D D D D D D D}
    {D D 5 4 5 1 5 4 5 D D}
    {D D 5 4 5 3 5 4 5 D D}
    {D 4 5 2 5 5 2 5 4 D D}
    {D 5 4 3 5 3 5 3 4 5 D}
    {D D D R r 0 r R D D D}
    {D 5 4 3 5 3 5 3 4 5 D}
    {D D 4 5 2 5 5 2 5 4 D}
    {D D 5 4 5 3 5 4 5 D D}
    {D D 5 4 5 1 5 4 5 D D}
    {D D D D D D D D D D D}
}
set rows    [llength $map]
set columns [llength [lindex $map 0]]

# nets on the source, middle and drain strips of each kind of pair
proc pair_nets {code} {
    switch $code {
        R       {return {vdd_bias mrb1 mrb2}}
        r       {return {mrb2 mrb3 rd}}
        default {return [list vdd_bias m$code d$code]}
    }
}

proc cell_x {column} {expr {$::array_x + $column * $::pitch_x}}
proc cell_y {row}    {expr {$::array_y + ($::rows - 1 - $row) * $::pitch_y}}

set right_x [cell_x [expr {$columns - 1}]]
set top_y   [cell_y 0]

# spines: Metal4 on the left for the shared middle nodes and rd, Metal2
# on the right for the bit drains, Metal2 for vbpd over the left ring
set spine(vbpd) [expr {$array_x - 1.6}]
foreach net {rd m1 m2 m3 m4 m5} i {0 1 2 3 4 5} {
    set spine($net) [expr {$array_x - 0.72 + 0.6 * $i}]
}
foreach bit {0 1 2 3 4 5} {
    set spine(d$bit) [expr {$right_x - 1.5 + 0.55 * $bit}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [cell_y $row]
    set tracks {}
    set last_active {}

    for {set column 0} {$column < $columns} {incr column} {
        set code [lindex $map $row $column]
        set x    [cell_x $column]
        device U${row}_$column sg13_lv_pmos $x $y 2 2 2 1

        if {$code eq "D"} {
            # dummy: strips and gate bar all on the vdd_bias tie
            foreach i {0 1 2} {
                set sx [strip U${row}_$column $i]
                rect m1 [expr {$sx - 0.13}] [expr {$y - 1.75}] [expr {$sx + 0.13}] [expr {$y + 1.205}]
            }
            continue
        }

        set last_active $x
        foreach i {0 1 2} net [pair_nets $code] {
            set sx [strip U${row}_$column $i]
            if {$net eq "vdd_bias"} {
                rect m1 [expr {$sx - 0.13}] [expr {$y - 1.75}] [expr {$sx + 0.13}] [expr {$y - 0.9}]
                continue
            }
            if {$net ni $tracks} {lappend tracks $net}
            lappend stubs($row,$net) $sx
        }

        # gate bar up to the vbpd line
        rect m1 [expr {$x - 0.2}] [expr {$y + 1.045}] [expr {$x + 0.2}] [expr {$y + 1.365}]
        cut 1 $x [expr {$y + $gate_via}]
    }

    # vdd_bias tie under the row
    tap n [expr {$array_x - 3.63}] [expr {$y - 2.195}] [expr {$right_x + 3.63}] [expr {$y - 1.695}]

    if {$last_active eq ""} continue
    wire m2 $spine(vbpd) [expr {$y + $gate_via}] [expr {$last_active + 0.05}] [expr {$y + $gate_via}]

    # one Metal3 track per net, stubs down from the strips
    foreach net $tracks {
        set ty [expr {$y + $track_top - [lsearch $tracks $net] * $track_step}]
        set xs [lsort -real $stubs($row,$net)]

        # a middle strip of its own (m0) needs no wire
        if {[llength $xs] == 1 && ![info exists spine($net)]} continue
        foreach sx $xs {
            rect m2 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$y + $strip_via + 0.15}]
            cut 1 $sx [expr {$y + $strip_via}]
            cut 2 $sx $ty
        }
        set left  [lindex $xs 0]
        set right [lindex $xs end]
        if {[info exists spine($net)]} {
            if {[string match d* $net]} {
                set right $spine($net)
                cut 2 $right $ty
            } else {
                set left $spine($net)
                cut 3 $left $ty
            }
        }
        wire m3 $left $ty $right $ty
        lappend spine_ends($net) $ty
    }
}

# top tie and the ring's side ties
set tie_top [expr {$top_y + $pitch_y - 2.195}]
tap n [expr {$array_x - 3.63}] $tie_top [expr {$right_x + 3.63}] [expr {$tie_top + 0.5}]
tap n [expr {$array_x - 3.63}] $tie_bottom [expr {$array_x - 3.13}] [expr {$tie_top + 0.5}]
tap n [expr {$right_x + 3.13}] $tie_bottom [expr {$right_x + 3.63}] [expr {$tie_top + 0.5}]
rect nwell [expr {$array_x - 3.87}] [expr {$tie_bottom - 0.24}] [expr {$right_x + 3.87}] [expr {$tie_top + 0.74}]

# spines, the drain ones down to their tracks in the bottom ring row
foreach bit {0 1 2 3 4 5} {
    lappend spine_ends(d$bit) [expr {$channel - (5 - $bit) * $track_step}]
}
foreach net [array names spine_ends] {
    set ends [lsort -real $spine_ends($net)]
    if {![info exists spine($net)]} continue
    set layer [expr {[string match d* $net] || $net eq "vbpd" ? "m2" : "m4"}]
    wire $layer $spine($net) [lindex $ends 0] $spine($net) [lindex $ends end]
}

# ---------------------------------------------------------------------------
# Bit columns
# ---------------------------------------------------------------------------
# Per bit, top to bottom: the cascode MCk (sources up to its drain track,
# drains down to a bar), the switch pair MWk/MVk on one diffusion (snspd,
# x_k, vss), then the level shifter and the cascode-gate switches. Metal2
# runs along y, Metal3 along x. The cascodes use 4 um fingers (1 and 2 um
# for bits 0 and 1).

proc bit_column {bit x0} {
    global y_bar y_xbar y_switch y_gw y_gv y_x y_snspd y_tie_b y_c y_d y_e \
        y_vbpcd channel track_step
    set w  [lindex {1 2 4 4 4 4} $bit]
    set nf [lindex {1 1 1 2 4 8} $bit]
    set ws [lindex {0.15 0.15 0.15 0.3 0.5 1} $bit]

    # cascode, gate out to the cg line on the left
    set mc MC$bit
    device $mc sg13_lv_pmos [expr {$x0 + 0.7 + $nf * 0.44}] [expr {$y_bar - $w / 2.0 - 0.125}] $w 0.5 $nf 1
    rect m1 [expr {$x0 - 0.15}] [expr {$y_bar - 0.08}] [finger $mc 0] [expr {$y_bar + 0.08}]
    rect m1 [expr {$x0 - 0.15}] [expr {$y_bar - 0.08}] [expr {$x0 + 0.15}] [expr {$y_bar + 0.25}]
    drop $x0 [expr {$y_bar + 0.085}]

    set track [expr {$channel - (5 - $bit) * $track_step}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip $mc $i]
        if {$i % 2 == 0} {
            set vy [expr {[level $mc top] - 0.15}]
            drop $sx $vy
            wire m2 $sx $vy $sx $track
            cut 2 $sx $track
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$y_xbar - 0.15}] [expr {$sx + 0.13}] [level $mc bottom]
        }
    }
    set xs [strip $mc 1]
    set last [strip $mc [expr {$nf - 1 + $nf % 2}]]
    rect m1 [expr {$xs - 0.13}] [expr {$y_xbar - 0.15}] [expr {$last + 0.13}] [expr {$y_xbar + 0.15}]
    wire m3 [strip $mc 0] $track $::spine(d$bit) $track
    cut 2 $::spine(d$bit) $track
    drop $xs $y_xbar

    # switch pair: MWk (gw) on the left finger, MVk (gv) on the right
    set sw SW$bit
    device $sw sg13_lv_nmos $xs [expr {$y_switch - max($ws / 2.0 + 0.125, 0.235)}] $ws 0.13 2
    foreach i {0 1} side {-1 1} line [list $y_gw $y_gv] {
        set px [expr {$xs + $side * 1.0}]
        wire m2 $px [gate_pin $sw $i $px] $px $line
        cut 2 $px $line
    }
    strip_pin $sw 1 $y_x
    wire m2 $xs $y_xbar $xs $y_x
    strip_pin $sw 0 $y_snspd
    rect m2 [expr {[strip $sw 0] - 0.15}] [expr {$y_snspd - 0.35}] [expr {[strip $sw 0] + 0.15}] [expr {$y_snspd + 0.15}]
    cut 2 [strip $sw 0] $y_snspd
    strip_tie $sw 2 [expr {$y_tie_b + 0.5}]

    # row C: MSPk (cg, vdd_bias), MLSkC (vdd_bias, hb), MLSkD (hn, vdd_bias)
    set yc [expr {$y_c - 0.275}]
    set rail [expr {$y_c - 0.875}]
    set pin_c [expr {$y_c - 0.55}]
    device MSP$bit  sg13_lv_pmos [expr {$x0 + 0.255}] $yc 0.3 0.13 1
    device MLSC$bit sg13_lv_pmos [expr {$x0 + 1.6}]   $yc 0.3 0.5  1
    device MLSD$bit sg13_lv_pmos [expr {$x0 + 3.1}]   $yc 0.3 0.5  1
    strip_pin MSP$bit  0 $pin_c
    strip_tie MSP$bit  1 $rail
    strip_tie MLSC$bit 0 $rail
    strip_pin MLSC$bit 1 $pin_c
    strip_pin MLSD$bit 0 $pin_c
    strip_tie MLSD$bit 1 $rail

    # row D: MSNk (cg, vbpcd), MLSkB (vss, hb), MLSkA (hn, vss), MLIkN (vss, bn)
    set pin_d [expr {$y_d - 1.35}]
    set rail  [expr {$y_d - 1.675}]
    device MSN$bit  sg13_lv_nmos [expr {$x0 + 0.255}] [expr {$y_d - 0.275}] 0.3 0.13 1
    device MLSB$bit sg13_lv_nmos [expr {$x0 + 1.785}] [expr {$y_d - 0.625}] 1   0.13 1
    device MLSA$bit sg13_lv_nmos [expr {$x0 + 2.915}] [expr {$y_d - 0.625}] 1   0.13 1
    device MLIN$bit sg13_lv_nmos [expr {$x0 + 4.2}]   [expr {$y_d - 0.275}] 0.3 0.13 1
    strip_pin MSN$bit  0 $pin_d
    strip_pin MSN$bit  1 $pin_d
    strip_tie MLSB$bit 0 $rail
    strip_pin MLSB$bit 1 $pin_d
    strip_pin MLSA$bit 0 $pin_d
    strip_tie MLSA$bit 1 $rail
    strip_tie MLIN$bit 0 $rail
    strip_pin MLIN$bit 1 $pin_d

    # row E: MLIkP (vdd, bn)
    device MLIP$bit sg13_lv_pmos [expr {$x0 + 4.2}] [expr {$y_e - 0.275}] 0.3 0.13 1
    strip_tie MLIP$bit 0 [expr {$y_e - 0.9}]
    strip_pin MLIP$bit 1 [expr {$y_e - 0.55}]

    # gates, with the Metal3 tracks that join them above rows C and D:
    # hb over hn above C, bn over hb and bias above D
    set c_high [expr {$y_c + 1.15}]
    set c_low  [expr {$y_c + 0.6}]
    set d_low  [expr {$y_d + 0.6}]
    set d_high [expr {$y_d + 1.15}]
    foreach {name px line} [list MSP$bit 0.7 $c_high  MLSC$bit 1.3 $c_low  MLSD$bit 3.4 $c_high \
                                 MSN$bit 0.7 $d_low  MLSB$bit 1.485 $d_high  MLSA$bit 3.215 $d_low \
                                 MLIN$bit 3.9 $d_low] {
        set px [expr {$x0 + $px}]
        wire m2 $px [gate_pin $name 0 $px] $px $line
        cut 2 $px $line
    }
    gate_pin MLIP$bit 0 [expr {$x0 + 3.9}]

    foreach {x1 x2 y} [list 0.7 3.4 $c_high  1.3 2.66 $c_low  0.7 2.04 $d_low \
                            3.215 3.9 $d_low  1.485 4.455 $d_high] {
        wire m3 [expr {$x0 + $x1}] $y [expr {$x0 + $x2}] $y
    }

    # vertical lines: cg, hb, hn, vbpcd, bn and bias (down to the edge)
    wire m2 $x0 [expr {$y_bar + 0.085}] $x0 $pin_d
    wire m2 [expr {$x0 + 2.04}] $c_high [expr {$x0 + 2.04}] $pin_d
    wire m2 [expr {$x0 + 2.66}] $c_low [expr {$x0 + 2.66}] $pin_d
    foreach x {2.04 2.66} y [list $c_high $c_low] {
        cut 2 [expr {$x0 + $x}] $y
    }
    cut 2 [expr {$x0 + 2.04}] $d_low
    wire m2 [expr {$x0 + 0.51}] $pin_d [expr {$x0 + 0.51}] $y_vbpcd
    cut 2 [expr {$x0 + 0.51}] $y_vbpcd
    wire m2 [expr {$x0 + 4.455}] $d_high [expr {$x0 + 4.455}] [expr {$y_e - 0.55}]
    cut 2 [expr {$x0 + 4.455}] $d_high
    # bias goes on in Metal4 over the steering block to the bottom edge
    set bx [expr {$x0 + 3.9}]
    set by [expr {$y_e - 0.6}]
    wire m2 $bx $d_low $bx $by
    rect m3 [expr {$bx - 0.15}] [expr {$by - 0.25}] [expr {$bx + 0.15}] [expr {$by + 0.25}]
    cut 2 $bx $by
    cut 3 $bx $by
    wire m4 $bx $by $bx $::y_bottom
}

for {set bit 0} {$bit < 6} {incr bit} {
    bit_column $bit [expr {$column_x + $bit * $column_step}]
}

# ties, wells and the shared lines of the rows
set x_first [expr {$column_x - 0.6}]
set x_last  [expr {$column_x + 5 * $column_step + 8.4}]
tap p $x_first $y_tie_b $x_last [expr {$y_tie_b + 0.5}]
tap n 0.24 [expr {$y_c - 1.235}] [expr {$x_last - 3.0}] [expr {$y_c - 0.875}]
tap p 1.0 [expr {$y_d - 2.035}] $x_last [expr {$y_d - 1.675}]
tap n $x_first [expr {$y_e - 1.4}] [expr {$x_last - 3.0}] [expr {$y_e - 0.9}]
rect nwell 0.0 [expr {$y_bar - 4.6}] [expr {$x_last + 0.3}] [expr {$tie_bottom - 0.24}]
rect nwell 0.0 [expr {$y_c - 1.475}] [expr {$x_last - 2.7}] [expr {$y_switch - 3.2}]
rect nwell [expr {$x_first - 0.3}] [expr {$y_e - 1.64}] [expr {$x_last - 2.7}] [expr {$y_d - 2.5}]

# row C tie up to the array ring
rect m1 0.24 [expr {$y_c - 1.235}] 0.74 $tie_bottom

wire m3 [strip SW0 0] $y_snspd [strip SW5 0] $y_snspd
wire m3 [expr {[strip SW0 1] - 1.0}] $y_gw $x_gw $y_gw
wire m3 [expr {[strip SW0 1] + 1.0}] $y_gv $x_gv $y_gv

# ---------------------------------------------------------------------------
# Reference column: MRBC, MRCD and the MCN1..4 sink
# ---------------------------------------------------------------------------

# MRBC: vbpd on the left strip, rd on the right, gate (vbpcd) out to the left
set gate_line [expr {$spine(vbpd) - 0.7}]
device MRBC sg13_lv_pmos [expr {$spine(vbpd) + 0.44}] [expr {$y_bar - 1.125}] 2 0.5 1
set vy [expr {[level MRBC top] - 0.3}]
drop $spine(vbpd) $vy
stack $spine(rd) $vy 1 4
wire m2 $spine(vbpd) $vy $spine(vbpd) [expr {[cell_y 1] + $gate_via}]
wire m4 $spine(rd) $vy $spine(rd) [lindex $spine_ends(rd) 0]
rect m1 [expr {$gate_line - 0.15}] [expr {$y_bar - 0.08}] [finger MRBC 0] [expr {$y_bar + 0.08}]
rect m1 [expr {$gate_line - 0.15}] [expr {$y_bar - 0.08}] [expr {$gate_line + 0.15}] [expr {$y_bar + 0.25}]
drop $gate_line [expr {$y_bar + 0.085}]
wire m2 $gate_line [expr {$y_bar + 0.085}] $gate_line $y_vbpcd
cut 2 $gate_line $y_vbpcd

# MRCD: a diode from vdd_bias (left strip) to vbpcd (right strip)
device MRCD sg13_lv_pmos 8.0 [expr {$y_c - 0.275}] 0.3 12 1
strip_tie MRCD 0 [expr {$y_c - 0.875}]
set sx [strip MRCD 1]
rect m1 [expr {$sx - 0.42}] [expr {$y_c - 0.08}] [expr {$sx + 0.13}] [expr {$y_c + 0.08}]
rect m1 [expr {$sx - 0.13}] [level MRCD top] [expr {$sx + 0.13}] [expr {$y_c + 0.08}]
strip_pin MRCD 1 [expr {$y_c - 0.55}]
wire m2 $sx [expr {$y_c - 0.55}] $sx $y_vbpcd
cut 2 $sx $y_vbpcd

# MCN1..4: one diffusion, vbpcd on the left strip, vss on the right
device MCN sg13_lv_nmos 7.5 [expr {$y_d - 0.625}] 1 2 4 1
strip_pin MCN 0 [expr {$y_d - 1.35}]
wire m2 [strip MCN 0] [expr {$y_d - 1.35}] [strip MCN 0] $y_vbpcd
cut 2 [strip MCN 0] $y_vbpcd
strip_tie MCN 4 [expr {$y_d - 1.675}]
rect m1 7.35 [expr {$y_d - 0.08}] 7.65 [expr {$y_d + 0.25}]
drop 7.5 [expr {$y_d + 0.085}]

# vbn on down to the MLN gate and the bottom edge
wire m2 7.5 [expr {$y_d + 0.085}] 7.5 $y_bottom

wire m3 $gate_line $y_vbpcd [expr {$column_x + 5 * $column_step + 0.51}] $y_vbpcd

# ---------------------------------------------------------------------------
# Steering drivers
# ---------------------------------------------------------------------------
# A PMOS row on vdd over an NMOS row, joined through a Metal3 channel: every
# PMOS line runs down into it and every NMOS line up. From the left: the
# sn/sp bias pairs (MLP/MLPD over MLND/MLN), MGWS over MGVS, then the gv
# pull-ups over the MGVN/MGVG stack, MGWP over MGWN and MI1P over MI1N.

proc track {level} {expr {$::y_n + 0.05 + 0.55 * $level}}

# line from a pin at (x, y) to a channel track, with its via2
proc to_track {x y level} {
    wire m2 $x $y $x [track $level]
    cut 2 $x [track $level]
}

# via1 on a strip contact, at its low (PMOS) or high (NMOS) end
proc strip_via {name i end} {
    set sx [strip $name $i]
    set sy [expr {$end eq "low" ? [level $name bottom] + 0.15 : [level $name top] - 0.15}]
    drop $sx $sy
    return $sy
}

set p_rail [expr {$y_p - 4.48}]
set n_rail [expr {$y_n - 2.98}]

# bias pairs: sn | vdd | sp over sn | vss | sp, diodes on M1 at the gates
device MLPP sg13_lv_pmos 5.0 [expr {$y_p - 1.125}] 2 4 2
device MLNN sg13_lv_nmos 5.0 [expr {$y_n - 0.625}] 1 4 2
strip_tie MLPP 1 $p_rail
strip_tie MLNN 1 $n_rail
foreach i {0 2} {
    set sx [strip MLPP $i]
    wire m2 $sx [strip_via MLPP $i low] $sx [strip_via MLNN $i high]
}
set sx [strip MLPP 2]
rect m1 [expr {$sx - 0.28}] [expr {$y_p - 0.08}] [expr {$sx + 0.13}] [expr {$y_p + 0.08}]
rect m1 [expr {$sx - 0.13}] [level MLPP top] [expr {$sx + 0.13}] [expr {$y_p + 0.08}]
set sx [strip MLNN 0]
rect m1 [expr {$sx - 0.13}] [expr {$y_n - 0.08}] [expr {$sx + 0.28}] [expr {$y_n + 0.08}]
rect m1 [expr {$sx - 0.13}] [level MLNN top] [expr {$sx + 0.13}] [expr {$y_n + 0.08}]
to_track 1.91 [gate_pin MLPP 0 1.91] 0
gate_pin MLNN 1 7.5

# MGWS (28 um as 8 x 3.5 um): gate bar joined to the MLPD diode on M1,
# gws strips down to their track, gw strips on a Metal1 bar
device MGWS sg13_lv_pmos 19.97 [expr {$y_p - 1.875}] 3.5 2 8 1
rect m1 9.1 [expr {$y_p - 0.08}] 10.6 [expr {$y_p + 0.08}]
set gw_bar [expr {$y_p - 4.1}]
for {set i 0} {$i <= 8} {incr i} {
    set sx [strip MGWS $i]
    if {$i % 2 == 0} {
        to_track $sx [strip_via MGWS $i low] 0
    } else {
        rect m1 [expr {$sx - 0.13}] [expr {$gw_bar - 0.15}] [expr {$sx + 0.13}] [level MGWS bottom]
    }
}
rect m1 [expr {[strip MGWS 1] - 0.13}] [expr {$gw_bar - 0.15}] [expr {[strip MGWS 7] + 0.13}] [expr {$gw_bar + 0.15}]
drop [strip MGWS 7] $gw_bar
to_track [strip MGWS 7] $gw_bar 1

# MGVS (12 um as 6 x 2 um): gv strips up, gvs strips on a bar that runs on
# to the MGVN/MGVG stack
device MGVS sg13_lv_nmos 18.78 [expr {$y_n - 1.125}] 2 2 6 1
rect m1 10.94 [expr {$y_n - 0.08}] [strip MGVS 0] [expr {$y_n + 0.08}]
rect m1 10.94 [expr {$y_n - 0.08}] 11.24 [expr {$y_n + 0.33}]
drop 11.09 [expr {$y_n + 0.165}]
to_track 11.09 [expr {$y_n + 0.165}] 1
set gvs_bar [expr {$y_n - 2.6}]
for {set i 0} {$i <= 6} {incr i} {
    set sx [strip MGVS $i]
    if {$i % 2 == 0} {
        to_track $sx [strip_via MGVS $i high] 2
    } else {
        rect m1 [expr {$sx - 0.13}] [expr {$gvs_bar - 0.15}] [expr {$sx + 0.13}] [level MGVS bottom]
    }
}

# gv pull-ups over the MGVN (nb) / MGVG (gw) stack: gvs | gvg | vss
device MGVP sg13_lv_pmos 30.645 [expr {$y_p - 0.625}] 1   0.13 1
device MGVQ sg13_lv_pmos 31.755 [expr {$y_p - 0.375}] 0.5 0.13 1
device MGVN sg13_lv_nmos 31.5   [expr {$y_n - 0.625}] 1   0.13 2
to_track [strip MGVP 0] [strip_via MGVP 0 low] 2
to_track [strip MGVQ 0] [strip_via MGVQ 0 low] 2
strip_tie MGVP 1 $p_rail
strip_tie MGVQ 1 $p_rail
to_track 30.945 [gate_pin MGVP 0 30.945] 3
to_track 32.055 [gate_pin MGVQ 0 32.055] 1
to_track 30.945 [gate_pin MGVN 0 30.945] 3
to_track 32.055 [gate_pin MGVN 1 32.055] 1
set sx [strip MGVN 0]
rect m1 [expr {[strip MGVS 1] - 0.13}] [expr {$gvs_bar - 0.15}] [expr {$sx + 0.13}] [expr {$gvs_bar + 0.15}]
rect m1 [expr {$sx - 0.13}] [expr {$gvs_bar - 0.15}] [expr {$sx + 0.13}] [level MGVN bottom]
strip_tie MGVN 2 $n_rail

# MGWP over MGWN, MI1P over MI1N (steer on both gates)
device MGWP sg13_lv_pmos 32.9   [expr {$y_p - 0.625}] 1   0.13 1
device MGWN sg13_lv_nmos 33.5   [expr {$y_n - 0.375}] 0.5 0.13 1
device MI1P sg13_lv_pmos 34.605 [expr {$y_p - 0.625}] 1   0.13 1
device MI1N sg13_lv_nmos 34.605 [expr {$y_n - 0.375}] 0.5 0.13 1
to_track [strip MGWP 0] [strip_via MGWP 0 low] 0
strip_tie MGWP 1 $p_rail
to_track 33.2 [gate_pin MGWP 0 33.2] 0
strip_tie MGWN 0 $n_rail
to_track [strip MGWN 1] [strip_via MGWN 1 high] 1
to_track 33.2 [gate_pin MGWN 0 33.2] 0
to_track [strip MI1P 0] [strip_via MI1P 0 low] 3
strip_tie MI1P 1 $p_rail
to_track 34.905 [gate_pin MI1P 0 34.905] 0
to_track [strip MI1N 0] [strip_via MI1N 0 high] 3
strip_tie MI1N 1 $n_rail
to_track 34.905 [gate_pin MI1N 0 34.905] 0

# channel tracks: vbp, gws, steer | sn, gw | gv | nb
foreach {level x1 x2} [list 0 0.0 1.91  0 10.45 32.645  0 33.2 $x_steer  0 $x_jog $x_gw \
                            1 0.62 11.09  1 27.11 $x_jog \
                            2 11.64 $x_gv \
                            3 30.945 34.35] {
    wire m3 $x1 [track $level] $x2 [track $level]
}
cut 2 0.62 [track 1]

# gw drops to the lowest track past the drivers, away from gv; steer
# leaves the channel down to the bottom edge
to_track $x_jog [track 1] 0
cut 2 $x_jog [track 1]
to_track $x_steer $y_bottom 0

# gw and gv up to the switch row
wire m2 $x_gw [track 0] $x_gw $y_gw
wire m2 $x_gv [track 2] $x_gv $y_gv
foreach {x level y} [list $x_gw 0 $y_gw  $x_gv 2 $y_gv] {
    cut 2 $x [track $level]
    cut 2 $x $y
}

# rails, well, and the vdd and vss straps to the rows above
tap n 0.3 [expr {$y_p - 4.84}] 36.4 $p_rail
tap p 0.3 [expr {$y_n - 3.34}] 49.9 $n_rail
rect nwell 0.0 [expr {$y_p - 5.08}] 36.7 [expr {$y_d - 2.5}]
rect m1 36.0 [expr {$y_p - 4.84}] 36.4 [expr {$y_e - 0.9}]
wire m2 49.6 [expr {$y_n - 3.16}] 49.6 [expr {$y_tie_b + 0.25}] 0.3
foreach y [list [expr {$y_n - 3.16}] [expr {$y_d - 1.855}] [expr {$y_tie_b + 0.25}]] {
    cut 1 49.6 $y
}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# The four 18 um MIMs sit over the array, the two 3 um ones over the steering
# block. A top plate leaves its MIM on TopMetal1 to a TopVia1 on a Metal5
# island; bottom plates are Metal5.

proc mim {name x y size} {
    set def [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    box values 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

# TopMetal1 lead from inside a MIM to an island at (x, y); dir is x or y
proc top_lead {x1 y1 x y dir} {
    if {$dir eq "x"} {
        rect m6 [expr {min($x1, $x) - 0.7}] [expr {$y - 1.0}] [expr {max($x1, $x) + 0.7}] [expr {$y + 1.0}]
    } else {
        rect m6 [expr {$x - 1.0}] [expr {min($y1, $y) - 0.7}] [expr {$x + 1.0}] [expr {max($y1, $y) + 0.7}]
    }
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

set cap_left   17.0
set cap_right  44.0
set cap_low    [expr {$array_y + 12.0}]
set cap_high   [expr {$array_y + 32.0}]

mim CLP $cap_left  $cap_high 18
mim CLN $cap_left  $cap_low  18
mim CRB $cap_right $cap_high 18
mim CRC $cap_right $cap_low  18

# CLN and CLP: sn and sp down the left edge to the steering channel, the
# bottom plates (vss) to the row B tie
set sn_x 3.0
set sp_x 5.0
top_lead [expr {$cap_left - 8.4}] $cap_low  $sn_x $cap_low  x
top_lead [expr {$cap_left - 8.4}] $cap_high $sp_x $cap_high x
wire m5 $sn_x $cap_low $sn_x [track 1] 1.0
stack $sn_x [track 1] 3 4
cut 4 $sn_x [track 1]
set sp_y [expr {$y_p - 3.0}]
wire m5 $sp_x $cap_high $sp_x $sp_y 1.0
wire m5 $sp_x $sp_y [strip MLPP 2] $sp_y 1.0
stack [strip MLPP 2] $sp_y 2 4
cut 4 [strip MLPP 2] $sp_y

# bottom plates joined, down to the row B tie
rect m5 [expr {$cap_left - 3.0}] [expr {$cap_low + 9.0}] [expr {$cap_left + 3.0}] [expr {$cap_high - 9.0}]
wire m5 18.5 [expr {$cap_low - 9.0}] 18.5 [expr {$y_tie_b + 0.25}] 1.0
stack 18.5 [expr {$y_tie_b + 0.25}] 1 4
cut 4 18.5 [expr {$y_tie_b + 0.25}]

# CRB and CRC: tops (vdd_bias) right to the ring tie; CRB's bottom plate
# drops onto a vbpd row line under it, CRC's runs down to the vbpcd track
foreach y [list $cap_low $cap_high] {
    top_lead [expr {$cap_right + 8.4}] $y 62.25 $y x
    stack 62.25 $y 1 4
    cut 4 62.25 $y
}
set vy [expr {[cell_y 3] + $gate_via}]
foreach layer {m3 m4} {
    rect $layer 40.95 [expr {$vy - 0.15}] 41.45 [expr {$vy + 0.15}]
}
foreach level {2 3 4} {cut $level 41.2 $vy}
wire m5 33.5 $y_vbpcd 33.5 [expr {$cap_low - 9.0}] 1.0
rect m5 33.0 [expr {$cap_low - 9.6}] [expr {$cap_right - 9.0}] [expr {$cap_low - 8.4}]
stack 33.5 $y_vbpcd 3 4
cut 4 33.5 $y_vbpcd

# CGV and CGW over the steering block: tops down to the gv and gw tracks,
# bottoms to the NMOS rail
foreach {name x level} [list CGV 42.0 2  CGW 47.5 0] {
    set cy [expr {$y_n + 0.47}]
    set iy [expr {$cy + 4.3}]
    mim $name $x $cy 3
    top_lead $x [expr {$cy + 0.5}] $x $iy y
    wire m4 $x $iy $x [track $level]
    rect m4 [expr {$x - 0.2}] [expr {$iy - 0.2}] [expr {$x + 0.2}] [expr {$iy + 0.2}]
    cut 4 $x $iy
    cut 3 $x [track $level]
    wire m5 $x $cy $x [expr {$y_n - 3.16}] 1.0
    stack $x [expr {$y_n - 3.16}] 1 4
    cut 4 $x [expr {$y_n - 3.16}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin vdd_bias metal1 0.24 [expr {$array_y + 10.0}] 0.74 [expr {$array_y + 11.0}]
pin vbpd     metal2 [expr {$spine(vbpd) - 0.15}] [expr {$array_y + 20.0}] [expr {$spine(vbpd) + 0.15}] [expr {$array_y + 21.0}]
pin vdd      metal1 0.3 [expr {$y_p - 4.84}] 1.3 $p_rail
pin vss      metal1 0.3 [expr {$y_n - 3.34}] 1.3 $n_rail
pin vbp      metal3 0.0 [expr {[track 0] - 0.15}] 0.4 [expr {[track 0] + 0.15}]
pin vbn      metal2 7.35 $y_bottom 7.65 [expr {$y_bottom + 0.4}]
pin steer    metal2 [expr {$x_steer - 0.15}] $y_bottom [expr {$x_steer + 0.15}] [expr {$y_bottom + 0.4}]
set sx [strip SW5 0]
pin snspd    metal3 [expr {$sx - 0.15}] [expr {$y_snspd - 0.15}] [expr {$sx + 0.15}] [expr {$y_snspd + 0.15}]
for {set bit 0} {$bit < 6} {incr bit} {
    set bx [expr {$column_x + $bit * $column_step + 3.9}]
    pin bias$bit metal4 [expr {$bx - 0.15}] $y_bottom [expr {$bx + 0.15}] [expr {$y_bottom + 0.4}]
}

# ---------------------------------------------------------------------------
# Cuts and GDS
# ---------------------------------------------------------------------------

foreach entry $cuts {
    lassign $entry level x y
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

select top cell
file mkdir $out_dir
gds write $gds
quit -noprompt
