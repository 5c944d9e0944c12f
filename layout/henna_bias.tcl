# ============================================================================
# henna_bias.tcl   drawn reference, cascode-gate generator and filters
# ============================================================================

# Reference level map, top row first. Each column holds every level once and
# the map is point-symmetric about the centre, so every level's centroid is
# the block's, and each row holds every level. Of such maps, a search picked
# this one for its small xy moments, so that a saddle-shaped gradient moves
# the eight levels nearly alike.
set map {
    {6 5 3 3 8 4 7 1 2 5}
    {2 7 8 2 1 5 6 6 4 3}
    {4 1 5 4 7 3 8 2 6 8}
    {1 8 4 5 2 6 1 7 3 7}
    {7 3 7 1 6 2 5 4 8 1}
    {8 6 2 8 3 7 4 5 1 4}
    {3 4 6 6 5 1 2 8 7 2}
    {5 2 1 7 4 8 3 3 5 6}
}

# ----------------------------------------------------------------------------
# Reference array (um)
# ----------------------------------------------------------------------------
set pitch_x      10.8                 ;# the array's column pitch
set pitch_y      9.6                  ;# unit, gate lane and a 1.7 um rail
set columns      12
set rows         10
set rail_half    0.85

# Level nets, ref_drain first. Level k runs from net k-1 to net k, and the
# source of level 8 drops to ground.
set level_nets   {ref_drain ref_s1 ref_s2 ref_s3 ref_s4 ref_s5 ref_s6 ref_s7}

set spine_left   0.5
set spine_wide   2.0
set array_x      3.5
set array_right  [expr {$array_x + $columns * $pitch_x}]
set spine_right  [expr {$array_right + 0.5}]
set top          97.3

# Signal spines right of the array, ref_s7 innermost and IREF outermost
set spine_pitch  1.2
set spine_width  0.6
set spine_x      {}
set position     [expr {$spine_right + $spine_wide + 1.1}]
foreach net [concat [lreverse $level_nets] IREF] {
    dict set spine_x $net $position
    set position [expr {$position + $spine_pitch}]
}

# Within a unit, from its lower left corner
set unit_x       5.4
set unit_y       4.675
set drain_x      0.71
set source_x     10.09
set gate_y       8.30
set track_y      1.5
set track_pitch  0.8

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    square m$level $x $y 0.2
    square m[expr {$level + 1}] $x $y 0.2
    square via$level $x $y 0.1
}

proc stack {first last x y} {
    for {set level $first} {$level <= $last} {incr level} {
        via $level $x $y
    }
}

# TopVia1 needs a 0.62 um contact area for its 0.42 um cut, and TopMetal1
# must enclose the cut by 0.42 um.
proc top_via {x y} {
    stack 3 4 $x $y
    square via5 $x $y 0.31
    square m6 $x $y 0.82
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# An NMOS with its gate contact on top, centred on (x, y). The generator
# places a device by the lower left corner of its bounding box.
proc device {name x y w l} {
    set half_x [expr {$l / 2.0 + 0.34}]
    set half_y [expr {$w / 2.0 + 0.275}]
    box values [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]] \
        [format %.3fum [expr {$x - $half_x}]] [format %.3fum [expr {$y - $half_y}]]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 polycov 90
}

# Other kit devices, by the lower left corner of the body
proc kit_device {kind name x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$kind $name {*}$args
}

