proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc place_cell {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc gm_snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc gm_paint {layer x1 y1 x2 y2} {
    box [gm_snap [expr {min($x1, $x2)}]] [gm_snap [expr {min($y1, $y2)}]] \
        [gm_snap [expr {max($x1, $x2)}]] [gm_snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc gm_pin {name layer x1 y1 x2 y2} {
    gm_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc gm_sidepin {name span x1 x2} {
    gm_pin $name metal3 $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# one generated cell per size, placed by its centre afterwards
proc gm_cell {kind args} {
    global gm_cells
    set key [concat $kind $args]
    if {![info exists gm_cells($key)]} {
        box 0 0 0 0
        if {[string match *mos $kind]} {
            magic::gencell sg13g2::$kind gm_scratch {*}$args conn_gates 1 botc 0
        } else {
            magic::gencell sg13g2::$kind gm_scratch {*}$args bar 0 guard 0
        }
        set gm_cells($key) [instance list celldef gm_scratch]
        select cell gm_scratch
        delete
    }
    return $gm_cells($key)
}

proc gm_place {def x y} {
    getcell $def child 0 0 parent [gm_snap $x] [gm_snap $y]
}

proc gm_halfwidth {unit} {
    lassign $unit kind w l nf
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

proc gm_rowwidth {units gap} {
    set total [expr {-$gap}]
    foreach unit $units {
        set total [expr {$total + 2 * [gm_halfwidth $unit] + $gap}]
    }
    return $total
}

proc gm_center {y1 y2} {
    return [expr {($y1 + $y2) / 2.0}]
}

proc gm_via2 {x y} {
    gm_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal2 stub from (x, yfrom) to a metal3 track, with its via2 on the track
proc gm_stub {x yfrom track} {
    set yc [gm_center {*}$track]
    if {$yc < $yfrom} {
        gm_paint metal2 [expr {$x - 0.1}] [expr {$yc - 0.15}] [expr {$x + 0.1}] $yfrom
    } else {
        gm_paint metal2 [expr {$x - 0.1}] $yfrom [expr {$x + 0.1}] [expr {$yc + 0.15}]
    }
    gm_via2 $x $yc
}

# a row of units with their diffusions bottom-aligned at yb; each unit is
# {kind w l nf gate strip-nets generator-options} or {kind w l nf dummy}. Strips on the rail net
# drop to the metal1 rail, every other strip and gate goes to its metal3 track,
# or straight up to a track that runs over the devices. A unit drawn with
# viasrc 0 gets one via1 per strip from here, at the end of its contacts nearest
# the strip's track, so that metal2 of nets on opposite sides never runs side by side.
# Returns the x of every via per net, for the tracks.
proc gm_row {x0 yb gap units rail tracks gates} {
    lassign $rail railnet railtop
    set reach [dict create]
    set x $x0
    foreach unit $units {
        lassign $unit kind w l nf gate nets options
        set pitch [expr {$l + 0.38}]
        set half [gm_halfwidth $unit]
        set cx [expr {$x + $half}]
        set y0 [expr {$yb + $w / 2.0 + 0.095}]
        set top [expr {$yb + $w}]
        gm_place [gm_cell $kind w $w l $l nf $nf {*}$options] $cx $y0
        set first [expr {$cx - $nf * $pitch / 2.0}]
        set gx [expr {$cx - ($nf % 2 ? 0 : $pitch / 2.0)}]
        if {$gate eq "dummy"} {
            set nets [lrepeat [expr {$nf + 1}] $railnet]
            gm_paint metal1 [expr {$first - 0.13}] [expr {$top - 0.45}] \
                [expr {$cx + $nf * $pitch / 2.0 + 0.13}] [expr {$top + 0.325}]
            gm_paint metal2 [expr {$gx - 0.15}] [expr {$top + 0.1}] [expr {$gx + 0.15}] [expr {$top + 0.7}]
        } else {
            gm_stub $gx [expr {$top + 0.15}] [dict get $gates $gate]
            dict lappend reach $gate $gx
        }
        set ownvia [expr {[dict exists $options viasrc] && [dict get $options viasrc] == 0}]
        set inset [expr {0.01 * [dict get [concat diffcov 100 $options] diffcov] * ($w - 0.14) / 2.0 - 0.15}]
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$first + $j * $pitch}]
            set net [lindex $nets $j]
            if {$net eq $railnet} {
                gm_paint metal1 [expr {$sx - 0.13}] [expr {$railtop - 0.1}] \
                    [expr {$sx + 0.13}] [expr {$yb + $w / 2.0}]
                continue
            }
            set track [dict get $tracks $net]
            set over [expr {[lindex $track 0] > $yb}]
            set yv [expr {$yb + $w / 2.0 + ($over ? $inset : -$inset)}]
            if {$ownvia} {gm_paint via1 [expr {$sx - 0.1}] [expr {$yv - 0.1}] [expr {$sx + 0.1}] [expr {$yv + 0.1}]}
            if {$over} {
                set yc [gm_center {*}$track]
                gm_paint metal2 [expr {$sx - 0.1}] [expr {$yv - 0.25}] [expr {$sx + 0.1}] [expr {$yc + 0.15}]
                gm_lift $sx $yc
            } else {
                gm_stub $sx [expr {$yv + 0.15}] $track
            }
            dict lappend reach $net $sx
        }
        set x [expr {$cx + $half + $gap}]
    }
    return $reach
}

proc gm_layer {net span} {
    global gm_high
    if {[info exists gm_high($net)] && $span in $gm_high($net)} {return metal4}
    return metal3
}

# via2 and via3 on a strip, with a metal3 pad big enough for the minimum area
proc gm_lift {x y} {
    gm_paint metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    foreach layer {via2 via3} {
        gm_paint $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# metal3 track, or metal4 over the devices, reaching every via on it and
# the net's spines
proc gm_track {net span xs} {
    global gm_width gm_spine gm_tracks
    if {[info exists gm_spine($net)]} {lappend xs {*}$gm_spine($net)}
    set lo [expr {max([tcl::mathfunc::min {*}$xs] - 0.3, 0)}]
    set hi [expr {min([tcl::mathfunc::max {*}$xs] + 0.3, $gm_width)}]
    gm_paint [gm_layer $net $span] $lo [lindex $span 0] $hi [lindex $span 1]
    if {![info exists gm_tracks($net)] || $span ni $gm_tracks($net)} {
        lappend gm_tracks($net) $span
    }
}

# stacked tracks from y upward: returns {net {y1 y2} ...} and moves y past them
proc gm_stack {yvar specs} {
    upvar $yvar y
    set tracks [dict create]
    foreach {net height} $specs {
        if {$net ne "-"} {
            dict set tracks $net [list [gm_snap $y] [gm_snap [expr {$y + $height}]]]
        }
        set y [expr {$y + $height + 0.35}]
    }
    return $tracks
}

proc gm_tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        gm_paint psubdiff $x1 $y1 $x2 $y2
        gm_paint psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        gm_paint nsubdiff $x1 $y1 $x2 $y2
        gm_paint nsubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# one row of devices: its rail with a tie strip (none for the row on the
# block's vss rail), the source and drain tracks below it and the gate tracks
# above; units are centred and extra ones follow on the right. A bar net gets
# a metal1 bar just under the devices, which its strips drop onto instead of
# the rail. Over nets, each with its width, run on metal4 across the top of
# the devices.
proc gm_band {yvar units extra gap tie below above {bar {}} {over {}}} {
    global gm_width gm_bars gm_high
    upvar $yvar y
    if {$tie eq ""} {
        set rail [list vss $y]
        set y [expr {$y + 0.4}]
    } else {
        set y [expr {$y + 0.1}]
        gm_paint metal1 0.4 $y [expr {$gm_width - 0.4}] [expr {$y + 0.8}]
        gm_tie $tie 2.2 [expr {$y + 0.15}] [expr {$gm_width - 2.2}] [expr {$y + 0.65}]
        set rail [list [expr {$tie eq "n" ? "vdd" : "vss"}] [expr {$y + 0.8}]]
        set y [expr {$y + 1.2}]
    }
    set tracks [gm_stack y $below]
    if {$bar ne ""} {
        set span [list [gm_snap $y] [gm_snap [expr {$y + 0.7}]]]
        lappend gm_bars($bar) $span
        set rail [list $bar [lindex $span 1]]
        set y [expr {$y + 1.0}]
    }
    set yb [expr {$y + 0.15}]
    set w [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 1}]]
    set y [expr {$yb + $w + 0.6}]
    foreach {net width} $over {
        set span [list [gm_snap [expr {$yb + $w - 0.2 - $width}]] [gm_snap [expr {$yb + $w - 0.2}]]]
        dict set tracks $net $span
        lappend gm_high($net) $span
        set y [expr {$yb + $w + 1.0}]
    }
    set gates [gm_stack y $above]
    set x0 [expr {($gm_width - [gm_rowwidth $units $gap]) / 2.0}]
    set reach [gm_row $x0 $yb $gap [concat $units $extra] $rail $tracks $gates]
    foreach part [list $tracks $gates] {
        dict for {net span} $part {gm_track $net $span [dict get $reach $net]}
    }
    return [list $tracks $gates]
}

# metal1 bars out to the net's spines; each is lifted to metal3 just inside
# its spine, clear of the spine's via3
proc gm_bars {net half} {
    global gm_bars gm_spine gm_tracks gm_width
    set xs $gm_spine($net)
    foreach span $gm_bars($net) {
        lassign $span y1 y2
        gm_paint metal1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $y1 \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] $y2
        foreach x $xs {
            set s [expr {$x < $gm_width / 2.0 ? 1 : -1}]
            set edge [expr {$x + $s * $half}]
            gm_paint metal3 [expr {$x - $s * $half}] $y1 [expr {$edge + $s * 1.25}] $y2
            gm_paint metal2 $edge $y1 [expr {$edge + $s * 1.25}] $y2
            gm_paint via1 [expr {$edge + $s * 0.05}] $y1 [expr {$edge + $s * 0.55}] $y2
            gm_paint via2 [expr {$edge + $s * 0.7}] $y1 [expr {$edge + $s * 1.2}] $y2
        }
        lappend gm_tracks($net) $span
    }
}

# spines with a via on each of the net's tracks, up to ytop if given; those
# on metal5 cross the tracks over the devices
proc gm_spines {net half {ytop {}} {layer metal4}} {
    global gm_spine gm_tracks
    set spans $gm_tracks($net)
    set y1 [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set y2 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    if {$ytop ne ""} {set y2 $ytop}
    foreach x $gm_spine($net) {
        gm_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        foreach span $spans {
            set vias [list via3 via4]
            if {[gm_layer $net $span] eq "metal4"} {set vias [list via4]}
            if {$layer eq "metal4"} {set vias [lrange $vias 0 end-1]}
            foreach via $vias {
                gm_paint $via [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] [lindex $span 1]
            }
        }
    }
}

# serpentine of resistor segments: pads alternate top and bottom, so chain
# entries listed in order join at the far ends of consecutive segments
proc gm_chain {kind w l x0 pitch count yc} {
    set def [gm_cell $kind w $w l $l]
    set ytop [expr {$yc + $l / 2.0 + 0.2}]
    set ybot [expr {$yc - $l / 2.0 - 0.2}]
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        gm_place $def $x $yc
        lappend pads [list $x [expr {$i % 2 ? $ybot : $ytop}] [expr {$i % 2 ? $ytop : $ybot}]]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [lindex $pads $i 0]
        set xb [lindex $pads [expr {$i + 1}] 0]
        set y [lindex $pads $i 2]
        gm_paint metal2 [expr {$xa - 0.18}] [expr {$y - 0.145}] [expr {$xb + 0.18}] [expr {$y + 0.145}]
    }
    return [list [lindex $pads 0 0] [lindex $pads 0 1] \
        [lindex $pads end 0] [lindex $pads end 2]]
}

proc gm_interleave {first second count} {
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        lappend units [expr {$i % 2 ? $second : $first}]
    }
    return $units
}

proc gm_draw {} {
    global gm_width gm_cells gm_spine gm_tracks gm_bars gm_high
    array unset gm_high
    array unset gm_cells
    array unset gm_spine
    array unset gm_tracks
    array unset gm_bars
    load norvic_gm -silent
    set W 48.0
    set gm_width $W
    set c [expr {$W / 2.0}]
    set gap 0.3

    # spines: outputs in the middle, clear of the bias spines between them;
    # tail and pair gates mirrored at the sides
    array set gm_spine [list \
        outp [expr {$c - 6.0}] outn [expr {$c + 6.0}] \
        tail [list [expr {$c - 9.2}] [expr {$c + 9.2}]] gp 4.9 gn [expr {$W - 4.9}] \
        vbn [expr {$c - 7.6}] vsrc [expr {$c - 6.2}] tref [expr {$c - 4.8}] \
        vctl [expr {$c - 3.4}] vbl [expr {$c - 2.0}] vdd [expr {$c - 0.6}] \
        vcm [expr {$c + 0.8}] vbp [expr {$c + 2.2}] lref [expr {$c + 3.6}]]

    # vss rail
    gm_paint metal1 0 0 $W 2.5
    gm_paint metal2 0 0 $W 2.5
    gm_tie p 0.3 0.2 [expr {$W - 0.3}] 1.0
    gm_paint via1 0.3 1.4 [expr {$W - 0.3}] 2.2

    # output common-mode divider and the load reference resistor
    set y 2.7
    set below [gm_stack y {vsrc 0.5 vcm 0.5}]
    set yc [expr {$y + 8.0}]
    set x0 [expr {$c - 14.5}]
    lassign [gm_chain rppd 0.5 12 $x0 1.4 13 $yc] xvdd yvdd xvsrc yvsrc
    lassign [gm_chain rppd 1 9 [expr {$xvsrc + 2.0}] 1.9 2 $yc] xlref ylref xvbl yvbl
    set y [expr {$yc + 7.6}]
    set above [gm_stack y {vdd 0.5 lref 0.5 vbl 0.5}]
    foreach {net x ypad} [list vsrc $xvsrc $yvsrc vcm [expr {$x0 + 6 * 1.4}] [expr {$yc - 6.2}]] {
        gm_stub $x $ypad [dict get $below $net]
        gm_track $net [dict get $below $net] $x
    }
    foreach {net x ypad} [list vdd $xvdd $yvdd lref $xlref $ylref vbl $xvbl $yvbl] {
        gm_stub $x $ypad [dict get $above $net]
        gm_track $net [dict get $above $net] $x
    }

    # replicas of the pair: vbn reference and source follower
    set nmos sg13_lv_nmos
    set bare {viadrn 0}
    set units [list \
        [list $nmos 2.3 0.2 1 gp {vsrc vdd}] [list $nmos 1.2 0.2 1 gp {tref vbn}] \
        [list $nmos 1.2 0.2 1 gn {vbn tref}] [list $nmos 2.3 0.2 1 gn {vdd vsrc}]]
    gm_band y $units {} 1.0 p {vdd 0.5 vsrc 0.5 vbn 0.5 tref 0.5} {gp 0.6 gn 0.6}

    # tail, with the vbn unit in its centre and the follower's sinks at its ends;
    # its rail carries the whole 2.4 mA, so it gets metal2 as well
    set tail [list $nmos 2 0.3 6 vbn {vss tail vss tail vss tail vss} $bare]
    set sink [list $nmos 2 0.3 1 vbn {vss vsrc} $bare]
    set dummy [list $nmos 2 0.3 1 dummy {} $bare]
    set units [concat [list $dummy $sink] [lrepeat 4 $tail] \
        [list [list $nmos 2 0.3 1 vbn {vss tref} $bare]] [lrepeat 4 $tail] [list $sink $dummy]]
    set rail [expr {$y + 0.1}]
    lassign [gm_band y $units {} $gap p {tref 0.5 vsrc 0.5 tail 1.5} {vbn 0.6}] tracks gates
    gm_paint metal2 0.4 $rail [expr {$W - 0.4}] [expr {$rail + 0.8}]
    gm_paint via1 2.2 [expr {$rail + 0.15}] [expr {$W - 2.2}] [expr {$rail + 0.65}]
    gm_track vbn [dict get $gates vbn] 0
    gm_sidepin vbn [dict get $gates vbn] 0 0.7

    # shunt, outp to mid to outn, under the pair; short tracks take its ends
    # to the output spines
    set yc [expr {$y + 8.05}]
    lassign [gm_chain rsil 0.5 13.5 [expr {$c - 19 * 1.0 / 2.0}] 1.0 20 $yc] xa ya xb yb
    set span [list [gm_snap [expr {$yc + 7.45}]] [gm_snap [expr {$yc + 7.95}]]]
    foreach {net x ypad} [list outp $xa $ya outn $xb $yb] {
        gm_stub $x $ypad $span
        gm_track $net $span $x
    }
    set y [expr {$yc + 8.35}]

    # pair inputs, level with each other at the two sides
    set span [dict get [gm_stack y {inputs 0.6}] inputs]
    gm_track gp $span 0
    gm_track gn $span $W
    gm_sidepin gp $span 0 0.7
    gm_sidepin gn $span [expr {$W - 0.7}] $W

    # input pair, ABBA over BAAB; the tail drops to a bar under each row, one
    # output's track runs below the bar and the other's across the devices.
    # Contacts cover only half of each strip here and in the loads: the metal1
    # beside the source strips was the largest part of the outputs' capacitance.
    set sparse {viadrn 0 viasrc 0 diffcov 50}
    set a [list $nmos 3 0.2 5 gp {tail outn tail outn tail outn} $sparse]
    set b [list $nmos 3 0.2 5 gn {tail outp tail outp tail outp} $sparse]
    set dummy [list $nmos 3 0.2 1 dummy {} $bare]
    gm_band y [list $dummy $a $b $b $a $dummy] {} $gap p {outp 0.6} {gp 0.6 gn 0.6} tail {outn 0.6}
    lassign [gm_band y [list $dummy $b $a $a $b $dummy] {} $gap p {outn 0.6} {gn 0.6 gp 0.6} tail {outp 0.6}] heavy

    # vss straps at the sides
    set y [expr {$y + 0.9}]
    gm_paint metal1 0.4 0 1.8 [expr {$y - 0.7}]
    gm_paint metal1 [expr {$W - 1.8}] 0 [expr {$W - 0.4}] [expr {$y - 0.7}]

    # loads, interdigitated, right over the pair; in each row one output's track
    # runs below the devices and the other's across their tops
    set pmos sg13_lv_pmos
    set dummy [list $pmos 2 0.2 1 dummy {} $bare]
    foreach {gate drain} {vbl outp vbl outn vctl outp vctl outn} {
        set load($gate,$drain) [list $pmos 2 0.2 2 $gate [list vdd $drain vdd] $sparse]
    }
    set m12 [list $pmos 2 0.2 2 vbl {vdd lref vdd} $sparse]
    set m9 [list $pmos 2 0.2 1 vbp {vdd vbp} $sparse]
    set wellbottom [expr {$y - 0.5}]
    set vddbottom [expr {$y + 0.1}]
    set row 0
    foreach {gate first second count extra below above} [list \
        vbl outp outn 17 [list $m12] {lref 0.5 - 0.6 outp 0.3} {vbl 0.6} \
        vbl outn outp 17 [list $m9] {vbp 0.5 - 0.6 outn 0.3} {vbl 0.6 vbp 0.5} \
        vctl outp outn 23 {} {outp 0.3} {vctl 0.6} \
        vctl outn outp 23 {} {outn 0.3} {vctl 0.6}] {
        set units [gm_interleave $load($gate,$first) $load($gate,$second) $count]
        set units [concat [list $dummy] $units [list $dummy]]
        lassign [gm_band y $units $extra 0.25 n $below $above {} [list $second 0.3]] tracks
        if {[incr row] <= 2} {lappend heavy {*}$tracks}
        if {$row == 1} {set pins $tracks}
    }
    gm_paint nwell 0.4 $wellbottom [expr {$W - 0.4}] [expr {$y - 0.1}]
    set H [gm_snap [expr {$y + 2.7}]]

    # outputs leave at the sides level with each other, on the first load
    # row's lower track; outn comes down to it from its track over the devices
    set span [dict get $pins outp]
    set high [dict get $pins outn]
    gm_track outp $span 0
    gm_track outn $high $W
    gm_sidepin outp $span 0 0.7
    gm_sidepin outn $span [expr {$W - 0.7}] $W
    gm_paint metal4 [expr {$W - 0.7}] [lindex $span 0] $W [lindex $high 1]
    gm_paint via3 [expr {$W - 0.6}] [lindex $span 0] [expr {$W - 0.1}] [lindex $span 1]

    # vdd rail and straps
    gm_paint metal1 0 [expr {$H - 2.5}] $W $H
    gm_paint metal2 0 [expr {$H - 2.5}] $W $H
    gm_paint via1 0.3 [expr {$H - 2.2}] [expr {$W - 0.3}] [expr {$H - 0.3}]
    foreach x [list 0.4 [expr {$W - 2.4}]] {
        gm_paint metal1 $x $vddbottom [expr {$x + 2.0}] $H
        gm_paint metal2 $x $vddbottom [expr {$x + 2.0}] $H
        gm_paint via1 $x $vddbottom [expr {$x + 2.0}] [expr {$H - 2.6}]
    }

    # tail
    gm_bars tail 0.6
    gm_spines tail 0.6

    # output spines at the width of their current: the full 1.2 mA only flows
    # from the second load row down to the second pair row
    foreach net {outp outn} {
        gm_spines $net 0.3 {} metal5
        set ys {}
        foreach {name span} $heavy {
            if {$name eq $net} {lappend ys {*}$span}
        }
        set x $gm_spine($net)
        gm_paint metal5 [expr {$x - 0.6}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + 0.6}] [tcl::mathfunc::max {*}$ys]
    }

    # bias spines; those through the pair and the loads are on metal5, and
    # vdd drops onto the rail
    foreach net {gp gn vbn tref vsrc} {gm_spines $net 0.3}
    gm_spines lref 0.3 {} metal5
    set x $gm_spine(vdd)
    gm_spines vdd 0.3 [expr {$H - 0.6}] metal5
    gm_paint metal3 [expr {$x - 0.4}] [expr {$H - 2.2}] [expr {$x + 0.4}] [expr {$H - 0.2}]
    gm_paint via3 [expr {$x - 0.3}] [expr {$H - 1.4}] [expr {$x + 0.3}] [expr {$H - 0.8}]
    gm_paint via4 [expr {$x - 0.3}] [expr {$H - 1.4}] [expr {$x + 0.3}] [expr {$H - 0.8}]
    gm_paint via2 [expr {$x - 0.3}] [expr {$H - 2.1}] [expr {$x + 0.3}] [expr {$H - 1.6}]

    # top-edge pins keep their places; each spine jogs to its pin on metal3, the
    # two lower jogs passing under the other two
    foreach {net px low} [list vctl [expr {$c - 4.2}] 1 vbl [expr {$c - 2.8}] 0 \
        vcm [expr {$c + 2.8}] 0 vbp [expr {$c + 7.0}] 1] {
        set x $gm_spine($net)
        set jog [expr {$low ? [list [expr {$H - 2.5}] [expr {$H - 1.9}]] : [list [expr {$H - 1.6}] [expr {$H - 0.9}]]}]
        gm_spines $net 0.3 [lindex $jog 1] metal5
        gm_paint metal3 [expr {min($x, $px) - 0.3}] [lindex $jog 0] [expr {max($x, $px) + 0.3}] [lindex $jog 1]
        gm_paint metal3 [expr {$px - 0.4}] [lindex $jog 0] [expr {$px + 0.4}] $H
        foreach via {via3 via4} {
            gm_paint $via [expr {$x - 0.2}] [lindex $jog 0] [expr {$x + 0.2}] [lindex $jog 1]
        }
        gm_pin $net metal3 [expr {$px - 0.4}] [expr {$H - 1.6}] [expr {$px + 0.4}] $H
    }

    box 0 [expr {$H - 2.5}] $W $H
    label vdd c metal1
    port make
    box 0 0 $W 2.5
    label vss c metal1
    port make
    return [list $W $H]
}

proc cmfb_via {lower x y} {
    set upper [expr {$lower + 1}]
    rect metal$lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$lower [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# tie strip: the contact sits 0.1 um inside its diffusion
proc cmfb_tie {diffusion contact x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# one generated cell per parameter set
proc cmfb_cell {device args} {
    global cmfb_cells
    set key [list $device {*}$args]
    if {![info exists cmfb_cells($key)]} {
        set cmfb_cells($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $cmfb_cells($key)
}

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
        cmfb_via 1 $x $y2
        cmfb_tap $y2 $x
    }
}

# M3 riser with a via to every track it names
proc cmfb_riser {x y1 y2 width taps} {
    rect metal3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    foreach y $taps {
        cmfb_via 2 $x $y
        cmfb_tap $y $x
    }
}

# row of single-finger units {w drain gate source} on one diffusion baseline;
# nmos gates leave upwards and pmos gates downwards, a unit all on the rail is a dummy
proc cmfb_row {device l pitch xcentre ybottom units gatetracks sdtracks rail raily} {
    set count [llength $units]
    set reach [expr {$l / 2.0 + 0.19}]
    set nmos [string match *nmos $device]
    set i 0
    foreach unit $units {
        lassign $unit w drain gate source
        set x [expr {$xcentre + ($i - ($count - 1) / 2.0) * $pitch}]
        incr i
        if {$nmos} {
            set cell [cmfb_cell $device w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
            place_cell $cell $x [expr {$ybottom + $w / 2.0 + 0.095}]
            set pady [expr {$ybottom + $w + 0.22}]
            set sdy [expr {$ybottom + 0.2}]
            set edge [expr {$ybottom + $w}]
        } else {
            set cell [cmfb_cell $device w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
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

    set width 109.0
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
    cmfb_tie psubdiff psubdiffcont 0.5 0.6 [expr {$width - 0.5}] 1.4
    rect via1 0.3 1.5 [expr {$width - 0.3}] 1.8
    rect via1 0.3 [expr {$height - 0.5}] [expr {$width - 0.3}] [expr {$height - 0.2}]

    # nmos row: tail and reference interleaved about the axis, pair in the middle
    set tail {2 vss vss vss}
    set m5 {2 ctail vbt vss}
    set m7 {2 vbt vbt vss}
    set pair {0.75 vss vss vss}
    set m1 {0.75 mirror sense ctail}
    set m2 {0.75 vctl vcm ctail}
    set nunits [list $tail $m5 $m7 $m5 $m7 $m5 $m7 $tail $pair $m1 $m2 $m2 $m1 $pair \
                    $tail $m7 $m5 $m7 $m5 $m7 $m5 $tail]
    set ybase 13.6
    set tiey [expr {$ybase - 4.0}]
    set nsd [dict create ctail [expr {$ybase - 0.6}] vbt [expr {$ybase - 1.4}] \
                 mirror [expr {$ybase - 2.2}] vctl [expr {$ybase - 3.0}]]
    set ngate [dict create vcm [expr {$ybase + 1.6}] vbt [expr {$ybase + 2.72}] \
                   sense [expr {$ybase + 3.52}]]
    cmfb_row sg13_lv_nmos 0.5 1.6 $axis $ybase $nunits $ngate $nsd vss $tiey
    set tieleft [expr {$axis - 21.5}]
    set tieright [expr {$axis + 21.5}]
    cmfb_tie psubdiff psubdiffcont $tieleft [expr {$tiey - 0.3}] $tieright [expr {$tiey + 0.3}]
    foreach x [list $tieleft [expr {$tieright - 1.0}]] {
        rect metal1 $x 1.0 [expr {$x + 1.0}] [expr {$tiey + 0.3}]
    }

    # pmos row: mirror load in ABBA, tail reference split over the ends.
    # 0.95 um does not halve on the generator's 10 nm grid, so each load is
    # one 0.47 and one 0.48 unit, mirrored about the axis.
    set dummy {0.48 vdd vdd vdd}
    set m6 {0.5 vbt vbp vdd}
    set punits [list $m6 $dummy {0.47 mirror mirror vdd} {0.48 vctl mirror vdd} \
                    {0.47 vctl mirror vdd} {0.48 mirror mirror vdd} $dummy $m6]
    set pbottom 29.6
    set pad [expr {$pbottom - 0.22}]
    set ptop [expr {$pbottom + 0.5}]
    set psd [dict create mirror [expr {$ptop + 0.6}] vctl [expr {$ptop + 1.4}] \
                 vbt [expr {$ptop + 2.2}]]
    set pgate [dict create mirror [expr {$pad - 0.6}] vbp [expr {$pad - 1.4}]]
    cmfb_row sg13_lv_pmos 0.2 1.3 $axis $pbottom $punits $pgate $psd vdd [expr {$height - 1.0}]
    rect nwell [expr {$axis - 6.0}] [expr {$pad - 0.6}] [expr {$axis + 6.0}] [expr {$height - 0.3}]
    cmfb_tie nsubdiff nsubdiffcont [expr {$axis - 5.5}] [expr {$height - 1.5}] [expr {$axis + 5.5}] [expr {$height - 0.7}]

    # sense resistors side by side between dummies, dummies tied to vss
    set rcell [cmfb_cell rppd w 0.5 l 38 bar 0 guard 0]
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
    set piny 5.75
    foreach end {-1 1} y {6.5 5.0} edge [list 0 $width] {
        set x [expr {$axis + $end * $rend}]
        set jog [expr {$axis + $end * 20.0}]
        cmfb_via 2 $x $y
        rect metal3 $x [expr {$y - 0.3}] $jog [expr {$y + 0.3}]
        rect metal3 [expr {$jog - 0.3}] [expr {min($y, $piny) - 0.3}] [expr {$jog + 0.3}] [expr {max($y, $piny) + 0.3}]
        rect metal3 $jog [expr {$piny - 0.3}] $edge [expr {$piny + 0.3}]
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

    # vctl capacitors to vdd, mirrored about the axis
    set ccell [cmfb_cell cap_cmim w 30 l 30]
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
        cmfb_via 4 [expr {$tab - $inner * 0.5}] $linky
    }
    rect metal4 [expr {$capx + $side / 2.0 + 0.4}] [expr {$linky - 0.3}] \
        [expr {$width - $capx - $side / 2.0 - 0.4}] [expr {$linky + 0.3}]
    cmfb_via 3 [expr {$axis + 1.6}] $linky

    # ports
    port_label vdd metal2 0 [expr {$height - 2.0}] $width $height
    port_label vss metal2 0 0 $width 2.0
    port_label outp metal3 0 [expr {$piny - 0.3}] 0.6 [expr {$piny + 0.3}]
    port_label outn metal3 [expr {$width - 0.6}] [expr {$piny - 0.3}] $width [expr {$piny + 0.3}]
    port_label vbp metal3 [expr {$axis - 3.5}] [expr {$height - 0.6}] [expr {$axis - 2.9}] $height
    port_label vcm metal3 [expr {$axis - 0.3}] [expr {$height - 0.6}] [expr {$axis + 0.3}] $height
    port_label vctl metal3 [expr {$axis + 1.3}] [expr {$height - 0.6}] [expr {$axis + 1.9}] $height
    return [list $width $height]
}

# place a generated cell with its origin at x, y
proc vcii_place {name x y generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    select cell [getcell $def child 0 0 parent [um $x] [um $y]]
    identify $name
}

# stripe k of a transistor: x0 is stripe 0, the gate bars sit at yc +/- (w/2 + 0.22)
# stripes are drawn without metal2, which halves their coupling to each other
proc vcii_fet {name model w l nf x0 yb strap} {
    global vcii
    set p [expr {$l + 0.38}]
    set yc [expr {$yb + 0.3 + $w / 2.0}]
    vcii_place $name [expr {$x0 + $nf * $p / 2.0}] $yc $model \
        w $w l $l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0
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

proc vcii_pin {name x y0 y1} {
    rect metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    port_label $name metal3 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
}

proc vcii_body {} {
    global vcii
    set width 51.34
    set height 22.0
    set ceiling 42.8
    vcii_rails 0 $width $height
    vcii_rails 0 $width $ceiling

    # vdd strap from the device rail to the top rail
    rect metal1 0 [expr {$height - 2.0}] 2.0 $ceiling
    rect metal2 0 [expr {$height - 2.0}] 2.0 $ceiling

    # bottom row, sources on vss
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    vcii_fet M10 $nmos 2 0.3 2 12.75 2.4 left
    vcii_fet M17 $nmos 1.25 0.13 1 15.41 2.4 left
    vcii_fet M18 $nmos 4 0.13 16 16.72 2.4 right
    vcii_fet M6 $nmos 4 0.13 4 26.68 2.4 left
    vcii_to_rail M10 0 1.0
    vcii_to_rail M17 1 1.0
    vcii_to_rail M18 0 1.0
    vcii_to_rail M6 0 1.0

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
    vcii_fet M7 $nmos 3 0.13 10 37.4 8.4 right

    # pmos mirror from pd, gates joined, one dummy at each end
    vcii_fet dummy_pl $pmos 1.5 0.2 1 12.75 17.5 left
    vcii_fet M11 $pmos 1.5 0.2 4 14.63 17.5 left
    vcii_fet M8 $pmos 1.5 0.2 4 17.75 17.5 none
    vcii_fet M16 $pmos 1.5 0.2 3 20.87 17.5 none
    vcii_fet M1 $pmos 1.5 0.2 12 23.41 17.5 none
    vcii_fet dummy_pr $pmos 1.5 0.2 1 31.17 17.5 right
    foreach y {17.5 19.44} {rect metal1 14.63 $y 30.37 [expr {$y + 0.16}]}
    set rail [expr {$height - 1.0}]
    foreach device {M11 M8 M16 M1} {vcii_to_rail $device 0 $rail}
    foreach dummy {dummy_pl dummy_pr} {
        vcii_to_rail $dummy all $rail
        set xg [vcii_gx $dummy]
        rect metal1 [expr {$xg - 0.15}] 19.0 [expr {$xg + 0.15}] $rail
        rect metal2 [expr {$xg - 0.15}] 19.0 [expr {$xg + 0.15}] $rail
    }
    rect nwell 12.2 17.45 32.9 [expr {$height - 0.3}]
    rect ntapdiff 12.5 20.7 32.6 21.3
    rect ntapdiffcont 12.6 20.92 32.5 21.08

    # z holding switch in its own well, tied to z
    vcii_fet M13 $pmos 2 0.13 2 35.5 17.0 left
    rect nwell 35.04 16.99 40.35 19.61
    rect ntapdiff 39.5 17.4 40.1 19.2
    rect ntapdiffcont 39.72 17.6 39.88 19.0
    rect metal1 39.65 17.5 39.95 19.1
    vcii_via via1 39.8 17.9

    # resistors
    vcii_res R2 1 2.1 41.75 13.85
    vcii_res R3 2 1.3 4.6 3.55
    vcii_res R5 2 13.5 1.8 9.75
    foreach segment {0 1 2 3} {
        vcii_res R4_$segment 0.5 15 [expr {46.04 + 1.3 * $segment}] 11.0
    }
    lassign [vcii_rt R2] x y
    vcii_stub $x $y [expr {$height - 1.0}]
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
    vcii_place C9 21.3 31.4 cap_cmim w 12 l 12
    vcii_top_plate 2.52 4.0 2.52 1.2 3.7 1.2
    vcii_bottom_plate 10.0 1.4 10.0 2.4
    vcii_via via3 10.0 1.4
    vcii_via via2 10.0 1.4
    vcii_top_plate 16.0 26.0 16.0 21.6 13.43 21.6
    vcii_bottom_plate 26.8 21.0 26.8 24.8
    vcii_via via3 26.8 21.0
    vcii_via via2 26.8 21.0

    # C5 in a band of its own above the vdd rail: any wire under its bottom plate
    # would add to z
    vcii_place C5 40.1 31.4 cap_cmim w 16 l 16
    vcii_top_plate 46.94 24.4 46.94 21.6 46.04 21.6
    vcii_via via3 46.04 21.6

    # y mirror tracks
    vcii_track 3.3 [list 25.48 {*}[vcii_pick M3_0 [vcii_stripes M3_0 0] 3.3] {*}[vcii_pick M3_1 [vcii_stripes M3_1 0] 3.3]]
    vcii_drops 3.3 25.48
    vcii_pick M6 {1 3} 3.3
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
    vcii_reach M17 0 4.5
    set xg [vcii_gx M17]
    rect metal2 [expr {$xg - 0.15}] 4.0 [expr {$xg + 0.15}] 4.75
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
    vcii_track 9.1 [vcii_pick M7 [vcii_stripes M7 0] 9.1]
    vcii_riser 42.5 0.6 9.1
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
    foreach k [vcii_stripes M13 0] {vcii_reach M13 $k 15.9}
    vcii_stub 39.8 17.9 15.9
    vcii_track 15.9 [list 29.87 {*}[vcii_pick M13 [vcii_stripes M13 0] 15.9] 39.8 41.75]
    vcii_drops 15.9 39.8
    vcii_via via3 39.8 15.9
    rect metal4 39.65 15.9 39.95 23.1
    vcii_via via4 39.8 23.1
    lassign [vcii_rb R2] x y
    vcii_riser $x $y 15.9
    vcii_via via2 $x $y

    # zs to the switch
    vcii_track 18.3 [list 28.8 {*}[vcii_pick M13 [vcii_stripes M13 1] 18.3]]
    vcii_riser 28.8 3.3 18.3

    # y to M1
    foreach k [vcii_stripes M1 1] {vcii_reach M1 $k 16.9}
    vcii_track 16.9 [list {*}[vcii_pick M1 [vcii_stripes M1 1] 16.9] 31.0]
    vcii_riser 31.0 $ya 16.9

    # n
    vcii_track 11.3 [list {*}[vcii_pick M7 [vcii_stripes M7 1] 11.3] [expr {$width - 0.15}]] 0.6

    # cancel_en
    vcii_via via2 26.08 4.6
    vcii_riser 26.08 4.6 20.2
    rect metal4 25.93 20.05 35.05 20.35
    vcii_riser 34.9 17.55 20.2
    vcii_via via2 34.9 17.55

    # the climb to the pin passes left of C5, clear of the z plate
    rect metal4 28.45 20.05 28.75 [expr {$ceiling - 0.65}]
    rect metal4 28.45 [expr {$ceiling - 0.95}] 35.05 [expr {$ceiling - 0.65}]
    vcii_via via3 34.9 [expr {$ceiling - 0.8}]

    # vbn
    vcii_via via2 12.15 3.7
    vcii_riser 12.15 3.7 [expr {$ceiling - 0.8}]

    # pins
    set pin0 [expr {$ceiling - 1.6}]
    vcii_pin vbn 12.15 $pin0 $ceiling
    vcii_pin cancel_en 34.9 $pin0 $ceiling
    vcii_pin vbp 3.5 $pin0 $ceiling
    vcii_pin vcm 5.5 $pin0 $ceiling
    foreach y {3.95 6.0} {rect metal3 [expr {$width - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]}
    port_label nb metal3 [expr {$width - 0.6}] 3.65 $width 4.25
    port_label y metal3 [expr {$width - 0.6}] 5.7 $width 6.3
    port_label n metal3 [expr {$width - 0.6}] 11.0 $width 11.6
    port_label vss metal2 0 0 $width 2.0
    port_label vdd metal2 0 [expr {$ceiling - 2.0}] $width $ceiling
}

proc vcii_draw {} {
    load norvic_vcii_body
    vcii_body

    load norvic_vcii
    box 0 0 0 0
    select cell [getcell norvic_vcii_body child 0 0 parent 0 0]
    identify body
    set body 51.34
    set ceiling 42.8
    set width [expr {$body + 12.4}]
    vcii_rails $body $width $ceiling

    # C1, top plate on n, between the nb and n pins so that they pass beside its plate
    set xc [expr {$body + 6.4}]
    vcii_place C1 $xc 10.2 cap_cmim w 10 l 10
    vcii_top_plate $xc 11.0 $xc 16.6 [expr {$xc + 1.0}] 16.6
    vcii_via via3 [expr {$xc + 1.0}] 16.6
    set xb [expr {$xc - 4.3}]
    vcii_via via4 $xb 6.0
    vcii_via via3 $xb 6.0
    rect metal3 $body 5.85 [expr {$xb + 0.15}] 6.15
    rect metal3 $body 11.0 [expr {$body + 0.6}] 16.9
    rect metal3 $body 16.3 $width 16.9
    rect metal3 $body 3.65 $width 4.25

    # ports
    foreach {name x} {vbn 12.15 cancel_en 34.9 vbp 3.5 vcm 5.5} {vcii_pin $name $x [expr {$ceiling - 1.6}] $ceiling}
    port_label nb metal3 [expr {$width - 0.6}] 3.65 $width 4.25
    port_label n metal3 [expr {$width - 0.6}] 16.3 $width 16.9
    port_label vss metal2 $body 0 $width 2.0
    port_label vdd metal2 $body [expr {$ceiling - 2.0}] $width $ceiling
}

# vias from metal lower up to metal upper at x, y, with 0.6 um pads
proc core_stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# a part's pin as {x1 y1 x2 y2} in the part's own coordinates
proc core_find {cell name} {
    load $cell
    select top cell
    findlabel $name
    return [box values]
}

proc core_centre {rect axis} {
    if {$axis eq "x"} {
        return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2.0}]
    }
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}

proc core_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# M3 riser from a block edge at y1 to its channel track at y2, with the via to M4
proc core_drop {x y1 y2} {
    rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    core_stack $x $y2 3 4
}

# x extent of a layer's paint in a cell, within a horizontal strip
proc core_extent {cell layer x1 y1 x2 y2} {
    load $cell
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layer
    lassign [select bbox] left bottom right top
    select clear
    return [list $left $right]
}

# a conveyor pin on metal3 across to a column, up or down it on metal4, and
# along a gain stage track to where that track ends
proc core_join {xpin ypin xcolumn track xend} {
    lassign $track y1 y2
    set ytrack [expr {($y1 + $y2) / 2.0}]
    rect metal3 $xpin [expr {$ypin - 0.3}] $xcolumn [expr {$ypin + 0.3}]
    core_stack $xcolumn $ypin 3 4
    rect metal4 [expr {$xcolumn - 0.15}] $ypin [expr {$xcolumn + 0.15}] $ytrack
    rect metal4 $xcolumn $y1 $xend $y2
}

proc core_draw {} {
    global gm_high
    lassign [core_size norvic_gm] gmwidth gmheight
    lassign [core_size norvic_cmfb] cmfbwidth cmfbheight
    lassign [core_size norvic_vcii_body] bodywidth bodyheight
    foreach net {outp outn vbn gp gn vbl vcm vctl vbp} {
        set gmpin($net) [core_find norvic_gm $net]
    }
    foreach net {n nb y vbn vbp vcm cancel_en} {
        set bodypin($net) [core_find norvic_vcii_body $net]
    }
    foreach net {outp outn vcm vbp vctl} {
        set cmfbpin($net) [core_find norvic_cmfb $net]
    }

    # the gain stage's output tracks over its loads, and where the CMFB's
    # output wires turn down from its side pins
    set gmout [core_centre $gmpin(outp) y]
    foreach net {outp outn} {
        foreach band $gm_high($net) {
            if {[lindex $band 0] < $gmout} continue
            lappend gmtrack($net) [list $band {*}[core_extent norvic_gm metal4 0 [lindex $band 0] \
                $gmwidth [lindex $band 1]]]
        }
    }
    set cmfbpiny [core_centre $cmfbpin(outp) y]
    set cmfbaxis [expr {$cmfbwidth / 2.0}]
    load norvic_cmfb
    box values {*}[lmap v $cmfbpin(outp) {um $v}]
    select chunk metal3
    set cmfbturn [expr {$cmfbaxis - ([lindex [select bbox] 2] - 0.3)}]
    select clear
    load norvic_core

    set gap 1.0
    set margin 2.5
    set width [expr {2 * ($gmwidth / 2.0 + $gap + $bodywidth + $margin)}]
    set axis [expr {$width / 2.0}]
    set gmleft [expr {$axis - $gmwidth / 2.0}]
    set rows 22.0
    set bodyy [expr {$gmheight - $rows}]
    set bodytop [expr {$bodyy + $bodyheight}]
    set floor [expr {max($gmheight, $bodytop)}]
    set pitch 1.2
    set tracks {vbn cancel_en vbl vctl vcm vbp}
    set i 0
    foreach net $tracks {
        set track($net) [expr {$floor + 1.0 + $i * $pitch}]
        incr i
    }
    set cmfby [expr {$track(vbp) + 1.2}]
    set height [expr {$cmfby + $cmfbheight}]
    set cmfbleft [expr {$axis - $cmfbwidth / 2.0}]

    # gain stage on the axis, CMFB above, conveyors mirrored beside the gain
    # stage; the conveyors' device rows end in a vdd rail 22 um up, level with
    # the gain stage's, and their capacitor band rises above it
    place_cell norvic_gm $gmleft 0
    place_cell norvic_cmfb $cmfbleft $cmfby
    place_cell norvic_vcii_body [expr {$margin}] $bodyy
    place_cell norvic_vcii_body [expr {$width - $margin}] $bodyy h

    # per side: s = -1 on the left (n = outp), +1 on the right (n = outn)
    set c1cell [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
    set ypin [expr {$bodyy + [core_centre $bodypin(y) y]}]
    set npin [expr {$bodyy + [core_centre $bodypin(n) y]}]
    set nbpin [expr {$bodyy + [core_centre $bodypin(nb) y]}]
    foreach s {-1 1} own {outp outn} other {outn outp} {
        set edge [expr {$axis + $s * $gmwidth / 2.0}]
        set inner [expr {$axis + $s * ($gmwidth / 2.0 + $gap)}]
        set pinx [expr {$inner + $s * 0.6}]

        # n and nb to the nearest of their gain stage tracks, each jogging in
        # its own column in the gain stage's margin
        foreach pin [list $npin $nbpin] net [list $own $other] inset {1.0 3.0} {
            set best {}
            foreach entry $gmtrack($net) {
                lassign $entry band lo hi
                set distance [expr {abs(([lindex $band 0] + [lindex $band 1]) / 2.0 - $pin)}]
                if {$best eq "" || $distance < [lindex $best 0]} {
                    set best [list $distance $band [expr {$s < 0 ? $gmleft + $lo : $gmleft + $hi}]]
                }
            }
            lassign $best distance band end
            set column [expr {$edge - $s * $inset}]
            core_join $pinx $pin $column $band $end
            set reach($net) [list $band $column $end]
        }

        # to the CMFB: a metal5 riser from the own track up to where the
        # CMFB's output wire turns down, clear of the channel's metal4
        lassign $reach($own) band column end
        set riser [expr {$axis + $s * $cmfbturn}]
        set base [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        set top [expr {$cmfby + $cmfbpiny}]
        core_stack $riser $base 4 5
        rect metal5 [expr {$riser - 0.1}] $base [expr {$riser + 0.1}] $top
        core_stack $riser $top 3 5
        port_label $own metal4 [expr {min($column, $end)}] [lindex $band 0] \
            [expr {max($column, $end)}] [lindex $band 1]

        # C1 under the conveyor's end, top plate on TopMetal1 to the gain
        # stage's side pin, bottom plate up the gap to y
        set plate 5.6
        set c1x [expr {$inner + $s * ($plate - 0.8)}]
        place_cell $c1cell $c1x $gmout
        set landing [expr {$edge - $s * 1.0}]
        rect metal6 [expr {$c1x - $s * 4.0}] [expr {$gmout - 0.82}] \
            [expr {$landing - $s * 0.82}] [expr {$gmout + 0.82}]
        rect metal5 [expr {$landing - 0.5}] [expr {$gmout - 0.5}] [expr {$landing + 0.5}] [expr {$gmout + 0.5}]
        rect via5 [expr {$landing - 0.31}] [expr {$gmout - 0.31}] [expr {$landing + 0.31}] [expr {$gmout + 0.31}]
        core_stack $landing $gmout 3 5
        set ystack [expr {$inner - $s * 0.5}]
        rect metal3 $pinx [expr {$ypin - 0.3}] $ystack [expr {$ypin + 0.3}]
        core_stack $ystack $ypin 3 5
        rect metal5 [expr {$ystack - 0.3}] [expr {$gmout + $plate}] [expr {$ystack + 0.3}] $ypin

        # rails: vdd joined across the gap, vss and vdd straps at the outer edge
        set outer [expr {$axis + $s * ($width / 2.0 - $margin)}]
        set rim [expr {$axis + $s * $width / 2.0}]
        foreach layer {metal1 metal2} {
            rect $layer $edge [expr {$gmheight - 2.0}] $inner $gmheight
            rect $layer $rim 0 [expr {$rim - $s * 2.0}] [expr {$cmfby + 2.0}]
            rect $layer [expr {$rim - $s * 2.0}] $bodyy $outer [expr {$bodyy + 2.0}]
            rect $layer $outer [expr {$gmheight - 2.0}] [expr {$outer - $s * 2.0}] $height
            rect $layer $outer [expr {$height - 2.0}] [expr {$axis + $s * $cmfbwidth / 2.0}] $height
        }
        set tie [expr {$rim - $s * 1.0}]
        set jumper [expr {$cmfby + 1.65}]
        set cmfbrail [expr {$axis + $s * ($cmfbwidth / 2.0 - 1.0)}]
        core_stack $tie $jumper 2 4
        core_stack $cmfbrail $jumper 2 4
        rect metal4 $tie [expr {$jumper - 0.3}] $cmfbrail [expr {$jumper + 0.3}]
    }
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $width 2.0
    }

    # channel between the gain stage and the CMFB: M3 drops, M4 tracks
    foreach net {vbl vctl vcm vbp} {
        set x [expr {$gmleft + [core_centre $gmpin($net) x]}]
        core_drop $x $gmheight $track($net)
        lappend span($net) $x
    }
    foreach net {vcm vbp vctl} {
        set x [expr {$cmfbleft + [core_centre $cmfbpin($net) x]}]
        core_drop $x $cmfby $track($net)
        lappend span($net) $x
    }
    foreach net {vbn vbp vcm cancel_en} {
        set offset [core_centre $bodypin($net) x]
        foreach x [list [expr {$margin + $offset}] [expr {$width - $margin - $offset}]] {
            core_drop $x $bodytop $track($net)
            lappend span($net) $x
        }
    }
    set rimleft 0.3
    set rimright [expr {$width - 0.3}]
    set lane 1.2
    lappend span(vbn) $lane
    lappend span(vbl) $rimleft
    lappend span(vbp) $rimleft
    lappend span(cancel_en) $rimright
    lappend span(vcm) $rimright
    foreach net {vbn cancel_en vbl vctl vcm vbp} {
        set xs [lsort -real $span($net)]
        rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - 0.3}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.3}]
    }

    # gain stage side pins: bias and inputs to the core's edges, vbn up the
    # left edge to its track
    set vbny [core_centre $gmpin(vbn) y]
    rect metal3 0 [expr {$vbny - 0.3}] $gmleft [expr {$vbny + 0.3}]
    core_stack $lane $vbny 3 4
    rect metal4 [expr {$lane - 0.3}] $vbny [expr {$lane + 0.3}] $track(vbn)
    foreach net {gp gn} rim [list 0 $width] edge [list $gmleft [expr {$gmleft + $gmwidth}]] {
        set y [core_centre $gmpin($net) y]
        rect metal3 $rim [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
        set x [expr {$rim == 0 ? 0.3 : $width - 0.3}]
        port_label $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # ports
    port_label vss metal2 0 0 $width 2.0
    port_label vdd metal2 $margin [expr {$height - 2.0}] [expr {$margin + 2.0}] $height
    port_label ibn metal3 0 [expr {$vbny - 0.3}] 0.6 [expr {$vbny + 0.3}]
    port_label ibl metal4 0 [expr {$track(vbl) - 0.3}] 0.6 [expr {$track(vbl) + 0.3}]
    port_label ibp metal4 0 [expr {$track(vbp) - 0.3}] 0.6 [expr {$track(vbp) + 0.3}]
    port_label vcm metal4 [expr {$width - 0.6}] [expr {$track(vcm) - 0.3}] $width [expr {$track(vcm) + 0.3}]
    port_label cancel_en metal4 [expr {$width - 0.6}] [expr {$track(cancel_en) - 0.3}] $width \
        [expr {$track(cancel_en) + 0.3}]
    return [list $width $height]
}

gm_draw
cmfb_draw
vcii_draw
lassign [core_draw] width height
puts [format "norvic_core: %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/norvic_core.gds
quit -noprompt
