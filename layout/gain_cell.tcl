# pulda gain cell
set out [file normalize [file dirname [info script]]/../build/layout]
file delete -force $out/gain_cell.mag $out/gain_cell.gds
cd $out

# Read the kit's HBT cells unchanged, because Magic's own npn generator fails the deck.
gds readonly true
gds read $out/npn/npn13G2_nx2.gds
gds read $out/npn/npn13G2_nx4.gds
load gain_cell

# sizes (um), as in cells/gain_cell.sp
set cs_w 12.4
set cs_l 13.2
set cc_w 27
set cas_w 25
set rs_size {3 2.48}
set rb_size {1 5.58}
set rc_size {1 14}
set re_size {15 0.5}
set re_count 4
set hold_size {0.5 16.9}
set mon_finger 10
set moff_w 4

# floor plan
set width 70.0
set axis 33.5                 ;# emitter, switch and cascode centre line
set vb_rail {6.9 7.8}
set on_rail {8.1 9.0}
set gnd_rail {9.3 12.8}
set switch_y 12.9
set moff_x 40.75
# xre is the generator's row of four, one resistor under each of Q1's devices. Their
# pitch is 0.18 um more than Q1's, and each emitter column still lands well inside its
# own head. The row's ring ends 0.1 um inside the right edge, and xrb stands below its
# left end.
set degen_x 7.16
set degen_y 25.2
set re_pitch [expr {[lindex $re_size 0] + 0.48}]
# Q1's four devices are spread along xre from just right of xcs to the cell's edge, so
# that each heats as if alone.
set q1_first 18.0
set q1_pitch 15.3
set q1_y [expr {$degen_y + 6.39}]
set q2_y [expr {$q1_y + 7.11}]
set vhold_rail [list [expr {$q1_y + 1.75}] [expr {$q1_y + 2.65}]]
set vcas_rail [list [expr {$q1_y + 2.95}] [expr {$q1_y + 5.15}]]
set top [expr {$q2_y + 6.14}]
set cs_at [list 0.5 [expr {$q1_y - 1.49 - $cs_l}]]
set cc_at {14.8 0.0}
set cas_at [list 43.6 [expr {$top - $cas_w - 1.2}]]
set b_lo [expr {$q1_y - 1.25}]
set b_hi [expr {$q1_y - 0.65}]
set rs_at [list 0.7 [expr {$b_lo - 0.2 - [lindex $rs_size 1] - 1.045}]]
set rb_at [list 5.6 [expr {$degen_y - [lindex $rb_size 1] - 2.76}]]
set hold_at [list 7.6 [expr {$q2_y - 1.66}]]
set rc_at [list 1.0 [expr {$q2_y + 0.8}]]

set q1_xs {}
for {set k 0} {$k < 4} {incr k} {
    lappend q1_xs [expr {$q1_first + $k * $q1_pitch}]
}
set q1_last [lindex $q1_xs end]
set q2_x [expr {$axis - 2.775}]
set mon_x [expr {$axis - 5.61}]

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Generators place a device from the box corner. An HBT's origin is the centre
# of its first emitter, 3.28 um right of and 3.26 um above the box corner.
proc npn {cell x y} {
    box [expr {$x - 3.28}] [expr {$y - 3.26}] [expr {$x - 3.28}] [expr {$y - 3.26}]
    getcell $cell
}
proc anchor {at} {
    box {*}$at {*}$at
}

# Metal2 heads of an upright rppd or rhigh drawn at (x, y)
proc head_x {x size} {
    list [expr {$x + 0.63}] [expr {$x + [lindex $size 0] + 0.49}]
}
proc far_head {y size} {
    expr {$y + [lindex $size 1] + 1.045}
}

proc stack_to_m5 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
proc stack_m1_to_m5 {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.1}] [expr {$x2 - 0.05}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.1}] [expr {$x2 - 0.05}] [expr {$y2 - 0.1}]
    stack_to_m5 $x1 $y1 $x2 $y2
}

