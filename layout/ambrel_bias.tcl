# ----------------------------------------------------------------------------
# ambrel_bias.tcl    constant-gm bias, start-up and wake-up timer layout
# ----------------------------------------------------------------------------

drc off
units microns
cellname rename (UNNAMED) ambrel_bias
box values 0 0 0 0

# ----------------------------------------------------------------------------
# sizes
# ----------------------------------------------------------------------------

# device cells, w and l per finger in um
set devices {
    n_core   sg13_hv_nmos {w 20    l 2     nf 2}
    n_switch sg13_hv_nmos {w 1     l 0.5}
    n_kick   sg13_hv_nmos {w 1     l 2}
    n_nor    sg13_hv_nmos {w 0.3   l 2}
    n_off    sg13_hv_nmos {w 2     l 0.5}
    p_mirror sg13_hv_pmos {w 10    l 4}
    p_load   sg13_hv_pmos {w 10    l 2}
    p_off    sg13_hv_pmos {w 2     l 0.5}
    p_timer  sg13_hv_pmos {w 1     l 0.5}
    p_nor    sg13_hv_pmos {w 0.3   l 2}
    p_pullup sg13_hv_pmos {w 0.3   l 50}
    r_bias   rhigh        {w 1     l 13.5}
    r_timer  rhigh        {w 0.5   l 135   vias 0}
    c_pb1    cap_cmim     {w 20    l 20}
    c_pb2    cap_cmim     {w 25    l 25}
    c_timer  cap_cmim     {w 25.81 l 25.81}
}

# Gate contacts face the channel between the two rows. Resistors take no bar
# contacts (CntB.h1).
set options {
    sg13_hv_nmos {guard 0 doports 0 viagate 0 topc 1 botc 0}
    sg13_hv_pmos {guard 0 doports 0 viagate 0 topc 0 botc 1}
    rhigh        {guard 0 doports 0 bar 0}
    cap_cmim     {doports 0}
}

# Magic's cap_cmim stops at 30 um, so XCB1 is drawn as four 20 um units,
# XCB2 as four, XCB2B as 24 and XCNB as eight 25 um units, and XCT as eight
# 25.81 um units (its 73 um square in area). Plates are joined on Metal5 and
# TopMetal1 across the gaps.

set unit_pitch   6.0      ;# core NMOS units, centre to centre
set core_y       12.1     ;# core row centre
set n_pad        22.305   ;# top of every NMOS gate pad
set p_pad        32.6     ;# bottom of every PMOS gate pad
set track_y0     24.79    ;# centre of the lowest channel track
set track_pitch  0.72
set track_w      0.38
set pad          0.38     ;# via landing, meets the Metal2-5 minimum area
set cap_gap      2.0      ;# between MIM bottom plates
set res_pitch    1.4
set res_x0       123.0
set res_y        87.74    ;# puts the chain's lower heads at y = 20

# channel tracks, bottom to top
set nets {SRC PB1 PB2 NB X EN_B TD WAKE EN TOP}
foreach net $nets {
    dict set track $net [expr {$track_y0 + [lsearch $nets $net] * $track_pitch}]
}

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via with landings on both metals
proc via {n x y} {
    global pad
    square m$n $x $y $pad
    square m[expr {$n + 1}] $x $y $pad
    square via$n $x $y 0.2
}

proc topvia {x y} {
    square m5 $x $y 0.82
    square m6 $x $y 1.8
    square via5 $x $y 0.62
}

# A device cell is drawn once by the kit's generator. Its name starts with the
# generator's, as Magic's own would, because rhigh_fix.py finds rhigh that way.
proc unit {cell generator parameters} {
    global cells options
    set parameters [dict merge [sg13g2::${generator}_defaults] [dict get $options $generator] $parameters]
    set parameters [sg13g2::${generator}_check $parameters]
    set name ${generator}_ambrel_bias_$cell
    dict set cells $cell $name
    cellname create $name
    pushstack $name
    sg13g2::${generator}_draw $parameters
    property library sg13g2
    property gencell $generator
    property parameters $parameters
    popstack
}

proc place {instance cell x y} {
    global cells
    getcell [dict get $cells $cell] child 0 0 parent $x $y
    identify $instance
}

