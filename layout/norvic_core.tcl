source layout/shared.tcl
source layout/norvic_gm.tcl
source layout/norvic_cmfb.tcl
source layout/norvic_vcii.tcl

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
    stack $xcolumn $ypin 3 4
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
    set c1cell [device cap_cmim w 10 l 10]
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
        stack $riser $base 4 5
        rect metal5 [expr {$riser - 0.1}] $base [expr {$riser + 0.1}] $top
        stack $riser $top 3 5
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
        stack $landing $gmout 3 5
        set ystack [expr {$inner - $s * 0.5}]
        rect metal3 $pinx [expr {$ypin - 0.3}] $ystack [expr {$ypin + 0.3}]
        stack $ystack $ypin 3 5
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
        stack $tie $jumper 2 4
        stack $cmfbrail $jumper 2 4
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
    port_label ibl metal4 0 [expr {$track(vbl) - 0.3}] 0.6 [expr {$track(vbl) + 0.3}]
    port_label ibp metal4 0 [expr {$track(vbp) - 0.3}] 0.6 [expr {$track(vbp) + 0.3}]
    port_label vcm metal4 [expr {$width - 0.6}] [expr {$track(vcm) - 0.3}] $width [expr {$track(vcm) + 0.3}]
    port_label cancel_en metal4 [expr {$width - 0.6}] [expr {$track(cancel_en) - 0.3}] $width \
        [expr {$track(cancel_en) + 0.3}]
    return [list $width $height]
}

lassign [core_draw] width height
puts [format "norvic_core: %.2f x %.2f um" $width $height]
file mkdir build/layout
gds write build/layout/norvic_core.gds
quit -noprompt