# devices
anchor [list $degen_x $degen_y]
magic::gencell sg13g2::rppd xre w [lindex $re_size 0] l [lindex $re_size 1] m 1 nx $re_count bar 0 guard 1
# The EXTBlock that extblock.py grows round each resistor stops 0.12 um short of the
# next one's, under the deck's 0.31 um space, so we block the whole row as one.
set block_right [expr {$degen_x + $re_count * $re_pitch + 0.26}]
property MASKHINTS_EXTBLOCK "[expr {$degen_x + 0.38}] [expr {$degen_y + 0.38}] $block_right [expr {$degen_y + 2.1}]"

anchor [list $mon_x $switch_y]
magic::gencell sg13g2::sg13_lv_nmos xmon w $mon_finger l 0.13 nf 20 m 1 guard 1 conn_gates 1
anchor [list $moff_x $switch_y]
magic::gencell sg13g2::sg13_lv_pmos xmoff w $moff_w l 0.13 nf 1 m 1 guard 1

foreach x $q1_xs {
    npn npn13G2_nx2 $x $q1_y
}
npn npn13G2_nx4 $q2_x $q2_y

anchor $rs_at
magic::gencell sg13g2::rppd xrs w [lindex $rs_size 0] l [lindex $rs_size 1] m 1 nx 1 bar 0 guard 1
anchor $rb_at
magic::gencell sg13g2::rppd xrb w [lindex $rb_size 0] l [lindex $rb_size 1] m 1 nx 1 bar 0 guard 1
anchor $rc_at
magic::gencell sg13g2::rppd xrc w [lindex $rc_size 0] l [lindex $rc_size 1] m 1 nx 1 bar 0 guard 1
rotate 90
anchor $hold_at
magic::gencell sg13g2::rhigh xrhold w [lindex $hold_size 0] l [lindex $hold_size 1] m 1 nx 1 bar 0 guard 1
rotate 90

anchor $cs_at
magic::gencell sg13g2::cap_cmim xcs w $cs_w l $cs_l
anchor $cc_at
magic::gencell sg13g2::cap_cmim xcc w $cc_w l $cc_w
anchor $cas_at
magic::gencell sg13g2::cap_cmim xcas w $cas_w l $cas_w

# rails
foreach rail [list $vb_rail $on_rail $gnd_rail $vhold_rail $vcas_rail] {
    rect metal2 0 [lindex $rail 0] $width [lindex $rail 1]
}
lassign $vb_rail vb_lo vb_hi
lassign $on_rail on_lo on_hi
lassign $gnd_rail gnd_lo gnd_hi
lassign $vhold_rail vhold_lo vhold_hi
lassign $vcas_rail vcas_lo vcas_hi

# switch fingers on Metal3, sources down to gnd and drains up to es
set comb_top [expr {$switch_y + 0.6}]
set strip_top [expr {$switch_y + $mon_finger + 0.455}]
set es_lo [expr {$switch_y + $mon_finger + 1.2}]
rect metal3 [expr {$mon_x - 0.09}] $gnd_lo [expr {$mon_x + 11.31}] $comb_top
rect via2 [expr {$mon_x + 0.01}] [expr {$gnd_lo + 0.1}] [expr {$mon_x + 11.21}] [expr {$gnd_hi - 0.1}]
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {$mon_x + 0.41 + 0.51 * $k}]
    if {$k % 2 == 0} {
        rect metal3 [expr {$x - 0.04}] $comb_top [expr {$x + 0.24}] $strip_top
    } else {
        rect metal3 [expr {$x - 0.04}] [expr {$switch_y + 0.85}] [expr {$x + 0.24}] [expr {$es_lo + 0.1}]
    }
    rect via2 $x [expr {$switch_y + 1.0}] [expr {$x + 0.2}] [expr {$strip_top - 0.155}]
}
rect metal1 [expr {$mon_x - 0.6}] [expr {$gnd_hi - 0.5}] [expr {$mon_x + 0.08}] [expr {$switch_y + 1.0}]
rect via1 [expr {$mon_x - 0.5}] [expr {$gnd_hi - 0.4}] [expr {$mon_x - 0.02}] [expr {$gnd_hi - 0.1}]