# Magic writes no EXTBlock over an rppd, and LVS then sees no resistor. The
# block is added as a mask hint of the cell, 0.18 um round the whole poly
# body with its contact heads (the hint is in 5 nm units).
set extblock {}
proc resistor {name x y w l} {
    global extblock
    kit_device rppd $name $x $y w $w l $l bar 0 guard 0 nx 1
    foreach value [list [expr {$x - 0.18}] [expr {$y - 0.18}] \
                       [expr {$x + $w + 0.18}] [expr {$y + $l + 0.86 + 0.18}]] {
        lappend extblock [expr {round($value * 200)}]
    }
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# One 7 x 9 um unit sink, drain bar on the left and source bar on the right
cellname create henna_bias_unit
load henna_bias_unit
device unit $unit_x $unit_y 7 9

# A dummy ties its gate and drain to its own source, which drops to the rail.
cellname create henna_bias_dummy
load henna_bias_dummy
device unit $unit_x $unit_y 7 9
rect m1 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.08}] [expr {$source_x + 0.13}] [expr {$gate_y + 0.08}]
foreach x [list $drain_x $source_x] {
    rect m1 [expr {$x - 0.13}] 7.9 [expr {$x + 0.13}] [expr {$gate_y + 0.08}]
}
rect m1 [expr {$source_x - 0.13}] 0.11 [expr {$source_x + 0.13}] 1.3

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
cellname create henna_bias
load henna_bias

# Ground rails at every row boundary, a substrate tap strip under each, with
# stacked cuts into both ground spines
set spine_far [expr {$spine_right + $spine_wide}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m1 $spine_left [expr {$y - $rail_half}] $spine_far [expr {$y + $rail_half}]
    rect psd [expr {$array_x - 0.3}] $y [expr {$array_right + 0.3}] [expr {$y + 0.48}]
    rect psc [expr {$array_x - 0.2}] [expr {$y + 0.16}] [expr {$array_right + 0.2}] [expr {$y + 0.32}]
    foreach left [list $spine_left $spine_right] {
        set right [expr {$left + $spine_wide}]
        rect m2 $left [expr {$y - 0.55}] $right [expr {$y + 0.55}]
        rect via1 [expr {$left + 0.3}] [expr {$y - 0.4}] [expr {$right - 0.3}] [expr {$y + 0.4}]
        rect via2 [expr {$left + 0.3}] [expr {$y - 0.4}] [expr {$right - 0.3}] [expr {$y + 0.4}]
    }
}

# Spines
rect m3 $spine_left -$rail_half [expr {$spine_left + $spine_wide}] $top
rect m3 $spine_right -2.0 $spine_far $top
foreach {net x} $spine_x {
    set high [expr {$net eq "IREF" ? $top : ($rows - 1) * $pitch_y}]
    rect m3 [expr {$x - $spine_width / 2}] [expr {$pitch_y - $rail_half}] \
        [expr {$x + $spine_width / 2}] $high
}

