# pulda core: four gain cells, the two terminations, bias and power-down, wired as one cell
set out [file normalize [file dirname [info script]]/../build/layout]
source [file normalize [file dirname [info script]]/metal.tcl]
file delete -force $out/core.mag $out/core.gds
cd $out

# The blocks go in as their own GDS, resistor markers and HBT PCells included.
gds readonly true
foreach block {gain_cell termination back_termination bias power_down} {
    gds read $block.gds
}
load core

# floor plan (um)
# The row sits at the top, so that the output line runs along the core's top edge and the
# input line below the row. Bias and power-down stand beside the row's input end.
set pitch 75.0
set cell_w 70.0
set cell_h 44.84
set row_x 46.5
set row_y 179.23
set top [expr {$row_y + $cell_h}]
set row_end [expr {$row_x + 3 * $pitch + $cell_w}]
# back-termination's segment width and top edge, as layout/back_termination.tcl draws them
set back_w 24.75
set back_h 15.435
set back_x 0.2
set back_y [expr {$top - $back_h}]
set end_x [expr {$row_end + 6.0}]
set end_y [expr {$row_y + 0.5}]
set bias_x [expr {$end_x + 43.3}]
set bias_y [expr {$row_y + 0.5}]
set down_x [expr {$bias_x + 34.4}]
set down_y [expr {$top - 37.2}]

# rails in the cells, bottom and top (cell's own y)
set rails {vb {6.9 7.8} on {8.1 9.0} gnd {9.3 12.8} vhold {33.34 34.24} vcas {34.54 36.74}}

# Columns beside the row on Metal4, x from the bias block's left edge. The first ten stand
# on the bias block's port trunks, which come out of its top edge.
set columns {
    vcc {0 3.0} gnd {3.6 6.6} en_lv {7.2 7.8} en_hv {8.4 9.0} en_hv_n {9.6 10.2}
    start_hv {10.8 11.4} vb {12.0 15.0} vcasr {15.6 16.6} vcas {17.2 17.8} vterm {18.4 21.4}
    on {22.4 23.0} vhold {23.8 24.4} start {25.2 25.8} clamp {26.6 27.2} bias_en {28.0 28.6}
    vdd_core {29.4 31.4}
}
set bias_ports {vcc gnd en_lv en_hv en_hv_n start_hv vb vcasr vcas vterm}

# power-down ports in the block's own frame: y and width on its left edge, y and the x of
# their own column past the right edge
set left_ports {gnd {8.5 0.8} vcc {9.6 0.8} vdd_core {10.7 0.8} on {11.8 0.8} start {18.7 0.24}
    start_hv {19.7 0.24} clamp {20.7 0.24} bias_en {21.7 0.24} en_lv {22.7 0.24}}
set down_w 225.03
set right_ports {cascode {19.2 226.49} en_hv {20.2 227.89} en_hv_n {21.2 229.29} vcasr {22.2 230.69}
    vcas {23.2 232.09} vhold {15.7 233.49}}

# tracks under the power-down block (y above the row's bottom), from its right side back to
# the columns
set tracks {en_hv 1.5 en_hv_n 2.5 vcasr 3.5 vcas 4.5 vhold 5.5}

proc column {net} {
    global columns bias_x
    lassign [dict get $columns $net] x1 x2
    list [expr {$bias_x + $x1}] [expr {$bias_x + $x2}]
}

# Metal4 up or down a column, from y1 to y2
proc riser {net y1 y2} {
    lassign [column $net] x1 x2
    rect metal4 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $number
}

# blocks
for {set k 0} {$k < 4} {incr k} {
    getcell gain_cell child 0 0 parent [expr {$row_x + $k * $pitch}] $row_y
}
getcell back_termination child 0 0 parent $back_x $back_y
# The input termination's capacitors hang 82 um below its resistors, past the band under the
# row where the input line's inductors go, and end left of the bias block.
getcell termination child 0 0 parent $end_x $end_y
# The bias block goes in upside down, so that its port edge faces the power-down block.
getcell bias v child 0 0 parent $bias_x $bias_y
getcell power_down child 0 0 parent $down_x $down_y

# cell rails
# The rails run on through the gaps, gnd under the input termination for its tie, and the
# bias rails on to their columns.
set reach [dict create vb [lindex [column vb] 1] on [lindex [column on] 1] gnd [expr {$end_x + 11.0}] \
    vhold [lindex [column vhold] 1] vcas [lindex [column vcas] 1]]