# switch gates to on
set gate_lo [expr {$switch_y + 0.225}]
set gate_hi [expr {$switch_y + 0.515}]
set drop_top [expr {$switch_y + 1.05}]
foreach {from drop} [list [expr {$mon_x + 10.71}] [expr {$mon_x - 1.59}] [expr {$moff_x + 0.51}] [expr {$moff_x + 1.85}]] {
    rect metal2 [expr {min($from, $drop)}] $gate_lo [expr {max($from, $drop + 0.8)}] $gate_hi
    rect metal2 $drop $gate_lo [expr {$drop + 0.8}] $drop_top
    rect metal3 $drop $on_lo [expr {$drop + 0.8}] $drop_top
    rect via2 [expr {$drop + 0.1}] [expr {$switch_y + 0.4}] [expr {$drop + 0.7}] [expr {$drop_top - 0.1}]
    rect via2 [expr {$drop + 0.1}] [expr {$on_lo + 0.1}] [expr {$drop + 0.7}] [expr {$on_hi - 0.1}]
}

# off switch source and n-well down to vb, drain up to es
set source_x [expr {$moff_x + 0.41}]
set drain_x [expr {$moff_x + 0.92}]
rect via2 $source_x [expr {$switch_y + 1.0}] [expr {$source_x + 0.2}] [expr {$switch_y + 2.3}]
rect metal3 [expr {$source_x - 0.1}] $vb_lo [expr {$source_x + 0.3}] [expr {$switch_y + 2.4}]
rect via2 [expr {$source_x - 0.05}] [expr {$vb_lo + 0.1}] [expr {$source_x + 0.25}] [expr {$vb_hi - 0.1}]
rect metal1 [expr {$moff_x - 0.08}] [expr {$switch_y + 1.6}] [expr {$source_x + 0.23}] [expr {$switch_y + 2.2}]
rect via2 $drain_x [expr {$switch_y + 2.9}] [expr {$drain_x + 0.2}] [expr {$switch_y + $moff_w + 0.3}]
rect metal3 [expr {$drain_x - 0.1}] [expr {$switch_y + 2.8}] [expr {$drain_x + 0.3}] [expr {$es_lo + 0.1}]
# The top gate strap alone is short of the Metal2 minimum area.
rect metal2 [expr {$moff_x + 0.51}] [expr {$switch_y + $moff_w + 0.665}] [expr {$moff_x + 1.02}] [expr {$switch_y + $moff_w + 1.2}]

# heads of xre's resistors, left to right
set re_heads {}
for {set k 0} {$k < $re_count} {incr k} {
    lappend re_heads [head_x [expr {$degen_x + $k * $re_pitch}] $re_size]
}

# es plate across the near heads
set es_left [lindex $re_heads 0 0]
set es_right [lindex $re_heads end 1]
set es_hi [expr {$degen_y + 0.935}]
rect metal2 $es_left $es_lo $es_right $es_hi
rect metal3 $es_left $es_lo $es_right $es_hi
rect via2 [expr {$es_left + 0.1}] [expr {$es_lo + 0.1}] [expr {$es_right - 0.1}] [expr {$es_hi - 0.1}]

# e1 to e4, each far head up to its own device's emitters
set e_lo [far_head $degen_y $re_size]
set e_hi [expr {$degen_y + 4.0}]
foreach x $q1_xs head $re_heads {
    lassign $head head_lo head_hi
    rect metal2 $head_lo $e_lo $head_hi $e_hi
    rect metal3 $head_lo $e_lo $head_hi $e_hi
    rect via2 [expr {$head_lo + 0.1}] [expr {$e_lo + 0.1}] [expr {$head_hi - 0.1}] [expr {$e_hi - 0.1}]
    set left [expr {$x - 0.925}]
    set right [expr {$x + 2.775}]
    rect metal2 $left $e_lo $right [expr {$q1_y + 0.77}]
    rect metal3 $left $e_lo $right [expr {$q1_y + 0.4}]
    rect via2 [expr {$left + 0.1}] [expr {$e_lo + 0.1}] [expr {$right - 0.1}] [expr {$q1_y + 0.3}]
}