# A drop runs on Metal2 from y to the net's track and lands with a via. Each
# track is drawn at the end, across every x that reached it.
proc drop {net x y} {
    global track reach
    set ty [dict get $track $net]
    set top [expr {max($y, $ty + 0.19)}]
    set bottom [expr {min($y, $ty - 0.19)}]
    rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
    via 2 $x $ty
    dict lappend reach $net $x
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

foreach {cell generator parameters} $devices {
    unit $cell $generator $parameters
}

# ----------------------------------------------------------------------------
# substrate ties and well
# ----------------------------------------------------------------------------

proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

tie hvpsd hvpsc 0.3 0.0 121.0 1.0      ;# VSS rail under the NMOS row
tie hvpsd hvpsc 0.3 23.2 119.0 24.2    ;# VSS tie between the rows
rect nwell 5.0 32.2 99.0 47.0
tie hvnsd hvnsc 5.7 43.6 98.3 44.6     ;# VDD33 rail

# ----------------------------------------------------------------------------
# core row: dummy N3A N2A N2B N1 N2C N2D N3B dummy
# ----------------------------------------------------------------------------

# The four XN2 units sit two each side of XN1, and XN3A/B close the row, so
# both mirror ratios share one centroid.
set core {DUM1 XN3A XN2A XN2B XN1 XN2C XN2D XN3B DUM2}
set x 4.0
foreach name $core {
    place $name n_core $x $core_y
    dict set cx $name $x
    set x [expr {$x + $unit_pitch}]
}
set strip_top [expr {$core_y + 9.835}]
set gate_bottom [expr {$n_pad - 0.16}]

proc to_vss {x top} {
    rect m1 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] $top
}

foreach name $core {
    set c [dict get $cx $name]
    switch -glob $name {
        DUM* {
            foreach dx {-2.38 0 2.38} {to_vss [expr {$c + $dx}] [expr {$core_y - 9.9}]}
            # gates tied to the outer drain
            set side [expr {$name eq "DUM1" ? -1 : 1}]
            rect m1 [expr {$c - 2.17}] $gate_bottom [expr {$c + 2.17}] $n_pad
            rect m1 [expr {$c + $side * 2.53}] [expr {$strip_top - 0.1}] [expr {$c + $side * 2.0}] $n_pad
        }
        XN1 {
            # diode: both drains to the gate line
            to_vss $c [expr {$core_y - 9.9}]
            foreach side {-1 1} {
                rect m1 [expr {$c + $side * 2.53}] [expr {$strip_top - 0.1}] [expr {$c + $side * 2.0}] $n_pad
            }
            drop NB [expr {$c - 2.38}] [expr {$strip_top}]
        }
        XN2* {
            drop SRC $c $strip_top
            foreach dx {-2.38 2.38} {drop PB1 [expr {$c + $dx}] $strip_top}
        }
        XN3* {
            to_vss $c [expr {$core_y - 9.9}]
            foreach dx {-2.38 2.38} {drop PB2 [expr {$c + $dx}] $strip_top}
        }
    }
}
# one gate line for the row, dummies excluded
rect m1 [expr {[dict get $cx XN3A] - 2.17}] $gate_bottom [expr {[dict get $cx XN3B] + 2.17}] $n_pad

# ----------------------------------------------------------------------------
# bias resistor and the small NMOS, gate pads level with the core's
# ----------------------------------------------------------------------------

place XRB r_bias 58.0 9.5
rect m1 57.8 0.5 58.2 2.6
drop SRC 58.0 16.5

# per cell: drain and source offset, gate pad half width, pad top above centre
set small {
    n_switch {0.44 0.23 0.705}
    n_kick   {1.19 0.98 0.705}
    n_nor    {1.19 0.98 0.355}
    n_off    {0.44 0.23 1.205}
}

proc nmos {name cell x drain gate} {
    global small n_pad
    lassign [dict get $small $cell] sd half top
    set y [expr {$n_pad - $top}]
    place $name $cell $x $y
    to_vss [expr {$x + $sd}] $y
    rect m1 [expr {$x - $sd - 0.15}] [expr {$y - 0.35}] [expr {$x - $sd + 0.15}] $y
    rect m2 [expr {$x + $sd - 0.1}] [expr {$y - 0.7}] [expr {$x + $sd + 0.1}] $y
    drop $drain [expr {$x - $sd}] $y
    rect m1 [expr {$x - $half}] [expr {$n_pad - 0.16}] [expr {$x + 0.6}] [expr {$n_pad + 0.45}]
    via 1 [expr {$x + 0.35}] [expr {$n_pad + 0.2}]
    drop $gate [expr {$x + 0.35}] [expr {$n_pad + 0.2}]
}

