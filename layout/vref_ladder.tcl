# SIZES AND COUNTS
source layout/vref_ladder_sizes.tcl   ;# base counts and trim lengths, from circuits/gen_ladder.py
set rsil_w 1.0
set rsil_l 200.0
set rhigh_w 2.0
set base_l 0.75                    ;# base rhigh unit, the same as in R1
set trim_w 1.0                     ;# trim units, two strings in parallel
set base_rhigh_rows 7
set code_taps 32
set switch_w 1.0
set switch_l 0.45

# GENERATOR GEOMETRY
set rsil_pitch [expr {$rsil_w + 0.18}]
set rhigh_pitch [expr {$rhigh_w + 0.48}]
set trim_pitch [expr {$trim_w + 0.48}]
set base_row_pitch [expr {$base_l + 1.38}]   ;# end caps of 0.43 and 0.52 between rows
set rsil_contact 0.2                         ;# body end to contact row centre
set rhigh_contact 0.24
set rsil_pad 0.21                            ;# Metal1 end pad height
set rhigh_pad 0.29
set rhigh_pad2 0.37                          ;# Metal2 end pad height
set ring_inset 0.46                          ;# array outline to guard ring centre
set rsil_ring 0.6                            ;# poly to guard ring diffusion
set strip [expr {$switch_l + 0.38}]          ;# pair centre to outer diffusion strip
set gate_pad [expr {$switch_w / 2 + 0.22}]   ;# channel centre to gate contact
set gate_pad_width 0.23
set gate_pad_height 0.29
set gate_shift 0.095                         ;# outline centre to channel centre, one gate contact

# FLOORPLAN
set track 0.5
set clearance 0.4                  ;# pad edge to the first track
set gap 4.0                        ;# between blocks
set row_pitch 4.0                  ;# tree levels
set tree_margin 3.5
set far 1000.0

set segments [expr {$code_taps - 1}]
set string_units [expr {2 * $segments + 1}]
set slots [expr {2 * $string_units}]
set longest [tcl::mathfunc::max {*}$lengths_a {*}$lengths_b $top_length_a $top_length_b]
set levels [expr {int(round(log(2 * $code_taps) / log(2)))}]
set base_columns [expr {($base_rhigh_units + $base_rhigh_rows - 1) / $base_rhigh_rows}]

# HELPERS
# The generators always draw at the origin, so the block is built $far um
# away, each device is drawn at the origin and moved into place, and the
# block is moved back at the end.

