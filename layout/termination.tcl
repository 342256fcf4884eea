# pulda input line termination and its vterm decoupling
set out [file normalize [file dirname [info script]]/../build/layout]
source [file normalize [file dirname [info script]]/metal.tcl]
file delete -force $out/termination.mag $out/termination.gds
cd $out
load termination

# floor plan (um)
# The capacitors sit 82 um below the resistors, past the band where the core puts the input
# line's inductors, so this block is drawn for its place in the core. The damping resistor
# stands 5.12 um right of the series one, so that their guard rings fall on each other, and the
# straps below use the heads as the generator draws them.
set cap_side 58
set plate [expr {$cap_side + 1.2}]
set cap_gap 1.0
set cap_right 40.0
set cap_top -82.5
set cap_y [expr {$cap_top - $plate}]
set right_x [expr {$cap_right - $plate}]
set left_x [expr {$right_x - $cap_gap - $plate}]

# series resistor, a head at the bottom, and the damping resistor on its right
box 0 0 0 0
magic::gencell sg13g2::rppd xr w 4 l 0.5 m 1 nx 1 bar 0 guard 1
box 5.12 0 5.12 0
magic::gencell sg13g2::rppd xrd w 25 l 0.5 m 1 nx 1 bar 0 guard 1

# capacitors, side by side
box $right_x $cap_y $right_x $cap_y
magic::gencell sg13g2::cap_cmim xcd_1 w $cap_side l $cap_side wmax $cap_side lmax $cap_side m 1
box $left_x $cap_y $left_x $cap_y
magic::gencell sg13g2::cap_cmim xcd_2 w $cap_side l $cap_side wmax $cap_side lmax $cap_side m 1
set middle [expr {$cap_y + $plate / 2}]
rect metal5 [expr {$right_x - $cap_gap}] $cap_y $right_x $cap_top
rect metal6 [expr {$right_x - $cap_gap - 0.8}] [expr {$middle - 5}] [expr {$right_x + 0.8}] [expr {$middle + 5}]

# b across both top heads
rect metal2 0.63 1.545 30.61 1.915

# d from the damping resistor's bottom head down to the top plates on TopMetal1
rect metal2 16.0 -6.0 30.61 0.935
stack 2 6 20.0 -6.0 30.0 -2.0
rect metal6 20.0 [expr {$cap_top - 1.5}] 30.0 -2.0

# gnd from the guard ring down to the bottom plates on Metal5
rect metal1 31.16 -6.0 37.0 2.56
stack 1 5 32.0 -6.0 37.0 -2.0
rect metal5 32.0 [expr {$cap_top - 0.5}] 37.0 -2.0

# ports
box 0.63 0.565 4.49 0.935
label a c metal2
port make 1
box 0.63 1.545 4.49 1.915
label b c metal2
port make 2
box 31.16 -6.0 37.0 -2.0
label gnd c metal1
port make 3

select top cell
gds write termination.gds
quit -noprompt
