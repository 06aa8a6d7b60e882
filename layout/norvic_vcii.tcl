proc vcii_place {name x y generator args} {
    select cell [place_cell [device $generator {*}$args] $x $y]
    identify $name
}

# stripe k of a transistor: x0 is stripe 0, the gate bars sit at yc +/- (w/2 + 0.22)
# stripes are drawn without metal2, which halves their coupling to each other
proc vcii_fet {name model w l nf x0 yb strap args} {
    global vcii
    set p [expr {$l + 0.38}]
    set yc [expr {$yb + 0.3 + $w / 2.0}]
    vcii_place $name [expr {$x0 + $nf * $p / 2.0}] $yc $model \
        w $w l $l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0 {*}$args
    set vcii($name) [list $x0 $p $nf $yc $w]
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]
    set xn [expr {$x0 + $nf * $p}]
    switch $strap {
        left {
            set xs [expr {$x0 - 0.75}]
            set xe [expr {$x0 + $p / 2.0}]
            set xg [expr {$x0 - 0.6}]
        }
        right {
            set xs [expr {$xn - $p / 2.0}]
            set xe [expr {$xn + 0.75}]
            set xg [expr {$xn + 0.6}]
        }
        default return
    }
    rect metal1 $xs [expr {$top + 0.14}] $xe [expr {$top + 0.3}]
    rect metal1 $xs [expr {$bottom - 0.3}] $xe [expr {$bottom - 0.14}]
    rect metal1 [expr {$xg - 0.15}] [expr {$bottom - 0.3}] [expr {$xg + 0.15}] [expr {$top + 0.3}]
    rect metal2 [expr {$xg - 0.15}] [expr {$bottom - 0.3}] [expr {$xg + 0.15}] [expr {$top + 0.3}]
    rect via1 [expr {$xg - 0.1}] [expr {$yc - 0.1}] [expr {$xg + 0.1}] [expr {$yc + 0.1}]
    lappend vcii($name) $xg
}

proc vcii_sx {name k} {
    global vcii
    lassign $vcii($name) x0 p
    expr {$x0 + $k * $p}
}

proc vcii_gx {name} {
    global vcii
    lassign $vcii($name) x0 p nf yc w xg
    if {$xg ne ""} {return $xg}
    expr {$x0 - 0.6}
}

proc vcii_yc {name} {
    global vcii
    lindex $vcii($name) 3
}

# stripes of one parity, or all of them
proc vcii_stripes {name parity} {
    global vcii
    set nf [lindex $vcii($name) 2]
    set ks {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$parity eq "all" || $k % 2 == $parity} {lappend ks $k}
    }
    return $ks
}

proc vcii_stub {x y0 y1} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

# metal2 from the end of a stripe nearest y out to y
proc vcii_reach {name k y} {
    global vcii
    lassign $vcii($name) x0 p nf yc w
    set x [vcii_sx $name $k]
    set end [expr {$y > $yc ? $yc + $w / 2.0 - 0.325 : $yc - $w / 2.0 + 0.325}]
    vcii_via via1 $x $end
    vcii_stub $x $end $y
}

proc vcii_to_rail {name parity y} {
    foreach k [vcii_stripes $name $parity] {vcii_reach $name $k $y}
}

# pads run along the wires of their layer: metal3 and metal5 across, the others up
proc vcii_via {via x y} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $via]
    foreach layer $layers {
        if {$layer in {metal3 metal5}} {
            rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        } else {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal3 track at y spanning the listed x
proc vcii_track {y xs {width 0.3}} {
    set xs [lsort -real $xs]
    set h [expr {$width / 2.0}]
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.15}] [expr {$y + $h}]
}

proc vcii_drops {y xs} {
    foreach x $xs {vcii_via via2 $x $y}
}

# stripes (or the gate strip, k = g) that a track at y picks up, over the device or at
# the end of a stub
proc vcii_pick {name ks y} {
    global vcii
    lassign $vcii($name) x0 p nf yc w
    set xs {}
    foreach k $ks {
        if {$k eq "g"} {
            lappend xs [vcii_gx $name]
            continue
        }
        lappend xs [vcii_sx $name $k]
        if {abs($y - $yc) < $w / 2.0} {vcii_via via1 [lindex $xs end] $y}
    }
    vcii_drops $y $xs
    return $xs
}

