# pulda power-down block
set out [file normalize [file dirname [info script]]/../build/layout]
foreach name {power_down rhigh_power_down_top rhigh_power_down_bottom rppd_power_down_top
        rppd_power_down_bottom} {
    file delete -force $out/$name.mag
}
file delete -force $out/power_down.gds
cd $out

# pitches
set device_gap 1.0
# An hv n-well must keep 0.62 um from the next substrate tap, so kinds sit further apart.
set kind_gap 1.7
set wide_pitch 1.1
set track_pitch 0.5
set passive_gap 2.0
set mim_row 0.5
set edge_margin 2.0
# The channel starts just above the tallest device, the 6 um hv PMOS.
set channel 8.0

# channel tracks, from the row up
# The three shifters' own nets share the low levels, since their groups never overlap.
# Ports alternate between the two edges, so that neighbouring tracks hardly run side by side.
set wide_tracks {gnd vcc vdd_core on}
set levels {
    {on_nor en_q start_n cascode_n}
    {on_b en_q_n st_q cs_q}
    {en_c st_q_n cs_q_n}
    {st_a cs_a}
    {st_c cs_c}
    cascode_hv vhold bias_en_n en_a cascode_hv_n vh_top vh_bottom
    start cascode start_hv en_hv clamp en_hv_n bias_en vcasr en_lv vcas
}
set left_ports {gnd vcc vdd_core on bias_en clamp en_lv start start_hv}
set ports {vcc vdd_core gnd bias_en start cascode clamp en_lv en_hv en_hv_n start_hv on vcasr vcas vhold}

set tracks {}
set y [expr {$channel + 0.5}]
foreach net $wide_tracks {
    dict set tracks $net [list $y 0.8]
    set y [expr {$y + $wide_pitch}]
}
set y [expr {$y - 0.2}]
foreach level $levels {
    foreach net $level {dict set tracks $net [list $y 0.24]}
    set y [expr {$y + $track_pitch}]
}
set passive_row [expr {$y + 0.8}]

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc track_y {net} {
    lindex [dict get $::tracks $net] 0
}

# Metal1 at (x, y) up a Metal2 stub to the net's track
proc rise {net x y {width 0.2}} {
    set top [track_y $net]
    set half [expr {$width / 2.0}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$top + 0.145}]
    rect via2 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$top + 0.1}]
    dict lappend ::spans $net $x
}

# Metal4 from (x, y) to the net's track
proc drop {net x y} {
    set track [track_y $net]
    rect metal4 [expr {$x - 0.1}] [expr {min($y, $track - 0.145)}] \
        [expr {$x + 0.1}] [expr {max($y, $track + 0.145)}]
    rect via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    dict lappend ::spans $net $x
}

# Metal2 bar along the strip bottoms, over Via1 at each x
proc bar {xs} {
    set xs [lsort -real $xs]
    foreach x $xs {
        rect via1 [expr {$x - 0.1}] 0.705 [expr {$x + 0.1}] 0.905
    }
    rect metal2 [expr {[lindex $xs 0] - 0.145}] 0.655 [expr {[lindex $xs end] + 0.145}] 0.955
}

