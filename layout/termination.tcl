# pulda 50 ohm termination
set out [file normalize [file dirname [info script]]/../build/layout]
file delete -force $out/termination.mag $out/termination.gds
cd $out
load termination

# 40  wide for the back-termination's 10 mA
box 0 0 0 0
magic::gencell sg13g2::rppd r0 w 40 l 7.42 m 1 nx 1 bar 0 guard 1

# ports on the resistor heads and the guard ring
box 0.58 0.605 40.54 0.895
label a c metal1
port make 1
box 0.58 8.505 40.54 8.795
label b c metal1
port make 2
box 0 -0.08 41.12 0.08
label gnd c metal1
port make 3

select top cell
gds write termination.gds
quit -noprompt
