# ---------------------------------------------------------------------------
# nwr_latch.tcl   layout of the count latch and its buffers
# ---------------------------------------------------------------------------

set cell    nwr_latch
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

# tap row 0.3 um high, centred on y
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
# Rows of devices
# ---------------------------------------------------------------------------
# NMOS have their diffusion tops on one line and the gate bar above, PMOS
# their diffusion bottoms on one line and the gate bar below, so both gate
# lanes face the channel of Metal3 tracks between the rows. Every gate is
# run out on Metal1 to a via in the gap on its right. Sources on a rail go
# straight to it on Metal1, every other terminal rises on Metal2 to the
# Metal3 track of its net.

set y_vss   0.3
set y_ntop  3.0
set y_pbot  7.6
set y_vdd   10.9
set x_start 1.2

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
    lappend ::stubs [list $gate_net $gx $bar]
    return [expr {$gx + 0.51}]
}

# one row, placed left to right; "gap N" leaves N um free
proc row {kind entries} {
    set x $::x_start
    foreach entry $entries {
        if {[lindex $entry 0] eq "gap"} {
            set x [expr {$x + [lindex $entry 1]}]
            continue
        }
        lassign $entry name w l nf nets
        set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        set pitch [expr {$l + 0.38}]
        set centre [expr {$x + ($nf / 2.0) * $pitch}]
        set x [fet $name $model $w $l $nf $centre $kind $nets]
    }
    return $x
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Columns from the left: blank and rdy inverters, set NOR, reset NOR, qn,
# q and count buffers. Each entry: name, w, l, fingers, nets in strip
# order with the gate second.

set n_end [row n {
    {MN1   0.6 0.13 1 {vss   blank blankb}}
    {MN2   0.3 0.13 1 {vss   rdy   rdyb}}
    {MN3   1   0.13 1 {qb    det   s1}}
    {MN4   1   0.13 1 {s1    blankb vss}}
    {MN5   0.5 0.13 1 {vss   qi    qb}}
    {MN6   0.6 0.13 1 {vss   rst   qi}}
    {MN7   0.6 0.13 1 {qi    rdyb  vss}}
    {MN8   0.6 0.13 1 {vss   qb    qi}}
    {MN9   0.8 0.13 1 {vss   qi    qn}}
    {MN10  2   0.13 1 {vss   qn    q}}
    {MN11  1   0.13 1 {vss   qn    count}}
}]

set p_end [row p {
    {MP1   1   0.13 1 {vdd   blank blankb}}
    {MP2   0.6 0.13 1 {vdd   rdy   rdyb}}
    {MP3   1   0.13 1 {vdd   det   s2}}
    {MP4   1   0.13 1 {s2    blankb vdd}}
    {MP5   1   0.13 1 {s2    qi    qb}}
    {MP6   2   0.13 1 {vdd   rst   r1}}
    {MP7   2   0.13 1 {r1    rdyb  r2}}
    {MP8   2   0.13 1 {r2    qb    qi}}
    {MP9   1.6 0.13 1 {vdd   qi    qn}}
    {MP10  2.5 0.13 2 {q     qn    vdd   q}}
    {MP11  2.5 0.13 1 {vdd   qn    count}}
}]

set width [expr {max($n_end, $p_end) + 0.7}]

# ---------------------------------------------------------------------------
# Metal3 tracks
# ---------------------------------------------------------------------------
# Nets on one line share a track where their spans do not meet, so that the
# channel and every riser stay short; the latch nodes qi, qb and qn are the
# set path's load. Nets of the NMOS row alone lie low, of the PMOS row high.

set lanes {
    {s1 rst qn}
    {det qi q}
    {blank qb count}
    {blankb r2}
    {rdy s2 r1}
    {rdyb}
}
set inputs  {det blank rdy rst}
set outputs {q count}

set track_y 3.9
foreach lane $lanes {
    foreach net $lane {
        set track($net) $track_y
    }
    set track_y [expr {$track_y + 0.54}]
}

foreach net [array names track] {
    set xs {}
    foreach stub $stubs {
        lassign $stub name x y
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
# Rails, taps and well
# ---------------------------------------------------------------------------

rect m1 0 [expr {$y_vss - 0.3}] $width [expr {$y_vss + 0.3}]
tap psd 0.3 [expr {$width - 0.3}] $y_vss
rect m1 0 [expr {$y_vdd - 0.3}] $width [expr {$y_vdd + 0.3}]
rect nwell 0 [expr {$y_pbot - 0.92}] $width [expr {$y_vdd + 0.6}]
tap nsd 0.6 [expr {$width - 0.6}] $y_vdd

# ---------------------------------------------------------------------------
# Cuts and ports
# ---------------------------------------------------------------------------

foreach cut $cuts {
    lassign $cut layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
