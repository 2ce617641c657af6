# ----------------------------------------------------------------------------
# ambrel_stage1.tcl    first stage: tail, input pair and NMOS mirror
# ----------------------------------------------------------------------------

drc off
crashbackups stop

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

set pair_w      50      ;# w/ng of XM1 and XM2
set pair_l      4
set half_nf     8       ;# each pair device is drawn as two halves
set tail_w      10
set tail_l      4
set tail_nf     6
set mirror_w    22
set mirror_l    18
set mirror_nf   4       ;# ABBA, one finger each
set dummy_l     0.5

# A pair finger is 50 um long, so its P+ can reach an n-well tie only
# sideways, and LU.a allows 20 um. A tap column splits each row, and the
# dummies are short so that a half with its two dummies stays under 40 um.

set strip       0.15    ;# half width of a source or drain strip
set dummy_gap   0.3     ;# mirror diffusion to its dummies
set tap_w       0.6
set tap_gap     0.5     ;# diffusion to tap
set ring_clear  1.0     ;# gate contact to ring, room for dummy ties
set well_over   0.8     ;# n-well beyond its ring
set well_gap    2.5     ;# between the two n-wells (NW.b1 1.8)
set tie_gap     1.5     ;# pair n-well to the mirror's ring (NW.f1 0.62)
set strap_w     1.0     ;# M2 source and drain straps
set track_w     0.6     ;# INN and INP tracks
set track_gap   1.5     ;# keeps the INN and INP labels apart in the plot
set stub_w      0.6
set riser_w     1.0     ;# M3 drain risers
set riser_dx    1.5
set drain_dy    12      ;# drain straps above and below the tail strap
set rail_w      1.0
set port_reach  0.7     ;# port lines and rails beyond the n-well

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# centred vias; the kit's via procs read the box in internal units
proc via {level x y w h} {
    box values [um [expr {$x - $w / 2.0}]] [um [expr {$y - $h / 2.0}]] \
        [um [expr {$x + $w / 2.0}]] [um [expr {$y + $h / 2.0}]]
    units internal
    sg13g2::via${level}_draw
    units microns
}

proc strip_via {x y} {
    via 1 $x $y 0.2 0.8
}

# tap strip: diffusion, a contact row 0.07 inside it, Metal1 over all
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {diff contact x1 y1 x2 y2 width} {
    tap $diff $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $diff $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap $diff $contact $x1 $y1 [expr {$x1 + $width}] $y2
    tap $diff $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

# One generator cell, gates contacted at both ends and joined in Metal1.
# A single finger must be told conn_gates 0: the generator ignores it only
# for the layout of the array, and would still run the gate row out to both
# strips, where it meets the neighbour's.
proc device {name kind w l nf} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${kind}_defaults] [dict create \
        w $w l $l nf $nf topc 1 botc 1 conn_gates [expr {$nf > 1}] guard 0 \
        doports 0 viasrc 0 viadrn 0 viagate 0]]
    sg13g2::${kind}_draw $params
}

# both gate contacts of a dummy finger at (x, y), run sideways to a tap at x = to
proc tie_gate {x y w to} {
    global dummy_l
    set pad [expr {$dummy_l / 2.0 - 0.02}]
    foreach side {1 -1} {
        set low [expr {$y + $side * ($w / 2.0 + 0.14)}]
        set high [expr {$y + $side * ($w / 2.0 + 0.30)}]
        rect m1 [expr {$x < $to ? $x - $pad : $x + $pad}] $low $to $high
    }
}

proc place {name x y} {
    getcell $name child 0 0 parent [um $x] [um $y]
}

proc port_label {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
}

# ----------------------------------------------------------------------------
# Derived geometry
# ----------------------------------------------------------------------------

proc pitch {l} { return [expr {$l + 0.38}] }   ;# finger pitch, shared strips

set pair_pitch   [pitch $pair_l]
set dummy_pitch  [pitch $dummy_l]
set tail_pitch   [pitch $tail_l]
set half_strip   [expr {$half_nf / 2.0 * $pair_pitch}]  ;# half centre to end strip
set dummy_x      [expr {$half_strip + $dummy_pitch / 2.0}]
set segment      [expr {$half_strip + $dummy_pitch + $strip}]
set half_x       [expr {$tap_w / 2.0 + $tap_gap + $segment}]

set mirror_pitch [pitch $mirror_l]
set mirror_end   [expr {$mirror_nf / 2.0 * $mirror_pitch}]
set mdummy_x     [expr {$mirror_end + 2 * $strip + $dummy_gap + $dummy_pitch / 2.0}]
set mirror_out   [expr {$mdummy_x + $dummy_pitch / 2.0 + $strip}]

