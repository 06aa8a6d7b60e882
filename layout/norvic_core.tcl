source layout/shared.tcl
source layout/norvic_gm.tcl
source layout/norvic_cmfb.tcl
source layout/norvic_vcii.tcl
source layout/norvic_tap.tcl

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
    stack $x $y2 3 4
}

# the track of a gain stage output that is the shortest wire away from x, y
# (in the gain stage's own coordinates), as {y1 y2 layer lo hi}
proc core_track {net x y} {
    global gm_tracks gm_reach
    set best {}
    foreach span $gm_tracks($net) {
        lassign $gm_reach($net,$span) lo hi
        set length [expr {abs(([lindex $span 0] + [lindex $span 1]) / 2.0 - $y) \
            + max($lo - $x, 0) + max($x - $hi, 0)}]
        if {$best eq "" || $length < [lindex $best 0]} {
            set best [list $length {*}$span [gm_layer $net $span] $lo $hi]
        }
    }
    return [lrange $best 1 end]
}

# from x, y on metal4 (or on metal5 when rising from above) along a column to
# the best track of the net; a track that ends short of the column is met on
# metal3 at its end
proc core_join {x y net {layer metal4}} {
    global gmleft
    lassign [core_track $net [expr {$x - $gmleft}] $y] y1 y2 tracklayer lo hi
    set ytrack [expr {($y1 + $y2) / 2.0}]
    set half [expr {$layer eq "metal4" ? 0.15 : 0.1}]
    if {abs($ytrack - $y) < 1.0} {
        set half 0.3
        rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $ytrack
    }
    rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $ytrack
    set covered [expr {$x >= $gmleft + $lo && $x <= $gmleft + $hi}]
    set level [expr {$layer eq "metal4" ? 4 : 5}]
    if {$covered && $tracklayer eq $layer} return
    stack $x $ytrack [expr {$covered && $tracklayer eq "metal4" ? 4 : 3}] $level
    if {$covered} return
    set end [expr {$x < $gmleft + $lo ? $gmleft + $lo + 0.3 : $gmleft + $hi - 0.3}]
    rect metal3 $x $y1 $end $y2
    if {$tracklayer eq "metal4"} {stack $end $ytrack 3 4}
}

