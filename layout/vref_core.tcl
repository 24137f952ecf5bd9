# DEVICE SIZES AND COUNTS
# Widths are per finger. Finger counts are as low as matching allows, because
# every finger is one device in the extracted netlist of the long transients.
set unit_w 60.0        ;# M6, M7 and M8 units of 120 um as two fingers
set unit_l 1.2
set unit_nf 2
set array_size 7       ;# 5 x 5 units in a ring of dummies
set edge_w 10.0        ;# north and south dummy rows
set mirror_w 15.0      ;# M1 to M3 two fingers each, the fewest for a common centroid
set mirror_l 4.7
set mpb_w 5.0
set cascode_w 40.0     ;# M1C to M3C one finger, MPBC two of the same finger
set cascode_l 1.0
set input_w 75.0       ;# M4 and M5 two one-finger islands each, the fewest for ABBA
set input_l 1.0
set stack_w 20.0       ;# M4C, MB3 (l 2) and MB2, MB1, MNB (l 3.5)
set rsil_w 1.0
set rsil_l 200.0
set rsil_count 14
set rsil_space 0.6     ;# rsil to its guard ring, up from 0.48 to keep EXTBlock 0.31 off the ring's pSD (EXTB.c)
set rhigh_w 2.0
set rhigh_l 0.75
set rhigh_count 21

# DRAWING HELPERS
# The generators always draw at the origin, so the block is built 1 mm away
# from it, each device is moved into place, and the block is moved back last.
set shift 1000.0

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    global shift
    box values [um [expr {min($x1, $x2) + $shift}]] [um [expr {min($y1, $y2) + $shift}]] \
        [um [expr {max($x1, $x2) + $shift}]] [um [expr {max($y1, $y2) + $shift}]]
    paint $layer
}

proc place {device x y params} {
    global shift
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] {doports 0} $params]
    box values -150um -150um 150um 150um
    select area
    move e [um [expr {$x + $shift}]]
    move n [um [expr {$y + $shift}]]
    select clear
}

proc mos {type x y w l nf} {
    place sg13_hv_$type $x $y [list w $w l $l nf $nf guard 1]
}

# Offsets in the generator's MOS tile: source/drain contact k, gate finger i,
# and the centre line of the guard ring
proc contact {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.38)} }
proc finger {x l nf i} { expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)} }
proc ring {l nf} { expr {$nf * ($l + 0.38) / 2.0 + 0.51} }
proc gate_y {y w} { expr {$y + $w / 2 + 0.22} }

# Outer contact k (0 or nf) to the guard ring beside it
proc tie {x y w l nf k} {
    set cx [contact $x $l $nf $k]
    if {$k == 0} {
        rect m1 [expr {$x - [ring $l $nf] - 0.08}] [expr {$y - $w / 2 + 1}] [expr {$cx + 0.15}] [expr {$y + $w / 2 - 1}]
    } else {
        rect m1 [expr {$cx - 0.15}] [expr {$y - $w / 2 + 1}] [expr {$x + [ring $l $nf] + 0.08}] [expr {$y + $w / 2 - 1}]
    }
}

# Top gate contacts joined, and the contacts listed tied to them for a diode
proc gate_bar {x y w l nf {contacts {}}} {
    set x1 [expr {[finger $x $l $nf 0] - $l / 2 + 0.06}]
    set x2 [expr {[finger $x $l $nf [expr {$nf - 1}]] + $l / 2 - 0.06}]
    foreach k $contacts {
        set cx [contact $x $l $nf $k]
        set x1 [expr {min($x1, $cx - 0.15)}]
        set x2 [expr {max($x2, $cx + 0.15)}]
        rect m1 [expr {$cx - 0.15}] [expr {$y + $w / 2 - 0.2}] [expr {$cx + 0.15}] [expr {$y + $w / 2 + 0.2}]
    }
    rect m1 $x1 [expr {$y + $w / 2 + 0.115}] $x2 [expr {$y + $w / 2 + 0.325}]
}

# Dummy gate up to the top of its ring
proc gate_tie {x y w} {
    rect m1 [expr {$x - 0.15}] [expr {$y + $w / 2 + 0.2}] [expr {$x + 0.15}] [expr {$y + $w / 2 + 0.6}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.18}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.18}] [expr {max($y1, $y2) + 0.2}]
}

# Via2 lands on the generator's Metal2 (contact strips, gate and resistor pads)
proc via2 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc drop {x l nf k y} { via2 [contact $x $l $nf $k] $y }

