# ---------------------------------------------------------------------------
# nwr_amp.tcl   layout of the pulse amplifier
# ---------------------------------------------------------------------------

set cell    nwr_amp
set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/layout"}]
set gds     [file join $out_dir $cell.gds]

# Magic exits 0 after a script error, so a stale GDS must not survive one.
file delete -force $gds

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

# via stack from metal$low to metal$high, centred on (x, y)
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# substrate (p) or well (n) tie with one row of contacts
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# kit device with its own origin at (x, y)
proc place {name device x y params} {
    global geometry
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    set geometry($name) [dict merge $params [list x $x y $y]]
}

# ---------------------------------------------------------------------------
# MOS fingers and straps
# ---------------------------------------------------------------------------
# The generator centres the gate area on the origin and puts the diffusion
# stripes at a pitch of l + 0.38, each with Metal1 and a Metal2 strip. With
# botc 0 the gates meet in one Metal1 bar above the fingers.

set mos {topc 1 botc 0 conn_gates 1 viagate 0 guard 0}

proc finger {name index} {
    global geometry
    dict with geometry($name) {
        return [expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}]
    }
}

proc edge {name what} {
    global geometry
    dict with geometry($name) {
        switch $what {
            metal1_bottom {return [expr {$y - $w / 2.0 - 0.025}]}
            metal2_bottom {return [expr {$y - $w / 2.0 - 0.065}]}
            metal2_top    {return [expr {$y + $w / 2.0 - 0.125}]}
            gate          {return [expr {$y + $w / 2.0 + 0.125}]}
        }
    }
}

# Metal2 from the listed stripes up to a bar at bar..bar+0.3
proc strap_up {name stripes bar} {
    foreach index $stripes {
        set x [finger $name $index]
        rect metal2 [expr {$x - 0.1}] [edge $name metal2_top] [expr {$x + 0.1}] [expr {$bar + 0.3}]
    }
    set first [finger $name [lindex $stripes 0]]
    set last  [finger $name [lindex $stripes end]]
    rect metal2 [expr {$first - 0.1}] $bar [expr {$last + 0.1}] [expr {$bar + 0.3}]
}

# Metal1 from the listed stripes down to a tie whose top edge is at tie
proc strap_down {name stripes tie} {
    foreach index $stripes {
        set x [finger $name $index]
        rect metal1 [expr {$x - 0.15}] [expr {$tie - 0.05}] [expr {$x + 0.15}] [expr {[edge $name metal1_bottom] + 0.05}]
    }
}

# gate bar run out to x and taken up to metal$high
proc gate_out {name x high} {
    global geometry
    set y    [edge $name gate]
    set near [finger $name 0]
    if {$x > $near} {set near [finger $name [dict get $geometry($name) nf]]}
    rect metal1 [expr {min($x, $near)}] [expr {$y - 0.08}] [expr {max($x, $near)}] [expr {$y + 0.08}]
    stack $x $y 1 $high
}

# ---------------------------------------------------------------------------
# Input: Cc, Rhi and M1 inside a vss guard ring
# ---------------------------------------------------------------------------
# Rhi lies under Cc, so the plates cover the gate resistor from above. The
# p+ ring with Metal1 closes around Cc, Rhi and M1.

set rhi_x  23.2
set rhi_y  15.6
set rhi_l  7.715
set column 33.3

place Cc  cap_cmim     15.6    $rhi_y {w 25.8 l 25.8}
place Rhi rhigh        $rhi_x  $rhi_y [list w 0.5 l $rhi_l nx 10 bar 0 guard 0 vias 0]
place M1  sg13_lv_nmos $column 24.0   [concat $mos {w 5 l 0.25 nf 6}]

tap p  0.6  0.6 40.0  1.1
tap p  0.6 29.3 37.0 29.8
tap p  0.6  0.6  1.1 29.8
tap p 36.5  0.6 37.0 29.8

# Rhi serpentine: ten equal segments with both ends at the top
set pitch      0.98
set pad_top    [expr {$rhi_y + $rhi_l / 2 + 0.24}]
set pad_bottom [expr {$rhi_y - $rhi_l / 2 - 0.24}]
for {set segment 0} {$segment < 9} {incr segment} {
    set x [expr {$rhi_x + ($segment - 4.5) * $pitch}]
    set y [expr {$segment % 2 ? $pad_top : $pad_bottom}]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + $pitch + 0.23}] [expr {$y + 0.145}]
}
set rhi_gate  [expr {$rhi_x + 4.5 * $pitch}]
set rhi_servo [expr {$rhi_x - 4.5 * $pitch}]
stack $rhi_gate  $pad_top 1 2
stack $rhi_servo $pad_top 1 2

# gate node: Rhi, the Cc bottom plate and the M1 gate meet at one stack
set gate_x 30.0
set gate_y 26.6
stack $gate_x $gate_y 1 5
rect metal5 29.0 [expr {$gate_y - 0.2}] $gate_x [expr {$gate_y + 0.2}]
rect metal2 [expr {$rhi_gate - 0.15}] [expr {$pad_top - 0.15}] [expr {$rhi_gate + 0.15}] [expr {$gate_y + 0.15}]
rect metal2 [expr {$rhi_gate - 0.15}] [expr {$gate_y - 0.15}] $gate_x [expr {$gate_y + 0.15}]
gate_out M1 $gate_x 1