# x from Q1's collectors to Q2's emitters
set collector_lo [expr {$q1_y + 1.02}]
set collector_hi [expr {$q1_y + 1.46}]
set q2_left [expr {$q2_x - 0.925}]
set q2_right [expr {$q2_x + 6.475}]
foreach x $q1_xs {
    set left [expr {$x - 0.925}]
    set right [expr {$x + 2.775}]
    rect metal2 $left $collector_lo $right $collector_hi
    rect via1 [expr {$left + 0.1}] [expr {$collector_lo + 0.1}] [expr {$right - 0.1}] [expr {$collector_hi - 0.1}]
    rect via2 [expr {$left + 0.1}] [expr {$collector_lo + 0.1}] [expr {$right - 0.1}] [expr {$collector_hi - 0.1}]
}
rect metal3 [expr {$q1_first - 0.925}] $collector_lo [expr {$q1_last + 2.775}] [expr {$collector_hi + 0.1}]
rect metal3 $q2_left $collector_lo $q2_right [expr {$q2_y + 0.25}]
rect via2 [expr {$q2_left + 0.1}] [expr {$q2_y - 0.7}] [expr {$q2_right - 0.1}] [expr {$q2_y + 0.15}]

# Q2's base to vcas, and vcas up to xcas's top plate
rect metal1 [expr {$q2_x - 0.975}] [expr {$vcas_lo + 0.2}] [expr {$q2_x + 6.525}] [expr {$q2_y - 1.02}]
rect via1 [expr {$q2_x - 0.825}] [expr {$vcas_lo + 0.3}] [expr {$q2_x + 6.375}] [expr {$vcas_hi - 0.2}]
set stack_x [expr {[lindex $cas_at 0] - 3.6}]
rect metal3 $stack_x $vcas_lo [expr {$stack_x + 2.8}] $vcas_hi
rect metal4 $stack_x $vcas_lo [expr {$stack_x + 2.8}] $vcas_hi
rect metal5 $stack_x [expr {$vcas_lo - 0.1}] [expr {$stack_x + 2.8}] [expr {$vcas_hi + 0.1}]
rect metal6 [expr {$stack_x - 0.2}] [expr {$vcas_lo - 0.1}] [expr {$stack_x + 5.2}] [expr {$vcas_hi + 0.1}]
rect via2 [expr {$stack_x + 0.1}] [expr {$vcas_lo + 0.1}] [expr {$stack_x + 2.7}] [expr {$vcas_hi - 0.1}]
rect via3 [expr {$stack_x + 0.1}] [expr {$vcas_lo + 0.1}] [expr {$stack_x + 2.7}] [expr {$vcas_hi - 0.1}]
rect via4 [expr {$stack_x + 0.1}] [expr {$vcas_lo + 0.1}] [expr {$stack_x + 2.7}] [expr {$vcas_hi - 0.1}]
rect via5 [expr {$stack_x + 0.2}] [expr {$vcas_lo + 0.3}] [expr {$stack_x + 2.6}] [expr {$vcas_hi - 0.3}]

# tap_out pad on Q2's collector
set collector_lo [expr {$q2_y + 1.02}]
set collector_hi [expr {$q2_y + 1.46}]
rect metal2 $q2_left $collector_lo $q2_right $collector_hi
rect metal3 $q2_left $collector_lo $q2_right $top
rect via1 [expr {$q2_left + 0.1}] [expr {$collector_lo + 0.1}] [expr {$q2_right - 0.1}] [expr {$collector_hi - 0.1}]
rect via2 [expr {$q2_left + 0.1}] [expr {$collector_lo + 0.1}] [expr {$q2_right - 0.1}] [expr {$collector_hi - 0.1}]

