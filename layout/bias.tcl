# pulda bias block
set out [file normalize [file dirname [info script]]/../build/layout]
file delete -force $out/bias.mag $out/bias.gds
cd $out

# pitches
set gap 1.0
set capgap 3.0
set rowgap 1.5
set trackw 0.4
set space 0.4
set trunkw 0.6
set thin 0.22
# Drops on the wide nets stay under 0.39 um, where the wide-metal spacing of 0.24 um would begin.
set thick 0.38

# wide tracks for the supplies, the milliampere branches and the decoupling
set wide {vcc 3.0 gnd 3.0 vterm 3.0 vb 3.0 tcol 2.0 vlow 2.0 hl 2.0 hv 1.0 vcasr 1.0 n 1.0 xr 1.0 er 1.0 ers 1.0}

# channels where a wide net carries no current
set narrow {res:tcol cap:tcol mos:vlow res:vterm mos:vterm hbt:vcasr cap:n cap:vcc}

# channel nets under each row
set channel(res) {gnd e8 g d8 en_hv s sp b hv vcasr er ers vb br1 br2 br3 br vterm trefe tcol tbase hl vlow}
set channel(mos) {vcc gnd g b n ng tgate en_hv hv en_hv_n tcol hl d8 c8 s start_hv sp vcasr trefc vterm vlow ers en_lv}
set channel(hbt) {gnd b c8 e8 n vcasr vcas xr br er vlow vb trefc trefe tcol vterm tbase}
set channel(cap) {gnd vcc vcasr n br vb tgate tcol tbase vlow}
set ports {vcc gnd en_lv en_hv en_hv_n start_hv vb vcasr vcas vterm}

# These nets run on Metal4 tracks and Metal5 trunks, over the Metal2 and Metal3 of the rest.
set upper {b br br1 c8 e8 ers g hl n s sp tbase tcol tgate trefc trefe vlow}
set trunks [concat $ports {b c8 e8 g d8 s sp ng hv n br er ers tgate trefc trefe tcol tbase vlow hl}]

gds readonly true
foreach nx {1 5 8} {
    gds read npn/npn13G2_nx$nx.gds
}
load bias

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc trackwidth {row net} {
    global wide narrow trackw
    if {"$row:$net" in $narrow || ![dict exists $wide $net]} {
        return $trackw
    }
    dict get $wide $net
}

proc trackvia {net} {
    global upper
    expr {$net in $upper ? "via3" : "via2"}
}

proc dropwidth {net} {
    global wide thin thick
    expr {[dict exists $wide $net] ? $thick : $thin}
}

# trunk zone
set x(0) 0.0
set x(1) 0.0
foreach net $trunks {
    set up [expr {$net in $upper}]
    set trunkwidth($net) $trunkw
    foreach row {hbt res mos cap} {
        if {$net in $channel($row)} {
            set trunkwidth($net) [expr {max($trunkwidth($net), [trackwidth $row $net])}]
        }
    }
    set trunkx($net) [expr {$x($up) + $trunkwidth($net) / 2}]
    set x($up) [expr {$x($up) + $trunkwidth($net) + $trunkw}]
}
set rowx [expr {max($x(0), $x(1)) + 3.0}]

# channel tracks from the top down
proc channel {row ybottom} {
    global channel space tracky upper
    set height(0) 0
    set height(1) 0
    foreach net $channel($row) {
        set up [expr {$net in $upper}]
        set height($up) [expr {$height($up) + [trackwidth $row $net] + $space}]
    }
    set ytop [expr {$ybottom + max($height(0), $height(1)) - $space}]
    set y(0) $ytop
    set y(1) $ytop
    foreach net $channel($row) {
        set up [expr {$net in $upper}]
        set w [trackwidth $row $net]
        set tracky($row,$net) [expr {$y($up) - $w / 2}]
        set y($up) [expr {$y($up) - $w - $space}]
    }
    return $ytop
}