proc vcii_riser {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
    vcii_via via3 $x $y0
    vcii_via via3 $x $y1
}

proc vcii_res {name w l x y} {
    global vcii
    vcii_place $name $x $y rppd w $w l $l bar 0 guard 0
    set t [expr {$l / 2.0 + 0.28}]
    set vcii($name) [list $x [expr {$y + $t}] [expr {$y - $t}]]
}

proc vcii_rt {name} {
    global vcii
    lrange $vcii($name) 0 1
}

proc vcii_rb {name} {
    global vcii
    list [lindex $vcii($name) 0] [lindex $vcii($name) 2]
}

# metal6 strap from a MIM top plate (at xs, ys) to a TopVia1 at xv, yv, then a Metal5 landing to
# a Via4 at x4, y4
proc vcii_top_plate {xs ys xv yv x4 y4} {
    rect metal6 [expr {min($xs, $xv) - 0.82}] [expr {min($ys, $yv) - 0.82}] [expr {max($xs, $xv) + 0.82}] [expr {max($ys, $yv) + 0.82}]
    rect metal5 [expr {min($xv, $x4) - 0.31}] [expr {min($yv, $y4) - 0.31}] [expr {max($xv, $x4) + 0.31}] [expr {max($yv, $y4) + 0.31}]
    rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    vcii_via via4 $x4 $y4
}

# metal5 tab from a MIM bottom plate edge at xe, ye to a Via4 at x, y
proc vcii_bottom_plate {x y xe ye} {
    rect metal5 [expr {min($x - 0.3, $xe)}] [expr {min($y - 0.3, $ye)}] [expr {max($x + 0.3, $xe)}] [expr {max($y + 0.3, $ye)}]
    vcii_via via4 $x $y
}

proc vcii_rails {x0 x1 height} {
    foreach {y0 y1} [list 0 2 [expr {$height - 2}] $height] {
        rect metal1 $x0 $y0 $x1 $y1
        rect metal2 $x0 $y0 $x1 $y1
        foreach y [list [expr {$y0 + 0.35}] [expr {$y1 - 0.35}]] {
            rect via1 [expr {$x0 + 0.3}] [expr {$y - 0.1}] [expr {$x1 - 0.3}] [expr {$y + 0.1}]
        }
    }
    rect psd [expr {$x0 + 0.3}] 0.7 [expr {$x1 - 0.3}] 1.3
    rect psc [expr {$x0 + 0.4}] 0.92 [expr {$x1 - 0.4}] 1.08
}