nmos XOFF3 n_off    62.0 NB   EN_B
nmos XXOFF n_switch 76.0 X    EN_B
nmos XSU   n_kick   79.5 PB1  X
nmos XTD1  n_switch 83.0 TD   X
nmos XTD2  n_switch 86.0 TD   EN_B
nmos XWN1  n_nor    89.5 WAKE TD
nmos XWN2  n_nor    93.5 WAKE EN_B

# XSENSE is a core unit kept away from the core row
place XSENSE n_core 70.0 $core_y
to_vss 70.0 [expr {$core_y - 9.9}]
foreach dx {-2.38 2.38} {drop X [expr {70.0 + $dx}] $strip_top}
rect m1 67.83 $gate_bottom 72.17 $n_pad
rect m1 70.9 $gate_bottom 71.5 [expr {$n_pad + 0.45}]
via 1 71.2 [expr {$n_pad + 0.2}]
drop NB 71.2 [expr {$n_pad + 0.2}]

# ----------------------------------------------------------------------------
# PMOS row: mirror units side by side, gate pads facing the channel
# ----------------------------------------------------------------------------

set vdd_rail 43.7
set p_via [expr {$p_pad - 0.25}]

place XP1 p_mirror 20.6 [expr {$p_pad + 5.205}]
place XP2 p_mirror 26.6 [expr {$p_pad + 5.205}]
place XP3 p_load   32.1 [expr {$p_pad + 5.205}]
foreach {x sd} {20.6 2.19 26.6 2.19 32.1 1.19} {
    rect m1 [expr {$x + $sd - 0.15}] [expr {$p_pad + 5.0}] [expr {$x + $sd + 0.15}] $vdd_rail
}
rect m1 18.26 $p_pad 18.7 [expr {$p_pad + 0.5}]     ;# XP1 diode
rect m1 30.76 $p_pad 31.2 [expr {$p_pad + 0.5}]     ;# XP3 diode
rect m1 18.62 $p_pad 28.58 [expr {$p_pad + 0.16}]   ;# XP1, XP2 gates
drop PB1 18.41 [expr {$p_pad + 0.4}]
drop NB  24.41 [expr {$p_pad + 0.4}]
drop PB2 30.91 [expr {$p_pad + 0.4}]

# per cell: drain and source offset, gate pad half width, pad bottom below centre
set small_p {
    p_off   {0.44 0.23 1.205}
    p_timer {0.44 0.23 0.705}
    p_nor   {1.19 0.98 0.355}
}

proc pmos {name cell x drain gate {source VDD33}} {
    global small_p p_pad p_via vdd_rail
    lassign [dict get $small_p $cell] sd half bottom
    set y [expr {$p_pad + $bottom}]
    place $name $cell $x $y
    set far [expr {$y + 0.35}]
    if {$source eq "VDD33"} {set far $vdd_rail}
    rect m1 [expr {$x + $sd - 0.15}] $y [expr {$x + $sd + 0.15}] $far
    rect m1 [expr {$x - $sd - 0.15}] $y [expr {$x - $sd + 0.15}] [expr {$y + 0.35}]
    rect m2 [expr {$x + $sd - 0.1}] $y [expr {$x + $sd + 0.1}] [expr {$y + 0.7}]
    if {$drain ne ""} {drop $drain [expr {$x - $sd}] $y}
    rect m1 [expr {$x - $half}] [expr {$p_pad - 0.45}] [expr {$x + 0.6}] [expr {$p_pad + 0.16}]
    via 1 [expr {$x + 0.35}] $p_via
    drop $gate [expr {$x + 0.35}] $p_via
}

pmos XOFF1 p_off   35.6 PB1  EN
pmos XOFF2 p_off   39.6 PB2  EN
pmos XPT   p_timer 60.0 TOP  EN_B
pmos XWP2  p_nor   66.0 WAKE EN_B WP
pmos XWP1  p_nor   69.0 ""   TD
rect m2 67.09 [expr {$p_pad + 0.305}] 67.91 [expr {$p_pad + 0.595}]   ;# WP

