# ----------------------------------------------------------------------------
# ambrel_stage2.tcl    output stage, Miller capacitor and zero resistor
# ----------------------------------------------------------------------------

drc off
# Coordinates are on the 5 nm grid, finer than a lambda.
snap internal
cellname create ambrel_stage2
load ambrel_stage2
box values 0 0 0 0

# ----------------------------------------------------------------------------
# sizes
# ----------------------------------------------------------------------------
set m6_params  {w 30 l 1 nf 10}         ;# 300u in fingers of one unit
set m7_params  {w 10 l 2 nf 36}         ;# 360u, one row under Cc
set xcl_params {w 1 l 0.5 nf 1 guard 1}
set rz_params  {w 1 l 4 nx 16}          ;# sixteen straight units in a row

# MIM.g allows 5625 um2 for one device, so the generator's 30 um limit is
# lifted to draw each unit at the schematic's 75 x 75 um.
set cc_columns 2
set cc_rows    3
set cc_params  [list w 75 l 75 wmax 75 lmax 75 nx $cc_columns ny $cc_rows]
set cc_pitch   76.8    ;# Metal5 plate of a unit and the 0.6 um between

# Cut Metal2 short of the gate bars (M2.b) and keep resistor contacts square
# (CntB.h1). XCL keeps separate gate contacts, as a bar there would come
# within 0.21 um of its drain and source Metal2.
set mos_common {guard 1 conn_gates 1 viasrc 90 viadrn 90}
set rz_common  {bar 0 guard 0}

# device origins (centres of the generator cells)
set m7_x    45.12 ;  set m7_y   33.15
set m6_x   100.07 ;  set m6_y   23.50
set rz_x   122.68 ;  set rz_y   40.96   ;# bottom heads level with M6's gate bar
set xcl_x  113.00 ;  set xcl_y  31.00
set cc_base 50.30                       ;# lower edge of the Metal5 plate

# Generator geometry at these sizes, from the cell centre: source/drain
# column pitch, first column, outer edge of the column Metal1, column Metal2
# half-length, gate bar centre and outer edge of the guard ring Metal1.
set m6_pitch 1.38 ;  set m6_first  -6.90 ;  set m6_half  7.05
set m6_column 13.48 ;  set m6_gate 15.22 ;  set m6_ring  7.49
set m7_pitch 2.38 ;  set m7_first -42.84 ;  set m7_half 42.99
set m7_column  4.48 ;  set m7_gate  5.22 ;  set m7_ring 43.43
set xcl_column 0.44 ;  set xcl_gate 0.72 ;  set xcl_ring 1.03
set rz_head    2.24 ;  set rz_end  11.53    ;# head centre, outer head Metal2