proc reach {row net x1 x2} {
    global span
    if {[info exists span($row,$net)]} {
        lassign $span($row,$net) a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    set span($row,$net) [list $x1 $x2]
}

# Metal3 drop from a pin to its track
proc drop {row net x y w via} {
    global tracky
    if {![info exists tracky($row,$net)]} {
        error "net $net has no track under row $row"
    }
    set ty $tracky($row,$net)
    set h [expr {$w / 2}]
    if {$via > 0} {
        rect via2 [expr {$x - $via / 2}] [expr {$y - 0.1}] [expr {$x + $via / 2}] [expr {$y + 0.1}]
    }
    rect metal3 [expr {$x - $h}] [expr {$ty - 0.2}] [expr {$x + $h}] [expr {$y + 0.15}]
    set v [expr {[trackwidth $row $net] / 2 - 0.1}]
    rect [trackvia $net] [expr {$x - $h + 0.01}] [expr {$ty - $v}] [expr {$x + $h - 0.01}] [expr {$ty + $v}]
    reach $row $net [expr {$x - $h - 0.1}] [expr {$x + $h + 0.1}]
}

# Metal1 from a guard ring to its rail
proc tap {row net x y} {
    global tracky
    set ty $tracky($row,$net)
    rect metal1 $x [expr {$ty - 0.3}] [expr {$x + 0.3}] $y
    rect via1 [expr {$x + 0.05}] [expr {$ty - 0.1}] [expr {$x + 0.25}] [expr {$ty + 0.1}]
    reach $row $net [expr {$x - 0.1}] [expr {$x + 0.4}]
}

# instance to x y, returns centre and size
proc settle {x y} {
    global rowtop
    move to [format %.3f $x] [format %.3f $y]
    lassign [box values] x1 y1 x2 y2
    set rowtop [expr {max($rowtop, $y2)}]
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] [expr {double($x2 - $x1)}] [expr {double($y2 - $y1)}]
}

# MOS with w and ng as in the schematic
# The generator's own vias leave its Metal2 0.1 um apart (M2.b), so we turn them off and place
# our own. Its gate bar is too thin for a via1 and is widened to 0.22 um.
proc mos {kind name w l nf nets bulk} {
    global cursor rowy row gap
    lassign $nets d g s
    set wf [expr {double($w) / $nf}]
    box $cursor $rowy $cursor $rowy
    magic::gencell sg13g2::sg13_$kind $name w $wf l $l nf $nf m 1 guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    lassign [settle $cursor $rowy] cx cy width

    # strips, gate bar and ring where the generator draws them
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $pitch / 2}]
    set x1 [expr {$cx + $nf * $pitch / 2}]
    set half [expr {$wf / 2 - 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + $k * $pitch}]
        set net [expr {$k % 2 ? $d : $s}]
        rect via1 [expr {$xs - 0.1}] [expr {$cy - $half + 0.05}] [expr {$xs + 0.1}] [expr {$cy + $half - 0.05}]
        rect metal2 [expr {$xs - 0.11}] [expr {$cy - $half}] [expr {$xs + 0.11}] [expr {$cy + $half}]
        drop $row $net $xs $cy [expr {min([dropwidth $net], $pitch - 0.24)}] 0.2
    }
    set gy [expr {$cy - $wf / 2 - 0.22}]
    rect metal1 $x0 [expr {$gy - 0.11}] $x1 [expr {$gy + 0.11}]
    rect via1 [expr {$x0 + 0.15}] [expr {$gy - 0.1}] [expr {$x1 - 0.15}] [expr {$gy + 0.1}]
    rect metal2 [expr {$x0 - 0.76}] [expr {$gy - 0.11}] $x1 [expr {$gy + 0.11}]
    drop $row $g [expr {$x0 - 0.6}] $gy [dropwidth $g] 0.2
    set ringx [expr {$nf * $pitch / 2 + 0.59}]
    set ringy [expr {$wf / 2 + 0.67}]
    tap $row $bulk [expr {$cx - $ringx}] [expr {$cy - $ringy + 0.16}]
    set cursor [expr {$cursor + $width + $gap}]
}