# the R2 trim and the cancel_en inverters: h and c run from the inverters'
# nmos in the bottom row up the left to their pmos in the band over the vdd
# rail, beside the trim switches; the trim segments sit above them with R2
# against C5, whose bottom plate is z
proc vcii_trim {ceiling} {
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos

    # h, c and cancel_en in the bottom row
    vcii_track 5.3 [list {*}[vcii_pick M18 g 5.3] {*}[vcii_pick M20 [vcii_stripes M20 1] 5.3] {*}[vcii_pick M22 g 5.3]]
    vcii_riser 21.6 5.3 7.4
    vcii_track 7.4 {8.0 21.6}
    vcii_track 4.6 [list {*}[vcii_pick M22 1 4.6] {*}[vcii_pick M6 g 4.6]]
    vcii_riser 25.5 4.6 8.0
    vcii_track 8.0 {8.7 25.5}
    vcii_track 6.6 [list 7.3 {*}[vcii_pick M20 g 6.6]]

    # pmos row over the vdd rail: inverters, then the switches
    set yb 22.25
    vcii_fet dummy_tl $pmos 4 0.13 1 3.0 $yb left
    vcii_fet M19 $pmos 4 0.13 2 4.7 $yb left
    vcii_fet M21 $pmos 4 0.13 8 7.11 $yb left
    vcii_fet dummy_tm $pmos 4 0.13 1 11.71 $yb right
    vcii_fet M23 $pmos 4 0.13 8 14.01 $yb left
    vcii_fet M24 $pmos 4 0.13 4 19.31 $yb left
    vcii_fet M25 $pmos 4 0.13 3 23.11 $yb left
    vcii_fet dummy_tr $pmos 4 0.13 1 25.81 $yb right
    rect nwell 1.9 21.7 27.5 27.0
    foreach device {M19 M21 M23} {vcii_to_rail $device 0 21.0}
    foreach dummy {dummy_tl dummy_tm dummy_tr} {
        vcii_to_rail $dummy all 21.0
        set xg [vcii_gx $dummy]
        rect metal1 [expr {$xg - 0.15}] 21.0 [expr {$xg + 0.15}] 22.4
        rect metal2 [expr {$xg - 0.15}] 21.0 [expr {$xg + 0.15}] 22.4
    }

    # inverter tracks; the three risers come up from the bottom row
    vcii_track 24.05 [list {*}[vcii_pick M19 1 24.05] {*}[vcii_pick M21 g 24.05] 8.0]
    vcii_riser 8.0 7.4 24.05
    vcii_track 23.4 [list {*}[vcii_pick M21 [vcii_stripes M21 1] 23.4] 8.7]
    vcii_riser 8.7 8.0 23.4
    vcii_track 22.75 [list {*}[vcii_pick M19 g 22.75] 7.3]
    vcii_riser 7.3 6.6 [expr {$ceiling - 0.8}]
    vcii_via via3 7.3 22.75

    # trim segments: seven units and their end dummies in a serpentine whose
    # taps s1, s2 and s3 face the switches, then R2 from s3 to z
    set yr 28.2
    set x 4.4
    foreach name {dummy_rl RS0 RS1 RS2 RS3 RS4 RS5 RS6 dummy_rr} l {0.5 0.5 0.5 0.5 0.62 0.62 0.62 0.62 0.62} {
        if {$name eq "RS3"} {set x [expr {$x + 0.4}]}
        vcii_res $name 2 $l $x $yr
        set x [expr {$x + 2.3}]
    }
    vcii_res R2 6 0.5 27.9 $yr
    foreach {a b end} {RS0 RS1 rb RS1 RS2 rt RS2 RS3 rb RS3 RS4 rt RS4 RS5 rb RS5 RS6 rt RS6 R2 rb} {
        lassign [vcii_$end $a] xa ya
        lassign [vcii_$end $b] xb yb
        rect metal2 $xa [expr {min($ya, $yb) - 0.15}] $xb [expr {max($ya, $yb) + 0.15}]
    }
    lassign [vcii_rb dummy_rr] x low
    lassign [vcii_rt dummy_rr] x high
    rect metal2 22.4 $low 22.7 $high

    # vdd to the end of RS0 and to the left dummy
    lassign [vcii_rt RS0] x y
    rect metal2 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    lassign [vcii_rb dummy_rl] x y
    rect metal2 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]

    # taps down to the switch tracks, clear of the drain pads beside them
    foreach {net unit x y} {s1 RS0 8.13 24.7 s2 RS2 12.3 25.35 s3 RS6 24.64 26.0} {
        lassign [vcii_rb $unit] xr low
        vcii_stub $x $low $y
        vcii_drops $y $x
        set tap($net) $x
    }
    vcii_track 24.7 [list $tap(s1) {*}[vcii_pick M23 [vcii_stripes M23 1] 24.7] {*}[vcii_pick M24 [vcii_stripes M24 0] 24.7]]
    vcii_track 25.35 [list $tap(s2) {*}[vcii_pick M24 [vcii_stripes M24 1] 25.35] {*}[vcii_pick M25 [vcii_stripes M25 0] 25.35]]
    vcii_track 26.0 [list {*}[vcii_pick M25 [vcii_stripes M25 1] 26.0] $tap(s3)]

    # ratio code gates up between C9 and C5 to their pins
    foreach device {M23 M24 M25} net {ratio_code0 ratio_code1 ratio_code2} y {22.75 23.4 24.05} x {29.4 28.7 28.0} {
        vcii_track $y [list {*}[vcii_pick $device g $y] $x]
        vcii_via via3 $x $y
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ceiling - 0.65}]
        cut via3 $x [expr {$ceiling - 0.8}]
    }

    # z: R2's far end into C5's bottom plate
    lassign [vcii_rt R2] x y
    foreach via {via2 via3 via4} {vcii_via $via 30.5 $y}
    rect metal5 30.2 [expr {$y - 0.3}] 31.8 [expr {$y + 0.3}]
}