# Level tracks and the gate lane along every active row. Every track runs
# over the whole row, so each unit has the same eight tracks over it.
proc lane {net y} {
    global array_x spine_x
    set x [dict get $spine_x $net]
    rect m2 [expr {$array_x + 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 2 $x $y
}

for {set row 1} {$row < $rows - 1} {incr row} {
    set y0 [expr {$row * $pitch_y}]
    for {set k 0} {$k < 8} {incr k} {
        lane [lindex $level_nets $k] [expr {$y0 + $track_y + $k * $track_pitch}]
    }
    lane IREF [expr {$y0 + $gate_y}]
}

# A unit of level k taps net k-1 with its drain and net k with its source.
proc unit {level column row} {
    global array_x pitch_x pitch_y unit_x drain_x source_x gate_y track_y track_pitch
    set x0 [expr {$array_x + $column * $pitch_x}]
    set y0 [expr {$row * $pitch_y}]
    getcell henna_bias_unit child 0 0 parent [format %.3fum $x0] [format %.3fum $y0]
    via 1 [expr {$x0 + $unit_x}] [expr {$y0 + $gate_y}]
    via 1 [expr {$x0 + $drain_x}] [expr {$y0 + $track_y + ($level - 1) * $track_pitch}]
    if {$level < 8} {
        via 1 [expr {$x0 + $source_x}] [expr {$y0 + $track_y + $level * $track_pitch}]
    } else {
        rect m1 [expr {$x0 + $source_x - 0.13}] [expr {$y0 + 0.11}] \
            [expr {$x0 + $source_x + 0.13}] [expr {$y0 + 1.3}]
    }
}

for {set line 0} {$line < 8} {incr line} {
    for {set column 0} {$column < 10} {incr column} {
        unit [lindex $map $line $column] [expr {$column + 1}] [expr {8 - $line}]
    }
}

# Dummy ring
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            getcell henna_bias_dummy child 0 0 parent \
                [format %.3fum [expr {$array_x + $column * $pitch_x}]] \
                [format %.3fum [expr {$row * $pitch_y}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Cascode-gate generator
# ----------------------------------------------------------------------------
# x of the generator's vertical wires and its right edge (um)
set vbn_x        150.0
set pmirror_x    151.46
set vbc_x        168.22
set vdd_x        186.2
set edge_x       193.0

# Two ground rails of the array run on into the generator with their taps.
foreach row {6 7} {
    set y [expr {$row * $pitch_y}]
    rect m1 $spine_far [expr {$y - $rail_half}] 187.0 [expr {$y + $rail_half}]
    rect psd 150.0 $y 186.5 [expr {$y + 0.48}]
    rect psc 150.1 [expr {$y + 0.16}] 186.4 [expr {$y + 0.32}]
}

# Mirror, drawn as a unit sink between the sixth and seventh rails
device mirror 156.15 62.275 7 9
stack 1 2 $pmirror_x 62.0
via 1 156.15 65.9
rect m2 [expr {$vbn_x - 0.2}] 65.7 156.35 66.1
via 2 $vbn_x 65.9
rect m1 160.71 57.71 160.97 58.9

# Replica cascode: drain IREF, source ref_drain, gate vbc_gen
device crep 151.34 72.125 7.5 2
via 1 150.15 70.0
rect m2 [expr {[dict get $spine_x IREF] - 0.2}] 69.8 150.35 70.2
via 2 [dict get $spine_x IREF] 70.0
via 1 152.53 71.2
rect m2 [expr {[dict get $spine_x ref_drain] - 0.2}] 71.0 152.73 71.4
via 2 [dict get $spine_x ref_drain] 71.2
via 1 151.34 76.0
rect m2 151.14 75.8 [expr {$vbc_x + 0.2}] 76.2
via 2 $vbc_x 76.0

# Diodes in two strings of two, gates strapped on first metal over the bars
for {set i 0} {$i < 4} {incr i} {
    device diode[expr {$i + 1}] [expr {165.34 + 5.28 * $i}] 61.725 0.9 4
}
rect m1 163.02 62.22 182.965 62.38
foreach x {163.15 173.71} {
    rect m1 [expr {$x - 0.13}] 61.9 [expr {$x + 0.13}] 62.38
}
foreach x {167.53 178.09} {
    rect m1 [expr {$x - 0.13}] 61.5 [expr {$x + 1.03}] 61.76
}
foreach x {172.81 183.37} {
    rect m1 [expr {$x - 0.13}] 57.71 [expr {$x + 0.13}] 61.4
}
via 1 165.4 62.3
rect m2 165.2 62.1 [expr {$vbc_x + 0.2}] 62.5
via 2 $vbc_x 62.3

# PMOS mirror, one device of four 16 um fingers. Fingers 1 and 4 are the
# diode and 2 and 3 the output, so the pair shares one centroid. The 16 um
# fingers put VBC 1.5 mV above the schematic's one 32 um device (0.6869
# against 0.6854 V, bias bench at tt, extracted and schematic).
kit_device sg13_lv_pmos pmirror 151.0 79.0 w 16 l 8 nf 4 m 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 polycov 90
rect nwell 149.5 76.9 187.2 96.3
rect nsd 152.0 77.6 184.5 78.08
rect nsc 152.1 77.76 184.4 77.92
rect m1 151.9 77.45 [expr {$vdd_x + 0.3}] 78.23
rect m1 151.33 95.45 185.11 95.61
foreach x {151.46 184.98} {
    rect m1 [expr {$x - 0.13}] 95.2 [expr {$x + 0.13}] 95.61
}
foreach x {159.84 176.60} {
    rect m1 [expr {$x - 0.13}] 78.0 [expr {$x + 0.13}] 79.5
}
stack 1 2 $pmirror_x 95.53
stack 1 2 $vbc_x 80.5
stack 1 2 $vdd_x 77.84

# Cascode gate filter resistor, vbc_gen on top
resistor rcasc 167.72 35.33 1 20
via 2 $vbc_x 56.0
via 2 $vbc_x 35.52

# Sink gate filter resistor, VBN on top and IREF below
resistor rfilt 149.0 50.0 2 3.6
via 2 $vbn_x 54.27
rect m2 [expr {[dict get $spine_x IREF] - 0.2}] 49.99 $vbn_x 50.39
via 2 [dict get $spine_x IREF] 50.19

# Generator wires
rect m3 [expr {$pmirror_x - 0.3}] 62.0 [expr {$pmirror_x + 0.3}] 95.53
rect m3 [expr {$vbc_x - 0.3}] 56.0 [expr {$vbc_x + 0.3}] 80.5
rect m3 [expr {$vbc_x - 0.3}] -1.2 [expr {$vbc_x + 0.3}] 35.52
rect m3 [expr {$vbn_x - 0.3}] -1.2 [expr {$vbn_x + 0.3}] 65.9
rect m3 [expr {$vdd_x - 0.3}] 77.84 [expr {$vdd_x + 0.3}] $top
rect m3 $vbn_x 44.7 $edge_x 45.3
rect m3 $vbc_x 35.22 $edge_x 35.82

# ----------------------------------------------------------------------------
# Filter capacitors
# ----------------------------------------------------------------------------
# Four on VBN, then the one on VBC below the cascode gate wire. Their bottom
# plates are joined on fifth metal and reach ground through the right spine.
set cap_pitch    28.0
set cap_size     26.97
set cap_y        -30.0
for {set i 0} {$i < 5} {incr i} {
    set x [expr {165.0 - (4 - $i) * $cap_pitch}]
    kit_device cap_cmim cap[expr {$i + 1}] $x $cap_y w 25.77 l 25.77
    if {$i > 0} {
        rect m5 [expr {$x - $cap_pitch + $cap_size - 0.1}] $cap_y [expr {$x + 0.1}] \
            [expr {$cap_y + $cap_size}]
    }
    if {$i > 0 && $i < 4} {
        rect m6 [expr {$x - $cap_pitch + 26.07}] -22.0 [expr {$x + 0.9}] -11.0
    }
}
rect m5 133.9 [expr {$cap_y + $cap_size - 0.1}] 135.3 -1.0
stack 3 4 134.6 -1.6

# Top plates to their wires
foreach x [list $vbn_x $vbc_x] {
    top_via $x -1.2
    rect m6 [expr {$x - 0.82}] -4.0 [expr {$x + 0.82}] -1.2
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin VSS  m3 [expr {$spine_left + 1.0}] [expr {$top - 0.3}]
pin VSS  m3 [expr {$spine_right + 1.0}] [expr {$top - 0.3}]
pin IREF m3 [dict get $spine_x IREF] [expr {$top - 0.3}]
pin VDD  m3 $vdd_x [expr {$top - 0.3}]
pin VBN  m3 [expr {$edge_x - 0.3}] 45.0
pin VBC  m3 [expr {$edge_x - 0.3}] 35.52

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# EXTBlock hints over both resistors
units internal
property MASKHINTS_EXTBLOCK $extblock

# The path is relative to the working directory, so that a copy of the
# project writes its own GDS.
select clear
file mkdir build/layout
gds write build/layout/henna_bias.gds
quit -noprompt