# xcas bottom plate down to the gnd rail
set plate_x [expr {[lindex $cas_at 0] + 0.4}]
set plate_right [expr {[lindex $cas_at 0] + $cas_w + 1.2}]
rect metal5 $plate_x $gnd_lo $plate_right [lindex $cas_at 1]
rect metal4 $plate_x $gnd_lo $plate_right $gnd_hi
rect metal3 $plate_x $gnd_lo $plate_right $gnd_hi
foreach via {via2 via3 via4} {
    rect $via [expr {$plate_x + 0.1}] [expr {$gnd_lo + 0.1}] [expr {$plate_right - 0.1}] [expr {$gnd_hi - 0.1}]
}

# xcc bottom plate to vb
set plate_x [expr {[lindex $cc_at 0] + 1.2}]
rect metal3 $plate_x $vb_lo [expr {$plate_x + 9.0}] $vb_hi
rect metal4 $plate_x $vb_lo [expr {$plate_x + 9.0}] $vb_hi
foreach via {via2 via3 via4} {
    rect $via [expr {$plate_x + 0.1}] [expr {$vb_lo + 0.1}] [expr {$plate_x + 8.9}] [expr {$vb_hi - 0.1}]
}

# b strip from xrc's end to Q1's bases
# The far head of xrs sits under the strip and joins it on Metal2. The bases are
# chained on Metal1 through the base bars, under the e columns.
set drop_x [expr {[lindex $rc_at 0] + 0.45}]
rect metal2 $drop_x $b_lo [expr {$q1_first - 3.5}] $b_hi
rect metal1 [expr {$q1_first - 4.5}] $b_lo [expr {$q1_first - 3.5}] $b_hi
rect via1 [expr {$q1_first - 4.4}] [expr {$b_lo + 0.1}] [expr {$q1_first - 3.6}] [expr {$b_hi - 0.1}]
rect metal1 [expr {$q1_first - 3.6}] [expr {$q1_y - 1.4}] [expr {$q1_last + 2.825}] [expr {$q1_y - 1.02}]

# b up to xcs's top plate
# The bottom plate is tap_in, and b reaches TopMetal1 just above its top edge.
set plate_top [expr {[lindex $cs_at 1] + $cs_l + 1.2}]
set riser_lo [expr {$plate_top + 0.2}]
set riser_hi [expr {$riser_lo + 1.0}]
set riser_x [expr {$drop_x + 0.32}]
stack_to_m5 $riser_x $riser_lo [expr {$riser_x + 2.0}] $riser_hi
rect via5 [expr {$riser_x + 0.1}] [expr {$riser_lo + 0.1}] [expr {$riser_x + 1.9}] [expr {$riser_hi - 0.1}]
rect metal6 [expr {[lindex $cs_at 0] + 0.8}] [expr {$plate_top - 1.0}] [expr {$riser_x + 2.32}] [expr {$riser_hi + 0.3}]

# xrb's near end to vb, and its far end up the left of xre to the b strip on Metal2
lassign [head_x [lindex $rb_at 0] $rb_size] x1 x2
set y [expr {[lindex $rb_at 1] + 0.565}]
rect via2 [expr {$x1 + 0.1}] [expr {$y + 0.055}] [expr {$x2 - 0.1}] [expr {$y + 0.315}]
rect metal3 [expr {$x1 - 0.1}] $vb_lo [expr {$x2 + 0.1}] [expr {$y + 0.435}]
rect via2 $x1 [expr {$vb_lo + 0.1}] $x2 [expr {$vb_hi - 0.1}]
set x [expr {($x1 + $x2) / 2}]
rect metal2 [expr {$x - 0.2}] [far_head [lindex $rb_at 1] $rb_size] [expr {$x + 0.2}] $b_lo