load vref_core -force

# FLOORPLAN
# M6 array on the west, trunks in the channel east of it, NMOS rows in the
# middle, PMOS rows at the top, and the R1 arrays along the east edge.
set tile_x [expr {2 * [ring $unit_l $unit_nf]}]
set tile_y [expr {$unit_w + 1.18}]
set array_x0 [expr {[ring $unit_l $unit_nf] + 0.15}]
set row_y(0) [expr {$edge_w / 2 + 0.74}]
set row_y(1) [expr {$row_y(0) + ($edge_w + $unit_w) / 2 + 1.18}]
for {set row 2} {$row < $array_size - 1} {incr row} {
    set row_y($row) [expr {$row_y(1) + ($row - 1) * $tile_y}]
}
set last [expr {$array_size - 1}]
set row_y($last) [expr {$row_y([expr {$last - 1}]) + ($edge_w + $unit_w) / 2 + 1.18}]
set top_y [expr {$row_y($last) + $edge_w / 2 + 0.74}]
set centre [expr {$array_size / 2}]
set m7_x [expr {$array_x0 + $centre * $tile_x}]
set m7_y $row_y($centre)

set trunk_c 31.2
set trunk_b 32.0
set trunk_lbot 32.8
set trunk_nc 33.6
set trunk_pg 34.4
set trunk_ng 35.2
set trunk_g4 36.0
set trunk_vdd 36.8
set east_x 95.5

set bias_y 16.74       ;# M4C, MB3, MB2, MB1, MNB
set m4c_x 34.09        ;# under the trunks, so the row still ends short of M4
set input_y 60.0       ;# M4, M5
set input_x 63.45
set m8_x 40.0
set m8_y 66.0
set cascode_y 285.0    ;# M1C, M2C, M3C, MPBC
set m1c_x 40.0
set mirror_y 319.5     ;# M1 to M3, M9, MPB
set mirror_x 40.2

set rsil_x 85.5
set rsil_y 159.2
set rsil_total [expr {$rsil_count + 2}]
set rsil_pitch [expr {$rsil_w + 0.18}]
for {set k 0} {$k < $rsil_total} {incr k} {
    set unit($k) [expr {$rsil_x + ($k - ($rsil_total - 1) / 2.0) * $rsil_pitch}]
}
set rhigh_x $unit($rsil_count)
set rhigh_y 31.0

set mirror_ring [ring $mirror_l 1]
set pair_ring [ring $mirror_l 2]
set pair1_x [expr {$mirror_x + $mirror_ring + $pair_ring}]
set pair2_x [expr {$pair1_x + 2 * $pair_ring}]
set pair3_x [expr {$pair2_x + 2 * $pair_ring}]
set dummy_x [expr {$pair3_x + $pair_ring + $mirror_ring}]
set m9_x [expr {$dummy_x + 2 * $mirror_ring}]
set mpb_x [expr {$m9_x + 2 * $mirror_ring}]
set pcb_x [expr {$east_x - 2.0}]
set q_x [contact $mpb_x $mirror_l 1 0]

# M6 AND M7 ARRAY
# M7 in the centre, the 24 M6 units around it. A unit has its drain between
# its two fingers and its sources on the outer contacts, which go to VSS on
# the guard ring shared with the neighbouring tiles. One finger would make the
# array twice as tall. The north and south dummies are short, because past a
# few um a longer dummy adds nothing to the edge of the unit beside it.
for {set row 0} {$row < $array_size} {incr row} {
    set y $row_y($row)
    set w [expr {$row == 0 || $row == $last ? $edge_w : $unit_w}]
    for {set col 0} {$col < $array_size} {incr col} {
        set x [expr {$array_x0 + $col * $tile_x}]
        mos nmos $x $y $w $unit_l $unit_nf
        tie $x $y $w $unit_l $unit_nf 0
        tie $x $y $w $unit_l $unit_nf 2
        gate_bar $x $y $w $unit_l $unit_nf 1
        if {$row == 0 || $col == 0 || $row == $last || $col == $last} {
            gate_tie $x $y $w
        } elseif {$row == $centre && $col == $centre} {
            drop $x $unit_l $unit_nf 1 [expr {$y - 12}]
        } else {
            drop $x $unit_l $unit_nf 1 [expr {$y + 12}]
        }
    }
    if {$row > 0 && $row < $last} {
        hwire m3 [expr {$y + 12}] [expr {$array_x0 + $tile_x}] $trunk_c
        via3 $trunk_c [expr {$y + 12}]
    }
}
hwire m3 [expr {$m7_y - 12}] $m7_x $trunk_b
via3 $trunk_b [expr {$m7_y - 12}]

