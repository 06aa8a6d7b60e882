# a point where a stub or riser meets the M2 track at height y
proc cmfb_tap {y x} {
    global cmfb_track
    lappend cmfb_track([format %.3f $y]) $x
}

proc cmfb_tracks {} {
    global cmfb_track
    foreach y [array names cmfb_track] {
        set xs [lsort -real $cmfb_track($y)]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
    }
    array unset cmfb_track
}

# M1 stub from a terminal to a track (via to M2) or to a rail (plain M1)
proc cmfb_stub {x y1 y2 {via 1}} {
    rect metal1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    if {$via} {
        stack $x $y2 1 2 0.4 0.2
        cmfb_tap $y2 $x
    }
}

# M3 riser with a via to every track it names
proc cmfb_riser {x y1 y2 width taps} {
    rect metal3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    foreach y $taps {
        stack $x $y 2 3 0.4 0.2
        cmfb_tap $y $x
    }
}

# row of single-finger units {w drain gate source} on one diffusion baseline;
# nmos gates leave upwards and pmos gates downwards, a unit all on the rail is a dummy
proc cmfb_row {model l pitch xcentre ybottom units gatetracks sdtracks rail raily} {
    set count [llength $units]
    set reach [expr {$l / 2.0 + 0.19}]
    set nmos [string match *nmos $model]
    set i 0
    foreach unit $units {
        lassign $unit w drain gate source
        set x [expr {$xcentre + ($i - ($count - 1) / 2.0) * $pitch}]
        incr i
        if {$nmos} {
            set cell [device $model w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
            place_cell $cell $x [expr {$ybottom + $w / 2.0 + 0.095}]
            set pady [expr {$ybottom + $w + 0.22}]
            set sdy [expr {$ybottom + 0.2}]
            set edge [expr {$ybottom + $w}]
        } else {
            set cell [device $model w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
            place_cell $cell $x [expr {$ybottom + $w / 2.0 - 0.095}]
            set pady [expr {$ybottom - 0.22}]
            set sdy [expr {$ybottom + $w - 0.2}]
            set edge $ybottom
        }
        set half [expr {$reach + 0.13}]
        if {$drain eq $rail && $gate eq $rail && $source eq $rail} {
            rect metal1 [expr {$x - $half}] [expr {min($pady, $edge) - 0.3}] \
                [expr {$x + $half}] [expr {max($pady, $edge) + 0.3}]
            cmfb_stub [expr {$x + $reach}] $sdy $raily 0
            continue
        }
        cmfb_stub $x $pady [dict get $gatetracks $gate]
        foreach net [list $drain $source] side {-1 1} {
            set sx [expr {$x + $side * $reach}]
            if {$net eq $rail} {
                cmfb_stub $sx $sdy $raily 0
            } else {
                cmfb_stub $sx $sdy [dict get $sdtracks $net]
            }
        }
    }
}

proc cmfb_draw {} {
    global cmfb_track
    array unset cmfb_track
    load norvic_cmfb

    set width 119.0
    set height 35.0
    set axis [expr {$width / 2.0}]
    set side 31.2
    set capx [expr {0.6 + $side / 2.0}]
    set capy [expr {0.6 + $side / 2.0}]

    # rails, with substrate ties under vss and well ties under vdd
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $width 2.0
        rect $layer 0 [expr {$height - 2.0}] $width $height
    }
    rect metal1 0.5 0.6 [expr {$width - 0.5}] 1.4
    tie p 0.5 0.6 [expr {$width - 0.5}] 1.4
    rect via1 0.3 1.5 [expr {$width - 0.3}] 1.8
    rect via1 0.3 [expr {$height - 0.5}] [expr {$width - 0.3}] [expr {$height - 0.2}]

    # nmos row: tail and reference interleaved about the axis, pair in the middle
    set tail {2 vss vss vss}
    set m5 {2 ctail vbt vss}
    set m7 {2 vbt vbt vss}
    set pair {0.75 vss vss vss}
    set m1 {0.75 mirror sense ctail}
    set m2 {0.75 vctl vcm ctail}
    set group [list $m5 $m7 $m5 $m5 $m7 $m5 $m5 $m7 $m5]
    set nunits [concat [list $tail] $group [list $tail $pair $m1 $m2 $m2 $m1 $m1 $m2 $m2 $m1 $pair $tail] \
                    $group [list $tail]]
    set ybase 13.6
    set tiey [expr {$ybase - 4.0}]
    set nsd [dict create ctail [expr {$ybase - 0.6}] vbt [expr {$ybase - 1.4}] \
                 mirror [expr {$ybase - 2.2}] vctl [expr {$ybase - 3.0}]]
    set ngate [dict create vcm [expr {$ybase + 1.6}] vbt [expr {$ybase + 2.72}] \
                   sense [expr {$ybase + 3.52}]]
    cmfb_row sg13_lv_nmos 0.5 1.6 $axis $ybase $nunits $ngate $nsd vss $tiey
    set tieleft [expr {$axis - 26.5}]
    set tieright [expr {$axis + 26.5}]
    rect metal1 $tieleft [expr {$tiey - 0.3}] $tieright [expr {$tiey + 0.3}]
    tie p $tieleft [expr {$tiey - 0.3}] $tieright [expr {$tiey + 0.3}]
    foreach x [list $tieleft [expr {$tieright - 1.0}]] {
        rect metal1 $x 1.0 [expr {$x + 1.0}] [expr {$tiey + 0.3}]
    }

    # pmos row: mirror load in ABBA, tail reference split over the ends.
    # The generator draws widths on a 10 nm grid, so the 0.475 um units are
    # drawn as 0.47 and 0.48 um pairs, mirrored about the axis, which keep
    # each side's total.
    set dummy {0.48 vdd vdd vdd}
    set m6 {0.5 vbt vbp vdd}
    set punits [list $m6 $dummy {0.47 mirror mirror vdd} {0.48 vctl mirror vdd} \
                    {0.47 vctl mirror vdd} {0.48 mirror mirror vdd} {0.48 mirror mirror vdd} \
                    {0.47 vctl mirror vdd} {0.48 vctl mirror vdd} {0.47 mirror mirror vdd} $dummy $m6]
    set pbottom 29.6
    set pad [expr {$pbottom - 0.22}]
    set ptop [expr {$pbottom + 0.5}]
    set psd [dict create mirror [expr {$ptop + 0.6}] vctl [expr {$ptop + 1.4}] \
                 vbt [expr {$ptop + 2.2}]]
    set pgate [dict create mirror [expr {$pad - 0.6}] vbp [expr {$pad - 1.4}]]
    cmfb_row sg13_lv_pmos 0.2 1.3 $axis $pbottom $punits $pgate $psd vdd [expr {$height - 1.0}]
    rect nwell [expr {$axis - 8.6}] [expr {$pad - 0.6}] [expr {$axis + 8.6}] [expr {$height - 0.3}]
    rect metal1 [expr {$axis - 8.0}] [expr {$height - 1.5}] [expr {$axis + 8.0}] [expr {$height - 0.7}]
    tie n [expr {$axis - 8.0}] [expr {$height - 1.5}] [expr {$axis + 8.0}] [expr {$height - 0.7}]

    # sense resistors side by side between dummies, dummies tied to vss
    set rcell [device rppd w 0.5 l 38 bar 0 guard 0]
    set rend 19.28
    foreach y {3.5 5.0 6.5 8.0} {
        place_cell $rcell $axis $y 90
    }
    foreach x [list [expr {$axis - $rend}] [expr {$axis + $rend}]] {
        rect metal1 [expr {$x - 0.15}] 1.5 [expr {$x + 0.15}] 3.5
        rect metal1 [expr {$x - 0.15}] 8.0 [expr {$x + 0.15}] $tiey
        foreach y {3.5 8.0} {
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    set senseleft [expr {$axis - 18.1}]
    set senseright [expr {$axis + 18.1}]
    rect metal2 [expr {$axis - $rend - 0.2}] 4.8 [expr {$senseleft + 0.2}] 5.2
    rect metal2 [expr {$senseright - 0.2}] 6.3 [expr {$axis + $rend + 0.2}] 6.7
    cmfb_riser $senseleft 4.8 [dict get $ngate sense] 0.4 [list 5.0 [dict get $ngate sense]]
    cmfb_riser $senseright 6.3 [dict get $ngate sense] 0.4 [list 6.5 [dict get $ngate sense]]
    # the outputs leave straight down from the resistor ends
    foreach end {-1 1} y {6.5 5.0} net {outp outn} {
        set x [expr {$axis + $end * $rend}]
        stack $x $y 2 3 0.4 0.2
        pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
    }

    # risers between the rows
    cmfb_riser [expr {$axis - 1.6}] [expr {[dict get $nsd mirror] - 0.2}] [expr {[dict get $psd mirror] + 0.2}] 0.4 \
        [list [dict get $nsd mirror] [dict get $pgate mirror] [dict get $psd mirror]]
    cmfb_riser [expr {$axis + 3.2}] [expr {[dict get $nsd vbt] - 0.2}] [expr {[dict get $psd vbt] + 0.2}] 0.4 \
        [list [dict get $nsd vbt] [dict get $ngate vbt] [dict get $psd vbt]]
    # the pins run the full height, so the core can take them at either edge
    cmfb_riser [expr {$axis + 1.6}] 0 $height 0.6 [list [dict get $nsd vctl] [dict get $psd vctl]]
    cmfb_riser $axis 0 $height 0.6 [list [dict get $ngate vcm]]
    cmfb_riser [expr {$axis - 3.2}] 0 $height 0.6 [list [dict get $pgate vbp]]
    cmfb_tracks

    # two of the vctl capacitors, mirrored about the axis beside the rows; the
    # core draws the other three
    set ccell [device cap_cmim w 30 l 30]
    set strapy [expr {$height - 1.2}]
    set linky 22.5
    foreach x [list $capx [expr {$width - $capx}]] inner {1 -1} {
        place_cell $ccell $x $capy
        rect metal6 [expr {$x - 1.8}] [expr {$capy + 13.0}] [expr {$x + 1.8}] [expr {$height - 0.2}]
        foreach level {1 2 3 4 5} {
            rect metal$level [expr {$x - 1.4}] [expr {$strapy - 0.6}] [expr {$x + 1.4}] [expr {$strapy + 0.6}]
        }
        foreach level {1 2 3 4 5} {
            rect via$level [expr {$x - 1.2}] [expr {$strapy - 0.4}] [expr {$x + 1.2}] [expr {$strapy + 0.4}]
        }
        set plate [expr {$x + $inner * $side / 2.0}]
        set tab [expr {$plate + $inner * 1.2}]
        rect metal5 [expr {min($plate - $inner * 0.2, $tab)}] [expr {$linky - 0.4}] \
            [expr {max($plate - $inner * 0.2, $tab)}] [expr {$linky + 0.4}]
        stack [expr {$tab - $inner * 0.5}] $linky 4 5 0.4 0.2
    }
    rect metal4 [expr {$capx + $side / 2.0 + 0.4}] [expr {$linky - 0.3}] \
        [expr {$width - $capx - $side / 2.0 - 0.4}] [expr {$linky + 0.3}]
    stack [expr {$axis + 1.6}] $linky 3 4 0.4 0.2

    # ports
    port_label vdd metal2 0 [expr {$height - 2.0}] $width $height
    port_label vss metal2 0 0 $width 2.0
    port_label vbp metal3 [expr {$axis - 3.5}] [expr {$height - 0.6}] [expr {$axis - 2.9}] $height
    port_label vcm metal3 [expr {$axis - 0.3}] [expr {$height - 0.6}] [expr {$axis + 0.3}] $height
    port_label vctl metal3 [expr {$axis + 1.3}] [expr {$height - 0.6}] [expr {$axis + 1.9}] $height
    return [list $width $height]
}

cmfb_draw