set rail   6.0     ;# VSS rail width, for a shorted electrode
set gap    1.0     ;# between straps of different nets
set width  [expr {$cc_columns * $cc_pitch - 0.6}]
set cc_x   [expr {$width / 2}]
set cc_y   [expr {$cc_base + (($cc_rows - 1) * $cc_pitch + 76.2) / 2}]

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via array with both metals 0.1 um beyond it, for the end-cap rules.
proc via {cut lower upper x1 y1 x2 y2} {
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

proc stack13 {x1 y1 x2 y2} {
    via via1 m1 m2 $x1 $y1 $x2 $y2
    via via2 m2 m3 $x1 $y1 $x2 $y2
}

# Metal1 from a guard ring side out to a via stack. It joins the ring on
# its sides only: on the top and bottom the ring runs 0.185 um from the gate
# bars, which is legal only while the ring stays narrower than 0.3 um (M1.e).
proc tie {edge side y1 y2} {
    set inner [expr {$edge - $side * 0.1}]
    set outer [expr {$edge + $side * 1.2}]
    rect m1 [expr {min($inner, $outer)}] $y1 [expr {max($inner, $outer)}] $y2
    set near [expr {$edge + $side * 0.4}]
    set far  [expr {$edge + $side * 1.0}]
    stack13 [expr {min($near, $far)}] [expr {$y1 + 0.2}] [expr {max($near, $far)}] [expr {$y2 - 0.2}]
}

proc device {name generator x y params} {
    set parameters [dict merge [sg13g2::${generator}_defaults] $params]
    set parameters [sg13g2::${generator}_check $parameters]
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Via2 onto every other source/drain column, exactly as wide as the
# column's Metal2 so that the generator's spacing holds.
proc columns {x first pitch count start y1 y2} {
    for {set i $start} {$i < $count} {incr i 2} {
        set column [expr {$x + $first + $i * $pitch}]
        rect via2 [expr {$column - 0.1}] $y1 [expr {$column + 0.1}] $y2
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------
device xm6 sg13_hv_nmos $m6_x  $m6_y  [concat $mos_common $m6_params]
device xm7 sg13_hv_pmos $m7_x  $m7_y  [concat $mos_common $m7_params]
device xcl sg13_hv_nmos $xcl_x $xcl_y $xcl_params
device xrz rhigh        $rz_x  $rz_y  [concat $rz_common $rz_params]
device xcc cap_cmim     $cc_x  $cc_y  $cc_params
load ambrel_stage2

# ----------------------------------------------------------------------------
# Cc: join the columns of the array
# ----------------------------------------------------------------------------
# The generator joins the units of a column only. Its plates stop short of
# its frame, Metal5 0.6 um outside the MIM and TopMetal1 0.2 um inside it.
set tm1_plate [expr {$cc_base + 0.8}]
for {set i 1} {$i < $cc_columns} {incr i} {
    set join [expr {$cc_x + ($i - $cc_columns / 2.0) * $cc_pitch}]
    rect m5 [expr {$join - 0.3}] $cc_base [expr {$join + 0.3}] [expr {2 * $cc_y - $cc_base}]
    rect m6 [expr {$join - 1.1}] [expr {$cc_y - 5}] [expr {$join + 1.1}] [expr {$cc_y + 5}]
}

# ----------------------------------------------------------------------------
# M7: drains to OUT, sources to VDD33
# ----------------------------------------------------------------------------
set m7_left   [expr {$m7_x - $m7_half}]
set m7_right  [expr {$m7_x + $m7_half}]
set vdd_low   [expr {$m7_y - $m7_column - 6}]
set vdd_high  [expr {$m7_y - $gap / 2}]
set out7_low  [expr {$m7_y + $gap / 2}]
set out7_high [expr {$m7_y + $m7_column}]

columns $m7_x $m7_first $m7_pitch 37 0 [expr {$out7_low + 0.1}] [expr {$out7_high - 0.1}]
columns $m7_x $m7_first $m7_pitch 37 1 [expr {$m7_y - $m7_column + 0.1}] [expr {$vdd_high - 0.1}]

rect m3 0 $vdd_low [expr {$m7_x + $m7_ring + 1.2}] $vdd_high
rect m3 $m7_left $out7_low $m7_right $out7_high
rect m4 0 $out7_low $m7_right $out7_high
via via3 m3 m4 [expr {$m7_left + 0.3}] [expr {$out7_low + 0.3}] [expr {$m7_right - 0.3}] [expr {$out7_high - 0.3}]

# n-well ring to VDD33 at both ends
foreach side {-1 1} {
    tie [expr {$m7_x + $side * $m7_ring}] $side [expr {$m7_y - 4}] [expr {$m7_y - 1}]
}

# PB2 from the top gate bar out to the left edge
set pb2_low  [expr {$m7_y + $m7_gate - 0.145}]
set pb2_high [expr {$m7_y + $m7_gate + 0.145}]
rect m2 0 $pb2_low [expr {$m7_left + 0.5}] $pb2_high

# ----------------------------------------------------------------------------
# M6: drains to OUT, sources to VSS
# ----------------------------------------------------------------------------
set m6_left   [expr {$m6_x - $m6_half}]
set m6_right  [expr {$m6_x + $m6_half}]
set vss_high  [expr {$m6_y - $gap / 2}]
set out6_low  [expr {$m6_y + $gap / 2}]
set out6_high [expr {$m6_y + $m6_column}]

columns $m6_x $m6_first $m6_pitch 11 0 [expr {$out6_low + 0.1}] [expr {$out6_high - 0.1}]
columns $m6_x $m6_first $m6_pitch 11 1 [expr {$m6_y - $m6_column + 0.1}] [expr {$vss_high - 0.1}]

rect m3 0 0 $width $rail
rect m3 [expr {$m6_x - $m6_ring - 1.2}] 0 [expr {$m6_x + $m6_ring}] $vss_high
rect m3 $m6_left $out6_low $m6_right $out6_high
rect m4 $m6_left $out6_low $m6_right $out6_high
via via3 m3 m4 [expr {$m6_left + 0.3}] [expr {$out6_low + 0.3}] [expr {$m6_right - 0.3}] [expr {$out6_high - 0.3}]

# p-tap ring to VSS
tie [expr {$m6_x - $m6_ring}] -1 [expr {$m6_y - 12}] [expr {$m6_y - 1}]

# ----------------------------------------------------------------------------
# OUT: both drain straps and Rz's lower heads on Metal4
# ----------------------------------------------------------------------------
# The Metal4 runs below M6's gate bar, so that D2 and OUT do not overlap.
set lower_heads [expr {$rz_y - $rz_head - 0.185}]
set out_low     [expr {$lower_heads - 1.6}]
set out_high    [expr {$lower_heads - 0.3}]
rect m4 $m7_right $out7_low $m6_left $out6_high
rect m2 [expr {$rz_x - $rz_end}] [expr {$out_low - 0.1}] [expr {$rz_x + $rz_end}] [expr {$lower_heads + 0.37}]
via via2 m2 m3 [expr {$rz_x - $rz_end + 0.1}] $out_low [expr {$rz_x + $rz_end - 0.1}] $out_high
via via3 m3 m4 [expr {$rz_x - $rz_end + 0.1}] $out_low [expr {$rz_x + $rz_end - 0.1}] $out_high
rect m4 $m6_left [expr {$out_low - 0.1}] [expr {$rz_x - $rz_end}] [expr {$out_high + 0.1}]

# ----------------------------------------------------------------------------
# D2: MIM top plate, M6 gate bar and XCL drain, out at the bottom edge
# ----------------------------------------------------------------------------
set d2_low   [expr {$m6_y + $m6_gate - 0.185}]
set d2_high  [expr {$m6_y + $m6_gate + 0.185}]
set d2_left  [expr {$m6_x + $m6_ring + 1.4}]
set d2_right [expr {$d2_left + 0.6}]
rect m2 $m6_left $d2_low $d2_right $d2_high
rect m2 $d2_left 0 $d2_right $d2_high
rect m2 $d2_left [expr {$xcl_y - 0.2}] [expr {$xcl_x - $xcl_column + 0.1}] [expr {$xcl_y + 0.2}]

set stack_low  [expr {$d2_high + 1.0}]
set stack_high [expr {$cc_base - 1.5}]
rect m2 [expr {$m6_x - 2.5}] $d2_low [expr {$m6_x + 2.5}] [expr {$stack_low + 0.5}]
foreach {cut lower upper} {via2 m2 m3 via3 m3 m4 via4 m4 m5} {
    via $cut $lower $upper [expr {$m6_x - 2}] $stack_low [expr {$m6_x + 2}] $stack_high
}
rect m6 [expr {$m6_x - 2.5}] [expr {$stack_low - 0.5}] [expr {$m6_x + 2.5}] [expr {$tm1_plate + 0.5}]
rect via5 [expr {$m6_x - 1.9}] [expr {$stack_low + 0.1}] [expr {$m6_x + 1.9}] [expr {$stack_high - 0.1}]

# ----------------------------------------------------------------------------
# XCL: gate down to EN_B, source and ring to VSS
# ----------------------------------------------------------------------------
# The upper gate contact gets Metal2 too, for its minimum area (M2.d).
set gate_bottom [expr {$xcl_y - $xcl_gate + 0.145}]
rect m2 [expr {$xcl_x - 0.14}] 0 [expr {$xcl_x + 0.14}] $gate_bottom
rect m2 [expr {$xcl_x - 0.14}] [expr {2 * $xcl_y - $gate_bottom}] [expr {$xcl_x + 0.14}] [expr {$xcl_y + 1.4}]
rect via2 [expr {$xcl_x + $xcl_column - 0.1}] [expr {$xcl_y - 0.37}] [expr {$xcl_x + $xcl_column + 0.1}] [expr {$xcl_y + 0.37}]
tie [expr {$xcl_x + $xcl_ring}] 1 [expr {$xcl_y - 0.5}] [expr {$xcl_y + 0.5}]
rect m3 [expr {$xcl_x + $xcl_column - 0.2}] 0 [expr {$xcl_x + $xcl_ring + 1.2}] [expr {$xcl_y + 0.47}]

# ----------------------------------------------------------------------------
# CZ: Rz upper heads up to the MIM bottom plate
# ----------------------------------------------------------------------------
set upper_heads [expr {$rz_y + $rz_head - 0.185}]
set cz_low      [expr {$upper_heads + 1.37}]
rect m2 [expr {$rz_x - $rz_end}] $upper_heads [expr {$rz_x + $rz_end}] [expr {$upper_heads + 0.37}]
rect m2 [expr {$rz_x - 2.5}] $upper_heads [expr {$rz_x + 2.5}] [expr {$cz_low + 0.5}]
foreach {cut lower upper} {via2 m2 m3 via3 m3 m4 via4 m4 m5} {
    via $cut $lower $upper [expr {$rz_x - 2}] $cz_low [expr {$rz_x + 2}] [expr {$cc_base - 1}]
}
rect m5 [expr {$rz_x - 2.1}] $cz_low [expr {$rz_x + 2.1}] [expr {$cc_base + 0.5}]

# ----------------------------------------------------------------------------
# ports, in the order of the subcircuit
# ----------------------------------------------------------------------------
pin VDD33 m3 0 $vdd_low 1 $vdd_high 1
pin VSS   m3 0 0 1 $rail 2
pin D2    m2 $d2_left 0 $d2_right 1 3
pin PB2   m2 0 $pb2_low 1 $pb2_high 4
pin EN_B  m2 [expr {$xcl_x - 0.14}] 0 [expr {$xcl_x + 0.14}] 1 5
pin OUT   m4 0 $out7_low 1 $out7_high 6

select top cell
gds write ambrel_stage2
quit -noprompt
