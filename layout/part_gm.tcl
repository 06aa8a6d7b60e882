proc gm_snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc gm_paint {layer x1 y1 x2 y2} {
    box [gm_snap $x1] [gm_snap $y1] [gm_snap $x2] [gm_snap $y2]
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
# drop to the metal1 rail, every other strip and gate goes to its metal3 track.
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
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$first + $j * $pitch}]
            set net [lindex $nets $j]
            if {$net eq $railnet} {
                gm_paint metal1 [expr {$sx - 0.13}] [expr {$railtop - 0.1}] \
                    [expr {$sx + 0.13}] [expr {$yb + 0.15}]
            } else {
                gm_stub $sx [expr {$yb + 0.2}] [dict get $tracks $net]
                dict lappend reach $net $sx
            }
        }
        set x [expr {$cx + $half + $gap}]
    }
    return $reach
}

# metal3 track reaching every via on it and the net's spines
proc gm_track {net span xs} {
    global gm_width gm_spine gm_tracks
    if {[info exists gm_spine($net)]} {lappend xs {*}$gm_spine($net)}
    set lo [expr {max([tcl::mathfunc::min {*}$xs] - 0.3, 0)}]
    set hi [expr {min([tcl::mathfunc::max {*}$xs] + 0.3, $gm_width)}]
    gm_paint metal3 $lo [lindex $span 0] $hi [lindex $span 1]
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
# above; units are centred and extra ones follow on the right
proc gm_band {yvar units extra gap tie below above} {
    global gm_width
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
    set yb [expr {$y + 0.15}]
    set w [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 1}]]
    set y [expr {$yb + $w + 0.6}]
    set gates [gm_stack y $above]
    set x0 [expr {($gm_width - [gm_rowwidth $units $gap]) / 2.0}]
    set reach [gm_row $x0 $yb $gap [concat $units $extra] $rail $tracks $gates]
    foreach part [list $tracks $gates] {
        dict for {net span} $part {gm_track $net $span [dict get $reach $net]}
    }
    return [list $tracks $gates]
}