# npn13G2 with a substrate tap on its ring
proc hbt {name nx nets} {
    global cursor rowy row gap rowtop
    lassign $nets c b e
    set ox [expr {$cursor + 3.35}]
    set oy [expr {$rowy + 3.33}]
    getcell npn13G2_nx$nx child 0 0 parent [format %.3f $ox] [format %.3f $oy]
    identify $name
    set rowtop [expr {max($rowtop, $oy + 3.78)}]

    # emitters at a 1.85 um pitch, collector strip above, base strip below
    set last [expr {$ox + ($nx - 1) * 1.85}]
    set ctop [expr {$nx == 1 ? 1.25 : 1.45}]
    set cy [expr {$oy + (1.03 + $ctop) / 2}]
    set by [expr {$oy - 1.145}]
    rect metal2 [expr {$ox - 0.925}] [expr {$oy + 1.03}] [expr {$last + 0.925}] [expr {$oy + $ctop}]
    rect metal2 [expr {$ox - 0.975}] [expr {$oy - 1.26}] [expr {$last + 0.975}] [expr {$oy - 1.03}]
    for {set k 0} {$k < $nx} {incr k} {
        set xe [expr {$ox + $k * 1.85}]
        rect via1 [expr {$xe - 0.3}] [expr {$cy - 0.1}] [expr {$xe + 0.5}] [expr {$cy + 0.1}]
        rect via1 [expr {$xe - 0.5}] [expr {$by - 0.1}] [expr {$xe + 0.3}] [expr {$by + 0.1}]
        foreach net [list $c $e $b] dx {-0.62 0 0.62} y [list $cy $oy $by] {
            set w [dropwidth $net]
            drop $row $net [expr {$xe + $dx}] $y $w [expr {$w - 0.02}]
        }
    }
    rect metal1 [expr {$ox - 2.9}] [expr {$oy - 3.01}] [expr {$last + 2.6}] [expr {$oy - 2.75}]
    rect ptapc [expr {$ox - 2.5}] [expr {$oy - 2.96}] [expr {$last + 2.5}] [expr {$oy - 2.8}]
    tap $row gnd [expr {$ox - 2.9}] [expr {$oy - 2.75}]
    set cursor [expr {$cursor + 6.70 + ($nx - 1) * 1.85 + $gap}]
}

# upright resistor
proc res {kind name w l nets} {
    global cursor rowy row gap
    lassign $nets top bottom
    box $cursor $rowy $cursor $rowy
    magic::gencell sg13g2::$kind $name w $w l $l m 1 nx 1 bar 0 guard 1
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    lassign [settle $cursor $rowy] cx cy width
    set hy1 [expr {$l / 2 + 0.055}]
    set hy2 [expr {$l / 2 + 0.425}]
    set hx [expr {$w / 2}]
    rect metal2 [expr {$cx - $hx - 0.95}] [expr {$cy + $hy1}] $cx [expr {$cy + $hy2}]
    rect metal2 $cx [expr {$cy - $hy2}] [expr {$cx + $hx + 0.95}] [expr {$cy - $hy1}]
    foreach net [list $top $bottom] side {-1 1} {
        set wd [dropwidth $net]
        drop $row $net [expr {$cx + $side * ($hx + 0.7)}] [expr {$cy - $side * ($l / 2 + 0.24)}] $wd [expr {$wd - 0.02}]
    }
    tap $row gnd [expr {$cx - $hx - 0.64}] [expr {$cy - $l / 2 - 0.91}]
    set cursor [expr {$cursor + $width + $gap}]
}

# resistor on its side
proc reslong {kind name w l nets} {
    global cursor rowy row gap
    lassign $nets left right
    box $cursor $rowy $cursor $rowy
    magic::gencell sg13g2::$kind $name w $w l $l m 1 nx 1 bar 0 guard 1
    rotate 90
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    lassign [settle $cursor $rowy] cx cy width
    foreach net [list $left $right] side {-1 1} {
        set hx [expr {$cx + $side * ($l / 2 + 0.24)}]
        rect metal2 [expr {$hx - 0.185}] [expr {$cy - 0.8}] [expr {$hx + 0.185}] [expr {$cy + 0.18}]
        drop $row $net $hx $cy [dropwidth $net] 0.2
    }
    tap $row gnd [expr {$cx - $l / 2 - 1.07}] [expr {$cy - $w / 2 - 0.48}]
    set cursor [expr {$cursor + $width + $gap}]
}

