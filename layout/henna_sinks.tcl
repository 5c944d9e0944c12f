# ============================================================================
# henna_sinks.tcl   drawn array of the 64 cascoded unit sinks
# ============================================================================

# Element map, top row first. Elements 2k-1 and 2k sit point-symmetric about
# the centre, odd elements in the lower half. The pairs are ordered so that
# the running sums of x^2, y^2 and xy over the pairs placed so far never
# exceed 0.72 of the largest deviation of one pair, which keeps a bowl or saddle
# gradient from building up along the thermometer sequence. A row-by-row
# order would let it reach 9 pairs' worth.
set map {
    {52 28 10 24 38 48 18 58}
    {62 14  6 34 64 32  4 42}
    {46  2 40 56 44 16  8 22}
    {30 20 26 50 60 54 12 36}
    {35 11 53 59 49 25 19 29}
    {21  7 15 43 55 39  1 45}
    {41  3 31 63 33  5 13 61}
    {57 17 47 37 23  9 27 51}
}

# ----------------------------------------------------------------------------
# Pitches and heights (um)
# ----------------------------------------------------------------------------
set pitch_x      10.8
set pitch_y      18.7
set units        10

# Ground rail about each row boundary, 0.3 clear of the units' first metal.
# The rows are 1.8 further apart than the units alone need, so that each row's
# 64 uA returns on a 3 um rail (about 2 ohm end to end with its strap).
set rail_below   2.15
set rail_above   0.85

# Spines, outermost first on each side. Each ground spine carries half the
# array's current over the whole height, so it is 8 um wide, which holds the
# spread between rows to about 50 uV at typical with pins at both ends.
set spine_x      {VBN 0.5 VBC 2.0 VSS 3.5}
set spine_width  {VBN 1.0 VBC 1.0 VSS 8.0}

set array_x      [expr {[dict get $spine_x VSS] + [dict get $spine_width VSS] + 0.5}]
set bottom       [expr {-$rail_below}]
set top          [expr {$units * $pitch_y + 1.0}]
set width        [expr {2 * $array_x + $units * $pitch_x}]

# Within a unit, from its lower left corner
set sink_x       5.4
set sink_y       4.675
set cascode_x    1.9
set cascode_y    13.205
set sink_pad     8.30
set cascode_pad  10.08
set mid_x        0.71
set source_x     10.09
set drain_x      3.09
set lane_y       {VBN 8.8 VBC 9.5}
set track_pitch  1.2

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {level x y} {
    set below [lindex {- m1 m2} $level]
    set above [lindex {- m2 m3} $level]
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# The generator places a device by the lower left corner of its bounding box.
# Both devices' boxes are centred on the cell origin, so the box is set half
# its size down and left of the origin.
proc device {name x y w l contact} {
    set half_x [expr {$l / 2.0 + 0.34}]
    set half_y [expr {$w / 2.0 + 0.275}]
    box values [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]] \
        [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]]
    if {$contact eq "top"} {
        set pads {topc 1 botc 0 polycov 90}
    } else {
        set pads {topc 0 botc 1 polycov 70}
    }
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$pads
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# Sink drain and cascode source share one vertical bar on the left, and the
# sink source drops straight to the row's substrate rail.
proc unit_cell {name} {
    global sink_x sink_y cascode_x cascode_y mid_x source_x
    cellname create $name
    load $name
    device sink $sink_x $sink_y 7 9 top
    device cascode $cascode_x $cascode_y 6 2 bottom
    rect m1 [expr {$mid_x - 0.13}] 7.9 [expr {$mid_x + 0.13}] 10.5
    rect m1 [expr {$source_x - 0.13}] 0.11 [expr {$source_x + 0.13}] 1.3
}

unit_cell henna_sinks_unit

# A dummy ties its gates, middle node and drain to its own source.
unit_cell henna_sinks_dummy
rect m1 [expr {$mid_x - 0.13}] [expr {$sink_pad - 0.08}] [expr {$source_x + 0.13}] [expr {$sink_pad + 0.08}]
rect m1 [expr {$source_x - 0.13}] 7.9 [expr {$source_x + 0.13}] [expr {$sink_pad + 0.08}]
rect m1 [expr {$mid_x - 0.13}] [expr {$cascode_pad - 0.08}] [expr {$drain_x + 0.13}] [expr {$cascode_pad + 0.08}]
rect m1 [expr {$drain_x - 0.13}] [expr {$cascode_pad - 0.08}] [expr {$drain_x + 0.13}] 10.5

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
cellname create henna_sinks
load henna_sinks

# Ground pins at both ends of both ground spines, signal pins on the top edge
set vss_left  [expr {[dict get $spine_x VSS] + [dict get $spine_width VSS] / 2.0}]
set vss_right [expr {$width - $vss_left}]
foreach x [list $vss_left $vss_right] {
    pin VSS m3 $x [expr {$top - 0.3}]
    pin VSS m3 $x [expr {$bottom + 0.3}]
}
pin VBN m3 [expr {[dict get $spine_x VBN] + 0.5}] [expr {$top - 0.3}]
pin VBC m3 [expr {[dict get $spine_x VBC] + 0.5}] [expr {$top - 0.3}]