# XPU lies along the VDD33 rail, in the same well
set pu_y 45.855
place XPU p_pullup 71.0 $pu_y
drop X 45.81 [expr {$pu_y + 0.1}]
rect m1 45.66 $pu_y 45.96 [expr {$pu_y + 0.35}]
rect m2 96.09 $pu_y 96.29 [expr {$pu_y + 0.7}]
rect m1 51.7 [expr {$pu_y - 0.805}] 52.3 [expr {$pu_y - 0.195}]
via 1 52.0 [expr {$pu_y - 0.555}]
drop EN_B 52.0 [expr {$pu_y - 0.555}]
rect m1 96.04 [expr {$pu_y - 0.01}] 96.9 [expr {$pu_y + 0.2}]
rect m1 96.6 $vdd_rail 96.9 [expr {$pu_y + 0.2}]

# ----------------------------------------------------------------------------
# capacitors: XCB1 and XCB2 rows, XCT in two rows above
# ----------------------------------------------------------------------------

proc cap_row {names cell size x0 y} {
    global cap_gap
    set m5 [expr {$size + 1.2}]
    set h [expr {$m5 / 2.0}]
    set xs {}
    foreach name $names {
        set x [expr {$x0 + $h + [llength $xs] * ($m5 + $cap_gap)}]
        place $name $cell $x $y
        lappend xs $x
    }
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        rect m5 [expr {$a + $h - 0.1}] [expr {$y - 1}] [expr {$b - $h + 0.1}] [expr {$y + 1}]
        rect m6 [expr {$a + $h - 1.0}] [expr {$y - 2}] [expr {$b - $h + 1.0}] [expr {$y + 2}]
    }
    return $xs
}

set cb1_y 59.1
set cb2_y 84.8
set ct0   113.405
set ct1   142.415
cap_row {XCB1A XCB1B XCB1C XCB1D} c_pb1 20 5.5 $cb1_y
cap_row {XCB2A XCB2B XCB2C XCB2D} c_pb2 25 5.5 $cb2_y
set ct_x [cap_row {XCTA XCTB XCTC XCTD} c_timer 25.81 5.5 $ct0]
cap_row {XCTE XCTF XCTG XCTH} c_timer 25.81 5.5 $ct1
foreach x $ct_x {
    rect m5 [expr {$x - 1}] [expr {$ct0 + 13.4}] [expr {$x + 1}] [expr {$ct1 - 13.4}]
    rect m6 [expr {$x - 2}] [expr {$ct0 + 12.5}] [expr {$x + 2}] [expr {$ct1 - 12.5}]
}

# VDD33 top plates: stack from the rail, and XCB1 joined to XCB2
via 1 10.0 44.1
via 2 10.0 44.1
via 3 10.0 44.1
via 4 10.0 44.1
topvia 10.0 44.1
rect m6 9.1 43.2 10.9 50.0
rect m6 10.0 68.5 14.0 73.0

# bottom plates to the channel along the left edge, on Metal4
rect m5 3.1 [expr {$cb1_y - 1}] 6.0 [expr {$cb1_y + 1}]
via 4 3.5 $cb1_y
rect m4 3.2 [dict get $track PB1] 3.8 [expr {$cb1_y + 0.2}]
via 3 3.5 [dict get $track PB1]

rect m5 2.0 [expr {$cb2_y - 1}] 6.0 [expr {$cb2_y + 1}]
via 4 2.3 $cb2_y
rect m4 2.0 [dict get $track PB2] 2.6 [expr {$cb2_y + 0.2}]
via 3 2.3 [dict get $track PB2]

rect m5 0.6 [expr {$ct0 - 1}] 6.0 [expr {$ct0 + 1}]
via 4 1.0 $ct0
rect m4 0.7 23.5 1.3 [expr {$ct0 + 0.2}]
via 3 1.0 23.7
via 2 1.0 23.7
via 1 1.0 23.7

# XCT top plate (TD) down the right edge on TopMetal1
set td [dict get $track TD]
rect m6 118.5 [expr {$ct0 - 2}] 122.3 [expr {$ct0 + 2}]
rect m6 120.5 [expr {$td - 0.9}] 122.3 [expr {$ct0 + 2}]
topvia 121.4 $td
via 4 121.4 $td
via 3 121.4 $td
dict lappend reach TD 121.4

# ----------------------------------------------------------------------------
# supply tracking: XCB2B and XCNB in rows above XCT
# ----------------------------------------------------------------------------