# via stack Metal3 to Metal5
proc stack {x y} {
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# MIM capacitor, its top plate reached through a TopMetal1 tab and a Metal5 island
proc cap {name size nets} {
    global cursor rowy row capgap
    lassign $nets top bottom
    box $cursor $rowy $cursor $rowy
    # The generator clips w and l to 30 um unless its limits are raised.
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 100 lmax 100
    lassign [settle $cursor $rowy] cx cy width
    set h [expr {$width / 2}]
    set base [expr {$cy - $h}]
    set xb [expr {$cx - $h + 1.5}]
    rect metal5 [expr {$xb - 0.6}] [expr {$base - 1.4}] [expr {$xb + 0.6}] $base
    stack $xb [expr {$base - 0.8}]
    drop $row $bottom $xb [expr {$base - 0.8}] 0.8 0
    set xt [expr {$cx + $h - 2.1}]
    rect metal6 [expr {$xt - 0.9}] [expr {$base - 3.4}] [expr {$xt + 0.9}] [expr {$base + 1.0}]
    rect metal5 [expr {$xt - 0.9}] [expr {$base - 3.3}] [expr {$xt + 0.9}] [expr {$base - 0.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$base - 1.61}] [expr {$xt + 0.31}] [expr {$base - 0.99}]
    stack $xt [expr {$base - 2.6}]
    drop $row $top $xt [expr {$base - 2.6}] 0.8 0
    set cursor [expr {$cursor + $width + $capgap}]
}

# HBTs, the vterm buffer and the helper nearest the ports
set row hbt
set rowy [expr {[channel hbt 2.0] + $rowgap}]
set rowtop $rowy
set cursor $rowx
hbt xqts 8 {vterm tbase gnd}
hbt xqt 5 {tcol n vterm}
hbt xqtd 1 {tcol tcol vterm}
hbt xqta 1 {vlow n vterm}
hbt xqlc 1 {vlow vlow vterm}
hbt xqh 5 {vlow n vb}
hbt xqtr 1 {trefc n trefe}
hbt xqtrd 1 {trefc trefc trefe}

# replica, in the gain cell's orientation
hbt xq1r1 1 {xr br er}
hbt xq2r 1 {n vcas xr}
hbt xqrc 1 {n n xr}
hbt xq1r2 1 {xr br er}

# PTAT pair, common centroid
hbt xqb1 8 {c8 b e8}
hbt xqb2 8 {c8 b e8}
hbt xqa1 1 {b b gnd}
hbt xqa2 1 {b b gnd}
hbt xqb3 8 {c8 b e8}
hbt xqb4 8 {c8 b e8}

# resistors, grouped over their HBTs
set row res
set rowy [expr {[channel res [expr {$rowtop + $rowgap}]] + $rowgap}]
set rowtop $rowy
set cursor $rowx
res rppd xrvb 8 9.1 {vb gnd}
res rppd xrtr 1 19.5 {trefe gnd}
res rppd xrtls 1 8 {tcol tbase}
res rppd xrtbot 1 11 {tbase gnd}
res rppd xrlow 8 8.8 {hl vlow}
res rppd xrer 15 0.5 {er ers}
res rppd xrbr1 1 5.58 {vb br1}
res rppd xrbr2 1 5.58 {br1 br2}
res rppd xrbr3 1 5.58 {br2 br3}
res rppd xrbr4 1 5.58 {br3 br}
res rppd xrsr 0.75 2.48 {vterm br}
res rppd xrptat 4 12.6 {e8 gnd}
res rhigh xrdrop 2 7 {g d8}
res rppd xrpulse 0.5 9.5 {sp b}
res rppd xrvcas 4 3.2 {hv vcasr}
reslong rhigh xrstart 0.5 66 {en_hv s}

# PMOS mirror and headers, NMOS sinks and switches
set row mos
set rowy [expr {[channel mos [expr {$rowtop + $rowgap}]] + $rowgap}]
set rowtop $rowy
set cursor $rowx

# The mirror is interdigitated about its centre, with a dummy tied to vcc at each end.
set units {d {xdummy vcc vcc} r {xmpr n g} n {xmpn ng g} t {xmtref tgate tgate} a {xmpa b g} p {xmp1 g g}}
set pattern {d r r n r r t r a r r r p r t r r n r r d}
set count {}
foreach unit $pattern {
    lassign [dict get $units $unit] name drain gate
    if {[llength [lsearch -all $pattern $unit]] > 1} {
        dict incr count $name
        set name ${name}_[dict get $count $name]
    }
    mos hv_pmos $name 16 0.5 1 [list $drain $gate vcc] vcc
}
mos hv_pmos xmgoff 2 0.5 1 {g en_hv vcc} vcc
mos hv_pmos xmtgoff 2 0.5 1 {tgate en_hv vcc} vcc
mos hv_pmos xmvhead 600 0.5 30 {hv en_hv_n vcc} vcc
mos hv_pmos xmtsrc 576 0.5 36 {tcol tgate vcc} vcc
mos hv_pmos xmlhead 200 0.5 10 {hl en_hv_n vcc} vcc
set cursor [expr {$cursor + 2.0}]
mos hv_nmos xmser 4 0.5 1 {d8 en_hv c8} gnd
mos hv_nmos xmstart 2 1 1 {g s b} gnd
mos hv_nmos xmkill 20 1 1 {s b gnd} gnd
mos hv_nmos xmpulse 2 0.5 1 {g start_hv sp} gnd
mos hv_nmos xmc8off 1 0.5 1 {c8 en_hv_n gnd} gnd
mos hv_nmos xmn0 15 1 1 {ng ng gnd} gnd
mos hv_nmos xmngoff 1 0.5 1 {ng en_hv_n gnd} gnd
for {set k 1} {$k <= 10} {incr k} {
    mos hv_nmos xmnv_$k 15 1 1 {vcasr ng gnd} gnd
}
mos hv_nmos xmtrsw 60 0.5 4 {tgate en_hv trefc} gnd
mos hv_nmos xmtcoff 1 0.5 1 {tcol en_hv_n gnd} gnd
mos hv_nmos xmtoff 4 0.5 1 {vterm en_hv_n gnd} gnd
mos hv_nmos xmlowoff 1 0.5 1 {vlow en_hv_n gnd} gnd
mos lv_nmos xmonr 50 0.13 5 {ers en_lv gnd} gnd

# capacitors, their tabs hanging below the plates
set row cap
set rowy [expr {[channel cap [expr {$rowtop + $rowgap}]] + $rowgap + 3.6}]
set rowtop $rowy
set cursor $rowx
cap xcvcas_1 58 {vcasr gnd}
cap xcvcas_2 58 {vcasr gnd}
cap xcvb 58 {vb gnd}
cap xcvlow 45 {vlow gnd}
cap xccomp 32 {n br}
cap xctgate 18 {tgate vcc}
cap xctls 18 {tcol tbase}

# tracks
set layer(0) {metal2 via2 metal3}
set layer(1) {metal4 via4 metal5}
foreach row {res mos hbt cap} {
    foreach net $channel($row) {
        if {![info exists span($row,$net)]} {
            continue
        }
        lassign $span($row,$net) x1 x2
        set ty $tracky($row,$net)
        set h [expr {[trackwidth $row $net] / 2}]
        lassign $layer([expr {$net in $upper}]) metal via
        if {[info exists trunkx($net)]} {
            set x1 [expr {$trunkx($net) - $trunkwidth($net) / 2}]
            lappend ends($net) [expr {$ty - $h}] [expr {$ty + $h}]
            set v [expr {$trunkwidth($net) / 2 - 0.1}]
            rect $via [expr {$trunkx($net) - $v}] [expr {$ty - $h + 0.1}] [expr {$trunkx($net) + $v}] [expr {$ty + $h - 0.1}]
        }
        rect $metal $x1 [expr {$ty - $h}] $x2 [expr {$ty + $h}]
    }
}

# trunks, the ports running down to the bottom edge
foreach net $trunks {
    if {$net in $ports} {
        lappend ends($net) 0
    }
    set h [expr {$trunkwidth($net) / 2}]
    rect [lindex $layer([expr {$net in $upper}]) 2] [expr {$trunkx($net) - $h}] [tcl::mathfunc::min {*}$ends($net)] \
        [expr {$trunkx($net) + $h}] [tcl::mathfunc::max {*}$ends($net)]
}
set index 0
foreach net $ports {
    set h [expr {$trunkwidth($net) / 2}]
    box [format %.3f [expr {$trunkx($net) - $h}]] 0 [format %.3f [expr {$trunkx($net) + $h}]] 1
    label $net c metal3
    port make [incr index]
}

select top cell
gds write bias.gds
quit -noprompt
