# ============================================================================
# henna_element.tcl   drawn element: retiming cell and switch pair
# ============================================================================

# The element tiles in rows of 16. VDD and VSS (first metal) and P (third
# metal) run the full width, so neighbours abut on them. SEL enters at the
# top edge and D, OUTP and OUTN leave at the bottom edge, all on second
# metal. The gp side of the cell mirrors the gn side about the centre line.

# ----------------------------------------------------------------------------
# Size (um)
# ----------------------------------------------------------------------------
# The width is the 10 um diode PMOS with its end contacts and the edge straps.
# The weak pull-downs (3 um long) lie in a band of their own along the
# bottom edge, under everything else.
set width        11.5
set band         0.7
set height       [expr {10.4 + $band}]
set centre       [expr {$width / 2.0}]

# Rows, by the centre line of each. The rails are 0.6 um wide, as they carry
# only the cell's own current. The gp and gn buses are 0.6 um apart, which
# holds their coupling to 1.9 fF (henna_element, extracted); at 0.22 um it
# was 2.8 fF.
set weak_y       0.35
set weak_gate_y  0.74
set switch_y     [expr {$band + 1.70}]
set stack_y      [expr {$band + 1.4}]
set stack_gate_y [expr {$band + 2.17}]
set vss_rail     [list [expr {$band + 3.23}] [expr {$band + 3.83}]]
set gp_bus_y     [expr {$band + 2.8}]
set gn_bus_y     [expr {$band + 3.7}]
set foot_y       [expr {$band + 4.22}]
set nrow_y       [expr {$band + 4.7}]
set gate_y       [expr {$band + 5.2}]
set sp_y         [expr {$band + 5.7}]
set sn_y         [expr {$band + 6.18}]
set prow_y       [expr {$band + 6.85}]
set nwell_bottom [expr {$band + 5.6}]
set vdd_rail     [list [expr {$band + 7.65}] [expr {$band + 8.25}]]
set diode_low_y  [expr {$band + 8.65}]
set diode_high_y [expr {$band + 9.65}]

# The P rail is 1 um of third metal over VDD, about 1 ohm an element and
# 16 ohm along a row of 16.
set p_rail       [list [expr {$band + 7.45}] [expr {$band + 8.45}]]