proc um {value} {
    return [format %.3fum [expr {round(($value + $::far) * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc strap {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc polyline {layer args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        strap $layer $x1 $y1 $x2 $y2
    }
}

proc wide {layer width args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        strap $layer $x1 $y1 $x2 $y2 $width
    }
}

proc via2 {x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    units internal
    sg13g2::via2_draw
    units microns
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# Draws one generator cell at the origin, leaves it selected and returns its
# outline.
proc device {name params} {
    set p [dict merge [sg13g2::${name}_defaults] $params {doports 0}]
    sg13g2::${name}_draw $p
    box values -300um -300um 300um 300um
    select area
    return [select bbox]
}

proc place {x y} {
    move e [um $x]
    move n [um $y]
    select clear
}

# Returns the width and height of the array placed with its lower left
# corner at x y.
proc resistor_array {name params x y} {
    lassign [device $name $params] x1 y1 x2 y2
    place [expr {$x - $x1}] [expr {$y - $y1}]
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# The generator centres the body on the origin, so a length that is an odd
# number of 5 nm steps would put both ends off grid. Such a unit is drawn one
# step shorter and its upper half stretched by the step. Returns the lower and
# upper end of the body, measured from the centre it is drawn on.
proc body_ends {length} {
    set steps [expr {round($length / 0.005)}]
    return [list [expr {$steps / 2 * 0.005}] [expr {($steps + 1) / 2 * 0.005}]]
}

proc trim_unit {slot length} {
    lassign [body_ends $length] lower upper
    device rhigh [list w $::trim_w l [expr {2 * $lower}] bar 0 guard 0]
    if {$upper > $lower} {
        select clear
        box values -300um 0um 300um 300um
        select area
        stretch n 0.005um
        box values -300um -300um 300um 300um
        select area
    }
    place [slot_x $slot] $::trim_y
    set ::top_pad($slot) [expr {$::trim_y + $upper + $::rhigh_contact}]
    set ::bottom_pad($slot) [expr {$::trim_y - $lower - $::rhigh_contact}]
}

# Two switches on one output diffusion, the left gate contacted from above
# and the right one from below. With a single gate contact the generator
# centres the outline, not the channel.
proc switch_pair {x y} {
    set params [list w $::switch_w l $::switch_l nf 1]
    device sg13_hv_nmos [concat $params {topc 1 botc 0}]
    place [expr {$x - $::strip / 2}] [expr {$y + $::gate_shift}]
    device sg13_hv_nmos [concat $params {topc 0 botc 1}]
    place [expr {$x + $::strip / 2}] [expr {$y - $::gate_shift}]
}

cellname create vref_ladder
load vref_ladder

# R2 BASE, RHIGH
# The units run in columns, down the east column first and then up and down
# towards the west.
set base_nx [expr {$base_columns + 2}]
set params [list w $rhigh_w l $base_l nx $base_nx m $base_rhigh_rows bar 0]
lassign [resistor_array rhigh $params 0 0] base_width base_height
set base_x0 [expr {$base_width / 2 - ($base_nx - 1) / 2.0 * $rhigh_pitch}]
set base_y0 [expr {$base_height / 2 - ($base_rhigh_rows - 1) / 2.0 * $base_row_pitch}]
set base_end [expr {$base_l / 2 + $rhigh_contact}]

# Returns the centre of base unit n and the side of its upper end in the string.
proc base_unit {n} {
    set column [expr {$n / $::base_rhigh_rows}]
    set row [expr {$n % $::base_rhigh_rows}]
    set side [expr {$column % 2 == 0 ? -1 : 1}]
    if {$side < 0} {set row [expr {$::base_rhigh_rows - 1 - $row}]}
    set x [expr {$::base_x0 + ($::base_columns - $column) * $::rhigh_pitch}]
    set y [expr {$::base_y0 + $row * $::base_row_pitch}]
    return [list $x $y $side]
}

# R2 BASE, RSIL
# The ring is moved out from the generator's 0.48 um, which leaves EXTBlock
# 0.2 um from the ring's pSD (EXTB.c).
set rsil_nx [expr {$base_rsil_units + 2}]
set rsil_bottom [expr {$base_height + $gap}]
set params [list w $rsil_w l $rsil_l nx $rsil_nx bar 0 res_diff_spacing $rsil_ring end_spacing $rsil_ring]
lassign [resistor_array rsil $params 0 $rsil_bottom] rsil_width rsil_height
set rsil_x0 [expr {$rsil_width / 2 - ($rsil_nx - 1) / 2.0 * $rsil_pitch}]
set rsil_y [expr {$rsil_bottom + $rsil_height / 2}]
set rsil_end [expr {$rsil_l / 2 + $rsil_contact}]

# ROWS
for {set level 1} {$level <= $levels} {incr level} {
    set row_y($level) [expr {$tree_margin + ($levels - $level) * $row_pitch}]
}
set outer_track [expr {$row_y(1) + $tree_margin}]
lassign [body_ends $longest] lowest highest
set trim_y [expr {$outer_track + ($segments - 1) * $track + $clearance + $rhigh_pad2 / 2 + $lowest + $rhigh_contact}]

# TRIM SEGMENTS
# Strings A and B run in parallel and are joined at every tap. A runs east
# from the middle of the row and B mirrors it to the west, so segment k of A
# and of B sit at mirrored slots and every step has its centroid at the
# row's middle. Within a string the units are neighbours, joined at their
# pads, so the wires that carry the current are a slot long; the ties
# between the strings carry only the strings' mismatch. The units have no
# guard ring because the row holds no N+ active.
set trim_x [expr {$rsil_width + $gap}]

proc slot_x {slot} {
    return [expr {$::trim_x + $::trim_w / 2 + ($slot + 1) * $::trim_pitch}]
}

# slot of unit j of string A or B; the dummies take slots -1 and $slots
proc unit_slot {string j} {
    return [expr {$string eq "a" ? $::string_units + $j : $::string_units - 1 - $j}]
}

proc unit_length {string j} {
    if {$j == $::string_units - 1} {
        return [set ::top_length_$string]
    }
    return [lindex [set ::lengths_$string] [expr {$j / 2}]]
}

set dummy_length [lindex $lengths_a 0]
trim_unit -1 $dummy_length
trim_unit $slots $dummy_length
foreach string {a b} {
    for {set j 0} {$j < $string_units} {incr j} {
        trim_unit [unit_slot $string $j] [unit_length $string $j]
    }
}

# SWITCH TREE
for {set level 1} {$level <= $levels} {incr level} {
    for {set index 0} {$index < 2 ** ($levels - $level)} {incr index} {
        if {$level == 1} {
            set x [slot_x [unit_slot a [expr {2 * $index}]]]
        } else {
            set left $tree_x([expr {$level - 1}],[expr {2 * $index}])
            set right $tree_x([expr {$level - 1}],[expr {2 * $index + 1}])
            set x [expr {($left + $right) / 2}]
        }
        set tree_x($level,$index) $x
        switch_pair $x $row_y($level)
    }
}

# BASE WIRING
set gap_low [expr {$base_height + 1.0}]
set gap_high [expr {$base_height + 2.0}]

# rsil units joined alternately at the top and the bottom
for {set n 0} {$n < $base_rsil_units - 1} {incr n} {
    set x [expr {$rsil_x0 + ($n + 1) * $rsil_pitch}]
    set y [expr {$n % 2 == 0 ? $rsil_y + $rsil_end : $rsil_y - $rsil_end}]
    strap m1 $x $y [expr {$x + $rsil_pitch}] $y $rsil_pad
}

# rhigh units
for {set n 0} {$n < $base_rhigh_units - 1} {incr n} {
    lassign [base_unit $n] x y side
    lassign [base_unit [expr {$n + 1}]] next_x next_y
    set y [expr {$y + $side * $base_end}]
    if {$next_x == $x} {
        set next_y [expr {$next_y - $side * $base_end}]
        rect m1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $next_y
    } else {
        strap m1 $x $y $next_x $y $rhigh_pad
    }
}

# LBOT on the first rsil unit
set x [expr {$rsil_x0 + $rsil_pitch}]
polyline m2 $x [expr {$rsil_y - $rsil_end}] $x $gap_high 0.1 $gap_high
pin LBOT m2 0.2 $gap_high

# rsil to rhigh
set x [expr {$rsil_x0 + $base_rsil_units * $rsil_pitch}]
lassign [base_unit 0] entry_x entry_y
set entry_y [expr {$entry_y + $base_end}]
if {$base_rsil_units % 2 == 0} {
    polyline m2 $x [expr {$rsil_y - $rsil_end}] $x $gap_high $entry_x $gap_high $entry_x $entry_y
} else {
    via2 $x [expr {$rsil_y + $rsil_end}]
    polyline m3 $x [expr {$rsil_y + $rsil_end}] $x $gap_high
    via2 $x $gap_high
    polyline m2 $x $gap_high $entry_x $gap_high $entry_x $entry_y
}

# rhigh to tap 0, in Metal3 over the arrays
lassign [base_unit [expr {$base_rhigh_units - 1}]] x y side
set y [expr {$y + $side * $base_end}]
via2 $x $y
set tap0_x [expr {$trim_x - 2.0}]
set tap0_y [expr {$outer_track - $track}]
set feed_x [expr {[slot_x [unit_slot b 0]] - 0.15}]
set feed_slot [unit_slot b 0]
wide m3 0.6 $x $y $x $gap_low $tap0_x $gap_low $tap0_x $tap0_y $feed_x $tap0_y $feed_x $bottom_pad($feed_slot)
via2 $feed_x $bottom_pad($feed_slot)

# TRIM WIRING
set inner_top [expr {$trim_y + $highest + $rhigh_contact + $rhigh_pad2 / 2 + $clearance}]
set inner_bottom [expr {$trim_y - $lowest - $rhigh_contact - $rhigh_pad2 / 2 - $clearance}]

# pads of neighbouring units joined in Metal1 and Metal2
proc join_pads {side slot} {
    set next [expr {$slot + 1}]
    if {$side eq "top"} {
        set y1 $::top_pad($slot)
        set y2 $::top_pad($next)
    } else {
        set y1 $::bottom_pad($slot)
        set y2 $::bottom_pad($next)
    }
    set x1 [slot_x $slot]
    set x2 [slot_x $next]
    rect m1 [expr {$x1 - 0.48}] [expr {min($y1, $y2) - $::rhigh_pad / 2}] \
        [expr {$x2 + 0.48}] [expr {max($y1, $y2) + $::rhigh_pad / 2}]
    rect m2 [expr {$x1 - 0.43}] [expr {min($y1, $y2) - $::rhigh_pad2 / 2}] \
        [expr {$x2 + 0.43}] [expr {max($y1, $y2) + $::rhigh_pad2 / 2}]
    return [list [expr {($x1 + $x2) / 2}] $y1]
}

# tap 0 joins the strings' first units across the middle
join_pads bottom [unit_slot b 0]

# taps 1 to 31 below the row, half taps above it, each tied to its mirror
# by nested Metal2 tracks
for {set k 1} {$k <= $segments} {incr k} {
    lassign [join_pads bottom [unit_slot a [expr {2 * $k - 1}]]] east y_east
    lassign [join_pads bottom [unit_slot b [expr {2 * $k}]]] west y_west
    set y [expr {$inner_bottom - ($k - 1) * $track}]
    polyline m2 $west $y_west $west $y $east $y $east $y_east
}
for {set k 0} {$k < $segments} {incr k} {
    lassign [join_pads top [unit_slot a [expr {2 * $k}]]] east y_east
    lassign [join_pads top [unit_slot b [expr {2 * $k + 1}]]] west y_west
    set y [expr {$inner_top + $k * $track}]
    polyline m2 $west $y_west $west $y $east $y $east $y_east
}

# LTOP feeds both strings from the middle of the outer track
set east [slot_x [unit_slot a [expr {2 * $segments}]]]
set west [slot_x [unit_slot b [expr {2 * $segments}]]]
set y [expr {$inner_top + $segments * $track}]
polyline m2 $west $top_pad([unit_slot b [expr {2 * $segments}]]) $west $y $east $y $east $top_pad([unit_slot a [expr {2 * $segments}]])
pin LTOP m2 [expr {($east + $west) / 2}] $y

# tap k to the left switch of pair k, half tap k to the right one; the
# top unit's pad has no neighbour, so LTOP is taken from its track
set ltop_y $y
strap m2 $east $ltop_y [expr {$east + $strip}] $ltop_y
for {set k 0} {$k <= $segments} {incr k} {
    set slot [unit_slot a [expr {2 * $k}]]
    set top [expr {$k == $segments ? $ltop_y : $top_pad($slot)}]
    foreach side {-1 1} pad [list $bottom_pad($slot) $top] {
        set x [expr {[slot_x $slot] + $side * $strip}]
        via2 $x $pad
        polyline m3 $x $pad $x $row_y(1)
        via2 $x $row_y(1)
    }
}

# TREE WIRING
set spine_x [expr {[slot_x $slots] + 1.5}]
set label_x [expr {$spine_x + 1.0}]
set gate_x [expr {$strip / 2}]

for {set level 1} {$level <= $levels} {incr level} {
    set y $row_y($level)
    set bit [expr {$level - 1}]

    # SELB above the row, SEL below it
    set select_high [expr {$y + $gate_pad + $gate_pad_height / 2 + 0.4}]
    set select_low [expr {$y - $gate_pad - $gate_pad_height / 2 - 0.4}]
    set first [expr {$tree_x($level,0) - 0.8}]
    strap m2 $first $select_high $label_x $select_high
    strap m2 $first $select_low $label_x $select_low
    pin SELB$bit m2 $label_x $select_high
    pin SEL$bit m2 $label_x $select_low

    for {set index 0} {$index < 2 ** ($levels - $level)} {incr index} {
        set x $tree_x($level,$index)
        set left [expr {$x - $gate_x - $gate_pad_width / 2}]
        set right [expr {$x - $gate_x + $gate_pad_width / 2}]
        rect m2 $left [expr {$y + $gate_pad - $gate_pad_height / 2}] $right $select_high
        set left [expr {$x + $gate_x - $gate_pad_width / 2}]
        set right [expr {$x + $gate_x + $gate_pad_width / 2}]
        rect m2 $left [expr {$y - $gate_pad + $gate_pad_height / 2}] $right $select_low

        # output down to the next level, jogging to its input strip
        via2 $x $y
        if {$level == $levels} {
            set y_out [expr {$y - $tree_margin + 0.5}]
            polyline m3 $x $y $x $y_out
            pin VREF m3 $x $y_out
        } else {
            set next $tree_x([expr {$level + 1}],[expr {$index / 2}])
            set input [expr {$index % 2 == 0 ? $next - $strip : $next + $strip}]
            set channel [expr {$y - $row_pitch / 2}]
            set next_y $row_y([expr {$level + 1}])
            polyline m3 $x $y $x $channel $input $channel $input $next_y
            via2 $input $next_y
        }
    }
}

# SUBSTRATE TIES AND VSS
# A tap row above the tree and one below every level keep each switch well
# inside the 20 um of LU.b.
set tap_rows [list [expr {$row_y(1) + $row_pitch / 2}]]
for {set level 1} {$level <= $levels} {incr level} {
    lappend tap_rows [expr {$row_y($level) - $row_pitch / 2}]
}
set tap_west [expr {$tree_x(1,0) - 1.5}]
foreach y $tap_rows {
    rect psd $tap_west [expr {$y - 0.15}] $spine_x [expr {$y + 0.15}]
    rect psc [expr {$tap_west + 0.07}] [expr {$y - 0.08}] [expr {$spine_x - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$tap_west + 0.02}] [expr {$y - 0.13}] [expr {$spine_x - 0.02}] [expr {$y + 0.13}]
}

# VSS bus under the trim row, from the rsil ring to the east dummy
set bus_y [expr {$trim_y - $lowest - $rhigh_contact - $rhigh_pad / 2 - 0.6}]
strap m1 [expr {$rsil_width - $ring_inset}] $bus_y [slot_x $slots] $bus_y 0.5
strap m1 $spine_x [lindex $tap_rows end] $spine_x $bus_y 0.5
pin VSS m1 $spine_x [lindex $tap_rows end]

# rings joined across the gap
strap m1 [expr {$base_width / 2}] [expr {$base_height - $ring_inset}] \
    [expr {$base_width / 2}] [expr {$rsil_bottom + $ring_inset}] 0.5

# dummies to their rings
foreach position [list 0 [expr {$rsil_nx - 1}]] {
    set x [expr {$rsil_x0 + $position * $rsil_pitch}]
    strap m1 $x [expr {$rsil_bottom + $ring_inset}] $x [expr {$rsil_bottom + $rsil_height - $ring_inset}] 0.3
}
foreach position [list 0 [expr {$base_nx - 1}]] {
    set x [expr {$base_x0 + $position * $rhigh_pitch}]
    strap m1 $x $ring_inset $x [expr {$base_height - $ring_inset}] 0.3
}
for {set n $base_rhigh_units} {$n < $base_columns * $base_rhigh_rows} {incr n} {
    lassign [base_unit $n] x y
    foreach side {-1 1} {
        set pad_y [expr {$y + $side * $base_end}]
        strap m1 $base_x0 $pad_y $x $pad_y $rhigh_pad
    }
}
foreach slot [list -1 $slots] {
    strap m1 [slot_x $slot] $bus_y [slot_x $slot] $top_pad($slot) 0.3
}

# BACK TO THE ORIGIN
box values [um -10] [um -10] [um 1000] [um 1000]
select area
move w ${far}um
move s ${far}um
units internal
property FIXED_BBOX [select bbox]
units microns
select clear

gds write build/layout/vref_ladder_magic.gds
quit -noprompt