# M8
mos nmos $m8_x $m8_y $unit_w $unit_l $unit_nf
tie $m8_x $m8_y $unit_w $unit_l $unit_nf 0
tie $m8_x $m8_y $unit_w $unit_l $unit_nf 2
gate_bar $m8_x $m8_y $unit_w $unit_l $unit_nf 1
set lbot [expr {$m8_y + 8}]
drop $m8_x $unit_l $unit_nf 1 $lbot
hwire m3 $lbot $m8_x $trunk_lbot
via3 $trunk_lbot $lbot

# BIAS STACK
# One finger each but MB3, whose 60 um is three fingers of stack_w, so the row
# keeps its height. MB1 and MNB are the matched pair and sit side by side.
set mb3_nf 3
set mb3_ring [ring 2.0 $mb3_nf]
set mb3_x [expr {$m4c_x + [ring 2.0 1] + $mb3_ring}]
set mb2_x [expr {$mb3_x + $mb3_ring + [ring 3.5 1]}]
set mb1_x [expr {$mb2_x + 2 * [ring 3.5 1]}]
set mnb_x [expr {$mb1_x + 2 * [ring 3.5 1]}]
foreach {x l nf} [list $m4c_x 2.0 1 $mb3_x 2.0 $mb3_nf $mb2_x 3.5 1 $mb1_x 3.5 1 $mnb_x 3.5 1] {
    mos nmos $x $bias_y $stack_w $l $nf
}
gate_bar $mb3_x $bias_y $stack_w 2.0 $mb3_nf {0 2}
gate_bar $mb2_x $bias_y $stack_w 3.5 1 0
gate_bar $mb1_x $bias_y $stack_w 3.5 1 0
tie $mb1_x $bias_y $stack_w 3.5 1 1
tie $mnb_x $bias_y $stack_w 3.5 1 0

set gate [gate_y $bias_y $stack_w]
hwire m3 $gate $trunk_nc $mb3_x
via3 $trunk_nc $gate
via2 $m4c_x $gate
via2 $mb3_x $gate
hwire m3 $gate $mb1_x $mnb_x
via2 $mb1_x $gate
via2 $mnb_x $gate

set x2 [expr {$bias_y + 4}]
hwire m3 $x2 [contact $mb3_x 2.0 $mb3_nf 1] [contact $mb2_x 3.5 1 0]
drop $mb3_x 2.0 $mb3_nf 1 $x2
drop $mb3_x 2.0 $mb3_nf 3 $x2
drop $mb2_x 3.5 1 0 $x2
hwire m3 $x2 [contact $mb2_x 3.5 1 1] [contact $mb1_x 3.5 1 0]
drop $mb2_x 3.5 1 1 $x2
drop $mb1_x 3.5 1 0 $x2

set pg [expr {$bias_y - 4}]
hwire m3 $pg $trunk_pg [contact $m4c_x 2.0 1 0]
drop $m4c_x 2.0 1 0 $pg
via3 $trunk_pg $pg
hwire m3 $pg [contact $mnb_x 3.5 1 1] $pcb_x
drop $mnb_x 3.5 1 1 $pg
via3 $pcb_x $pg

set d4_x 61.0
set d4 [expr {$bias_y - 7}]
hwire m3 $d4 [contact $m4c_x 2.0 1 1] $d4_x
drop $m4c_x 2.0 1 1 $d4
via3 $d4_x $d4

# M4 AND M5
# Islands M4 M5 M5 M4, mirrored about the middle, so both devices share a
# centroid and each has one island of either orientation.
set step [expr {2 * [ring $input_l 1]}]
set m4a_x $input_x
set m5a_x [expr {$input_x + $step}]
set m5b_x [expr {$input_x + 2 * $step}]
set m4b_x [expr {$input_x + 3 * $step}]
foreach x [list $m4a_x $m5a_x $m5b_x $m4b_x] {
    mos nmos $x $input_y $input_w $input_l 1
}
gate_bar $m5a_x $input_y $input_w $input_l 1 1
gate_bar $m5b_x $input_y $input_w $input_l 1 0