# MOS with its guard ring at (x, 0), w and ng as in the schematic. Strips alternate source
# and drain from the left. Strips on the ring's net are tied to the ring, those of nets in
# low join a bar at the bottom, and every other terminal rises to its track. The offsets
# are those of the kit generator's drawing, strips 0.51 um inside the ring at l + 0.38 pitch.
proc mos {name model w_total l nf body source drain gate args} {
    set options [dict merge {gate_at 0 low {} stub 0.2} $args]
    set w [expr {double($w_total) / $nf}]
    set x $::cursor
    set pitch [expr {$l + 0.38}]
    set ring_w [expr {1.02 + $nf * $pitch}]
    set ring_h [expr {$w + 1.18}]
    box $x 0 $x 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    dict set ::devices $name [list $x $ring_w $ring_h]

    rect metal1 [expr {$x - 0.145}] [expr {$ring_h - 0.08}] [expr {$x + 0.145}] [expr {$ring_h + 0.13}]
    rise $body $x [expr {$ring_h + 0.025}]

    # We widen the bottom gate strap, which alone is under Metal1's minimum area on a short device.
    # A narrow device has no room above its strips, so its vias and ties sit between the gate
    # straps and its bottom strap stays as drawn.
    set narrow [expr {$w < 0.5}]
    if {!$narrow} {
        rect metal1 [expr {$x + 0.51}] 0.265 [expr {$x + 0.51 + $nf * $pitch}] 0.475
    }

    set strip_mid [expr {(0.66 + $w + 0.52) / 2.0}]
    set tie [expr {$narrow ? 0.1 : 0.14}]
    set low_strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + 0.51 + $k * $pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        dict set ::strips $name.$k $sx
        if {$net eq $body} {
            if {$k == 0} {
                rect metal1 $x [expr {$strip_mid - $tie}] $sx [expr {$strip_mid + $tie}]
            } elseif {$k == $nf} {
                rect metal1 $sx [expr {$strip_mid - $tie}] [expr {$x + $ring_w}] [expr {$strip_mid + $tie}]
            }
            if {$nf > 2} {lappend low_strips $sx}
        } elseif {$net in [dict get $options low]} {
            lappend low_strips $sx
        } elseif {$narrow} {
            # The landing runs into the channel, as the strip alone is under Metal1's minimum area.
            rect metal1 [expr {$sx - 0.45}] [expr {$strip_mid - 0.105}] [expr {$sx + 0.145}] [expr {$strip_mid + 0.105}]
            rise $net $sx $strip_mid [dict get $options stub]
        } else {
            rise $net $sx [expr {$w + 0.375}] [dict get $options stub]
        }
    }
    if {[llength $low_strips] > 0} {bar $low_strips}

    set gate_at [dict get $options gate_at]
    if {$gate_at eq "mid"} {
        set gx [expr {$x + $ring_w / 2.0}]
    } else {
        set gx [expr {$x + 0.51 + $gate_at * $pitch}]
    }
    rect metal1 [expr {$gx - 0.145}] [expr {$w + 0.705}] [expr {$gx + 0.145}] [expr {$w + 0.915}]
    rise $gate $gx [expr {$w + 0.81}]

    set ::cursor [expr {$x + $ring_w + $::device_gap}]
}

proc skip {distance} {
    set ::cursor [expr {$::cursor + $distance - $::device_gap}]
}

# n-well over a run of PMOS, so that neighbours share one well
proc well {first last margin} {
    lassign [dict get $::devices $first] x1
    lassign [dict get $::devices $last] x2 ring_w
    set top 0
    dict for {name geometry} $::devices {
        set x [lindex $geometry 0]
        if {$x >= $x1 && $x <= $x2} {set top [expr {max($top, [lindex $geometry 2])}]}
    }
    rect nwell [expr {$x1 - $margin}] -$margin [expr {$x2 + $ring_w + $margin}] [expr {$top + $margin}]
}