# guard rings of xrs and xrb to xre's
set rb_x [lindex $rb_at 0]
set rs_right [expr {[lindex $rs_at 0] + [lindex $rs_size 0] + 1.04}]
rect metal1 $rs_right [expr {$degen_y + 1.7}] [expr {$degen_x + 0.02}] [expr {$degen_y + 2.2}]
rect metal1 [expr {$degen_x - 0.08}] [expr {$degen_y - 0.85}] [expr {$rb_x + 2.2}] [expr {$degen_y}]

# tap_in pad and strap on TopMetal1, onto xcs's bottom plate
# The strap stops 1.7 um short of the top plate for TopMetal1 spacing.
set strap_top [expr {[lindex $cs_at 1] + 0.8 - 1.7}]
rect metal6 0.8 0 12.0 $strap_top
rect metal5 0.8 [expr {$strap_top - 1.6}] 12.0 [expr {[lindex $cs_at 1] + 0.1}]
rect via5 1.2 [expr {$strap_top - 1.6}] 11.6 [expr {$strap_top - 0.5}]

# xrs's near end up to the bottom plate
lassign [head_x [lindex $rs_at 0] $rs_size] x1 x2
set y [expr {[lindex $rs_at 1] + 0.565}]
rect via2 [expr {$x1 + 0.1}] [expr {$y + 0.055}] [expr {$x2 - 0.1}] [expr {$y + 0.315}]
stack_to_m5 [expr {$x1 - 0.1}] [expr {$y - 0.3}] [expr {$x2 + 0.1}] [expr {$y + 0.97}]

# xrc, b at the left end and bc from xcc's top plate at the right
lassign $rc_at rc_x rc_y
set rc_lo [expr {$rc_y + 0.63}]
set rc_hi [expr {$rc_y + [lindex $rc_size 0] + 0.49}]
set rc_far [expr {$rc_x + [lindex $rc_size 1] + 1.045}]
rect via2 [expr {$rc_x + 0.6}] [expr {$rc_lo + 0.07}] [expr {$rc_x + 0.9}] [expr {$rc_hi - 0.07}]
rect metal3 $drop_x $b_lo [expr {$drop_x + 0.6}] [expr {$rc_hi + 0.06}]
rect via2 [expr {$drop_x + 0.1}] [expr {$b_lo + 0.1}] [expr {$drop_x + 0.5}] [expr {$b_hi - 0.1}]
set bc_x [expr {[lindex $cc_at 0] + 0.7}]
set bc_y [expr {[lindex $cc_at 1] + $cc_w + 1.9}]
rect metal6 [expr {$bc_x - 0.3}] [expr {$bc_y - 1.5}] [expr {$bc_x + 2.3}] [expr {$bc_y + 1.4}]
rect metal5 $bc_x $bc_y [expr {$bc_x + 2.0}] [expr {$bc_y + 1.0}]
rect via5 [expr {$bc_x + 0.1}] [expr {$bc_y + 0.1}] [expr {$bc_x + 1.9}] [expr {$bc_y + 0.9}]
rect via4 [expr {$bc_x + 0.4}] [expr {$bc_y + 0.1}] [expr {$bc_x + 1.6}] [expr {$bc_y + 0.9}]
rect metal4 [expr {$bc_x + 0.3}] $bc_y [expr {$bc_x + 1.7}] [expr {$rc_hi + 0.1}]
rect metal4 [expr {$rc_far - 0.145}] [expr {$rc_lo - 0.1}] [expr {$bc_x + 1.7}] [expr {$rc_hi + 0.1}]
rect metal3 [expr {$rc_far - 0.095}] [expr {$rc_lo - 0.08}] [expr {$rc_far + 0.455}] [expr {$rc_hi + 0.06}]
rect via2 [expr {$rc_far + 0.035}] [expr {$rc_lo + 0.07}] [expr {$rc_far + 0.335}] [expr {$rc_hi - 0.07}]
rect via3 [expr {$rc_far - 0.045}] [expr {$rc_lo + 0.02}] [expr {$rc_far + 0.405}] [expr {$rc_hi - 0.04}]