set gate [gate_y $input_y $input_w]
hwire m3 $gate $trunk_g4 $m4b_x
via3 $trunk_g4 $gate
via2 $m4a_x $gate
via2 $m4b_x $gate

set d4_top [expr {$input_y + 20}]
hwire m3 $d4_top $d4_x [contact $m4b_x $input_l 1 1]
via3 $d4_x $d4_top
vwire m4 $d4_x $d4 $d4_top
drop $m4a_x $input_l 1 0 $d4_top
drop $m4b_x $input_l 1 1 $d4_top

set a [expr {$input_y + 10}]
hwire m3 $a [contact $m4a_x $input_l 1 1] $unit(1)
drop $m4a_x $input_l 1 1 $a
drop $m4b_x $input_l 1 0 $a
via3 $unit(1) $a

set ng $input_y
hwire m3 $ng $trunk_ng [contact $m5b_x $input_l 1 0]
via3 $trunk_ng $ng
drop $m5a_x $input_l 1 1 $ng
drop $m5b_x $input_l 1 0 $ng

set b [expr {$input_y - 10}]
hwire m3 $b $trunk_b [contact $m5b_x $input_l 1 1]
via3 $trunk_b $b
drop $m5a_x $input_l 1 0 $b
drop $m5b_x $input_l 1 1 $b

# R1
# Both arrays run north-south along the east edge with a dummy at each end.
# The rsil units are joined on their Metal1 pads, alternately at the top and
# the bottom, from A on unit 1; the rhigh column below ends in node C.
place rsil $rsil_x $rsil_y [list w $rsil_w l $rsil_l nx $rsil_total bar 0 \
    res_diff_spacing $rsil_space end_spacing $rsil_space]
set pad [expr {$rsil_l / 2 + 0.2}]
set ring_x [expr {($rsil_total - 1) / 2.0 * $rsil_pitch + $rsil_w / 2 + $rsil_space + 0.08}]
foreach side {-1 1} {
    set y [expr {$rsil_y + $side * $pad}]
    rect m1 [expr {$rsil_x - $ring_x - 0.08}] [expr {$y - 0.105}] $unit(0) [expr {$y + 0.105}]
    rect m1 $unit([expr {$rsil_total - 1}]) [expr {$y - 0.105}] [expr {$rsil_x + $ring_x + 0.08}] [expr {$y + 0.105}]
}
for {set k 1} {$k < $rsil_count} {incr k} {
    set y [expr {$rsil_y + ($k % 2 ? 1 : -1) * $pad}]
    rect m1 $unit($k) [expr {$y - 0.105}] $unit([expr {$k + 1}]) [expr {$y + 0.105}]
}
set a_y [expr {$rsil_y - $pad}]
via2 $unit(1) $a_y
via3 $unit(1) $a_y
vwire m4 $unit(1) $a_y $a

set rhigh_total [expr {$rhigh_count + 2}]
set rhigh_pitch [expr {$rhigh_l + 1.38}]
place rhigh $rhigh_x $rhigh_y [list w $rhigh_w l $rhigh_l m $rhigh_total bar 0]
for {set j 0} {$j < $rhigh_total} {incr j} {
    set y [expr {$rhigh_y + ($j - ($rhigh_total - 1) / 2.0) * $rhigh_pitch}]
    set level($j) $y
    if {$j == 0 || $j == $rhigh_total - 1} {
        foreach side {-1 1} {
            set pad_y [expr {$y + $side * 0.615}]
            rect m1 [expr {$rhigh_x - $rhigh_w / 2 - 0.64}] [expr {$pad_y - 0.145}] \
                [expr {$rhigh_x + $rhigh_w / 2 + 0.64}] [expr {$pad_y + 0.145}]
        }
    } elseif {$j > 1} {
        rect m1 [expr {$rhigh_x - 0.5}] [expr {$y - $rhigh_pitch + 0.6}] [expr {$rhigh_x + 0.5}] [expr {$y - 0.6}]
    }
}
set r14_y [expr {$level($rhigh_count) + 0.615}]
vwire m3 $rhigh_x $r14_y $a_y
via2 $rhigh_x $r14_y
via2 $rhigh_x $a_y

set c_y [expr {$level(1) - 0.615}]
set c_x [expr {$rhigh_x - 3.7}]
hwire m3 $c_y $c_x $rhigh_x
via2 $rhigh_x $c_y
via3 $c_x $c_y
vwire m4 $c_x $c_y 3.0
hwire m3 3.0 $trunk_c $c_x
via3 $c_x 3.0
via3 $trunk_c 3.0

