# ============================================================================
# henna_load.tcl   drawn rppd loads and output capacitors
# ============================================================================

# Six rppd segments in one row, left to right: dummy, A1, B1, A2, B2, dummy.
# Load A (VDDLP to OUTP) is A1 and A2 in series, load B (VDDLN to OUTN) is
# B1 and B2. B's wiring is A's turned through 180 degrees about the centre
# of the row, so both loads have the same segments, neighbours, links and
# stubs. Each load's series link crosses the other load's supply stub.

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
# Two 11.28 um segments give 599.9 ohm at typical against 600.1 ohm for the
# schematic's single 22.84 um device (op of the kit's rppd model, 1 V across).
# Each segment carries its own heads and contacts, so the two bodies add up
# to less than 22.84 um.
set segment_w    10
set segment_l    11.28
set segments     6

# Output caps
set cap_side     25.77
set cap_half     13.485

# The row as the generator draws it, from its centre. Bodies are 0.48 um
# apart with a 0.43 um head at each end, which holds the contact bar. The
# generator's bounding box lies 0.56 um outside the poly, and the guard
# ring's Metal1 is 0.16 um wide, centred on that box.
set pitch        [expr {$segment_w + 0.48}]
set poly_half_x  [expr {($segments * $pitch - 0.48) / 2}]
set poly_half_y  [expr {$segment_l / 2 + 0.43}]
set group_half_x [expr {$poly_half_x + 0.56}]
set group_half_y [expr {$poly_half_y + 0.56}]
set bar_y        [expr {$segment_l / 2 + 0.24}]
set bar_half_x   [expr {$segment_w / 2 - 0.1}]
set bar_half_y   0.185
set ring_m1      [expr {$group_half_x - 0.08}]
set ring_y       [expr {$group_half_y + 0.08}]

# A stub is Metal2 from a contact bar, 0.6 of a segment wide, and a link is
# 3 um of Metal3 0.59 um outside the guard ring of the 10 um row. At 88
# mohm/sq a link adds about 0.6 ohm between its segments, the same in both
# loads.
set stub_half    [expr {0.3 * $segment_w}]
set link_low     7.3
set link_high    10.3

# Stacks between each cap and the guard ring. The cap's bottom plate keeps
# the wide-metal 0.6 um from the output stack's Metal5. The links, stacks
# and caps stay where they are for the 10 um row, so a narrower row only
# lengthens its stubs and straps.
set stack_inner  31.84
set stack_outer  34.0
set cap_gap      34.6
set vss_half     4.0

set group_x      [expr {$cap_gap + 2 * $cap_half}]
set group_y      $cap_half
set width        [expr {2 * $group_x}]
set top          $cap_half

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# A rectangle given about the centre of the row, for load A (turn 0) or
# turned through 180 degrees for load B (turn 1)
proc part {turn layer x1 y1 x2 y2} {
    global group_x group_y
    if {$turn} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    rect $layer [expr {$group_x + $x1}] [expr {$group_y + $y1}] \
        [expr {$group_x + $x2}] [expr {$group_y + $y2}]
}

proc part_pin {turn name layer x y} {
    global group_x group_y
    if {$turn} {
        set x [expr {-$x}]
        set y [expr {-$y}]
    }
    pin $name $layer [expr {$group_x + $x}] [expr {$group_y + $y}]
}

