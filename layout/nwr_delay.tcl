# ---------------------------------------------------------------------------
# nwr_delay.tcl   layout of the hold-off, steering and blanking timers
# ---------------------------------------------------------------------------

set cell    nwr_delay
set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/layout"}]
set gds     [file join $out_dir $cell.gds]

# Magic exits 0 after a script error, so a stale GDS must not survive one.
file delete -force $gds

cellname create $cell
load $cell

# ---------------------------------------------------------------------------
# Drawing helpers (lengths in um)
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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

# tap 0.3 um wide, horizontal (h) or vertical (v), centred on the given line
proc tap {diff dir a1 a2 centre} {
    set cont [dict get {psd psc nsd nsc} $diff]
    if {$dir eq "h"} {
        rect $diff $a1 [expr {$centre - 0.15}] $a2 [expr {$centre + 0.15}]
        rect $cont [expr {$a1 + 0.07}] [expr {$centre - 0.08}] [expr {$a2 - 0.07}] [expr {$centre + 0.08}]
    } else {
        rect $diff [expr {$centre - 0.15}] $a1 [expr {$centre + 0.15}] $a2
        rect $cont [expr {$centre - 0.08}] [expr {$a1 + 0.07}] [expr {$centre + 0.08}] [expr {$a2 - 0.07}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# Rows of devices
# ---------------------------------------------------------------------------
# As in the latch: NMOS diffusion tops on one line with the gate bar above,
# PMOS diffusion bottoms on one line with the gate bar below, a channel of
# Metal3 tracks between them. Every gate runs out on Metal1 to a via in the
# gap on its right; a gate on vss drops to the rail there instead.

set y_vss   0.3
set y_ntop  3.6
set y_pbot  13.6
set y_vdd   16.6
set x_start 1.0

array set cells {}
set stubs {}

proc fet {name model w l nf x row nets} {
    global y_ntop y_pbot
    set key [list $model $w $l $nf $row]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$model \
            w $w l $l nf $nf m 1 \
            topc [expr {$row eq "n"}] botc [expr {$row eq "p"}] \
            guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    set pitch [expr {$l + 0.38}]
    if {$row eq "n"} {
        set bottom [expr {$y_ntop - $w}]
        set top    $y_ntop
        set origin [expr {$y_ntop - $w / 2.0 + 0.095}]
        set bar    [expr {$y_ntop + 0.22}]
    } else {
        set bottom $y_pbot
        set top    [expr {$y_pbot + $w}]
        set origin [expr {$y_pbot + $w / 2.0 - 0.095}]
        set bar    [expr {$y_pbot - 0.22}]
    }
    box values 0 0 0 0
    getcell $::cells($key) child 0 0 parent ${x}um ${origin}um
    identify $name

    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gate_net [lindex $nets 1]
    set strip_nets [concat [lindex $nets 0] [lrange $nets 2 end]]

    # source and drain strips
    foreach sx $strips net $strip_nets {
        switch $net {
            vss {rect m1 [expr {$sx - 0.13}] $::y_vss [expr {$sx + 0.13}] [expr {$bottom + 0.2}]}
            vdd {rect m1 [expr {$sx - 0.13}] [expr {$top - 0.2}] [expr {$sx + 0.13}] $::y_vdd}
            default {
                set y [expr {$row eq "n" ? $top - 0.2 : $bottom + 0.2}]
                rect m1 [expr {$sx - 0.13}] [expr {$y - 0.15}] [expr {$sx + 0.13}] [expr {$y + 0.15}]
                lappend ::stubs [list $net $sx $y]
            }
        }
    }

    # gate out to the gap on the right
    set gx [expr {[lindex $strips end] + 0.51}]
    rect m1 [lindex $strips 0] [expr {$bar - 0.08}] [expr {$gx + 0.15}] [expr {$bar + 0.08}]
    if {$gate_net eq "vss"} {
        rect m1 [expr {$gx - 0.13}] $::y_vss [expr {$gx + 0.13}] $bar
    } else {
        lappend ::stubs [list $gate_net $gx $bar]
    }
    return [list [lindex $strips 0] [lindex $strips end] [expr {$gx + 0.51}]]
}

# one row, placed left to right; "gap N" leaves N um free
proc row {kind entries} {
    set x $::x_start
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry name w l nf nets model
        if {$model eq ""} {
            set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        }
        set pitch [expr {$l + 0.38}]
        set centre [expr {$x + ($nf / 2.0) * $pitch}]
        lassign [fet $name $model $w $l $nf $centre $kind $nets] left right x
        set ::extent($name) [list $left $right]
    }
    return $x
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# From the left: hold-off code switches and bias units, the start switch
# beside the gate capacitor MCX so that x stays short, the steering timer,
# then q's inverse beside the blanking timer that uses it. The hold-off
# units are fingers of one 1u/2u unit side by side, so that the code steps
# keep their 1:1:2:4 ratio.
# Each entry: name, w per finger, l, fingers, nets in strip
# order with the gate second, and a model where it is not the row's own.

set n_end [row n {
    {MN7   0.5 0.13 1 {hm    holdoff0  h1}}
    {MN8   0.5 0.13 1 {hm    holdoff1  h2}}
    {MN9   0.5 0.13 1 {hm    holdoff2  h4}}
    {MN3   1   2    1 {vss   vbn       hm}}
    {MN4   1   2    1 {h1    vbn       vss}}
    {MN5   1   2    2 {vss   vbn       h2    vss}}
    {MN6   1   2    4 {vss   vbn       h4    vss   h4    vss}}
    {MN2   1   0.13 1 {x     q         hm}}
    {gap   1.4}
    {MCX   2.15 2   2 {x     vss       x     x}  sg13_lv_pmos}
    {gap   0.3}
    {MN10  0.5 0.5  1 {vss   x         x1}}
    {MN11  0.4 0.13 1 {vss   x1        x2}}
    {MN12  0.6 0.13 1 {vss   x2        rst}}
    {MN13  2   0.13 1 {y     q         sm}}
    {MN14  2   2    5 {vss   vbn       sm    vss   sm    vss   sm}}
    {MN15  0.5 0.5  1 {vss   y         y1}}
    {MN16  0.4 0.13 1 {vss   y1        yh}}
    {MN17  0.8 0.13 1 {n1    q         s3}}
    {MN18  0.8 0.13 1 {s3    yh        vss}}
    {MN19  2   0.13 1 {steer n1        s4}}
    {MN20  2   0.13 1 {s4    rdy       vss}}
    {MN1   0.5 0.13 1 {vss   q         qb}}
    {MN21  1   0.13 1 {z     qb        zm}}
    {MN22  2   2    3 {vss   vbn       zm    vss   zm}}
    {MN23  0.5 0.5  1 {vss   z         z1}}
    {MN24  0.4 0.13 1 {vss   z1        z2}}
    {MN25  0.4 0.13 1 {vss   z2        zl}}
    {MN26  1.2 0.13 1 {blank qb        s5}}
    {MN27  1.2 0.13 1 {s5    zl        s6}}
    {MN28  1.2 0.13 1 {s6    rdy       vss}}
}]

set p_end [row p {
    {gap   27.71}
    {MP2   1   0.13 1 {x     q         vdd}}
    {gap   7.48}
    {MP10  1.5 0.5  1 {vdd   x         x1}}
    {MP11  0.8 0.13 1 {vdd   x1        x2}}
    {MP12  1.2 0.13 1 {vdd   x2        rst}}
    {MP13  1   0.13 1 {vdd   q         y}}
    {gap   12.92}
    {MP15  1.5 0.5  1 {vdd   y         y1}}
    {MP16  0.8 0.13 1 {vdd   y1        yh}}
    {MP17  0.6 0.13 1 {vdd   q         n1}}
    {MP18  0.6 0.13 1 {n1    yh        vdd}}
    {MP19  2   0.13 1 {vdd   n1        steer}}
    {MP20  2   0.13 1 {steer rdy       vdd}}
    {MP1   1   0.13 1 {vdd   q         qb}}
    {MP21  1   0.13 1 {vdd   qb        z}}
    {gap   8.16}
    {MP23  1.5 0.5  1 {vdd   z         z1}}
    {MP24  0.8 0.13 1 {vdd   z1        z2}}
    {MP25  0.8 0.13 1 {vdd   z2        zl}}
    {MP26  0.8 0.13 1 {vdd   qb        blank}}
    {MP27  0.8 0.13 1 {blank zl        vdd}}
    {MP28  0.8 0.13 1 {vdd   rdy       blank}}
}]

set width [expr {max($n_end, $p_end) + 0.7}]

# ---------------------------------------------------------------------------
# Gate capacitor well
# ---------------------------------------------------------------------------
# MCX sits in a well of its own, tied to x by the tap on its left, with
# the gate on vss.

lassign $extent(MCX) mcx_left mcx_right
set well_left  [expr {$mcx_left - 1.2}]
set well_right [expr {$mcx_right + 0.46}]
rect nwell $well_left [expr {$y_ntop - 2.15 - 0.31}] $well_right [expr {$y_ntop + 0.31}]
tap nsd v [expr {$y_ntop - 1.9}] [expr {$y_ntop - 0.2}] [expr {$well_left + 0.55}]
rect m1 [expr {$well_left + 0.42}] [expr {$y_ntop - 1.9}] [expr {$well_left + 0.68}] [expr {$y_ntop - 0.2}]
rect m1 [expr {$well_left + 0.42}] [expr {$y_ntop - 1.2}] $mcx_left [expr {$y_ntop - 0.9}]

# ---------------------------------------------------------------------------
# Metal3 tracks
# ---------------------------------------------------------------------------
# Nets on one line share a track where their spans do not meet. The timer
# nodes x, y and z lie below the middle and the fast nets at the top, with
# the static rdy between them.

set lanes {
    {vbn}
    {hm sm zm}
    {h1 s3 s5}
    {h2 s4 s6}
    {h4 y1 z1}
    {holdoff0 yh z2}
    {holdoff1 n1 zl}
    {x}
    {holdoff2 x1}
    {x2 y z}
    {rdy}
    {qb}
    {rst}
    {blank}
    {steer}
    {q}
}
set inputs  {q vbn rdy holdoff0 holdoff1 holdoff2}
set outputs {rst steer blank}

set track_y 4.4
foreach lane $lanes {
    foreach net $lane {
        set track($net) $track_y
    }
    set track_y [expr {$track_y + 0.54}]
}

# timer capacitors: top plate on its node, bottom plate on vss
set capacitors {CY y 50.0 6.5 CZ z 72.0 6.3}
foreach {name net cx side} $capacitors {
    lappend stubs [list $net:top [expr {$cx + $side / 2.0 + 1.6}] $track($net)]
}

foreach net [array names track] {
    set xs {}
    foreach stub $stubs {
        lassign $stub name x y
        if {$name eq "$net:top"} {
            lappend xs $x
            continue
        }
        if {$name ne $net} continue
        lappend xs $x
        via $x $y 1 2
        rect m2 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
        via $x $track($net) 2 3
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set x1 [expr {min($x1, $x2 - 0.6)}]
    set span($net) [list $x1 $x2]
    rect m3 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
}

# Metal2 stubs of different nets closer than the via pitch would short,
# and so would two nets on one track whose spans meet.
foreach a $stubs {
    foreach b $stubs {
        lassign $a net_a xa ya
        lassign $b net_b xb yb
        if {[string match *:top $net_a] || [string match *:top $net_b]} continue
        if {$net_a eq $net_b || abs($xa - $xb) > 0.505} continue
        set a1 [expr {min($ya, $track($net_a))}]
        set a2 [expr {max($ya, $track($net_a))}]
        set b1 [expr {min($yb, $track($net_b))}]
        set b2 [expr {max($yb, $track($net_b))}]
        if {$a1 < $b2 + 0.51 && $b1 < $a2 + 0.51} {
            error "stubs of $net_a and $net_b meet near x = $xa"
        }
    }
}
foreach lane $lanes {
    foreach a $lane {
        foreach b $lane {
            if {$a eq $b} continue
            lassign $span($a) a1 a2
            lassign $span($b) b1 b2
            if {$a1 < $b2 + 0.205 && $b1 < $a2 + 0.205} {
                error "tracks of $a and $b meet"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Timer capacitors
# ---------------------------------------------------------------------------
# Each cap_cmim lies over the NMOS row with its Metal5 plate on vss,
# which shields the top plate from the devices below. The top plate is
# taken right, off the MIM, to a TopVia1 on a Metal5 island that drops to
# its track.

foreach {name net cx side} $capacitors {
    set cap_y [expr {$side / 2.0 + 0.9}]
    set cell_def [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    box values 0 0 0 0
    getcell $cell_def child 0 0 parent ${cx}um ${cap_y}um
    identify $name

    set island [expr {$cx + $side / 2.0 + 1.6}]
    rect m6 [expr {$cx + $side / 2.0 - 0.5}] [expr {$cap_y - 1.0}] [expr {$island + 0.8}] [expr {$cap_y + 1.0}]
    rect m5 [expr {$island - 0.5}] [expr {$cap_y - 0.5}] [expr {$island + 0.5}] [expr {$track($net) + 0.2}]
    lappend cuts [list via5 $island $cap_y]
    via $island $track($net) 3 5

    foreach dx {-3.0 0.0 3.0} {
        via [expr {$cx + $dx}] $y_vss 1 5
    }
}

# ---------------------------------------------------------------------------
# Rails, taps and wells
# ---------------------------------------------------------------------------

rect m1 0 [expr {$y_vss - 0.3}] $width [expr {$y_vss + 0.3}]
tap psd h 0.3 [expr {$width - 0.3}] $y_vss
rect m1 0 [expr {$y_vdd - 0.3}] $width [expr {$y_vdd + 0.3}]
rect nwell 0 [expr {$y_pbot - 0.92}] $width [expr {$y_vdd + 0.6}]
tap nsd h 0.6 [expr {$width - 0.6}] $y_vdd

# ---------------------------------------------------------------------------
# Cuts and ports
# ---------------------------------------------------------------------------

foreach cut $cuts {
    lassign $cut layer x y
    set h [expr {$layer eq "via5" ? 0.31 : 0.1}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

pin vdd m1 0 [expr {$y_vdd - 0.3}] 1.0 [expr {$y_vdd + 0.3}]
pin vss m1 0 [expr {$y_vss - 0.3}] 1.0 [expr {$y_vss + 0.3}]
foreach net [concat $inputs $outputs] {
    lassign $span($net) x1 x2
    set x [expr {[lsearch $inputs $net] >= 0 ? $x1 : $x2 - 0.3}]
    pin $net m3 $x [expr {$track($net) - 0.15}] [expr {$x + 0.3}] [expr {$track($net) + 0.15}]
}

file mkdir $out_dir
gds write $gds
quit -noprompt
