proc core_um {value} {
    return [format %.3fum $value]
}

proc core_rect {layer x1 y1 x2 y2} {
    box values [core_um [expr {min($x1, $x2)}]] [core_um [expr {min($y1, $y2)}]] \
        [core_um [expr {max($x1, $x2)}]] [core_um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias from metal lower up to metal upper at x, y, with 0.6 um pads
proc core_stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        core_rect metal$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        core_rect via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc core_pin {name layer x1 y1 x2 y2} {
    box values [core_um $x1] [core_um $y1] [core_um $x2] [core_um $y2]
    label $name c $layer
    port make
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

proc core_place {cell x y {orient 0}} {
    box values [core_um $x] [core_um $y] [core_um $x] [core_um $y]
    getcell $cell $orient child 0 0 parent [core_um $x] [core_um $y]
}

# M3 riser from a block edge at y1 to its channel track at y2, with the via to M4
proc core_drop {x y1 y2} {
    core_rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    core_stack $x $y2 3 4
}

proc core_draw {} {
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
    load norvic_core

    set gap 14.0
    set margin 2.5
    set width [expr {2 * ($gmwidth / 2.0 + $gap + $bodywidth + $margin)}]
    set axis [expr {$width / 2.0}]
    set gmleft [expr {$axis - $gmwidth / 2.0}]
    set bodyy [expr {$gmheight - $bodyheight}]
    set pitch 1.2
    set tracks {vbn cancel_en vbl vctl out vcm vbp}
    set i 0
    foreach net $tracks {
        set track($net) [expr {$gmheight + 1.0 + $i * $pitch}]
        incr i
    }
    set cmfby [expr {$track(vbp) + 1.2}]
    set height [expr {$cmfby + $cmfbheight}]
    set cmfbleft [expr {$axis - $cmfbwidth / 2.0}]

    # gain stage on the axis, CMFB above, conveyors mirrored beside the gain stage
    core_place norvic_gm $gmleft 0
    core_place norvic_cmfb $cmfbleft $cmfby
    core_place norvic_vcii_body [expr {$margin}] $bodyy
    core_place norvic_vcii_body [expr {$width - $margin}] $bodyy h

    # per side: s = -1 on the left (n = outp), +1 on the right (n = outn)
    set c1cell [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8]
    set ypin [expr {$bodyy + [core_centre $bodypin(y) y]}]
    set npin [expr {$bodyy + [core_centre $bodypin(n) y]}]
    set nbpin [expr {$bodyy + [core_centre $bodypin(nb) y]}]
    foreach s {-1 1} own {outp outn} {
        set gmout [core_centre $gmpin($own) y]
        set edge [expr {$axis + $s * $gmwidth / 2.0}]
        set inner [expr {$axis + $s * ($gmwidth / 2.0 + $gap)}]
        set bus [expr {$edge + $s * 1.0}]

        # output bus in the gap, from the gain stage's output to the channel
        core_rect metal3 $edge [expr {$gmout - 0.3}] $bus [expr {$gmout + 0.3}]
        core_rect metal3 [expr {$bus - 0.3}] [expr {$gmout - 0.3}] [expr {$bus + 0.3}] $track(out)
        core_stack $bus $track(out) 3 4
        core_rect metal3 $inner [expr {$npin - 0.3}] $bus [expr {$npin + 0.3}]

        # C1, top plate to n through TopMetal1, bottom plate to y
        set c1x [expr {$inner - $s * 6.1}]
        set c1y [expr {$bodyy + 15.3}]
        core_place $c1cell $c1x $c1y
        core_rect metal6 $c1x [expr {$c1y - 0.82}] [expr {$bus - $s * 0.82}] [expr {$c1y + 0.82}]
        core_rect metal5 [expr {$bus - 0.5}] [expr {$c1y - 0.5}] [expr {$bus + 0.5}] [expr {$c1y + 0.5}]
        core_rect via5 [expr {$bus - 0.31}] [expr {$c1y - 0.31}] [expr {$bus + 0.31}] [expr {$c1y + 0.31}]
        core_stack $bus $c1y 3 5
        set ystack [expr {$inner - $s * 3.0}]
        core_rect metal3 $inner [expr {$ypin - 0.3}] $ystack [expr {$ypin + 0.3}]
        core_stack $ystack $ypin 3 5
        core_rect metal5 [expr {$ystack - 0.3}] $ypin [expr {$ystack + 0.3}] [expr {$c1y - 4.0}]

        # crossover over the gain stage to the far conveyor's nb, one um off the
        # pin on either side so that both outputs run the same length
        set cross [expr {$nbpin - $s}]
        set far [expr {$axis - $s * ($gmwidth / 2.0 + $gap - 1.0)}]
        set farinner [expr {$axis - $s * ($gmwidth / 2.0 + $gap)}]
        core_stack $bus $cross 3 5
        core_rect metal5 $bus [expr {$cross - 0.3}] $far [expr {$cross + 0.3}]
        core_stack $far $cross 4 5
        core_rect metal4 [expr {$far - 0.3}] $cross [expr {$far + 0.3}] $nbpin
        core_stack $far $nbpin 3 4
        core_rect metal3 $farinner [expr {$nbpin - 0.3}] $far [expr {$nbpin + 0.3}]

        # to the CMFB's side pin, outside the CMFB
        set side [expr {$axis + $s * ($cmfbwidth / 2.0 + 1.5)}]
        set cmfbout [expr {$cmfby + [core_centre $cmfbpin($own) y]}]
        core_rect metal4 [expr {$bus - $s * 0.3}] [expr {$track(out) - 0.3}] \
            [expr {$side + $s * 0.3}] [expr {$track(out) + 0.3}]
        core_stack $side $track(out) 3 4
        core_rect metal3 [expr {$side - 0.3}] $track(out) [expr {$side + 0.3}] $cmfbout
        core_rect metal3 $side [expr {$cmfbout - 0.3}] [expr {$axis + $s * $cmfbwidth / 2.0}] [expr {$cmfbout + 0.3}]
        core_pin $own metal3 [expr {$bus - 0.3}] [expr {$gmout - 0.3}] [expr {$bus + 0.3}] [expr {$gmout + 0.3}]

        # rails: vdd joined across the gap, vss and vdd straps at the outer edge
        set outer [expr {$axis + $s * ($width / 2.0 - $margin)}]
        set rim [expr {$axis + $s * $width / 2.0}]
        foreach layer {metal1 metal2} {
            core_rect $layer $edge [expr {$gmheight - 2.0}] $inner $gmheight
            core_rect $layer $rim 0 [expr {$rim - $s * 2.0}] [expr {$cmfby + 2.0}]
            core_rect $layer [expr {$rim - $s * 2.0}] $bodyy $outer [expr {$bodyy + 2.0}]
            core_rect $layer $outer [expr {$gmheight - 2.0}] [expr {$outer - $s * 2.0}] $height
            core_rect $layer $outer [expr {$height - 2.0}] [expr {$axis + $s * $cmfbwidth / 2.0}] $height
        }
        set tie [expr {$rim - $s * 1.0}]
        set jumper [expr {$cmfby + 1.65}]
        set cmfbrail [expr {$axis + $s * ($cmfbwidth / 2.0 - 1.0)}]
        core_stack $tie $jumper 2 4
        core_stack $cmfbrail $jumper 2 4
        core_rect metal4 $tie [expr {$jumper - 0.3}] $cmfbrail [expr {$jumper + 0.3}]
    }
    foreach layer {metal1 metal2} {
        core_rect $layer 0 0 $width 2.0
    }

    # channel between the gain stage and the CMFB: M3 drops, M4 tracks
    set top $gmheight
    foreach net {vbl vctl vcm vbp} {
        set x [expr {$gmleft + [core_centre $gmpin($net) x]}]
        core_drop $x $top $track($net)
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
            core_drop $x $top $track($net)
            lappend span($net) $x
        }
    }
    set rimleft 0.3
    set rimright [expr {$width - 0.3}]
    lappend span(vbl) $rimleft
    lappend span(vbp) $rimleft
    lappend span(cancel_en) $rimright
    lappend span(vcm) $rimright
    foreach net {vbn cancel_en vbl vctl vcm vbp} {
        set xs [lsort -real $span($net)]
        core_rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - 0.3}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.3}]
    }

    # gain stage side pins: bias and inputs to the core's edges
    set lane [expr {$gmleft - 2.2}]
    set vbny [core_centre $gmpin(vbn) y]
    core_rect metal3 0 [expr {$vbny - 0.3}] $gmleft [expr {$vbny + 0.3}]
    core_stack $lane $vbny 3 4
    core_rect metal4 [expr {$lane - 0.3}] $vbny [expr {$lane + 0.3}] $track(vbn)
    foreach net {gp gn} rim [list 0 $width] edge [list $gmleft [expr {$gmleft + $gmwidth}]] {
        set y [core_centre $gmpin($net) y]
        core_rect metal3 $rim [expr {$y - 0.3}] $edge [expr {$y + 0.3}]
        set x [expr {$rim == 0 ? 0.3 : $width - 0.3}]
        core_pin $net metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # ports
    core_pin vss metal2 0 0 $width 2.0
    core_pin vdd metal2 $margin [expr {$height - 2.0}] [expr {$margin + 2.0}] $height
    core_pin ibn metal3 0 [expr {$vbny - 0.3}] 0.6 [expr {$vbny + 0.3}]
    core_pin ibl metal4 0 [expr {$track(vbl) - 0.3}] 0.6 [expr {$track(vbl) + 0.3}]
    core_pin ibp metal4 0 [expr {$track(vbp) - 0.3}] 0.6 [expr {$track(vbp) + 0.3}]
    core_pin vcm metal4 [expr {$width - 0.6}] [expr {$track(vcm) - 0.3}] $width [expr {$track(vcm) + 0.3}]
    core_pin cancel_en metal4 [expr {$width - 0.6}] [expr {$track(cancel_en) - 0.3}] $width \
        [expr {$track(cancel_en) + 0.3}]
    return [list $width $height]
}