set ring_x   [expr {max($half_x + $segment, $mirror_out) + $tap_gap}]
set ring_out [expr {$ring_x + $tap_w}]
set well_x   [expr {$ring_out + $well_over}]
set edge_x   [expr {$well_x + $port_reach}]

# gate contact rows sit 0.14 to 0.30 beyond the diffusion, poly ends at 0.37
set bar_in   0.14
set bar_out  0.30
set poly_out 0.37

set track_y  [expr {($track_gap + $track_w) / 2.0}]
set row_y    [expr {$track_y + $track_w / 2.0 + $track_gap + $bar_out + $pair_w / 2.0}]
set pair_top [expr {$row_y + $pair_w / 2.0 + $poly_out + $ring_clear}]

set tail_ring_x   [expr {$tail_nf / 2.0 * $tail_pitch + $strip + $ring_clear}]
set tail_ring_y   [expr {$tail_w / 2.0 + $poly_out + $ring_clear}]
set tail_y        [expr {$pair_top + 2 * ($tap_w + $well_over) + $well_gap + $tail_ring_y}]

set mirror_ring_y [expr {$mirror_w / 2.0 + $poly_out + $ring_clear}]
set mirror_y      [expr {-($pair_top + 2 * $tap_w + $well_over + $tie_gap + $mirror_ring_y)}]

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

device ambrel_stage1_half   sg13_hv_pmos $pair_w   $pair_l   $half_nf
device ambrel_stage1_pdummy sg13_hv_pmos $pair_w   $dummy_l  1
device ambrel_stage1_tail   sg13_hv_pmos $tail_w   $tail_l   $tail_nf
device ambrel_stage1_mirror sg13_hv_nmos $mirror_w $mirror_l $mirror_nf
device ambrel_stage1_ndummy sg13_hv_nmos $mirror_w $dummy_l  1

load ambrel_stage1

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# Row 1 holds A B and row 2 holds B A (A = XM1 on INN, B = XM2 on INP).
# Each half has a short dummy at both ends, and a tap column between them.

foreach y [list $row_y -$row_y] {
    foreach x [list -$half_x $half_x] {
        place ambrel_stage1_half $x $y
        place ambrel_stage1_pdummy [expr {$x - $dummy_x}] $y
        place ambrel_stage1_pdummy [expr {$x + $dummy_x}] $y
    }
}

rect nwell -$well_x [expr {-$pair_top - $tap_w - $well_over}] $well_x [expr {$pair_top + $tap_w + $well_over}]
ring hvnsd hvnsc -$ring_out [expr {-$pair_top - $tap_w}] $ring_out [expr {$pair_top + $tap_w}] $tap_w
tap hvnsd hvnsc [expr {-$tap_w / 2.0}] -$pair_top [expr {$tap_w / 2.0}] $pair_top

# dummy gates to the nearest tap, both contact rows
foreach y [list $row_y -$row_y] {
    foreach x [list -$half_x $half_x] {
        foreach dx [list -$dummy_x $dummy_x] {
            set xd [expr {$x + $dx}]
            set to [expr {abs($xd) < abs($x) ? 0 : $ring_x * ($x < 0 ? -1 : 1)}]
            tie_gate $xd $y $pair_w $to
        }
    }
}

# sources, dummies and taps on one strap a row
foreach y [list $row_y -$row_y] {
    rect m2 -$ring_out [expr {$y - $strap_w / 2.0}] $ring_out [expr {$y + $strap_w / 2.0}]
    foreach x [list -$ring_out $ring_out] {
        strip_via [expr {$x + ($x < 0 ? 1 : -1) * $tap_w / 2.0}] $y
    }
    strip_via 0 $y
    foreach x [list -$half_x $half_x] {
        foreach end {-1 1} {
            strip_via [expr {$x + $end * ($dummy_x + $dummy_pitch / 2.0)}] $y
        }
        for {set k 0} {$k <= $half_nf} {incr k 2} {
            strip_via [expr {$x - $half_strip + $k * $pair_pitch}] $y
        }
    }
}