# PMOS CASCODES
# Body on source, so each one has a well of its own.
set well_gap 4.0
set cascode_ring [ring $cascode_l 1]
set mpbc_ring [ring $cascode_l 2]
set m2c_x [expr {$m1c_x + 2 * ($cascode_ring + 0.77) + $well_gap}]
set m3c_x [expr {$m2c_x + 2 * ($cascode_ring + 0.77) + $well_gap}]
set mpbc_x [expr {$m3c_x + $cascode_ring + $mpbc_ring + 2 * 0.77 + $well_gap}]
foreach x [list $m1c_x $m2c_x $m3c_x] {
    mos pmos $x $cascode_y $cascode_w $cascode_l 1
    tie $x $cascode_y $cascode_w $cascode_l 1 1
}
mos pmos $mpbc_x $cascode_y $cascode_w $cascode_l 2
tie $mpbc_x $cascode_y $cascode_w $cascode_l 2 0
tie $mpbc_x $cascode_y $cascode_w $cascode_l 2 2
gate_bar $mpbc_x $cascode_y $cascode_w $cascode_l 2 1

set gate [gate_y $cascode_y $cascode_w]
hwire m3 $gate $m1c_x $pcb_x
foreach x [list $m1c_x $m2c_x $m3c_x [finger $mpbc_x $cascode_l 2 0]] {
    via2 $x $gate
}
via3 $pcb_x $gate

set pg [expr {$cascode_y - 10}]
hwire m3 $pg $trunk_pg [contact $m1c_x $cascode_l 1 0]
via3 $trunk_pg $pg
drop $m1c_x $cascode_l 1 0 $pg

set ng [expr {$cascode_y - 14}]
hwire m3 $ng $trunk_ng [contact $m2c_x $cascode_l 1 0]
via3 $trunk_ng $ng
drop $m2c_x $cascode_l 1 0 $ng

set ltop [expr {$cascode_y - 18}]
hwire m3 $ltop [contact $m3c_x $cascode_l 1 0] $east_x
drop $m3c_x $cascode_l 1 0 $ltop

set q [expr {$cascode_y + 14}]
hwire m3 $q [contact $mpbc_x $cascode_l 2 2] $q_x
drop $mpbc_x $cascode_l 2 2 $q
via3 $q_x $q

# PMOS MIRROR
# One VDD well: dummy, M1 M2 | M3 M3 | M2 M1 on shared sources, dummy, then
# M9 (one finger of the same size) and MPB.
foreach x [list $mirror_x $dummy_x] {
    mos pmos $x $mirror_y $mirror_w $mirror_l 1
    tie $x $mirror_y $mirror_w $mirror_l 1 0
    tie $x $mirror_y $mirror_w $mirror_l 1 1
    gate_tie $x $mirror_y $mirror_w
}
foreach x [list $pair1_x $pair2_x $pair3_x] {
    mos pmos $x $mirror_y $mirror_w $mirror_l 2
    gate_bar $x $mirror_y $mirror_w $mirror_l 2
}
mos pmos $m9_x $mirror_y $mirror_w $mirror_l 1
tie $m9_x $mirror_y $mirror_w $mirror_l 1 1
mos pmos $mpb_x $mirror_y $mpb_w $mirror_l 1
tie $mpb_x $mirror_y $mpb_w $mirror_l 1 1

set gate [gate_y $mirror_y $mirror_w]
hwire m3 $gate $trunk_pg $m9_x
via3 $trunk_pg $gate
foreach x [list $pair1_x $pair2_x $pair3_x] {
    via2 [finger $x $mirror_l 2 0] $gate
}
via2 $m9_x $gate

set vdd [expr {$mirror_y - 5}]
hwire m3 $vdd $trunk_vdd [contact $m9_x $mirror_l 1 1]
via3 $trunk_vdd $vdd
foreach x [list $pair1_x $pair2_x $pair3_x] {
    drop $x $mirror_l 2 1 $vdd
}
drop $m9_x $mirror_l 1 1 $vdd

set s1 [expr {$mirror_y + 4}]
set s1_x [contact $m1c_x $cascode_l 1 1]
hwire m3 $s1 $s1_x [contact $pair3_x $mirror_l 2 2]
drop $pair1_x $mirror_l 2 0 $s1
drop $pair3_x $mirror_l 2 2 $s1