proc vcii_body {} {
    global vcii
    set width 51.34
    set height 22.0
    set ceiling 45.0
    vcii_rails 0 $width $height
    vcii_rails 0 $width $ceiling

    # vdd strap from the device rail to the top rail
    rect metal1 0 [expr {$height - 2.0}] 2.0 $ceiling
    rect metal2 0 [expr {$height - 2.0}] 2.0 $ceiling

    # bottom row, sources on vss
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    vcii_fet M10 $nmos 2 0.3 2 12.75 2.4 left
    vcii_fet M17 $nmos 2.5 0.13 1 15.41 2.4 left
    vcii_fet M18 $nmos 4 0.13 4 16.72 2.4 right
    vcii_fet M20 $nmos 4 0.13 4 20.6 2.4 left
    vcii_fet M22 $nmos 4 0.13 2 24.0 2.4 left
    vcii_fet M6 $nmos 4 0.13 4 26.68 2.4 left
    vcii_to_rail M10 0 1.0
    vcii_to_rail M17 1 1.0
    foreach device {M18 M20 M22 M6} {vcii_to_rail $device 0 1.0}

    # y mirror: M2 (a), M3 (b), M4 (c) as a b c c b a, one dummy at each end;
    # each M3 unit has twice the fingers of the others
    vcii_fet dummy_nl $nmos 2.5 0.13 1 30.02 2.4 left
    set x 31.33
    foreach unit {M2_0 M3_0 M4_0 M4_1 M3_1 M2_1} {
        set nf [expr {[string match M3_* $unit] ? 4 : 2}]
        vcii_fet $unit $nmos 2.5 0.13 $nf $x 2.4 none
        set x [expr {$x + $nf * 0.51 + 0.8}]
    }
    vcii_fet dummy_nr $nmos 2.5 0.13 1 $x 2.4 right
    set top [expr {[vcii_yc M2_0] + 1.25}]
    rect metal1 31.33 [expr {$top + 0.14}] [expr {$x - 0.8}] [expr {$top + 0.3}]
    foreach dummy {dummy_nl dummy_nr} {
        vcii_to_rail $dummy all 1.0
        set xg [vcii_gx $dummy]
        rect metal1 [expr {$xg - 0.15}] 1.0 [expr {$xg + 0.15}] 3.0
        rect metal2 [expr {$xg - 0.15}] 1.0 [expr {$xg + 0.15}] 3.0
    }
    foreach unit {M2_0 M4_0 M4_1 M2_1} {vcii_to_rail $unit 0 1.0}
    set ya 6.0
    foreach unit {M2_0 M2_1} {
        set xd [vcii_sx $unit 1]
        vcii_reach $unit 1 $ya
        rect metal1 [expr {$xd - 0.15}] [expr {$top + 0.14}] [expr {$xd + 0.15}] [expr {$top + 0.44}]
        rect via1 [expr {$xd - 0.1}] [expr {$top + 0.19}] [expr {$xd + 0.1}] [expr {$top + 0.39}]
    }

    # middle row
    vcii_fet M12 $nmos 2.5 0.13 4 28.85 8.4 left
    vcii_fet M9 $nmos 3 0.13 8 32.1 8.4 left
    # contacts over half of each M7 strip, which halves the coupling of n to x
    vcii_fet M7 $nmos 3 0.13 10 37.4 8.4 right diffcov 50

    # pmos mirror from pd, gates joined, one dummy at each end
    vcii_fet dummy_pl $pmos 1.5 0.2 1 12.75 17.5 left
    vcii_fet M11 $pmos 1.5 0.2 4 14.63 17.5 left
    vcii_fet M8 $pmos 1.5 0.2 4 17.75 17.5 none
    vcii_fet M16 $pmos 1.5 0.2 6 20.87 17.5 none
    vcii_fet M1 $pmos 1.5 0.2 12 25.15 17.5 none
    vcii_fet dummy_pr $pmos 1.5 0.2 1 32.91 17.5 right
    foreach y {17.5 19.44} {rect metal1 14.63 $y 32.11 [expr {$y + 0.16}]}
    set rail [expr {$height - 1.0}]
    foreach device {M11 M8 M16 M1} {vcii_to_rail $device 0 $rail}
    foreach dummy {dummy_pl dummy_pr} {
        vcii_to_rail $dummy all $rail
        set xg [vcii_gx $dummy]
        rect metal1 [expr {$xg - 0.15}] 19.0 [expr {$xg + 0.15}] $rail
        rect metal2 [expr {$xg - 0.15}] 19.0 [expr {$xg + 0.15}] $rail
    }
    rect nwell 12.2 17.45 34.64 [expr {$height - 0.3}]
    rect ntapdiff 12.5 20.7 34.34 21.3
    rect ntapdiffcont 12.6 20.92 34.24 21.08

    # resistors
    vcii_res R3 2 1.3 4.6 3.55
    vcii_res R5 2 13.5 1.8 9.75
    foreach segment {0 1 2 3} {
        vcii_res R4_$segment 0.5 15 [expr {46.04 + 1.3 * $segment}] 11.0
    }
    foreach r {R3 R5} {
        lassign [vcii_rb $r] x y
        vcii_stub $x $y 1.0
    }
    foreach {a b end} {R4_0 R4_1 rb R4_1 R4_2 rt R4_2 R4_3 rb} {
        lassign [vcii_$end $a] xa y
        lassign [vcii_$end $b] xb
        rect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    }

    # bias capacitors, C7 over the resistors and C9 in the capacitor band
    vcii_place C7 8.7 11.0 cap_cmim w 16 l 16
    vcii_place C9 21.3 35.9 cap_cmim w 12 l 12
    vcii_top_plate 2.52 4.0 2.52 1.2 3.7 1.2
    vcii_bottom_plate 10.0 1.4 10.0 2.4
    vcii_via via3 10.0 1.4
    vcii_via via2 10.0 1.4
    vcii_top_plate 16.0 30.5 16.0 21.6 13.43 21.6
    vcii_bottom_plate 26.8 21.0 26.8 29.3
    vcii_via via3 26.8 21.0
    vcii_via via2 26.8 21.0

    # C5 in a band of its own above the vdd rail: any wire under its bottom plate
    # would add to z
    vcii_place C5 40.1 31.4 cap_cmim w 16 l 16
    vcii_top_plate 46.94 24.4 46.94 21.6 46.04 21.6
    vcii_via via3 46.04 21.6

    # y mirror tracks
    vcii_track 3.3 [list {*}[vcii_pick M6 {1 3} 3.3] {*}[vcii_pick M3_0 [vcii_stripes M3_0 0] 3.3] \
        {*}[vcii_pick M3_1 [vcii_stripes M3_1 0] 3.3]]
    vcii_track 3.95 [list {*}[vcii_pick M4_0 1 3.95] {*}[vcii_pick M4_1 1 3.95] [expr {$width - 0.15}]]
    vcii_track 4.6 [concat [vcii_pick M3_0 [vcii_stripes M3_0 1] 4.6] [vcii_pick M3_1 [vcii_stripes M3_1 1] 4.6]]
    vcii_track $ya [list 31.0 [vcii_sx M2_0 1]]
    vcii_track $ya [list [vcii_sx M2_1 1] [expr {$width - 0.15}]]
    vcii_drops $ya [list [vcii_sx M2_0 1] [vcii_sx M2_1 1]]

    # zo
    vcii_track 6.0 [list {*}[vcii_pick M18 [vcii_stripes M18 1] 6.0] 27.5]
    vcii_riser 27.5 6.0 9.1
    vcii_track 9.1 [list 27.5 {*}[vcii_pick M12 [vcii_stripes M12 0] 9.1]]

    # yr
    vcii_track 4.5 [vcii_pick M17 {g 0} 4.5]
    vcii_riser 15.1 4.5 13.95
    vcii_track 13.95 {15.1 28.25}
    vcii_riser 28.25 11.6 13.95
    vcii_via via2 28.25 11.6
    foreach k [vcii_stripes M16 1] {vcii_reach M16 $k 16.9}
    vcii_track 16.9 [vcii_pick M16 [vcii_stripes M16 1] 16.9]
    vcii_riser 22.0 13.95 16.9

    # pd
    vcii_pick M10 1 3.7
    vcii_riser 13.43 3.7 16.9
    rect metal4 13.28 16.9 13.58 21.6
    foreach k [vcii_stripes M11 1] {vcii_reach M11 $k 16.9}
    vcii_stub [vcii_gx M11] 18.55 16.9
    vcii_track 16.9 [list 13.43 {*}[vcii_pick M11 [list g {*}[vcii_stripes M11 1]] 16.9]]

    # gb
    vcii_track 10.0 [list 27.0 {*}[vcii_pick M9 [list g {*}[vcii_stripes M9 1]] 10.0]]
    vcii_riser 27.0 10.0 14.6
    vcii_via via3 27.0 13.3
    vcii_via via2 27.0 13.3
    vcii_track 14.6 {18.9 27.0}
    foreach k [vcii_stripes M8 1] {vcii_reach M8 $k 16.9}
    vcii_track 16.9 [vcii_pick M8 [vcii_stripes M8 1] 16.9]
    vcii_riser 18.9 14.6 16.9
    lassign [vcii_rt R4_3] x y
    rect metal2 27.0 13.15 42.6 13.45
    vcii_via via2 42.45 13.3
    vcii_track 13.3 {42.45 49.29}
    rect metal3 49.14 13.3 49.44 $y
    vcii_via via2 49.29 $y
    rect metal2 49.14 [expr {$y - 0.15}] $x [expr {$y + 0.15}]

    # g
    lassign [vcii_rt R4_0] x y
    set xg [vcii_gx M7]
    rect metal2 [expr {$xg - 0.15}] 11.9 [expr {$xg + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$xg - 0.15}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    vcii_via via2 $x $y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 21.6

    # x
    vcii_track 9.7 [vcii_pick M7 [vcii_stripes M7 0] 9.7]
    vcii_riser 42.5 0.6 9.7
    vcii_track 0.6 {3.7 42.5}
    vcii_via via3 3.7 1.2
    rect metal3 3.55 0.6 3.85 1.2
    lassign [vcii_rt R3] x y
    vcii_riser $x 0.6 $y
    vcii_via via2 $x $y

    # xr
    vcii_track 9.1 [vcii_pick M9 [vcii_stripes M9 0] 9.1]
    vcii_riser 32.1 9.1 15.25
    vcii_track 15.25 {1.8 32.1}
    lassign [vcii_rt R5] x y
    vcii_riser $x 15.25 $y
    vcii_via via2 $x $y

    # z
    vcii_riser 36.8 4.6 15.9
    vcii_track 10.8 [vcii_pick M12 [vcii_stripes M12 1] 10.8]
    vcii_riser 29.87 10.8 15.9
    vcii_track 15.9 {29.87 39.8}
    vcii_via via3 39.8 15.9
    rect metal4 39.65 15.9 39.95 23.1
    vcii_via via4 39.8 23.1

    # y to M1
    foreach k [vcii_stripes M1 1] {vcii_reach M1 $k 16.9}
    vcii_track 16.9 [list {*}[vcii_pick M1 [vcii_stripes M1 1] 16.9] 31.0]
    vcii_riser 31.0 $ya 16.9

    # n
    vcii_track 10.7 [list {*}[vcii_pick M7 [vcii_stripes M7 1] 10.7] [expr {$width - 0.15}]] 0.3

    vcii_trim $ceiling

    # vbn
    vcii_via via2 12.15 3.7
    vcii_riser 12.15 3.7 [expr {$ceiling - 0.8}]

    # pins
    set pin0 [expr {$ceiling - 1.6}]
    foreach {name x} {vbn 12.15 cancel_en 7.3 vbp 3.5 vcm 5.5} {
        pin $name metal3 [expr {$x - 0.3}] $pin0 [expr {$x + 0.3}] $ceiling
    }
    foreach {name x} {ratio_code2 28.0 ratio_code1 28.7 ratio_code0 29.4} {
        pin $name metal3 [expr {$x - 0.15}] $pin0 [expr {$x + 0.15}] $ceiling
    }
    foreach y {3.95 6.0} {rect metal3 [expr {$width - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]}
    port_label nb metal3 [expr {$width - 0.6}] 3.65 $width 4.25
    port_label y metal3 [expr {$width - 0.6}] 5.7 $width 6.3
    port_label n metal3 [expr {$width - 0.6}] 10.4 $width 11.0
    port_label vss metal2 0 0 $width 2.0
    port_label vdd metal2 0 [expr {$ceiling - 2.0}] $width $ceiling
}

load norvic_vcii_body
vcii_body