# Drains: MIR straps above the source strap, D2 straps below it, both rows
# alike. Each strap runs from its half to the riser of its net.
foreach {row net half} {1 MIR -1  1 D2 1  -1 MIR 1  -1 D2 -1} {
    set y [expr {$row * $row_y + ($net eq "MIR" ? $drain_dy : -$drain_dy)}]
    set riser [expr {$net eq "MIR" ? -$riser_dx : $riser_dx}]
    set outer [expr {$half * ($half_x + $half_strip - $pair_pitch)}]
    set x1 [expr {min($outer, $riser) - 0.5}]
    set x2 [expr {max($outer, $riser) + 0.5}]
    rect m2 $x1 [expr {$y - $strap_w / 2.0}] $x2 [expr {$y + $strap_w / 2.0}]
    for {set k 1} {$k < $half_nf} {incr k 2} {
        strip_via [expr {$half * $half_x - $half_strip + $k * $pair_pitch}] $y
    }
    via 2 $riser $y 0.6 0.6
}

# Gate tracks in the channel: INN above, INP below, equal in length. Each
# half reaches its track through one Metal1 stub from its gate row.
set stub_dx [expr {$pair_pitch / 2.0}]
set track_end [expr {$half_x + $stub_dx + 1.0}]
rect m2 -$edge_x [expr {$track_y - $track_w / 2.0}] $track_end [expr {$track_y + $track_w / 2.0}]
rect m2 -$edge_x [expr {-$track_y - $track_w / 2.0}] $track_end [expr {-$track_y + $track_w / 2.0}]

set gate_edge [expr {$row_y - $pair_w / 2.0 - $bar_in}]
foreach {x row net} [list \
        [expr {-$half_x - $stub_dx}]  1 INN \
        [expr { $half_x - $stub_dx}]  1 INP \
        [expr {-$half_x + $stub_dx}] -1 INP \
        [expr { $half_x + $stub_dx}] -1 INN] {
    set y [expr {$net eq "INN" ? $track_y : -$track_y}]
    set end [expr {$y - $row * 0.2}]
    rect m1 [expr {$x - $stub_w / 2.0}] [expr {$row * $gate_edge}] [expr {$x + $stub_w / 2.0}] $end
    via 1 $x $y 0.4 0.2
}

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

place ambrel_stage1_tail 0 $tail_y

set tail_well_x [expr {$tail_ring_x + $tap_w + $well_over}]
set tail_well_y [expr {$tail_ring_y + $tap_w + $well_over}]
rect nwell -$tail_well_x [expr {$tail_y - $tail_well_y}] $tail_well_x [expr {$tail_y + $tail_well_y}]
ring hvnsd hvnsc [expr {-$tail_ring_x - $tap_w}] [expr {$tail_y - $tail_ring_y - $tap_w}] \
    [expr {$tail_ring_x + $tap_w}] [expr {$tail_y + $tail_ring_y + $tap_w}] $tap_w

set tail_strip [expr {$tail_nf / 2.0 * $tail_pitch}]
set supply_y [expr {$tail_y + 2.0}]
set drain_y  [expr {$tail_y - 2.0}]
rect m2 [expr {-$tail_ring_x - $tap_w}] [expr {$supply_y - $strap_w / 2.0}] \
    [expr {$tail_ring_x + $tap_w}] [expr {$supply_y + $strap_w / 2.0}]
foreach x [list [expr {-$tail_ring_x - $tap_w / 2.0}] [expr {$tail_ring_x + $tap_w / 2.0}]] {
    strip_via $x $supply_y
}
for {set k 0} {$k <= $tail_nf} {incr k} {
    strip_via [expr {-$tail_strip + $k * $tail_pitch}] [expr {$k % 2 ? $drain_y : $supply_y}]
}

# TAIL down to the pair's ring
rect m2 [expr {-$tail_strip + $tail_pitch - 0.5}] [expr {$drain_y - $strap_w / 2.0}] \
    [expr {$tail_strip - $tail_pitch + 0.5}] [expr {$drain_y + $strap_w / 2.0}]
rect m2 -0.5 [expr {$pair_top + 0.1}] 0.5 $drain_y
via 1 0 [expr {$pair_top + $tap_w / 2.0}] 0.8 0.2

# PB1 from the lower gate row
set gate_y [expr {$tail_y - $tail_w / 2.0 - 0.22}]
set gate_x [expr {-$tail_pitch / 2.0}]
via 1 $gate_x $gate_y 0.6 0.2
rect m2 -$edge_x [expr {$gate_y - 0.3}] [expr {$gate_x + 0.3}] [expr {$gate_y + 0.3}]

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

# ABBA in one row: strips MIR VSS D2 VSS MIR, gates on MIR
place ambrel_stage1_mirror 0 $mirror_y
place ambrel_stage1_ndummy -$mdummy_x $mirror_y
place ambrel_stage1_ndummy $mdummy_x $mirror_y

set mirror_top [expr {$mirror_y + $mirror_ring_y}]
set mirror_bottom [expr {$mirror_y - $mirror_ring_y}]
ring hvpsd hvpsc -$ring_out [expr {$mirror_bottom - $tap_w}] $ring_out [expr {$mirror_top + $tap_w}] $tap_w