set s2 [expr {$mirror_y + 1}]
set s2_x [contact $m2c_x $cascode_l 1 1]
hwire m3 $s2 $s2_x [contact $pair3_x $mirror_l 2 0]
drop $pair1_x $mirror_l 2 2 $s2
drop $pair3_x $mirror_l 2 0 $s2

set s3 [expr {$mirror_y - 2}]
set s3_x [contact $m3c_x $cascode_l 1 1]
hwire m3 $s3 [contact $pair2_x $mirror_l 2 0] [contact $pair2_x $mirror_l 2 2]
drop $pair2_x $mirror_l 2 0 $s3
drop $pair2_x $mirror_l 2 2 $s3

set taps [expr {$cascode_y + 10}]
foreach {x y} [list $s1_x $s1 $s2_x $s2 $s3_x $s3] {
    via3 $x $y
    vwire m4 $x $y $taps
    via2 $x $taps
    via3 $x $taps
}

set nc [expr {$mirror_y - 6.5}]
hwire m3 $nc $trunk_nc [contact $m9_x $mirror_l 1 0]
via3 $trunk_nc $nc
drop $m9_x $mirror_l 1 0 $nc

set q_top [expr {$mirror_y - 1}]
drop $mpb_x $mirror_l 1 0 $q_top
via3 $q_x $q_top
vwire m4 $q_x $q $q_top

set gate [gate_y $mirror_y $mpb_w]
hwire m3 $gate $mpb_x $pcb_x
via2 $mpb_x $gate
via3 $pcb_x $gate

# TRUNKS
vwire m4 $trunk_c 3.0 [expr {$row_y([expr {$last - 1}]) + 12}]
vwire m4 $trunk_b $b [expr {$m7_y - 12}]
vwire m4 $trunk_lbot $lbot $top_y
vwire m4 $trunk_nc [gate_y $bias_y $stack_w] $nc
vwire m4 $trunk_pg [expr {$bias_y - 4}] $top_y
vwire m4 $trunk_ng $input_y $top_y
vwire m4 $trunk_g4 [gate_y $input_y $input_w] $top_y
vwire m4 $trunk_vdd $vdd $top_y
vwire m4 $pcb_x [expr {$bias_y - 4}] [gate_y $mirror_y $mpb_w]

# SUBSTRATE RINGS
# The NMOS rows, M8 and both R1 arrays join the array ring on Metal1, which
# carries VSS.
set array_east [expr {$array_x0 + $last * $tile_x + [ring $unit_l $unit_nf] - 0.08}]
rect m1 $array_east 15.5 [expr {$m4c_x - [ring 2.0 1] + 0.08}] 16.5
rect m1 $array_east [expr {$m8_y - 0.5}] [expr {$m8_x - [ring $unit_l $unit_nf] + 0.08}] [expr {$m8_y + 0.5}]
rect m1 [expr {$mnb_x + [ring 3.5 1] - 0.08}] 23.5 [expr {$m4a_x - [ring $input_l 1] + 0.08}] 24.5
rect m1 [expr {$m4b_x + [ring $input_l 1] - 0.08}] 68.5 [expr {$rsil_x - $ring_x + 0.08}] 69.5
rect m1 [expr {$rhigh_x - $rhigh_w / 2 - 0.64}] [expr {$level([expr {$rhigh_total - 1}]) + 1.3}] \
    [expr {$rhigh_x - $rhigh_w / 2 - 0.3}] [expr {$rsil_y - $rsil_l / 2 - $rsil_space - 0.38}]

# PORTS
set index 1
foreach {name layer x y} [list \
        VDD m4 $trunk_vdd $top_y \
        VSS m1 $m7_x [expr {$top_y - 0.15}] \
        PG m4 $trunk_pg $top_y \
        NG m4 $trunk_ng $top_y \
        G4 m4 $trunk_g4 $top_y \
        LTOP m3 $east_x $ltop \
        LBOT m4 $trunk_lbot $top_y] {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    select area label
    port make $index
    select clear
    incr index
}

# WRITE
# Every guard ring leaves a FIXED_BBOX property on the cell; drop it so that
# the cell takes the bounding box of its shapes.
property FIXED_BBOX {}
box values 0 0 [um [expr {2 * $shift}]] [um [expr {2 * $shift}]]
select area
move w [um $shift]
move s [um $shift]
select clear
file mkdir build/layout
gds write build/layout/vref_core_magic.gds
quit -noprompt