dict for {net rail} $rails {
    lassign $rail y1 y2
    set x1 [expr {$net eq "gnd" ? $row_x - 5.0 : $row_x}]
    rect metal2 $x1 [expr {$row_y + $y1}] [dict get $reach $net] [expr {$row_y + $y2}]
}
foreach net {vb on vhold vcas} {
    lassign [dict get $rails $net] y1 y2
    lassign [column $net] x1 x2
    stack 2 4 $x1 [expr {$row_y + $y1}] $x2 [expr {$row_y + $y2}]
}

# gnd taps in the gaps, from the rail up to the strap
# TopMetal1 keeps 1.7 um from the cells' own on both sides.
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$row_x - 5.0 + $k * $pitch}]
    cut 2 [expr {$x + 0.9}] [expr {$row_y + 9.3}] [expr {$x + 4.1}] [expr {$row_y + 12.8}]
    rect metal3 [expr {$x + 0.9}] [expr {$row_y + 9.3}] [expr {$x + 4.1}] [expr {$row_y + 24.0}]
    stack 3 5 [expr {$x + 0.9}] [expr {$row_y + 20.0}] [expr {$x + 4.1}] [expr {$row_y + 24.0}]
    stack 5 7 [expr {$x + 0.7}] [expr {$row_y + 20.0}] [expr {$x + 4.1}] [expr {$row_y + 24.0}]
}

# output back-termination: oend up to the top edge, vcc down to its strap, ring to gnd
# The vcc strap keeps the heads' width down to TopMetal2. Its vias stay below the block,
# whose Metal2 above its a strap belongs to the joins between segments.
set x1 [expr {$back_x + 0.63}]
set x2 [expr {$back_x + $back_w + 0.49}]
rect metal2 $x1 [expr {$row_y + 22.0}] $x2 $back_y
stack 2 7 $x1 [expr {$row_y + 22.0}] $x2 [expr {$row_y + 26.6}]
rect metal7 $x1 [expr {$row_y + 8.0}] $x2 [expr {$row_y + 26.6}]
set x [expr {$back_x + $back_w + 2.0}]
rect metal1 [expr {$back_x + $back_w + 1.04}] [expr {$back_y + 1.0}] [expr {$x + 3.0}] [expr {$back_y + 6.0}]
rect metal1 $x [expr {$row_y + 31.6}] [expr {$x + 3.0}] [expr {$back_y + 6.0}]
stack 1 3 $x [expr {$row_y + 31.6}] [expr {$x + 3.0}] [expr {$row_y + 32.6}]
rect metal3 $x [expr {$row_y + 31.6}] [expr {$row_x - 0.9}] [expr {$row_y + 32.6}]
rect metal3 [expr {$row_x - 4.1}] [expr {$row_y + 24.0}] [expr {$row_x - 0.9}] [expr {$row_y + 32.6}]

# input termination: iend down to the row's bottom edge, ring up to the gnd rail, vterm out
# to its column below the vb rail
# The iend drop is kept short and narrow, since all it adds loads the input line.
set x [expr {$end_x + 1.56}]
cut 2 $x [expr {$end_y + 0.565}] [expr {$x + 2.0}] [expr {$end_y + 0.935}]
rect metal3 $x $row_y [expr {$x + 2.0}] [expr {$end_y + 0.935}]
set x [expr {$end_x + 8.0}]
rect metal1 $x [expr {$end_y + 2.4}] [expr {$x + 3.0}] [expr {$row_y + 12.8}]
cut 1 $x [expr {$row_y + 9.3}] [expr {$x + 3.0}] [expr {$row_y + 12.8}]
set y1 [expr {$row_y + 5.2}]
set y2 [expr {$row_y + 6.4}]
rect metal2 [expr {$end_x + 26.0}] [expr {$end_y + 1.545}] [expr {$end_x + 30.61}] $y2
lassign [column vterm] x1 x2
rect metal2 [expr {$end_x + 26.0}] $y1 $x2 $y2
stack 2 4 $x1 $y1 $x2 $y2

# bias ports onto the columns
# Only the port trunks reach the top 4.8 um of the bias block, so the vias sit there.
foreach net $bias_ports {
    lassign [column $net] x1 x2
    cut 3 $x1 [expr {$bias_y - 4.1}] $x2 [expr {$bias_y - 0.2}]
}