# Poly resistor drawn as a cell of its own, b + 1 stripes joined by U-turns at the kit
# PCell's 0.18 um spacing, heads stacked up to Metal4. The stripes average the PCell's l, so
# the centre line reads back as that l with b bends. The outer stripes run on past the
# turns to keep the heads clear of them. Returns the cell's width and its head centres.
proc resistor {cell body w l bends} {
    set stripes [expr {$bends + 1}]
    set gap 0.18
    set pitch [expr {$w + $gap}]
    set ext_first [expr {$stripes > 1 ? 1.5 : 0}]
    set ext_last [expr {$stripes > 1 ? 0.8 : 0}]
    set straight [expr {($stripes * $l - $ext_first - $ext_last) / $stripes}]
    set start [expr {0.43 + $ext_first}]
    load $cell
    for {set i 0} {$i < $stripes} {incr i} {
        set y [expr {$i * $pitch}]
        set from $start
        if {$i == 0} {set from [expr {$start - $ext_first}]}
        if {$i == $stripes - 1 && $i > 0} {set from [expr {$start - $ext_last}]}
        rect $body $from $y [expr {$start + $straight}] [expr {$y + $w}]
        if {$i < $stripes - 1} {
            set y2 [expr {$y + $pitch + $w}]
            if {$i % 2 == 0} {
                rect $body [expr {$start + $straight}] $y [expr {$start + $straight + $w}] $y2
            } else {
                rect $body [expr {$start - $w}] $y $start $y2
            }
        }
    }
    set y_last [expr {($stripes - 1) * $pitch}]
    if {$stripes > 1} {
        set heads [list [list [expr {$start - $ext_first}] 0 -1] \
            [list [expr {$start - $ext_last}] $y_last -1]]
    } else {
        set heads [list [list $start 0 -1] [list [expr {$start + $straight}] 0 1]]
    }
    set centres {}
    foreach head $heads {
        lassign $head end y side
        set x1 [expr {$side < 0 ? $end - 0.43 : $end}]
        rect poly $x1 $y [expr {$x1 + 0.43}] [expr {$y + $w}]
        set xc [expr {$end + $side * 0.28}]
        set yc [expr {$y + $w / 2.0}]
        rect pc [expr {$xc - 0.08}] [expr {$y + 0.07}] [expr {$xc + 0.08}] [expr {$y + $w - 0.07}]
        rect metal1 [expr {$xc - 0.145}] [expr {$y + 0.02}] [expr {$xc + 0.145}] [expr {$y + $w - 0.02}]
        foreach layer {metal2 metal3 metal4} {
            rect $layer [expr {$xc - 0.15}] $y [expr {$xc + 0.15}] [expr {$y + $w}]
        }
        foreach layer {via1 via2 via3} {
            rect $layer [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
        }
        lappend centres [list $xc $yc]
    }
    load power_down
    set width [expr {$start + $straight + ($stripes > 1 ? $w : 0.43)}]
    return [list $width $centres]
}

proc place_resistor {cell drawn nets} {
    lassign $drawn width centres
    box $::cursor $::passive_row $::cursor $::passive_row
    getcell $cell
    foreach centre $centres net $nets {
        lassign $centre xc yc
        drop $net [expr {$::cursor + $xc}] [expr {$::passive_row + $yc}]
    }
    set ::cursor [expr {$::cursor + $width + $::passive_gap}]
}

# Square MIM at (x, y), both plates up to their tracks on Metal4. The top plate comes down
# through a Metal5 island just above the bottom plate.
proc mim {name side top bottom x y} {
    set plate [expr {$side + 1.2}]
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $side l $side m 1
    set xc [expr {$x + $plate / 2.0}]
    set yc [expr {$y + $plate + 0.8}]
    rect metal6 [expr {$xc - 0.82}] [expr {$y + $plate - 1}] [expr {$xc + 0.82}] [expr {$yc + 0.7}]
    rect metal5 [expr {$xc - 0.5}] [expr {$yc - 0.5}] [expr {$xc + 0.5}] [expr {$yc + 0.5}]
    rect via5 [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
    rect via4 [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
    drop $top $xc [expr {$yc - 0.15}]
    set xb [expr {$x + 0.3}]
    set yb [expr {$y + $plate - 0.3}]
    rect via4 [expr {$xb - 0.1}] [expr {$yb - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
    drop $bottom $xb [expr {$yb - 0.15}]
}

# power-up capacitor of one shifter, from the device at its left end
proc mim_preference {prefix side q_n first} {
    set x [lindex [dict get $::devices $first] 0]
    mim xc${prefix}_high $side $q_n vcc $x $::mim_row
}

load power_down
set spans {}
set devices {}
set strips {}
set cursor 0

# on driver and en_lv
mos xmon_cn sg13_lv_nmos 20 0.13 4 gnd gnd on on_b stub 0.3
mos xmon_bn sg13_lv_nmos 4 0.13 1 gnd gnd on_b on_nor
mos xmon_na sg13_lv_nmos 1 0.13 1 gnd gnd on_nor clamp
mos xmon_nb sg13_lv_nmos 1 0.13 1 gnd gnd on_nor bias_en_n
skip $kind_gap
mos xmenl_n sg13_hv_nmos 1 0.45 1 gnd gnd en_lv en_a
skip $kind_gap
mos xmenl_p sg13_hv_pmos 4 0.4 1 vdd_core vdd_core en_lv en_a
skip $kind_gap
mos xmon_pb sg13_lv_pmos 4 0.13 1 vdd_core vdd_core on_mid bias_en_n low on_mid
mos xmon_pa sg13_lv_pmos 4 0.13 1 vdd_core on_mid on_nor clamp low on_mid
mos xmon_bp sg13_lv_pmos 8 0.13 2 vdd_core vdd_core on_b on_nor
mos xmon_cp sg13_lv_pmos 40 0.13 8 vdd_core vdd_core on on_b stub 0.3

# on_mid joins the series PMOS below their gates
bar [list [dict get $strips xmon_pb.1] [dict get $strips xmon_pa.0]]

# bias_en level shifter and buffers
mos xmen_inp sg13_lv_pmos 1.12 0.13 1 vdd_core vdd_core bias_en_n bias_en
skip $kind_gap
mos xmen_inn sg13_lv_nmos 0.74 0.13 1 gnd gnd bias_en_n bias_en
skip $kind_gap
mos xmen_n1 sg13_hv_nmos 12 0.45 4 gnd gnd en_q_n bias_en
mos xmen_n2 sg13_hv_nmos 12 0.45 4 gnd gnd en_q bias_en_n
mos xmen_k1 sg13_hv_nmos 0.3 2 1 gnd gnd en_q en_q_n gate_at mid
mos xmen_k2 sg13_hv_nmos 0.3 2 1 gnd gnd en_q_n en_q gate_at mid
mos xmen_an sg13_hv_nmos 1 0.45 1 gnd gnd en_a en_q
mos xmen_bn sg13_hv_nmos 3 0.45 1 gnd gnd en_hv en_a
mos xmen_cn sg13_hv_nmos 1 0.45 1 gnd gnd en_c en_q_n
mos xmen_dn sg13_hv_nmos 3 0.45 1 gnd gnd en_hv_n en_c
skip $kind_gap
mos xmen_p1 sg13_hv_pmos 0.9 0.4 1 vcc vcc en_q_n en_q
mos xmen_p2 sg13_hv_pmos 0.9 0.4 1 vcc vcc en_q en_q_n
mos xmen_ap sg13_hv_pmos 2 0.4 1 vcc vcc en_a en_q
mos xmen_bp sg13_hv_pmos 6 0.4 1 vcc vcc en_hv en_a
mos xmen_cp sg13_hv_pmos 2 0.4 1 vcc vcc en_c en_q_n
mos xmen_dp sg13_hv_pmos 6 0.4 1 vcc vcc en_hv_n en_c

# start level shifter and buffer
mos xmst_p1 sg13_hv_pmos 0.9 0.4 1 vcc vcc st_q_n st_q
mos xmst_p2 sg13_hv_pmos 0.9 0.4 1 vcc vcc st_q st_q_n
mos xmst_ap sg13_hv_pmos 2 0.4 1 vcc vcc st_a st_q
mos xmst_bp sg13_hv_pmos 4 0.4 1 vcc vcc start_hv st_a
mos xmst_cp sg13_hv_pmos 2 0.4 1 vcc vcc st_c st_q_n
skip $kind_gap
mos xmst_n1 sg13_hv_nmos 12 0.45 4 gnd gnd st_q_n start
mos xmst_n2 sg13_hv_nmos 12 0.45 4 gnd gnd st_q start_n
mos xmst_k1 sg13_hv_nmos 0.3 2 1 gnd gnd st_q st_q_n gate_at mid
mos xmst_k2 sg13_hv_nmos 0.3 2 1 gnd gnd st_q_n st_q gate_at mid
mos xmst_an sg13_hv_nmos 1 0.45 1 gnd gnd st_a st_q
mos xmst_bn sg13_hv_nmos 2 0.45 1 gnd gnd start_hv st_a
mos xmst_cn sg13_hv_nmos 1 0.45 1 gnd gnd st_c st_q_n
skip $kind_gap
mos xmst_inn sg13_lv_nmos 0.74 0.13 1 gnd gnd start_n start
skip $kind_gap
mos xmst_inp sg13_lv_pmos 1.12 0.13 1 vdd_core vdd_core start_n start

# cascode level shifter and buffers
mos xmcs_inp sg13_lv_pmos 1.12 0.13 1 vdd_core vdd_core cascode_n cascode
skip $kind_gap
mos xmcs_inn sg13_lv_nmos 0.74 0.13 1 gnd gnd cascode_n cascode
skip $kind_gap
mos xmcs_n1 sg13_hv_nmos 12 0.45 4 gnd gnd cs_q_n cascode
mos xmcs_n2 sg13_hv_nmos 12 0.45 4 gnd gnd cs_q cascode_n
mos xmcs_k1 sg13_hv_nmos 0.3 2 1 gnd gnd cs_q cs_q_n gate_at mid
mos xmcs_k2 sg13_hv_nmos 0.3 2 1 gnd gnd cs_q_n cs_q gate_at mid
mos xmcs_an sg13_hv_nmos 1 0.45 1 gnd gnd cs_a cs_q
mos xmcs_bn sg13_hv_nmos 2 0.45 1 gnd gnd cascode_hv cs_a
mos xmcs_cn sg13_hv_nmos 1 0.45 1 gnd gnd cs_c cs_q_n
mos xmcs_dn sg13_hv_nmos 2 0.45 1 gnd gnd cascode_hv_n cs_c
skip $kind_gap
mos xmcs_p1 sg13_hv_pmos 0.9 0.4 1 vcc vcc cs_q_n cs_q
mos xmcs_p2 sg13_hv_pmos 0.9 0.4 1 vcc vcc cs_q cs_q_n
mos xmcs_ap sg13_hv_pmos 2 0.4 1 vcc vcc cs_a cs_q
mos xmcs_bp sg13_hv_pmos 4 0.4 1 vcc vcc cascode_hv cs_a
mos xmcs_cp sg13_hv_pmos 2 0.4 1 vcc vcc cs_c cs_q_n
mos xmcs_dp sg13_hv_pmos 4 0.4 1 vcc vcc cascode_hv_n cs_c

# vcas switch, hold and vhold divider switches
mos xmvh_p sg13_hv_pmos 4 0.5 1 vcc vcc vh_top en_a
# vcasr leaves the sources by a bar and one stub at the last strip
mos xmcas sg13_hv_pmos 40 0.4 8 vcc vcasr vcas cascode_hv_n low vcasr
rise vcasr [dict get $strips xmcas.8] 0.805
skip $kind_gap
mos xmhold sg13_hv_nmos 4 1 1 gnd vdd_core vcas cascode_hv_n gate_at mid
mos xmcasr sg13_hv_nmos 0.5 10 1 gnd vcas vcasr en_hv_n gate_at mid
mos xmvh_n sg13_hv_nmos 2 0.5 1 gnd gnd vh_bottom en_hv
set row_end $cursor

# wells
well xmenl_p xmen_inp 0.77
well xmen_p1 xmst_cp 0.77
well xmst_inp xmcs_inp 0.46
well xmcs_p1 xmcas 0.77

# shifter power-up capacitors
mim_preference en 3 en_q_n xmen_n1
mim_preference st 3 st_q_n xmst_n1
mim_preference cs 3 cs_q_n xmcs_n1

# vhold divider and its 20 kohm holder
set cursor 0
place_resistor rhigh_power_down_top [resistor rhigh_power_down_top xres 0.5 47 9] {vcc vhold}
place_resistor rhigh_power_down_bottom [resistor rhigh_power_down_bottom xres 0.5 51 9] {vhold gnd}
place_resistor rppd_power_down_top [resistor rppd_power_down_top pres 0.5 19 0] {vh_top vhold}
place_resistor rppd_power_down_bottom [resistor rppd_power_down_bottom pres 0.5 20.6 0] {vhold vh_bottom}

# vcc to vhold capacitor over the left end of the row. Its plates come down at tabs past
# its left edge, vcc from the top plate through a Metal5 island.
# The generator stops a cmim at 30 um a side, so we lift its limit (the deck allows 75).
set cap_side 36
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xchold_top w $cap_side l $cap_side wmax $cap_side lmax $cap_side m 1
set y [track_y vcc]
rect metal6 -1.8 [expr {$y - 1}] 1 [expr {$y + 1}]
rect metal5 -1.4 [expr {$y - 0.55}] -0.3 [expr {$y + 0.55}]
rect via5 -1.16 [expr {$y - 0.31}] -0.54 [expr {$y + 0.31}]
foreach layer {via4 via3} {
    rect $layer -1.15 [expr {$y - 0.3}] -0.55 [expr {$y + 0.3}]
}
dict lappend spans vcc -0.85
set y [track_y vhold]
rect metal5 -1.2 [expr {$y - 0.6}] 0.2 [expr {$y + 0.6}]
rect via4 -1 [expr {$y - 0.3}] -0.4 [expr {$y + 0.3}]
rect via3 -0.8 [expr {$y - 0.1}] -0.6 [expr {$y + 0.1}]
dict lappend spans vhold -0.7

# vhold to gnd capacitor over the right end of the row. Both plates come down at tabs on
# its left, where the gnd and vhold tracks run. The vhold tab sits below the resistors' stubs.
set cap_side 34.6
set cap_x [expr {$row_end - $cap_side - 1.2}]
box $cap_x 0 $cap_x 0
magic::gencell sg13g2::cap_cmim xchold w $cap_side l $cap_side wmax $cap_side lmax $cap_side m 1
set y [track_y gnd]
rect metal5 [expr {$cap_x - 2.4}] [expr {$y - 0.4}] [expr {$cap_x + 0.2}] [expr {$y + 0.4}]
foreach layer {via4 via3} {
    rect $layer [expr {$cap_x - 2.3}] [expr {$y - 0.3}] [expr {$cap_x - 1.7}] [expr {$y + 0.3}]
}
dict lappend spans gnd [expr {$cap_x - 2}]
set y [track_y vhold]
rect metal6 [expr {$cap_x - 4}] [expr {$y - 1}] [expr {$cap_x + 1}] [expr {$y + 1}]
rect metal5 [expr {$cap_x - 3.5}] [expr {$y - 0.8}] [expr {$cap_x - 1.5}] [expr {$y + 0.8}]
foreach layer {via5 via4} {
    rect $layer [expr {$cap_x - 3.1}] [expr {$y - 0.6}] [expr {$cap_x - 1.9}] [expr {$y + 0.6}]
}
rect via3 [expr {$cap_x - 2.6}] [expr {$y - 0.1}] [expr {$cap_x - 2.4}] [expr {$y + 0.1}]
dict lappend spans vhold [expr {$cap_x - 2.5}]

# tracks and edge ports
set left [expr {-$edge_margin}]
set right [expr {$row_end + $edge_margin}]
dict for {net track} $tracks {
    lassign $track y width
    set xs [lsort -real [dict get $spans $net]]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$net in $left_ports} {
        set x1 $left
    } elseif {$net in $ports} {
        set x2 $right
    }
    rect metal3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
set number 0
foreach net $ports {
    lassign [dict get $tracks $net] y width
    set half [expr {$width / 2.0 - 0.02}]
    if {$net in $left_ports} {
        box $left [expr {$y - $half}] [expr {$left + 1}] [expr {$y + $half}]
    } else {
        box [expr {$right - 1}] [expr {$y - $half}] $right [expr {$y + $half}]
    }
    label $net c metal3
    port make [incr number]
}

select top cell
gds write power_down.gds
quit -noprompt