proc segment_x {index} {
    global pitch segments
    return [expr {($index - ($segments - 1) / 2.0) * $pitch}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
cellname create henna_load
load henna_load

box values [format %.3fum [expr {$group_x - $group_half_x}]] \
    [format %.3fum [expr {$group_y - $group_half_y}]] \
    [format %.3fum [expr {$group_x - $group_half_x}]] \
    [format %.3fum [expr {$group_y - $group_half_y}]]
magic::gencell sg13g2::rppd loads w $segment_w l $segment_l nx $segments m 1 \
    bar 0 guard 1 doports 0

foreach {name x} [list cap_p 0 cap_n [expr {$width - 2 * $cap_half}]] {
    box values [format %.3fum $x] 0um [format %.3fum $x] 0um
    magic::gencell sg13g2::cap_cmim $name w $cap_side l $cap_side doports 0
}

# Magic writes no EXTBlock over rppd, so it is given as a mask hint over the
# whole row, 0.18 um outside the poly (Rppd.d).
units microns
property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
    [expr {$group_x - $poly_half_x - 0.18}] [expr {$group_y - $poly_half_y - 0.18}] \
    [expr {$group_x + $poly_half_x + 0.18}] [expr {$group_y + $poly_half_y + 0.18}]]
units internal

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------
# Both ends of each dummy go to the guard ring, so LVS drops it.
foreach index [list 0 [expr {$segments - 1}]] {
    set x [segment_x $index]
    part 0 m1 [expr {$x - $bar_half_x}] [expr {$bar_y - $bar_half_y}] \
        [expr {$x + $bar_half_x}] $ring_y
    part 0 m1 [expr {$x - $bar_half_x}] [expr {-$ring_y}] \
        [expr {$x + $bar_half_x}] [expr {-$bar_y + $bar_half_y}]
}

# ----------------------------------------------------------------------------
# Load wiring, drawn for A and turned for B
# ----------------------------------------------------------------------------
set a1 [segment_x 1]
set a2 [segment_x 3]
foreach {turn out supply} {0 OUTP VDDLP 1 OUTN VDDLN} {

    # Output and supply stubs to the top edge, ground to the bottom
    foreach x [list $a1 $a2] {
        part $turn m2 [expr {$x - $stub_half}] [expr {$bar_y - $bar_half_y}] \
            [expr {$x + $stub_half}] $top
    }
    part_pin $turn $out m2 $a1 [expr {$top - 0.3}]
    part_pin $turn $supply m2 $a2 [expr {$top - 0.3}]

    # Series link below the row, over the other load's supply stub
    foreach x [list $a1 $a2] {
        part $turn m2 [expr {$x - $stub_half}] [expr {-$link_high}] \
            [expr {$x + $stub_half}] [expr {-$bar_y + $bar_half_y}]
        part $turn via2 [expr {$x - $stub_half}] [expr {-$link_high}] \
            [expr {$x + $stub_half}] [expr {-$link_low}]
    }
    part $turn m3 [expr {$a1 - $stub_half}] [expr {-$link_high}] \
        [expr {$a2 + $stub_half}] [expr {-$link_low}]

    # Output to the cap's top plate through a stack beside the ring
    part $turn m2 [expr {-$stack_outer}] $link_low [expr {$a1 + $stub_half}] $link_high
    foreach layer {via2 via3 via4 via5} {
        part $turn $layer [expr {-$stack_outer}] $link_low [expr {-$stack_inner}] $link_high
    }
    part $turn m6 [expr {-$cap_gap - 2.0}] $link_low [expr {-$stack_inner}] $link_high

    # Cap bottom plate to the guard ring
    part $turn m5 [expr {-$cap_gap - 0.5}] [expr {-$vss_half}] [expr {-$stack_inner}] $vss_half
    part $turn m1 [expr {-$stack_outer}] [expr {-$vss_half}] [expr {-$ring_m1}] $vss_half
    foreach layer {via1 via2 via3 via4} {
        part $turn $layer [expr {-$stack_outer}] [expr {-$vss_half}] \
            [expr {-$stack_inner}] $vss_half
    }
    part $turn m2 [expr {-$stack_outer}] [expr {-$top}] \
        [expr {-$stack_inner}] [expr {-$vss_half}]
    part_pin $turn VSS m2 [expr {-($stack_outer + $stack_inner) / 2.0}] [expr {-$top + 0.3}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select clear
file mkdir build/layout
gds write build/layout/henna_load.gds
quit -noprompt