# XCB2B's bottom plates sit on VDD33 and XCNB's on NB, so that the plates'
# own load to the substrate never lands on PB2. Top plates are PB2 and VSS.
set row_pitch 28.2
set xcb2_rows {}
set xcnb_rows {}
for {set row 1} {$row <= 8} {incr row} {
    set y [expr {$ct1 + $row * $row_pitch}]
    set names {}
    foreach i {A B C D} {
        lappend names [expr {$row <= 6 ? "XCB2R$row$i" : "XCNBR$row$i"}]
    }
    set xs [cap_row $names c_pb2 25 5.5 $y]
    if {$row <= 6} {lappend xcb2_rows $y} else {lappend xcnb_rows $y}
}

# PB2 top plates joined between rows, and fed once from the Metal4 line
foreach a [lrange $xcb2_rows 0 end-1] b [lrange $xcb2_rows 1 end] {
    foreach x $xs {
        rect m6 [expr {$x - 2}] [expr {$a + 11.6}] [expr {$x + 2}] [expr {$b - 11.6}]
    }
}
set pb2_y [expr {[lindex $xcb2_rows 0] + 7}]
rect m4 2.0 $cb2_y 2.6 [expr {$pb2_y + 0.2}]
via 4 2.3 $pb2_y
topvia 2.3 $pb2_y
rect m6 1.4 [expr {$pb2_y - 2}] 8.0 [expr {$pb2_y + 2}]

# VDD33 bottom plates from a Metal5 line off the top plates' stack
rect m6 -4.0 43.2 10.9 45.0
topvia -2.5 44.1
rect m5 -3.9 43.5 -1.1 [expr {[lindex $xcb2_rows end] - 6}]
foreach y $xcb2_rows {
    rect m5 -3.9 [expr {$y - 8}] 6.0 [expr {$y - 6}]
}

# NB from its track under the VSS strip
set nb [dict get $track NB]
dict lappend reach NB -8.7
via 3 -8.7 $nb
rect m4 -9.0 [expr {$nb - 0.2}] -8.4 [expr {[lindex $xcnb_rows end] + 0.2}]
foreach y $xcnb_rows {
    rect m5 -9.0 [expr {$y - 1}] 6.0 [expr {$y + 1}]
    via 4 -8.7 $y
}

# VSS top plates from the rail under the NMOS row
rect m1 -10.0 0.0 0.3 1.0
via 1 -8.5 0.5
via 2 -8.5 0.5
via 3 -8.5 0.5
via 4 -8.5 0.5
topvia -8.5 0.5
rect m6 -10.0 -0.4 -7.0 [expr {[lindex $xcnb_rows end] + 2}]
foreach y $xcnb_rows {
    rect m6 -10.0 [expr {$y - 2}] 8.0 [expr {$y + 2}]
}

# ----------------------------------------------------------------------------
# timer resistor: ten straight segments joined on Metal1
# ----------------------------------------------------------------------------

for {set i 0} {$i < 10} {incr i} {
    set x [expr {$res_x0 + $i * $res_pitch}]
    place XRT$i r_timer $x $res_y
    if {$i < 9} {
        set head [expr {$i % 2 == 0 ? $res_y + 67.74 : $res_y - 67.74}]
        rect m1 [expr {$x - 0.23}] [expr {$head - 0.145}] [expr {$x + $res_pitch + 0.23}] [expr {$head + 0.145}]
    }
}
foreach {net x} [list TOP $res_x0 TD [expr {$res_x0 + 9 * $res_pitch}]] {
    via 1 $x [expr {$res_y - 67.74}]
    drop $net $x [expr {$res_y - 67.74}]
}

# ----------------------------------------------------------------------------
# tracks and ports
# ----------------------------------------------------------------------------

foreach net {PB1 PB2 NB EN_B WAKE EN} {dict lappend reach $net 0.19}
foreach net $nets {
    set xs [lsort -real [dict get $reach $net]]
    set y [dict get $track $net]
    set h [expr {$track_w / 2.0}]
    rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.19}] [expr {$y + $h}]
}

pin VDD33 m1 6.0 43.6 8.0 44.6
pin VSS   m1 6.0 0.0 8.0 1.0
foreach net {EN EN_B PB1 PB2 NB WAKE} {
    set y [dict get $track $net]
    pin $net m3 0.0 [expr {$y - 0.19}] 0.5 [expr {$y + 0.19}]
}

gds write ambrel_bias
quit -noprompt