# xrhold, x at the right end and vhold at the left
lassign $hold_at hold_x hold_y
set hold_lo [expr {$hold_y + 0.63}]
set hold_hi [expr {$hold_y + [lindex $hold_size 0] + 0.49}]
set hold_far [expr {$hold_x + [lindex $hold_size 1] + 1.045}]
# Each rhigh head alone is short of the Metal2 minimum area.
rect metal2 [expr {$hold_x + 0.465}] $hold_lo [expr {$hold_x + 1.035}] $hold_hi
rect metal2 [expr {$hold_far - 0.1}] $hold_lo [expr {$hold_far + 0.47}] $hold_hi
rect via2 [expr {$hold_far + 0.035}] [expr {$hold_lo + 0.05}] [expr {$hold_far + 0.335}] [expr {$hold_hi - 0.05}]
rect metal3 [expr {$hold_far - 0.095}] [expr {$hold_lo - 0.13}] [expr {$q2_left + 0.2}] [expr {$hold_hi + 0.11}]
rect via2 [expr {$hold_x + 0.6}] [expr {$hold_lo + 0.05}] [expr {$hold_x + 0.9}] [expr {$hold_hi - 0.05}]
rect metal3 [expr {$hold_x + 0.5}] $vhold_lo [expr {$hold_x + 1.0}] [expr {$hold_hi + 0.11}]
rect via2 [expr {$hold_x + 0.55}] [expr {$vhold_lo + 0.1}] [expr {$hold_x + 0.95}] [expr {$vhold_hi - 0.1}]

# substrate ties
# The HBT rings have no contacts, so each tap is drawn 0.07 um inside the ring
# and 0.27 um off TRANS. Q1's bottom rings join xre's guard ring, which goes up
# to xcas's bottom plate at its right end, as does Q2's top ring.
set tap_lo [expr {$q1_y - 2.86}]
foreach x $q1_xs {
    rect psc [expr {$x - 2.4}] $tap_lo [expr {$x + 4.25}] [expr {$tap_lo + 0.16}]
    rect metal1 [expr {$x - 2.5}] [expr {$degen_y + 2.4}] [expr {$x + 4.35}] [expr {$tap_lo + 0.21}]
}
set ring_x [expr {$degen_x + $re_count * $re_pitch + 0.32}]
stack_m1_to_m5 $ring_x [expr {$degen_y + 0.3}] [expr {$ring_x + 0.4}] [expr {$degen_y + 2.2}]
set tap_lo [expr {$q2_y + 3.15}]
set tie_x [expr {[lindex $cas_at 0] + 0.2}]
rect psc [expr {$q2_x - 2.4}] $tap_lo [expr {$q2_x + 7.95}] [expr {$tap_lo + 0.16}]
rect metal1 [expr {$q2_x - 2.45}] [expr {$tap_lo - 0.05}] [expr {$tie_x + 0.8}] [expr {$tap_lo + 0.21}]
stack_m1_to_m5 $tie_x [expr {$tap_lo - 0.25}] [expr {$tie_x + 0.8}] [expr {$tap_lo + 0.45}]

# ports
box 3.0 0.2 9.0 5.0
label tap_in c metal6
port make 1
box [expr {$q2_left + 0.5}] [expr {$top - 4.5}] [expr {$q2_right - 0.5}] [expr {$top - 0.1}]
label tap_out c metal3
port make 2
set number 3
foreach {name rail} [list vb $vb_rail vcas $vcas_rail vhold $vhold_rail on $on_rail gnd $gnd_rail] {
    box 0 [lindex $rail 0] $width [lindex $rail 1]
    label $name c metal2
    port make $number
    incr number
}

select top cell
gds write gain_cell.gds
quit -noprompt
