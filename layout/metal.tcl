# pulda layout: boxes and via stacks, sourced by the block scripts that wire on several metals

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Via between two metals over a pad. Magic cuts via1 to via4 flush with the area, so the
# metals are drawn 0.06 um larger; TopVia1 needs 0.42 um of TopMetal1 around it.
proc cut {level x1 y1 x2 y2} {
    set inset [lindex {0 0.06 0.06 0.06 0.06 0.35 0} $level]
    rect metal$level $x1 $y1 $x2 $y2
    rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        cut $level $x1 $y1 $x2 $y2
    }
}