# metal4 spines with a via3 on each of the net's tracks, up to ytop if given
proc gm_spines {net half {ytop {}}} {
    global gm_spine gm_tracks
    set spans $gm_tracks($net)
    set y1 [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set y2 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    if {$ytop ne ""} {set y2 $ytop}
    foreach x $gm_spine($net) {
        gm_paint metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        foreach span $spans {
            gm_paint via3 [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] [lindex $span 1]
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
    global gm_width gm_cells gm_spine gm_tracks
    array unset gm_cells
    array unset gm_spine
    array unset gm_tracks
    load norvic_gm -silent
    set W 48.0
    set gm_width $W
    set c [expr {$W / 2.0}]
    set gap 0.3

    # spines: outputs, tail and pair gates mirrored at the sides, the rest central
    array set gm_spine [list \
        outp 1.6 outn [expr {$W - 1.6}] tail [list 3.4 [expr {$W - 3.4}]] \
        gp 4.9 gn [expr {$W - 4.9}] \
        vbn [expr {$c - 5.6}] vctl [expr {$c - 4.2}] vbl [expr {$c - 2.8}] vsrc [expr {$c - 1.4}] \
        tref $c vdd [expr {$c + 1.4}] vcm [expr {$c + 2.8}] lref [expr {$c + 5.6}] vbp [expr {$c + 7.0}]]

    # vss rail
    gm_paint metal1 0 0 $W 2.5
    gm_paint metal2 0 0 $W 2.5
    gm_tie p 0.3 0.2 [expr {$W - 0.3}] 1.0
    gm_paint via1 0.3 1.4 [expr {$W - 0.3}] 2.2

    # tail, with the vbn unit in its centre and the follower's sinks at its ends
    set nmos sg13_lv_nmos
    set bare {viadrn 0}
    set tail [list $nmos 2 0.3 6 vbn {vss tail vss tail vss tail vss} $bare]
    set sink [list $nmos 2 0.3 1 vbn {vss vsrc} $bare]
    set dummy [list $nmos 2 0.3 1 dummy {} $bare]
    set units [concat [list $dummy $sink] [lrepeat 4 $tail] \
        [list [list $nmos 2 0.3 1 vbn {vss tref} $bare]] [lrepeat 4 $tail] [list $sink $dummy]]
    set y 2.5
    lassign [gm_band y $units {} $gap "" {tref 0.5 vsrc 0.5 tail 1.5} {vbn 0.6}] tracks gates
    gm_track vbn [dict get $gates vbn] 0
    gm_sidepin vbn [dict get $gates vbn] 0 0.7

    # pair inputs, level with each other at the two sides
    set span [dict get [gm_stack y {inputs 0.6}] inputs]
    gm_track gp $span 0
    gm_track gn $span $W
    gm_sidepin gp $span 0 0.7
    gm_sidepin gn $span [expr {$W - 0.7}] $W

    # input pair, ABBA over BAAB, the tail track between the outputs
    set a [list $nmos 3 0.2 5 gp {tail outn tail outn tail outn}]
    set b [list $nmos 3 0.2 5 gn {tail outp tail outp tail outp}]
    set dummy [list $nmos 3 0.2 1 dummy]
    gm_band y [list $dummy $a $b $b $a $dummy] {} $gap p {outp 0.9 tail 1.2 outn 0.9} {gp 0.6 gn 0.6}
    gm_band y [list $dummy $b $a $a $b $dummy] {} $gap p {outn 0.9 tail 1.2 outp 0.9} {gn 0.6 gp 0.6}

    # replicas of the pair: vbn reference and source follower
    set units [list \
        [list $nmos 2.3 0.2 1 gp {vsrc vdd}] [list $nmos 1.2 0.2 1 gp {tref vbn}] \
        [list $nmos 1.2 0.2 1 gn {vbn tref}] [list $nmos 2.3 0.2 1 gn {vdd vsrc}]]
    gm_band y $units {} 1.0 p {vdd 0.5 vsrc 0.5 vbn 0.5 tref 0.5} {gp 0.6 gn 0.6}

    # output common-mode divider and the load reference resistor
    set y [expr {$y + 0.2}]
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

    # shunt, outp to mid to outn
    set yc [expr {$y + 8.05}]
    lassign [gm_chain rsil 0.5 13.5 [expr {$c - 19 * 1.4 / 2.0}] 1.4 20 $yc] xa ya xb yb
    set y [expr {$yc + 8.35}]
    set span [dict get [gm_stack y {out 0.9}] out]
    gm_stub $xa $ya $span
    gm_stub $xb $yb $span
    gm_track outp $span [list 0 $xa]
    gm_track outn $span [list $xb $W]
    gm_sidepin outp $span 0 0.7
    gm_sidepin outn $span [expr {$W - 0.7}] $W

    # vss straps at the sides
    gm_paint metal1 0.4 0 1.8 [expr {$y - 0.35}]
    gm_paint metal1 [expr {$W - 1.8}] 0 [expr {$W - 0.4}] [expr {$y - 0.35}]

    # loads, interdigitated, output tracks spread apart
    set pmos sg13_lv_pmos
    set dummy [list $pmos 2 0.2 1 dummy {} $bare]
    foreach {name gate drain} {m4 vbl outp m5 vbl outn m6 vctl outp m7 vctl outn m12 vbl lref} {
        set $name [list $pmos 2 0.2 2 $gate [list vdd $drain vdd] $bare]
    }
    set m9 [list $pmos 2 0.2 1 vbp {vdd vbp} $bare]
    set y [expr {$y + 0.9}]
    set wellbottom [expr {$y - 0.5}]
    set vddbottom [expr {$y + 0.1}]
    foreach {first second count extra below above} [list \
        $m4 $m5 17 [list $m12] {outp 0.6 - 0.6 outn 0.6 lref 0.5} {vbl 0.6} \
        $m5 $m4 17 [list $m9] {outn 0.6 - 0.6 outp 0.6 vbp 0.5} {vbl 0.6 vbp 0.5} \
        $m6 $m7 23 {} {outp 0.6 - 0.6 outn 0.6} {vctl 0.6} \
        $m7 $m6 23 {} {outn 0.6 - 0.6 outp 0.6} {vctl 0.6}] {
        set units [concat [list $dummy] [gm_interleave $first $second $count] [list $dummy]]
        gm_band y $units $extra $gap n $below $above
    }
    gm_paint nwell 0.4 $wellbottom [expr {$W - 0.4}] [expr {$y - 0.1}]
    set H [gm_snap [expr {$y + 2.7}]]

    # vdd rail and straps
    gm_paint metal1 0 [expr {$H - 2.5}] $W $H
    gm_paint metal2 0 [expr {$H - 2.5}] $W $H
    gm_paint via1 0.3 [expr {$H - 2.2}] [expr {$W - 0.3}] [expr {$H - 0.3}]
    foreach x [list 0.4 [expr {$W - 2.4}]] {
        gm_paint metal1 $x $vddbottom [expr {$x + 2.0}] $H
        gm_paint metal2 $x $vddbottom [expr {$x + 2.0}] $H
        gm_paint via1 $x $vddbottom [expr {$x + 2.0}] [expr {$H - 2.6}]
    }

    # spines; vdd drops onto the rail, four pins come out at the top edge
    foreach net {outp outn tail} {gm_spines $net 0.7}
    foreach net {gp gn vbn tref vsrc lref} {gm_spines $net 0.3}
    set x $gm_spine(vdd)
    gm_spines vdd 0.3 [expr {$H - 0.6}]
    gm_paint metal3 [expr {$x - 0.4}] [expr {$H - 2.2}] [expr {$x + 0.4}] [expr {$H - 0.2}]
    gm_paint via3 [expr {$x - 0.3}] [expr {$H - 1.4}] [expr {$x + 0.3}] [expr {$H - 0.8}]
    gm_paint via2 [expr {$x - 0.3}] [expr {$H - 2.1}] [expr {$x + 0.3}] [expr {$H - 1.6}]
    foreach net {vbl vcm vctl vbp} {
        set x $gm_spine($net)
        gm_spines $net 0.3 [expr {$H - 0.5}]
        gm_pin $net metal3 [expr {$x - 0.4}] [expr {$H - 1.6}] [expr {$x + 0.4}] $H
        gm_paint via3 [expr {$x - 0.2}] [expr {$H - 1.5}] [expr {$x + 0.2}] [expr {$H - 0.9}]
    }

    box 0 [expr {$H - 2.5}] $W $H
    label vdd c metal1
    port make
    box 0 0 $W 2.5
    label vss c metal1
    port make
    return [list $W $H]
}
