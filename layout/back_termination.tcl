# pulda output line back-termination
set out [file normalize [file dirname [info script]]/../build/layout]
file delete -force $out/back_termination.mag $out/back_termination.gds
cd $out
load back_termination

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# segment size (um), as in cells/back_termination.sp
# 24.75 um gives each head 72 contacts and 60 Via1, 21.6 mA at 0.3 mA a contact.
set w 24.75
set l 0.52
set count 6

# segments stacked at their own height, so that neighbouring guard rings fall on each other
set pitch [expr {$l + 1.98}]
for {set k 0} {$k < $count} {incr k} {
    box 0 [expr {$k * $pitch}] 0 [expr {$k * $pitch}]
    magic::gencell sg13g2::rppd xr[expr {$k + 1}] w $w l $l m 1 nx 1 bar 0 guard 1
}

# Metal2 heads of segment k, as the generator draws them
proc head {k side} {
    global pitch l
    set centre [expr {$pitch * $k + $l / 2 + 0.99}]
    set y [expr {$centre + ($side eq "top" ? $l / 2 + 0.055 : -$l / 2 - 0.425)}]
    list $y [expr {$y + 0.37}]
}

# joins across the shared rings
set right [expr {$w + 0.49}]
for {set k 0} {$k < $count - 1} {incr k} {
    rect metal2 0.63 [lindex [head $k top] 0] $right [lindex [head [expr {$k + 1}] bottom] 1]
}

# a and b straps, as wide as the heads
# Metal2 carries 2 mA/um, so 16 mA needs 8 um, a third of the heads' width.
set b_top [expr {[lindex [head [expr {$count - 1}] top] 1] + 1.0}]
rect metal2 0.63 -2.0 $right [lindex [head 0 bottom] 1]
rect metal2 0.63 [lindex [head [expr {$count - 1}] top] 0] $right $b_top

# ports
box 0.63 -2.0 $right -1.0
label a c metal2
port make 1
box 0.63 [expr {$b_top - 1.0}] $right $b_top
label b c metal2
port make 2
box [expr {$w + 1.04}] 1.0 [expr {$w + 1.2}] 6.0
label gnd c metal1
port make 3

select top cell
gds write back_termination.gds
quit -noprompt