# diode: outer drains up to the gate row
set gate_low [expr {$mirror_y + $mirror_w / 2.0 - 0.1}]
set gate_high [expr {$mirror_y + $mirror_w / 2.0 + $bar_out}]
foreach x [list -$mirror_end $mirror_end] {
    rect m1 [expr {$x - 0.13}] $gate_low [expr {$x + 0.13}] $gate_high
}

# dummies tied to VSS: gates to the ring, strips on the VSS strap
foreach x [list -$mdummy_x $mdummy_x] {
    tie_gate $x $mirror_y $mirror_w [expr {$x < 0 ? -$ring_x : $ring_x}]
}

set vss_y [expr {$mirror_y + 4.0}]
set out_y [expr {$mirror_y - 4.0}]
rect m2 -$ring_out [expr {$vss_y - $strap_w / 2.0}] $ring_out [expr {$vss_y + $strap_w / 2.0}]
foreach x [list [expr {-$ring_out + $tap_w / 2.0}] [expr {$ring_out - $tap_w / 2.0}] \
        [expr {-$mirror_pitch}] $mirror_pitch] {
    strip_via $x $vss_y
}
foreach x [list -$mdummy_x $mdummy_x] {
    foreach dx [list [expr {-$dummy_pitch / 2.0}] [expr {$dummy_pitch / 2.0}]] {
        strip_via [expr {$x + $dx}] $vss_y
    }
}
rect m2 -0.5 [expr {$out_y - $strap_w / 2.0}] $edge_x [expr {$out_y + $strap_w / 2.0}]
strip_via 0 $out_y

# ----------------------------------------------------------------------------
# Drain risers (Metal3)
# ----------------------------------------------------------------------------

set mir_top [expr {$row_y + $drain_dy + 0.5}]
set mir_landing [expr {$mirror_y + $mirror_w / 2.0 + 0.9}]
rect m3 [expr {-$riser_dx - $riser_w / 2.0}] [expr {$mir_landing - 0.4}] \
    [expr {-$riser_dx + $riser_w / 2.0}] $mir_top
via 1 -$riser_dx [expr {$mirror_y + $mirror_w / 2.0 + 0.22}] 0.6 0.2
rect m2 [expr {-$riser_dx - 0.3}] [expr {$mirror_y + $mirror_w / 2.0 + 0.1}] \
    [expr {-$riser_dx + 0.3}] [expr {$mir_landing + 0.3}]
via 2 -$riser_dx $mir_landing 0.2 0.2

set d2_top [expr {$row_y - $drain_dy + 0.5}]
rect m3 [expr {$riser_dx - $riser_w / 2.0}] [expr {$out_y - 0.5}] \
    [expr {$riser_dx + $riser_w / 2.0}] $d2_top
via 2 $riser_dx $out_y 0.6 0.6

# ----------------------------------------------------------------------------
# Rails and ports
# ----------------------------------------------------------------------------

set top_y [expr {$tail_y + $tail_ring_y + $tap_w / 2.0}]
set bottom_y [expr {$mirror_bottom - $tap_w / 2.0}]
rect m2 -$edge_x [expr {$top_y - $rail_w / 2.0}] $edge_x [expr {$top_y + $rail_w / 2.0}]
rect m2 -$edge_x [expr {$bottom_y - $rail_w / 2.0}] $edge_x [expr {$bottom_y + $rail_w / 2.0}]
via 1 0 $top_y [expr {2 * $tail_ring_x - 1.0}] 0.2
via 1 0 $bottom_y [expr {2 * $ring_x - 1.0}] 0.2

set left [expr {-$edge_x + 0.5}]
port_label VDD33 1 m2 -$edge_x [expr {$top_y - 0.3}] $left [expr {$top_y + 0.3}]
port_label VSS   2 m2 -$edge_x [expr {$bottom_y - 0.3}] $left [expr {$bottom_y + 0.3}]
port_label INP   3 m2 -$edge_x [expr {-$track_y - 0.2}] $left [expr {-$track_y + 0.2}]
port_label INN   4 m2 -$edge_x [expr {$track_y - 0.2}] $left [expr {$track_y + 0.2}]
port_label PB1   5 m2 -$edge_x [expr {$gate_y - 0.2}] $left [expr {$gate_y + 0.2}]
port_label D2    6 m2 [expr {$edge_x - 0.5}] [expr {$out_y - 0.3}] $edge_x [expr {$out_y + 0.3}]

gds write ambrel_stage1
quit -noprompt