# Ground rails, one at every row boundary: a substrate tap strip under a
# first-metal rail with its second-metal strap, from spine to spine
set rail_left  [dict get $spine_x VSS]
set rail_right [expr {$width - $rail_left}]
for {set row 0} {$row <= $units} {incr row} {
    set y [expr {$row * $pitch_y}]
    set low [expr {$y - $rail_below}]
    set high [expr {$y + $rail_above}]
    rect psd [expr {$array_x - 1.5}] $y [expr {$width - $array_x + 1.5}] [expr {$y + 0.48}]
    rect psc [expr {$array_x - 1.4}] [expr {$y + 0.16}] [expr {$width - $array_x + 1.4}] [expr {$y + 0.32}]
    rect m1 $rail_left $low $rail_right $high
    rect m2 $rail_left $low $rail_right $high

    # Strap cuts beside each unit's source drop, kept below the tap strip.
    # 24 cuts a unit make under 0.4 ohm, small beside the rail itself.
    for {set column 0} {$column < $units} {incr column} {
        set x [expr {$array_x + $column * $pitch_x + $source_x}]
        rect via1 [expr {$x - 2.3}] [expr {$low + 0.15}] [expr {$x + 0.7}] [expr {$y - 0.15}]
    }

    # Stacked cuts into both ground spines: 64 first-to-second and 96
    # second-to-third metal cuts at each rail end
    foreach left [list $rail_left [expr {$rail_right - [dict get $spine_width VSS]}]] {
        set right [expr {$left + [dict get $spine_width VSS] - 0.3}]
        set left [expr {$left + 0.3}]
        rect via1 $left [expr {$low + 0.15}] $right [expr {$y - 0.15}]
        rect via2 $left [expr {$low + 0.15}] $right [expr {$high - 0.15}]
    }
}

# Spines on both sides
foreach {net x} $spine_x {
    set size [dict get $spine_width $net]
    foreach left [list $x [expr {$width - $x - $size}]] {
        rect m3 $left $bottom [expr {$left + $size}] $top
    }
}

# Gate lanes along every active row, fed from both spines
for {set row 1} {$row < $units - 1} {incr row} {
    foreach {net lane} $lane_y {
        set y [expr {$row * $pitch_y + $lane}]
        set spine [dict get $spine_x $net]
        rect m2 $spine [expr {$y - 0.2}] [expr {$width - $spine}] [expr {$y + 0.2}]
        via 2 [expr {$spine + 0.5}] $y
        via 2 [expr {$width - $spine - 0.5}] $y
    }
}

# A gate tap climbs on first metal from the gate contact to its lane.
proc gate_tap {x y0 pad net} {
    global lane_y
    set lane [expr {$y0 + [dict get $lane_y $net]}]
    set pad [expr {$y0 + $pad}]
    rect m1 [expr {$x - 0.15}] [expr {min($pad, $lane) - 0.08}] \
        [expr {$x + 0.15}] [expr {max($pad, $lane) + 0.08}]
    via 1 $x $lane
}

proc element {k column row} {
    global array_x pitch_x pitch_y sink_x cascode_x cascode_y
    global sink_pad cascode_pad drain_x track_pitch top
    set x0 [expr {$array_x + $column * $pitch_x}]
    set y0 [expr {$row * $pitch_y}]
    getcell henna_sinks_unit child 0 0 parent [format %.3fum $x0] [format %.3fum $y0]

    # Gate taps
    gate_tap [expr {$x0 + $sink_x}] $y0 $sink_pad VBN
    gate_tap [expr {$x0 + $cascode_x}] $y0 $cascode_pad VBC

    # Drain to its own track, one slot a row inside the column. Every track
    # runs the whole height of the active rows, so each unit has the same
    # eight tracks over it.
    set slot [expr {$x0 + $sink_x + ($row - 4.5) * $track_pitch}]
    set drain [expr {$x0 + $drain_x}]
    set y [expr {$y0 + $cascode_y}]
    via 1 $drain $y
    rect m2 [expr {min($drain, $slot) - 0.2}] [expr {$y - 0.2}] \
        [expr {max($drain, $slot) + 0.2}] [expr {$y + 0.2}]
    via 2 $slot $y
    rect m3 [expr {$slot - 0.2}] $pitch_y [expr {$slot + 0.2}] $top
    pin D$k m3 $slot [expr {$top - 0.3}]
}

# Elements in order, so that the pins are numbered as the ports
set places {}
for {set line 0} {$line < 8} {incr line} {
    for {set column 0} {$column < 8} {incr column} {
        set k [lindex $map $line $column]
        dict set places $k [list [expr {$column + 1}] [expr {8 - $line}]]
    }
}
for {set k 1} {$k <= 64} {incr k} {
    element $k {*}[dict get $places $k]
}

# Dummy ring
for {set row 0} {$row < $units} {incr row} {
    for {set column 0} {$column < $units} {incr column} {
        if {$row == 0 || $row == $units - 1 || $column == 0 || $column == $units - 1} {
            getcell henna_sinks_dummy child 0 0 parent \
                [format %.3fum [expr {$array_x + $column * $pitch_x}]] \
                [format %.3fum [expr {$row * $pitch_y}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# The path is relative to the working directory, so that a copy of the
# project writes its own GDS.
select clear
file mkdir build/layout
gds write build/layout/henna_sinks.gds
quit -noprompt