# Columns, from the centre line
set switch_dx    1.40
set weak_dx      3.63
set weak_gate_dx 3.45
set gpx_riser_dx 2.97
set stack_l_dx   4.25
set latch_dx     1.35
set write_dx     2.4
set foot_dx      3.45
set drive_dx     2.65
set riser_dx     5.22

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Cuts with 0.3 um pads on both metals, or on the upper one only where the
# wire below is wide enough
proc via {level x y {below_pad 1}} {
    set below [lindex {- m1 m2} $level]
    set above [lindex {- m2 m3} $level]
    if {$below_pad} {
        rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact with its first-metal pad
proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc pin {name layer x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

proc net_label {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# The generator draws a device centred on the origin of its own cell when it
# has no gate contact, so each is drawn once and placed by that origin.
# Mirrored ("h") devices have the drain on the right.
proc device {name type w l nf x y {mirror ""} {pads {topc 0 botc 0}}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$pads
    set master [instance list celldef $name]
    select cell $name
    delete
    getcell $master {*}$mirror child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# Mirror image about the centre line
proc mx {x} {
    global width
    return [expr {$width - $x}]
}

cellname create henna_element
load henna_element

# ----------------------------------------------------------------------------
# Switch pair and output stacks
# ----------------------------------------------------------------------------
# Two fingers of 2 x 0.75 um each, the outputs in the middle and D
# outside. The bottom devices of the output latch's pull-down stacks flank
# the pair, and each stack's weak top device lies in the bottom band.
set swp [expr {$centre - $switch_dx}]
set swn [expr {$centre + $switch_dx}]
device xswp sg13_lv_nmos 2 0.75 2 $swp $switch_y "" {topc 1 botc 0}
device xswn sg13_lv_nmos 2 0.75 2 $swn $switch_y "" {topc 1 botc 0}

set gpl [expr {$centre - $stack_l_dx}]
set gpw [expr {$centre - $weak_dx}]
device xgpl sg13_lv_nmos 1 0.5 1 $gpl $stack_y h
device xgnl sg13_lv_nmos 1 0.5 1 [mx $gpl] $stack_y
device xgpn sg13_lv_nmos 0.15 3 1 $gpw $weak_y
device xgnn sg13_lv_nmos 0.15 3 1 [mx $gpw] $weak_y

# Common node D: the outer strips of both devices join a bar below them
set strip_bottom [expr {$switch_y - 1.025}]
foreach x [list $swp $swn] {
    foreach side {-1.13 1.13} {
        set strip [expr {$x + $side}]
        rect m1 [expr {$strip - 0.13}] [expr {$band + 0.18}] [expr {$strip + 0.13}] $strip_bottom
    }
}
rect m1 [expr {$swp - 1.26}] [expr {$band + 0.18}] [expr {$swn + 1.26}] [expr {$band + 0.48}]

# Gate pads of each pair of fingers joined, widened for the cut above
set gate_bar [expr {$switch_y + 1.045}]
foreach x [list $swp $swn] {
    rect m1 [expr {$x - 0.92}] $gate_bar [expr {$x + 0.92}] [expr {$gate_bar + 0.25}]
}

# gpx and gnx: from the bottom device's inner diffusion along the stack row
# and down a first-metal riser to the weak device's inner end
# The weak device's contacts are 1.72 um either side of its centre.
set gpx_x [expr {$centre - $gpx_riser_dx}]
set weak_end 1.72
foreach {long riser weak sign} [list $gpl $gpx_x $gpw 1 [mx $gpl] [mx $gpx_x] [mx $gpw] -1] {
    set inner [expr {$long + $sign * 0.31}]
    set far [expr {$riser + $sign * 0.13}]
    rect m1 [expr {min($inner, $far)}] [expr {$stack_y - 0.08}] [expr {max($inner, $far)}] [expr {$stack_y + 0.08}]
    rect m1 [expr {$riser - 0.13}] [expr {$weak_y - 0.08}] [expr {$riser + 0.13}] [expr {$stack_y + 0.08}]
    set end [expr {$weak + $sign * ($weak_end + 0.13)}]
    rect m1 [expr {min($riser, $end)}] [expr {$weak_y - 0.08}] [expr {max($riser, $end)}] [expr {$weak_y + 0.08}]
}

# Stack gates: the bottom device's on poly above it, the weak device's on a
# contact above its poly, under the other output's track
foreach {long sign} [list $gpl 1 [mx $gpl] -1] {
    set contact [expr {$long + $sign * 0.1}]
    rect poly [expr {$long - 0.25}] [expr {$stack_y + 0.5}] [expr {$long + 0.25}] [expr {$stack_gate_y + 0.15}]
    poly_contact $contact $stack_gate_y
    poly_contact [expr {$centre - $sign * $weak_gate_dx}] $weak_gate_y
}

# Bottom devices' sources rise to the ground rail, clear of the gate contact
foreach {x sign} [list $gpl 1 [mx $gpl] -1] {
    set outer [expr {$x - $sign * 0.57}]
    set inner [expr {$x - $sign * 0.33}]
    rect m1 [expr {min($outer, $inner)}] [expr {$stack_y}] [expr {max($outer, $inner)}] [lindex $vss_rail 0]
}

# ----------------------------------------------------------------------------
# Ground rail
# ----------------------------------------------------------------------------
# The tap stops 0.19 um inside each edge, so that its implant stays inside
# the cell and 0.31 um from its neighbour's.
lassign $vss_rail low high
rect m1 0 $low $width $high
rect psd 0.19 [expr {$low + 0.1}] [expr {$width - 0.19}] [expr {$high - 0.1}]
rect psc 0.3 [expr {$low + 0.22}] [expr {$width - 0.3}] [expr {$high - 0.22}]

# ----------------------------------------------------------------------------
# Switch-gate wiring
# ----------------------------------------------------------------------------
# Each of the six gate terminals rises on its own second-metal track to
# both third-metal buses, and joins its own. gp runs on the lower
# bus, gn on the upper, and every track ends at the upper one, so that gp
# and gn have the same length of each metal and cross each other equally.
set gp_up   [expr {$centre - $riser_dx}]
set gn_up   [mx $gp_up]
set tracks [list \
    gp [expr {$gpl + 0.1}] $stack_gate_y \
    gn [expr {$centre - $weak_gate_dx}] $weak_gate_y \
    gp $swp [expr {$gate_bar + 0.125}]]
set mirrored {}
foreach {net x y} $tracks {
    lappend mirrored [expr {$net eq "gp" ? "gn" : "gp"}] [mx $x] $y
}
set track_top [expr {$gn_bus_y + 0.15}]
foreach {net x y} [concat $tracks $mirrored] {
    via 1 $x $y [expr {$y != $gate_bar + 0.125}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $track_top
    via 2 $x [expr {$net eq "gp" ? $gp_bus_y : $gn_bus_y}]
}
set gp_far [expr {$centre + $weak_gate_dx}]
rect m3 [expr {$gp_up - 0.15}] [expr {$gp_bus_y - 0.15}] [expr {$gp_far + 0.15}] [expr {$gp_bus_y + 0.15}]
rect m3 [expr {[mx $gp_far] - 0.15}] [expr {$gn_bus_y - 0.15}] [expr {$gn_up + 0.15}] [expr {$gn_bus_y + 0.15}]

# Risers from the weak device's outer end in the bottom band to the drive
# PMOS and the diodes, past the lower bus to the upper diode
set riser_top [expr {$diode_high_y + 0.15}]
foreach {x weak sign} [list $gp_up $gpw 1 $gn_up [mx $gpw] -1] {
    set end [expr {$weak - $sign * $weak_end}]
    rect m1 [expr {min($x, $end) - 0.13}] [expr {$weak_y - 0.08}] [expr {max($x, $end) + 0.13}] [expr {$weak_y + 0.08}]
    via 1 $x $weak_y
    rect m2 [expr {$x - 0.15}] [expr {$weak_y - 0.15}] [expr {$x + 0.15}] $riser_top
}
via 2 $gp_up $gp_bus_y
via 2 $gn_up $gn_bus_y

# Outputs
foreach {x y} [list $swp [expr {$band + 0.85}] $centre [expr {$band + 0.33}] $swn [expr {$band + 0.85}]] {
    via 1 $x $y
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Slave latch, write stacks and select inverter
# ----------------------------------------------------------------------------
# The NMOS row and the PMOS row share gate columns where they share a gate
# net: the slave's two inverters (A on sn, B on sp) and the SEL inverter (C).
set col_a    [expr {$centre - $latch_dx}]
set col_b    [mx $col_a]
set wpd      [expr {$centre - $write_dx}]
set wnd      [mx $wpd]
set we       [expr {$centre - $foot_dx}]
set gpp      [expr {$centre - $drive_dx}]
set gnp      [mx $gpp]

device xwe   sg13_lv_nmos 0.5  0.13 1 $we      $nrow_y h
device xwpd  sg13_lv_nmos 0.3  0.13 1 $wpd     $nrow_y h
device xslpn sg13_lv_nmos 0.15 0.13 1 $col_a   $nrow_y
device xsbn  sg13_lv_nmos 0.15 0.13 1 $centre  $nrow_y h
device xslnn sg13_lv_nmos 0.15 0.13 1 $col_b   $nrow_y h
device xwnd  sg13_lv_nmos 0.3  0.13 1 $wnd     $nrow_y

device xgpp  sg13_lv_pmos 0.8  0.13 1 $gpp     $prow_y
device xslpp sg13_lv_pmos 0.15 0.3  1 $col_a   $prow_y
device xsbp  sg13_lv_pmos 0.3  0.13 1 $centre  $prow_y h
device xslnp sg13_lv_pmos 0.15 0.3  1 $col_b   $prow_y h
device xgnp  sg13_lv_pmos 0.8  0.13 1 $gnp     $prow_y h

# Gate columns and the contacts on them
foreach x [list $col_a $centre $col_b] {
    rect poly [expr {$x - 0.065}] [expr {$nrow_y + 0.2}] [expr {$x + 0.065}] [expr {$prow_y - 0.2}]
}
poly_contact $col_a $sn_y
poly_contact $col_b $sp_y
poly_contact $centre $gate_y
# The wider write foot's contact sits higher, clear of its drain strips.
set p_gate_y [expr {$gate_y + 0.05}]
foreach {x y} [list $we $p_gate_y $wpd $gate_y $wnd $gate_y] {
    rect poly [expr {$x - 0.065}] [expr {$nrow_y + 0.2}] [expr {$x + 0.065}] $y
    poly_contact $x $y
}
foreach {x y} [list $gpp $sp_y $gnp $sn_y] {
    rect poly [expr {$x - 0.065}] $y [expr {$x + 0.065}] [expr {$prow_y - 0.4}]
    poly_contact $x $y
}

# Shared drains of the NMOS row
set strip_low  [expr {$nrow_y - 0.08}]
set strip_high [expr {$nrow_y + 0.08}]
rect m1 [expr {$we + 0.125}]  $strip_low [expr {$wpd - 0.125}]   $strip_high
rect m1 [expr {$wpd + 0.125}] $strip_low [expr {$col_a - 0.155}] $strip_high
rect m1 [expr {$col_b + 0.155}] $strip_low [expr {$wnd - 0.125}] $strip_high

# Sources to the rails
foreach x [list [expr {$we - 0.255}] [expr {$col_a + 0.285}] [expr {$centre - 0.285}] [expr {$col_b - 0.285}]] {
    rect m1 [expr {$x - 0.13}] [lindex $vss_rail 1] [expr {$x + 0.13}] $strip_high
}
foreach x [list [expr {$gpp + 0.255}] [expr {$col_a + 0.37}] [expr {$centre - 0.255}] \
               [expr {$col_b - 0.37}] [expr {$gnp - 0.255}]] {
    rect m1 [expr {$x - 0.13}] [expr {$prow_y - 0.08}] [expr {$x + 0.13}] [lindex $vdd_rail 0]
}

# sp and sn: each inverter's drains joined on first metal, each joined to
# the other inverter's gate and its drive PMOS's gate by a track across
foreach {x sign} [list $col_a -1 $col_b 1] {
    set near [expr {$x + $sign * 0.33}]
    set far  [expr {$x + $sign * 0.49}]
    rect m1 [expr {min($near, $far)}] $strip_low [expr {max($near, $far)}] [expr {$prow_y + 0.08}]
}
rect m1 [expr {$gpp - 0.13}] [expr {$sp_y - 0.08}] [expr {$col_b + 0.13}] [expr {$sp_y + 0.08}]
rect m1 [expr {$col_a - 0.13}] [expr {$sn_y - 0.08}] [expr {$gnp + 0.13}] [expr {$sn_y + 0.08}]

# SEL from the top edge to the select inverter and the sp write device
set sel_x [expr {$centre - 0.4}]
rect m1 $sel_x [expr {$gate_y - 0.08}] $centre [expr {$gate_y + 0.08}]
via 1 $sel_x $gate_y
via 1 $wpd $gate_y
rect m2 [expr {$wpd - 0.15}] [expr {$gate_y - 0.15}] [expr {$sel_x + 0.15}] [expr {$gate_y + 0.15}]
rect m2 [expr {$sel_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$sel_x + 0.15}] $height

# selb from the inverter's drains to the sn write device
set selb_x [expr {$centre + 0.27}]
via 1 $selb_x [expr {$nrow_y + 0.05}]
via 1 $selb_x $prow_y
via 1 $wnd $gate_y
rect m2 [expr {$selb_x - 0.15}] [expr {$nrow_y - 0.1}] [expr {$selb_x + 0.15}] [expr {$prow_y + 0.15}]
rect m2 [expr {$selb_x - 0.15}] [expr {$gate_y - 0.15}] [expr {$wnd + 0.15}] [expr {$gate_y + 0.15}]

# foot, below the NMOS row
set foot_left  [expr {($we + $wpd) / 2.0}]
set foot_right [expr {$wnd + 0.255}]
set foot_cut [expr {$nrow_y - 0.05}]
foreach x [list $foot_left $foot_right] {
    via 1 $x $foot_cut
    rect m2 [expr {$x - 0.15}] [expr {$foot_y - 0.15}] [expr {$x + 0.15}] $foot_cut
}
rect m2 [expr {$foot_left - 0.15}] [expr {$foot_y - 0.15}] [expr {$foot_right + 0.15}] [expr {$foot_y + 0.15}]

# P from its rail to the write foot
set p_mid [expr {([lindex $p_rail 0] + [lindex $p_rail 1]) / 2.0}]
via 1 $we $p_gate_y
rect m2 [expr {$we - 0.15}] [expr {$p_gate_y - 0.15}] [expr {$we + 0.15}] [expr {$p_mid + 0.15}]
via 2 $we $p_mid

# Drive PMOS drains to the gp and gn risers
rect m1 [expr {$gp_up - 0.15}] [expr {$prow_y - 0.08}] [expr {$gpp - 0.255}] [expr {$prow_y + 0.08}]
rect m1 [expr {$gnp + 0.255}] [expr {$prow_y - 0.08}] [expr {$gn_up + 0.15}] [expr {$prow_y + 0.08}]
via 1 $gp_up $prow_y
via 1 $gn_up $prow_y

# ----------------------------------------------------------------------------
# Supply rail and diode PMOS
# ----------------------------------------------------------------------------
# The tap stops 0.24 um inside each edge, its well's enclosure.
lassign $vdd_rail low high
rect nwell 0 $nwell_bottom $width [expr {$height - 0.2}]
rect m1 0 $low $width $high
rect nsd 0.24 [expr {$low + 0.1}] [expr {$width - 0.24}] [expr {$high - 0.1}]
rect nsc 0.3 [expr {$low + 0.22}] [expr {$width - 0.3}] [expr {$high - 0.22}]
rect m3 0 [lindex $p_rail 0] $width [lindex $p_rail 1]

# Each diode's gate is tied to its drain at the drain end. The lower one
# (gn) has its source on the rail below it; the upper one (gp) reaches the
# rail through the edge strap, which its neighbour's strap completes.
device xgnb sg13_lv_pmos 0.15 10 1 $centre $diode_low_y h
device xgpb sg13_lv_pmos 0.15 10 1 $centre $diode_high_y
foreach {y sign} [list $diode_low_y 1 $diode_high_y -1] {
    set drain [expr {$centre + $sign * 5.22}]
    set tie [expr {$centre + $sign * 4.75}]
    rect poly [expr {$tie - 0.15}] [expr {$y + 0.2}] [expr {$tie + 0.15}] [expr {$y + 0.55}]
    poly_contact $tie [expr {$y + 0.4}]
    rect m1 [expr {min($drain, $tie) - 0.13}] [expr {$y + 0.32}] [expr {max($drain, $tie) + 0.13}] [expr {$y + 0.48}]
    rect m1 [expr {$drain - 0.15}] [expr {$y - 0.08}] [expr {$drain + 0.15}] [expr {$y + 0.48}]
}
via 1 $gn_up $diode_low_y
via 1 $gp_up $diode_high_y
rect m1 [expr {$centre - 5.35}] [lindex $vdd_rail 1] [expr {$centre - 5.09}] $diode_low_y
rect m1 [expr {$centre + 5.09}] [expr {$diode_high_y - 0.08}] $width [expr {$diode_high_y + 0.08}]
foreach x [list 0 [expr {$width - 0.18}]] {
    rect m1 $x [lindex $vdd_rail 1] [expr {$x + 0.18}] [expr {$diode_high_y + 0.08}]
}

# ----------------------------------------------------------------------------
# Pins and net names
# ----------------------------------------------------------------------------
pin VSS  m1 $centre [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
pin VDD  m1 $centre [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
pin P    m3 $centre $p_mid
pin SEL  m2 $sel_x [expr {$height - 0.15}]
pin OUTP m2 $swp 0.15
pin D    m2 $centre 0.15
pin OUTN m2 $swn 0.15

# Inner nets keep the schematic's names, which the testbenches' nodesets use
foreach {name layer x y} [list \
    sp   m1 [expr {$col_a - 0.41}] [expr {$prow_y - 0.5}] \
    sn   m1 [expr {$col_b + 0.41}] [expr {$prow_y - 0.5}] \
    gp   m2 $gp_up [expr {$prow_y - 0.5}] \
    gn   m2 $gn_up [expr {$prow_y - 0.5}] \
    selb m2 $selb_x [expr {$prow_y - 0.5}] \
    foot m2 $centre $foot_y \
    gpx  m1 [expr {($gpl + $gpx_x) / 2.0}] $stack_y \
    gnx  m1 [mx [expr {($gpl + $gpx_x) / 2.0}]] $stack_y] {
    net_label $name $layer $x $y
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# The path is relative to the working directory, so that a copy of the
# project writes its own GDS.
select clear
file mkdir build/layout
gds write build/layout/henna_element.gds
quit -noprompt