# vservo to the left edge
rect metal2 [expr {$rhi_servo - 0.15}] [expr {$pad_top - 0.15}] [expr {$rhi_servo + 0.15}] 25.65
rect metal2 0.0 25.35 [expr {$rhi_servo + 0.15}] 25.65

# M1: outer stripes (vss) down to a tie, inner stripes (nd) up
tap p 30.9 20.3 37.0 20.8
strap_down M1 {0 2 4 6} 20.8
strap_up   M1 {1 3 5} 27.1

# vss Metal3 shield over M1 and the gate wiring, open around the stack
rect metal3 29.2 20.3 29.5 28.2
rect metal3 30.5 20.3 36.9 28.2
rect metal3 29.5 20.3 30.5 26.1
rect metal3 29.5 27.1 30.5 28.2
stack 36.75 20.55 1 3

# ---------------------------------------------------------------------------
# Cascodes, Ro and vamp
# ---------------------------------------------------------------------------
# M2 and M4 share one centre line, so vamp is a single Metal2 run from
# drain to drain with a tee to Ro. Ro stays outside the n well because its
# body is vss.

set ro_x 38.56
set ro_y 29.0
set ro_l 10.15

place M2 sg13_lv_nmos $column 32.1 [concat $mos {w 3 l 0.5 nf 2}]
place M4 sg13_lv_pmos $column 37.8 [concat $mos {w 6 l 0.5 nf 2}]
place Ro rhigh        $ro_x   $ro_y [list w 0.5 l $ro_l nx 1 bar 0 guard 0]

# nd: M2 sources down to the M1 drain bar
foreach index {0 2} {
    set x [finger M2 $index]
    rect metal2 [expr {$x - 0.1}] 27.1 [expr {$x + 0.1}] [expr {[edge M2 metal2_bottom] + 0.1}]
}

# vamp
rect metal2 [expr {$column - 0.1}] [expr {[edge M2 metal2_top] - 0.1}] [expr {$column + 0.1}] [expr {[edge M4 metal2_bottom] + 0.1}]
rect metal2 [expr {$column - 0.1}] 34.2 [expr {$ro_x + 0.15}] 34.5

# pd: M4 sources up to a bar
strap_up M4 {0 2} 41.4

# cascode gates to the top edge
gate_out M2 36.0 3
gate_out M4 35.3 3
rect metal3 35.85 [edge M2 gate] 36.15 44.6
rect metal3 35.15 [edge M4 gate] 35.45 44.6

# vset_amp to the bottom edge, p+ tie beside Ro
rect metal2 [expr {$ro_x - 0.15}] 0.0 [expr {$ro_x + 0.15}] [expr {$ro_y - $ro_l / 2 - 0.24}]
tap p 39.5 0.6 40.0 34.7

# ---------------------------------------------------------------------------
# Load M3
# ---------------------------------------------------------------------------
# The 15 fingers of 2/2 um are drawn as rows of 5. Sources tie down
# to the n+ strip under each row, drains (pd) go up to a bar and a bus on
# the right, gates (vbp) join on the left.

foreach {name fingers y} {M3a 5 32.8  M3b 5 36.8  M3c 5 40.8} {
    set x [expr {2.0 + ($fingers * 2.38 + 0.3) / 2}]
    place $name sg13_lv_pmos $x $y [concat $mos [list w 2 l 2 nf $fingers]]
    set sources {}
    set drains  {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend [expr {$index % 2 ? "drains" : "sources"}] $index
    }
    tap n 1.6 [expr {$y - 2.195}] 31.4 [expr {$y - 1.695}]
    strap_down $name $sources [expr {$y - 1.695}]
    strap_up   $name $drains  [expr {$y + 1.6}]
    rect metal2 [finger $name 1] [expr {$y + 1.6}] 31.05 [expr {$y + 1.9}]
    gate_out $name 1.0 2
}
rect metal2 30.75 34.4 31.05 42.7
rect metal2 30.75 41.4 [finger M4 0] 41.7
rect metal2  0.85 33.7  1.15 42.2

# n well, its tie column and the vdd rail
rect nwell 0.6 30.3 31.7 44.0
rect nwell 0.6 34.3 37.2 44.0
tap n 30.9 30.605 31.4 43.7
tap n  1.0 43.2   36.9 43.7

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin vdd      metal1  1.0  43.2   3.0  43.7
pin vss      metal1  0.6   0.6   3.0   1.1
pin vbp      metal2  0.85 37.0   1.15 38.0
pin vbpc     metal3 35.15 44.0  35.45 44.6
pin vbnc     metal3 35.85 44.0  36.15 44.6
pin snspd    metal6 14.6  14.6  16.6  16.6
pin vservo   metal2  0.0  25.35  0.5  25.65
pin vset_amp metal2 38.41  0.0  38.71  0.5
pin vamp     metal2 37.0  34.2  37.5  34.5

# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------
# Magic writes rhigh without nSD and EXTBlock; the Makefile adds them with
# resistor_layers.py.

file mkdir $out_dir
gds write $gds
quit -noprompt