proc core_draw {} {
    global gmleft
    lassign [core_size norvic_gm] gmwidth gmheight
    lassign [core_size norvic_cmfb] cmfbwidth cmfbheight
    lassign [core_size norvic_vcii_body] bodywidth bodyheight
    lassign [core_size norvic_tap_channel] tapwidth
    foreach net {outp outn vbn gp gn vbl vcm vctl vbp} {
        set gmpin($net) [core_find norvic_gm $net]
    }
    foreach net {n nb y vbn vbp vcm cancel_en ratio_code2 ratio_code1 ratio_code0} {
        set bodypin($net) [core_find norvic_vcii_body $net]
    }
    foreach net {outp outn vcm vbp vctl} {
        set cmfbpin($net) [core_find norvic_cmfb $net]
    }
    foreach net {outp chan out_on out_b} {
        set tappin($net) [core_find norvic_tap_channel $net]
    }
    load norvic_core

    set gap 5.0
    set margin 2.5
    set width [expr {2 * ($gmwidth / 2.0 + $gap + $bodywidth + $margin)}]
    set axis [expr {$width / 2.0}]
    set gmleft [expr {$axis - $gmwidth / 2.0}]
    set gmout [core_centre $gmpin(outp) y]

    # each conveyor's n pin level with the gain stage's output pins
    set bodyy [expr {$gmout - [core_centre $bodypin(n) y]}]
    set floor [expr {max($bodyy + $bodyheight, $gmheight)}]
    set pitch 1.2
    set tracks {vbn chan out_on out_b cancel_en ratio_code2 ratio_code1 ratio_code0 vbl vctl vcm vbp}
    set i 0
    foreach net $tracks {
        set track($net) [expr {$floor + 1.0 + $i * $pitch}]
        incr i
    }
    set cmfby [expr {$track(vbp) + 1.2}]
    set height [expr {$cmfby + $cmfbheight}]
    set cmfbleft [expr {$axis - $cmfbwidth / 2.0}]

    # gain stage on the axis with the CMFB over it, conveyors mirrored beside
    # the gain stage's output rows, the output tap between them at the outputs
    place_cell norvic_gm $gmleft 0
    place_cell norvic_cmfb $cmfbleft $cmfby
    place_cell norvic_vcii_body [expr {$margin}] $bodyy
    place_cell norvic_vcii_body [expr {$width - $margin}] $bodyy h
    set tapy [expr {$gmout - [core_centre $tappin(outp) y]}]

    # per side: s = -1 on the left (n = outp), +1 on the right (n = outn)
    set c1cell [device cap_cmim w 10 l 10]
    set ypin [expr {$bodyy + [core_centre $bodypin(y) y]}]
    set npin [expr {$bodyy + [core_centre $bodypin(n) y]}]
    set nbpin [expr {$bodyy + [core_centre $bodypin(nb) y]}]
    foreach s {-1 1} own {outp outn} other {outn outp} tap {norvic_tap_channel norvic_tap_dummy} {
        set edge [expr {$axis + $s * $gmwidth / 2.0}]
        set inner [expr {$axis + $s * ($gmwidth / 2.0 + $gap)}]
        set pinx [expr {$inner + $s * 0.3}]

        # n and nb cross the gap on metal4 to a column each in the gain
        # stage's margin, then to the nearest track of their output. n's
        # column is the outer one, so that nb's route never crosses it.
        foreach pin [list $npin $nbpin] net [list $own $other] inset {0.35 1.5} {
            set column [expr {$edge - $s * $inset}]
            stack $pinx $pin 3 4
            rect metal4 $pinx [expr {$pin - 0.15}] $column [expr {$pin + 0.15}]
            core_join $column $pin $net
        }

        # tap beside the gain stage's output pin, tied to the conveyor's vss
        # rail and the gain stage's vdd strap
        set tapx [expr {$edge + $s * (0.9 + $tapwidth)}]
        if {$s < 0} {
            place_cell $tap $tapx $tapy
        } else {
            place_cell $tap $tapx $tapy h
        }
        set tapin [expr {$edge + $s * 0.9}]
        rect metal3 $tapin [expr {$gmout - 0.15}] $edge [expr {$gmout + 0.15}]
        port_label $own metal3 [expr {min($tapin, $edge)}] [expr {$gmout - 0.15}] \
            [expr {max($tapin, $edge)}] [expr {$gmout + 0.15}]
        set tie [expr {$tapx - $s * 0.65}]
        rect metal2 $inner $bodyy [expr {$tie - $s * 0.35}] [expr {$bodyy + 2.0}]
        rect metal2 [expr {$tie - 0.35}] $bodyy [expr {$tie + 0.35}] [expr {$tapy + 0.6}]
        rect via1 [expr {$tie - 0.25}] [expr {$tapy + 0.1}] [expr {$tie + 0.25}] [expr {$tapy + 0.5}]
        rect metal1 [expr {$tapx - $s * 2.7}] [expr {$tapy + 8.2}] [expr {$edge - $s * 1.0}] [expr {$tapy + 8.8}]

        # C1 under the conveyor, top plate up the gap on TopMetal1 to n's route,
        # bottom plate up the gap to y
        set plate 5.6
        set c1x [expr {$inner + $s * ($plate - 0.8)}]
        set c1y [expr {$bodyy - 0.6 - $plate}]
        place_cell $c1cell $c1x $c1y
        set strap [expr {$inner - $s * 0.52}]
        rect metal6 [expr {$strap - 0.82}] $c1y [expr {$strap + 0.82}] [expr {$npin + 0.82}]
        rect metal5 [expr {$strap - 0.5}] [expr {$npin - 0.5}] [expr {$strap + 0.5}] [expr {$npin + 0.5}]
        rect via5 [expr {$strap - 0.31}] [expr {$npin - 0.31}] [expr {$strap + 0.31}] [expr {$npin + 0.31}]
        stack $strap $npin 4 5
        set ystack [expr {$inner - $s * 0.5}]
        rect metal3 [expr {$inner + $s * 0.6}] [expr {$ypin - 0.3}] $ystack [expr {$ypin + 0.3}]
        stack $ystack $ypin 3 5
        rect metal5 [expr {$ystack - 0.3}] [expr {$c1y + $plate}] [expr {$ystack + 0.3}] $ypin

        # to the CMFB: a metal5 riser from the top of the gain stage's own
        # output rows up to the CMFB's pin
        set riser [expr {$cmfbleft + [core_centre $cmfbpin($own) x]}]
        set top [expr {$cmfby + 0.5}]
        stack $riser $top 3 5
        core_join $riser $top $own metal5

        # rails: vdd joined across the gap, vss and vdd straps at the outer edge
        set outer [expr {$axis + $s * ($width / 2.0 - $margin)}]
        set rim [expr {$axis + $s * $width / 2.0}]
        foreach layer {metal1 metal2} {
            rect $layer $edge [expr {$gmheight - 2.0}] $inner $gmheight
            rect $layer $inner [expr {$gmheight - 2.0}] [expr {$inner - $s * 2.0}] $floor
            rect $layer $rim 0 [expr {$rim - $s * 2.0}] [expr {$cmfby + 2.0}]
            rect $layer [expr {$rim - $s * 2.0}] $bodyy $outer [expr {$bodyy + 2.0}]
            rect $layer $outer [expr {$floor - 2.0}] [expr {$outer - $s * 2.0}] $height
            rect $layer $outer [expr {$height - 2.0}] [expr {$axis + $s * $cmfbwidth / 2.0}] $height
        }
        set tie [expr {$rim - $s * 1.0}]
        set jumper [expr {$cmfby + 1.65}]
        set cmfbrail [expr {$axis + $s * ($cmfbwidth / 2.0 - 1.0)}]
        stack $tie $jumper 2 4
        stack $cmfbrail $jumper 2 4
        rect metal4 $tie [expr {$jumper - 0.3}] $cmfbrail [expr {$jumper + 0.3}]
    }
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $width 2.0
    }

    # three of the CMFB's five vctl capacitors in the lower corners, two on
    # the left and one on the right: bottom plates on metal5 lanes up the
    # rims to the vctl track, top plates on TopMetal2 lanes up to the corners
    # of the top vdd rail
    set ccell [device cap_cmim w 30 l 30]
    set side 31.2
    foreach s {-1 1} count {2 1} {
        set rim [expr {$axis + $s * $width / 2.0}]
        set lane [expr {$rim - $s * 0.6}]
        set top [expr {$rim - $s * 1.0}]
        set cx [expr {$rim - $s * (3.0 + $side / 2.0)}]
        set first [expr {3.0 + $side / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            set cy [expr {$first + $i * ($side + 0.6)}]
            place_cell $ccell $cx $cy
            rect metal5 $lane [expr {$cy - 1.0}] [expr {$cx + $s * ($side / 2.0 - 0.6)}] [expr {$cy + 1.0}]
            rect metal6 $rim [expr {$cy - 1.0}] [expr {$cx + $s * ($side / 2.0 - 2.6)}] [expr {$cy + 1.0}]
            rect via6 [expr {$top - 0.95}] [expr {$cy - 0.95}] [expr {$top + 0.95}] [expr {$cy + 0.95}]
        }
        rect metal5 [expr {$lane - 0.3}] [expr {$first - 1.0}] [expr {$lane + 0.3}] $track(vctl)
        stack $lane $track(vctl) 4 5
        lappend span(vctl) $lane
        rect metal7 $rim [expr {$first - 1.0}] [expr {$rim - $s * 2.0}] $height
        foreach layer {metal1 metal2} {
            rect $layer $rim [expr {$height - 2.0}] [expr {$axis + $s * ($width / 2.0 - $margin)}] $height
        }
        stack $top [expr {$height - 0.9}] 2 5 0.8 0.3
        rect metal6 $rim [expr {$height - 3.6}] [expr {$rim - $s * 2.0}] $height
        rect via5 [expr {$top - 0.31}] [expr {$height - 1.21}] [expr {$top + 0.31}] [expr {$height - 0.59}]
        rect via6 [expr {$top - 0.95}] [expr {$height - 3.55}] [expr {$top + 0.95}] [expr {$height - 1.65}]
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
            core_drop $x $floor $track($net)
            lappend span($net) $x
        }
    }
    # the code pins sit 0.7 um apart, so their drops are narrow
    foreach net {ratio_code2 ratio_code1 ratio_code0} {
        set offset [core_centre $bodypin($net) x]
        foreach x [list [expr {$margin + $offset}] [expr {$width - $margin - $offset}]] {
            rect metal3 [expr {$x - 0.15}] $floor [expr {$x + 0.15}] $track($net)
            stack $x $track($net) 3 4 0.4 0.2
            lappend span($net) $x
        }
    }
    set tapleft [expr {$gmleft - 0.9 - $tapwidth}]
    foreach net {chan out_on out_b} {
        set x [expr {$tapleft + [core_centre $tappin($net) x]}]
        rect metal3 [expr {$x - 0.15}] [expr {$tapy + [lindex $tappin($net) 3]}] [expr {$x + 0.15}] $track($net)
        stack $x $track($net) 3 4 0.4 0.2
        lappend span($net) $x
    }
    set rimleft 0.3
    set rimright [expr {$width - 0.3}]
    set lane 1.2
    lappend span(vbn) $lane
    foreach net {vbl vbp chan out_on out_b} {lappend span($net) $rimleft}
    foreach net {cancel_en ratio_code2 ratio_code1 ratio_code0 vcm} {lappend span($net) $rimright}
    foreach net $tracks {
        set xs [lsort -real $span($net)]
        rect metal4 [expr {[lindex $xs 0] - 0.3}] [expr {$track($net) - 0.3}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.3}]
    }

    # gain stage side pins: bias and inputs to the core's edges, vbn up the
    # left edge to its track
    set vbny [core_centre $gmpin(vbn) y]
    rect metal3 0 [expr {$vbny - 0.3}] $gmleft [expr {$vbny + 0.3}]
    stack $lane $vbny 3 4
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
    foreach {net name} {vbl ibl vbp ibp chan chan out_on out_on out_b out_b} {
        port_label $name metal4 0 [expr {$track($net) - 0.3}] 0.6 [expr {$track($net) + 0.3}]
    }
    foreach net {vcm cancel_en ratio_code2 ratio_code1 ratio_code0} {
        port_label $net metal4 [expr {$width - 0.6}] [expr {$track($net) - 0.3}] $width \
            [expr {$track($net) + 0.3}]
    }
    return [list $width $height]
}

lassign [core_draw] width height
puts [format "norvic_core: %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/norvic_core.gds
quit -noprompt