# power-down ports out to the columns
dict for {net port} $left_ports {
    lassign $port y width
    set y [expr {$down_y + $y}]
    set half [expr {max($width, 0.5) / 2}]
    lassign [column $net] x1 x2
    rect metal3 $x1 [expr {$y - $width / 2}] [expr {$down_x - 2.0}] [expr {$y + $width / 2}]
    cut 3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
dict for {net port} $right_ports {
    lassign $port y x
    set y [expr {$down_y + $y}]
    set x [expr {$down_x + $x}]
    rect metal3 [expr {$down_x + $down_w}] [expr {$y - 0.12}] [expr {$x + 0.6}] [expr {$y + 0.12}]
    cut 3 $x [expr {$y - 0.25}] [expr {$x + 0.6}] [expr {$y + 0.25}]
    if {$net eq "cascode"} {
        rect metal4 $x $y [expr {$x + 0.6}] $top
        continue
    }
    set track [expr {$row_y + [dict get $tracks $net]}]
    rect metal4 $x [expr {$track - 0.3}] [expr {$x + 0.6}] $y
    lassign [column $net] x1 x2
    rect metal3 $x1 [expr {$track - 0.2}] [expr {$x + 0.6}] [expr {$track + 0.2}]
    cut 3 $x [expr {$track - 0.3}] [expr {$x + 0.6}] [expr {$track + 0.3}]
    cut 3 $x1 [expr {$track - 0.3}] $x2 [expr {$track + 0.3}]
}

# columns
set bottom [expr {$bias_y - 4.1}]
riser vcc $bottom [expr {$down_y + 10.0}]
riser gnd $bottom [expr {$row_y + 24.0}]
riser en_lv $bottom [expr {$down_y + 22.95}]
riser en_hv $bottom [expr {$row_y + 1.8}]
riser en_hv_n $bottom [expr {$row_y + 2.8}]
riser start_hv $bottom [expr {$down_y + 19.95}]
riser vb $bottom [expr {$row_y + 7.8}]
riser vcasr $bottom [expr {$row_y + 3.8}]
riser vcas $bottom [expr {$row_y + 36.74}]
riser vterm $bottom [expr {$row_y + 6.4}]
riser on [expr {$row_y + 8.1}] [expr {$down_y + 12.2}]
riser vhold [expr {$row_y + 5.2}] [expr {$row_y + 34.24}]
foreach net {start clamp bias_en} {
    riser $net [expr {$down_y + [lindex [dict get $left_ports $net] 0] - 0.25}] $top
}
riser vdd_core [expr {$down_y + 10.3}] $top

# supply straps on TopMetal2
# vcc runs below gnd over the row, because the bias block's vcc trunk is left of its gnd.
# It carries only the back-termination's current, 16 mA at most, so 5 um will do, and it
# crosses the cells' tap_in straps, so wider would load the input line.
lassign [column vcc] x1 x2
rect metal7 0 [expr {$row_y + 8.0}] $x2 [expr {$row_y + 13.0}]
stack 4 7 $x1 [expr {$row_y + 8.0}] $x2 [expr {$row_y + 12.0}]
lassign [column gnd] x1 x2
rect metal7 [expr {$row_x - 5.0}] [expr {$row_y + 19.0}] $x2 [expr {$row_y + 31.0}]
rect metal7 [lindex [column vcc] 0] [expr {$row_y + 19.0}] $x2 $top
stack 4 7 $x1 [expr {$row_y + 20.0}] $x2 [expr {$row_y + 24.0}]

# ports, in the order of the schematic
set number 0
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$row_x + $k * $pitch}]
    pin it[expr {$k + 1}] [incr number] metal6 [expr {$x + 3.0}] $row_y [expr {$x + 9.0}] [expr {$row_y + 1.0}]
}
set x [expr {$end_x + 1.56}]
pin iend [incr number] metal3 $x $row_y [expr {$x + 2.0}] [expr {$row_y + 1.0}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$row_x + $k * $pitch}]
    pin ot[expr {$k + 1}] [incr number] metal3 [expr {$x + 30.3}] [expr {$top - 1.0}] [expr {$x + 36.7}] $top
}
pin oend [incr number] metal2 [expr {$back_x + 1.0}] [expr {$top - 0.5}] [expr {$back_x + $back_w + 0.1}] $top
pin vcc [incr number] metal7 0 [expr {$row_y + 8.0}] 2.0 [expr {$row_y + 13.0}]
lassign [column vdd_core] x1 x2
pin vdd_core [incr number] metal4 $x1 [expr {$top - 1.0}] $x2 $top
lassign [column gnd] x1 x2
pin gnd [incr number] metal7 [lindex [column vcc] 0] [expr {$top - 2.0}] $x2 $top
foreach net {bias_en start cascode clamp} {
    if {$net eq "cascode"} {
        set x1 [expr {$down_x + [lindex [dict get $right_ports cascode] 1]}]
        set x2 [expr {$x1 + 0.6}]
    } else {
        lassign [column $net] x1 x2
    }
    pin $net [incr number] metal4 $x1 [expr {$top - 1.0}] $x2 $top
}

select top cell
gds write core.gds
quit -noprompt
