proc gm_sidepin {name span x1 x2} {
    pin $name metal3 $x1 [lindex $span 0] $x2 [lindex $span 1]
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

# metal2 stub from (x, yfrom) to a metal3 track, with its via2 on the track
proc gm_stub {x yfrom track} {
    set yc [gm_center {*}$track]
    if {$yc < $yfrom} {
        rect metal2 [expr {$x - 0.1}] [expr {$yc - 0.15}] [expr {$x + 0.1}] $yfrom
    } else {
        rect metal2 [expr {$x - 0.1}] $yfrom [expr {$x + 0.1}] [expr {$yc + 0.15}]
    }
    cut via2 $x $yc
}

# a row of units with their diffusions bottom-aligned at yb; each unit is
# {kind w l nf gate strip-nets generator-options} or {kind w l nf dummy}. The
# rail is {net y}, under or over the row; strips on the rail net run to it on
# metal1, every other strip goes to its track on metal2, up or down. Gates are
# contacted on the side given and go to their track, or stay on the gate bar
# where the track is "bus", or join their own drain (a diode). A unit drawn
# with viasrc 0 gets one via1 per strip from here, at the end of its contacts
# nearest the strip's track, so that metal2 of nets on opposite sides never
# runs side by side. Returns the x of every via (or gate) per net.
proc gm_row {x0 yb gap units rail tracks gates {gateside top}} {
    lassign $rail railnet raily
    set reach [dict create]
    set x $x0
    foreach unit $units {
        lassign $unit kind w l nf gate nets options
        set pitch [expr {$l + 0.38}]
        set half [gm_halfwidth $unit]
        set cx [expr {$x + $half}]
        set middle [expr {$yb + $w / 2.0}]
        if {$gateside eq "top"} {
            set contact {botc 0}
            set y0 [expr {$middle + 0.095}]
            set s 1
            set edge [expr {$yb + $w}]
        } else {
            set contact {topc 0}
            set y0 [expr {$middle - 0.095}]
            set s -1
            set edge $yb
        }
        place_cell [device $kind w $w l $l nf $nf {*}$options conn_gates 1 {*}$contact] [snap $cx] [snap $y0]
        set first [expr {$cx - $nf * $pitch / 2.0}]
        set gx [expr {$cx - ($nf % 2 ? 0 : $pitch / 2.0)}]
        if {$gate eq "dummy"} {
            set nets [lrepeat [expr {$nf + 1}] $railnet]
            rect metal1 [expr {$first - 0.13}] [expr {$edge - $s * 0.45}] \
                [expr {$cx + $nf * $pitch / 2.0 + 0.13}] [expr {$edge + $s * 0.325}]
            if {[dict get [concat viagate 100 $options] viagate]} {
                rect metal2 [expr {$gx - 0.15}] [expr {$edge + $s * 0.1}] [expr {$gx + 0.15}] [expr {$edge + $s * 0.7}]
            }
        } elseif {[dict exists $gates $gate] && [dict get $gates $gate] eq "bus"} {
            dict lappend reach $gate $cx
        } elseif {![dict exists $gates $gate]} {
            set sx [expr {$first + [lsearch $nets $gate] * $pitch}]
            rect metal1 [expr {$sx - 0.13}] [expr {$edge + $s * 0.3}] [expr {$sx + 0.13}] $middle
        } else {
            gm_stub $gx [expr {$edge + $s * 0.15}] [dict get $gates $gate]
            dict lappend reach $gate $gx
        }
        set ownvia [expr {[dict exists $options viasrc] && [dict get $options viasrc] == 0}]
        set inset [expr {0.01 * [dict get [concat diffcov 100 $options] diffcov] * ($w - 0.14) / 2.0 - 0.15}]
        for {set j 0} {$j <= $nf} {incr j} {
            set sx [expr {$first + $j * $pitch}]
            set net [lindex $nets $j]
            if {$net eq $railnet} {
                rect metal1 [expr {$sx - 0.13}] [expr {$raily + ($raily > $middle ? 0.1 : -0.1)}] \
                    [expr {$sx + 0.13}] $middle
                continue
            }
            set track [dict get $tracks $net]
            set yc [gm_center {*}$track]
            set d [expr {$yc > $middle ? 1 : -1}]
            set yv [expr {$middle + $d * $inset}]
            if {$ownvia} {rect via1 [expr {$sx - 0.1}] [expr {$yv - 0.1}] [expr {$sx + 0.1}] [expr {$yv + 0.1}]}
            if {[gm_layer $net $track] eq "metal4"} {
                rect metal2 [expr {$sx - 0.1}] [expr {$yv - $d * 0.25}] [expr {$sx + 0.1}] [expr {$yc + $d * 0.15}]
                gm_lift $sx $yc
            } else {
                gm_stub $sx [expr {$yv - $d * 0.15}] $track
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
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    foreach layer {via2 via3} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# metal3 track, or metal4 over the devices, reaching every via on it and
# the net's spines; gm_reach keeps each track's x extent for the core
proc gm_track {net span xs} {
    global gm_width gm_spine gm_tracks gm_reach
    if {[info exists gm_spine($net)]} {lappend xs {*}$gm_spine($net)}
    set lo [expr {max([tcl::mathfunc::min {*}$xs] - 0.3, 0)}]
    set hi [expr {min([tcl::mathfunc::max {*}$xs] + 0.3, $gm_width)}]
    rect [gm_layer $net $span] $lo [lindex $span 0] $hi [lindex $span 1]
    if {[info exists gm_reach($net,$span)]} {
        lassign $gm_reach($net,$span) before after
        set lo [expr {min($lo, $before)}]
        set hi [expr {max($hi, $after)}]
    }
    set gm_reach($net,$span) [list $lo $hi]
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
            dict set tracks $net [list [snap $y] [snap [expr {$y + $height}]]]
        }
        set y [expr {$y + $height + 0.35}]
    }
    return $tracks
}

# one row of devices: its rail with a tie strip (none for the row on the
# block's vss rail), the source and drain tracks below it and the gate tracks
# above; units are centred and extra ones follow on the right. A bar net gets
# a metal1 bar just under the devices, which its strips drop onto instead of
# the rail. Over nets, each with its width, run on metal4 across the top of
# the devices, and under nets across their bottom.
proc gm_band {yvar units extra gap tie below above {bar {}} {over {}} {under {}}} {
    global gm_width gm_bars gm_high
    upvar $yvar y
    if {$tie eq ""} {
        set rail [list vss $y]
        set y [expr {$y + 0.4}]
    } else {
        set y [expr {$y + 0.1}]
        rect metal1 0.4 $y [expr {$gm_width - 0.4}] [expr {$y + 0.8}]
        tie $tie 2.2 [expr {$y + 0.15}] [expr {$gm_width - 2.2}] [expr {$y + 0.65}]
        set rail [list [expr {$tie eq "n" ? "vdd" : "vss"}] [expr {$y + 0.8}]]
        set y [expr {$y + 1.2}]
    }
    set tracks [gm_stack y $below]
    if {$bar ne ""} {
        set span [list [snap $y] [snap [expr {$y + 0.7}]]]
        lappend gm_bars($bar) $span
        set rail [list $bar [lindex $span 1]]
        set y [expr {$y + 1.0}]
    }
    set yb [expr {$y + 0.15}]
    set w [tcl::mathfunc::max {*}[lmap unit $units {lindex $unit 1}]]
    set y [expr {$yb + $w + 0.6}]
    foreach {net width} $under {
        set span [list [snap [expr {$yb + 0.2}]] [snap [expr {$yb + 0.2 + $width}]]]
        dict set tracks $net $span
        lappend gm_high($net) $span
    }
    foreach {net width} $over {
        set span [list [snap [expr {$yb + $w - 0.2 - $width}]] [snap [expr {$yb + $w - 0.2}]]]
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

# two load rows facing each other: each has its n-well tie rail on its far
# side and its gates contacted on the near side, joined there by a metal1 bus.
# The first output's track runs on metal3 over the top of the lower row, the
# second's on metal4 over the bottom of the upper row, so that one track of
# each output serves both rows. The upper row is one unit further right, so
# that the drains in every column belong to one output. far is {below above}
# tracks for the extra units, and the lower rail is drawn unless given.
proc gm_facing {yvar lower upper gap gate first second far {rail {}}} {
    global gm_width gm_high gm_spine gm_bus
    upvar $yvar y
    lassign $far belowspecs abovespecs
    if {$rail eq ""} {
        set y [expr {$y + 0.1}]
        rect metal1 0.4 $y [expr {$gm_width - 0.4}] [expr {$y + 0.8}]
        tie n 2.2 [expr {$y + 0.15}] [expr {$gm_width - 2.2}] [expr {$y + 0.65}]
        set rail [expr {$y + 0.8}]
    }
    set y [expr {$rail + 0.4}]
    set below [gm_stack y $belowspecs]
    set yb [expr {$y + 0.15}]
    set w [tcl::mathfunc::max {*}[lmap unit [concat $lower $upper] {lindex $unit 1}]]
    set top [expr {$yb + $w}]
    set ybupper [expr {$top + 1.0}]
    set firstspan [list [snap [expr {$top - 0.5}]] [snap [expr {$top - 0.2}]]]
    set secondspan [list [snap [expr {$ybupper + 0.2}]] [snap [expr {$ybupper + 0.5}]]]
    lappend gm_high($second) $secondspan
    set outputs [dict create $first $firstspan $second $secondspan]
    set y [expr {$ybupper + $w + 0.6}]
    set above [gm_stack y $abovespecs]
    set upperrail [expr {$y + 0.1}]
    rect metal1 0.4 $upperrail [expr {$gm_width - 0.4}] [expr {$upperrail + 0.8}]
    tie n 2.2 [expr {$upperrail + 0.15}] [expr {$gm_width - 2.2}] [expr {$upperrail + 0.65}]
    set y [expr {$upperrail + 1.2}]

    set unit [expr {2 * [gm_halfwidth [lindex $lower 1]] + $gap}]
    set span [expr {max([gm_rowwidth $lower $gap], [gm_rowwidth $upper $gap] + $unit)}]
    set x0 [expr {($gm_width - $span) / 2.0}]
    set buses [dict create $gate bus]
    set reach [gm_row $x0 $yb $gap $lower [list vdd $rail] [dict merge $outputs $below] $buses top]
    set more [gm_row [expr {$x0 + $unit}] $ybupper $gap $upper [list vdd $upperrail] \
        [dict merge $outputs $above] $buses bottom]
    set gates [dict get $reach $gate]
    dict unset reach $gate
    dict for {net xs} $more {dict lappend reach $net {*}$xs}

    # gate buses, joined and taken up to the gate's spine between two drain columns
    set columns [concat [dict get $reach $first] [dict get $reach $second]]
    set lowbus [list [expr {$top + 0.14}] [expr {$top + 0.3}]]
    set highbus [list [expr {$ybupper - 0.3}] [expr {$ybupper - 0.14}]]
    foreach bus [list $lowbus $highbus] xs [list $gates [dict get $more $gate]] {
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.58}] [lindex $bus 0] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.58}] [lindex $bus 1]
    }
    set xspine $gm_spine($gate)
    set xs $xspine
    if {[tcl::mathfunc::min {*}[lmap column $columns {expr {abs($column - $xspine)}}]] < 0.5} {
        set left [tcl::mathfunc::max {*}[lmap column $columns {expr {$column < $xspine ? $column : -1e9}}]]
        set xs [expr {$left + $unit / 2.0}]
    }
    set ymid [expr {($top + $ybupper) / 2.0}]
    rect metal1 [expr {$xs - 0.15}] [lindex $lowbus 0] [expr {$xs + 0.15}] [lindex $highbus 1]
    stack $xs $ymid 1 5 0.3 0.2
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$xs - 0.15}] [expr {$ymid - 0.25}] [expr {$xs + 0.15}] [expr {$ymid + 0.25}]
    }
    rect metal5 [expr {min($xs, $xspine) - 0.15}] [expr {$ymid - 0.15}] \
        [expr {max($xs, $xspine) + 0.15}] [expr {$ymid + 0.15}]
    lappend gm_bus($gate) [list [snap [expr {$ymid - 0.15}]] [snap [expr {$ymid + 0.15}]]]

    foreach part [list $outputs $below $above] {
        dict for {net span} $part {gm_track $net $span [dict get $reach $net]}
    }
    return [list $outputs [expr {$upperrail + 0.8}]]
}

# metal1 bars out to the net's spines; each is lifted to metal3 just inside
# its spine, clear of the spine's via3
proc gm_bars {net half} {
    global gm_bars gm_spine gm_tracks gm_width
    set xs $gm_spine($net)
    foreach span $gm_bars($net) {
        lassign $span y1 y2
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $y1 \
            [expr {[tcl::mathfunc::max {*}$xs] + $half}] $y2
        foreach x $xs {
            set s [expr {$x < $gm_width / 2.0 ? 1 : -1}]
            set edge [expr {$x + $s * $half}]
            rect metal3 [expr {$x - $s * $half}] $y1 [expr {$edge + $s * 1.25}] $y2
            rect metal2 $edge $y1 [expr {$edge + $s * 1.25}] $y2
            rect via1 [expr {$edge + $s * 0.05}] $y1 [expr {$edge + $s * 0.55}] $y2
            rect via2 [expr {$edge + $s * 0.7}] $y1 [expr {$edge + $s * 1.2}] $y2
        }
        lappend gm_tracks($net) $span
    }
}

# spines with a via on each of the net's tracks, up to ytop if given; those
# on metal5 cross the tracks over the devices
proc gm_spines {net half {ytop {}} {layer metal4}} {
    global gm_spine gm_tracks gm_bus
    set spans [concat [lindex [array get gm_tracks $net] 1]]
    set reached [concat $spans [lindex [array get gm_bus $net] 1]]
    set y1 [tcl::mathfunc::min {*}[lmap span $reached {lindex $span 0}]]
    set y2 [tcl::mathfunc::max {*}[lmap span $reached {lindex $span 1}]]
    if {$ytop ne ""} {set y2 $ytop}
    foreach x $gm_spine($net) {
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        foreach span $spans {
            set vias [list via3 via4]
            if {[gm_layer $net $span] eq "metal4"} {set vias [list via4]}
            if {$layer eq "metal4"} {set vias [lrange $vias 0 end-1]}
            foreach via $vias {
                rect $via [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] [lindex $span 1]
            }
        }
    }
}

# serpentine of resistor segments: pads alternate top and bottom, so chain
# entries listed in order join at the far ends of consecutive segments
proc gm_chain {kind w l x0 pitch count yc} {
    set def [device $kind w $w l $l bar 0 guard 0]
    set ytop [expr {$yc + $l / 2.0 + 0.2}]
    set ybot [expr {$yc - $l / 2.0 - 0.2}]
    set pads {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        place_cell $def [snap $x] [snap $yc]
        lappend pads [list $x [expr {$i % 2 ? $ybot : $ytop}] [expr {$i % 2 ? $ytop : $ybot}]]
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [lindex $pads $i 0]
        set xb [lindex $pads [expr {$i + 1}] 0]
        set y [lindex $pads $i 2]
        rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.145}] [expr {$xb + 0.18}] [expr {$y + 0.145}]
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
    global gm_width gm_spine gm_tracks gm_bars gm_high gm_reach gm_bus
    array unset gm_high
    array unset gm_bus
    array unset gm_reach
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
    rect metal1 0 0 $W 2.5
    rect metal2 0 0 $W 2.5
    tie p 0.3 0.2 [expr {$W - 0.3}] 1.0
    rect via1 0.3 1.4 [expr {$W - 0.3}] 2.2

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
    rect metal2 0.4 $rail [expr {$W - 0.4}] [expr {$rail + 0.8}]
    rect via1 2.2 [expr {$rail + 0.15}] [expr {$W - 2.2}] [expr {$rail + 0.65}]
    gm_track vbn [dict get $gates vbn] 0
    gm_sidepin vbn [dict get $gates vbn] 0 0.7

    # shunt, outp to mid to outn, under the pair; short tracks take its ends
    # to the output spines
    set yc [expr {$y + 8.05}]
    lassign [gm_chain rsil 0.5 13.5 [expr {$c - 19 * 1.0 / 2.0}] 1.0 20 $yc] xa ya xb yb
    set span [list [snap [expr {$yc + 7.45}]] [snap [expr {$yc + 7.95}]]]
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

    # input pair, ABBA over BAAB; the tail drops to a bar under each row, and
    # the outputs' tracks run on metal4 across the top and the bottom of the
    # devices, so that no output stub crosses the tail bar.
    # Contacts cover only 30 % of each strip here and 20 % in the loads: the
    # metal1 beside the source strips was the largest part of the outputs'
    # capacitance.
    set sparse {viadrn 0 viasrc 0 diffcov 30}
    set a [list $nmos 3 0.2 5 gp {tail outn tail outn tail outn} $sparse]
    set b [list $nmos 3 0.2 5 gn {tail outp tail outp tail outp} $sparse]
    set dummy [list $nmos 3 0.2 1 dummy {} $bare]
    gm_band y [list $dummy $a $b $b $a $dummy] {} $gap p {} {gp 0.6 gn 0.6} tail {outn 0.3} {outp 0.3}
    lassign [gm_band y [list $dummy $b $a $a $b $dummy] {} $gap p {} {gn 0.6 gp 0.6} tail {outp 0.3} {outn 0.3}] heavy

    # vss straps at the sides
    set y [expr {$y + 0.9}]
    rect metal1 0.4 0 1.8 [expr {$y - 0.7}]
    rect metal1 [expr {$W - 1.8}] 0 [expr {$W - 0.4}] [expr {$y - 0.7}]

    # loads, interdigitated, right over the pair, in two pairs of facing rows
    set pmos sg13_lv_pmos
    set facing {viadrn 0 viasrc 0 viagate 0 diffcov 20}
    set dummy [list $pmos 2 0.2 1 dummy {} {viadrn 0 viasrc 0 viagate 0}]
    foreach {gate drain} {vbl outp vbl outn vctl outp vctl outn} {
        set load($gate,$drain) [list $pmos 2 0.2 2 $gate [list vdd $drain vdd] $facing]
    }
    set m12 [list $pmos 2 0.2 2 vbl {vdd lref vdd} $facing]
    set m9 [list $pmos 2 0.2 1 vbp {vdd vbp} $facing]
    set wellbottom [expr {$y - 0.5}]
    set vddbottom [expr {$y + 0.1}]
    set rail {}
    set row 0
    foreach {gate first second count lowerend upperend far spacing} [list \
        vbl outp outn 17 [list $m12 $dummy] [list $dummy $m9] {{lref 0.5} {vbp 0.5}} 0.25 \
        vctl outn outp 23 [list $dummy] [list $dummy] {{} {}} 0.21] {
        set lower [gm_interleave $load($gate,$first) $load($gate,$second) $count]
        set upper [gm_interleave $load($gate,$second) $load($gate,$first) $count]
        set lower [concat [list $dummy] $lower $lowerend]
        set upper [concat [list $dummy] $upper $upperend]
        lassign [gm_facing y $lower $upper $spacing $gate $first $second $far $rail] tracks rail
        if {[incr row] == 1} {
            lappend heavy {*}$tracks
            set pins $tracks
        }
    }
    rect nwell 0.4 $wellbottom [expr {$W - 0.4}] [expr {$y - 0.1}]
    set H [snap [expr {$y + 2.7}]]

    # outputs leave at the sides level with each other, on the first load
    # row's lower track; outn comes down to it from its track over the devices,
    # which also runs out to the left margin to meet the left conveyor's nb
    set span [dict get $pins outp]
    set high [dict get $pins outn]
    gm_track outp $span 0
    gm_track outn $high $W
    gm_track outn $high 1.2
    gm_sidepin outp $span 0 0.7
    gm_sidepin outn $span [expr {$W - 0.7}] $W
    rect metal4 [expr {$W - 0.7}] [lindex $span 0] $W [lindex $high 1]
    rect via3 [expr {$W - 0.6}] [lindex $span 0] [expr {$W - 0.1}] [lindex $span 1]

    # vdd rail and straps
    rect metal1 0 [expr {$H - 2.5}] $W $H
    rect metal2 0 [expr {$H - 2.5}] $W $H
    rect via1 0.3 [expr {$H - 2.2}] [expr {$W - 0.3}] [expr {$H - 0.3}]
    foreach x [list 0.4 [expr {$W - 2.4}]] {
        rect metal1 $x $vddbottom [expr {$x + 2.0}] $H
        rect metal2 $x $vddbottom [expr {$x + 2.0}] $H
        rect via1 $x $vddbottom [expr {$x + 2.0}] [expr {$H - 2.6}]
    }

    # tail
    gm_bars tail 0.6
    gm_spines tail 0.6

    # output spines at the width of their current: the full 1.2 mA only flows
    # from the first pair of load rows down to the second pair row
    foreach net {outp outn} {
        gm_spines $net 0.3 {} metal5
        set ys {}
        foreach {name span} $heavy {
            if {$name eq $net} {lappend ys {*}$span}
        }
        set x $gm_spine($net)
        rect metal5 [expr {$x - 0.6}] [tcl::mathfunc::min {*}$ys] \
            [expr {$x + 0.6}] [tcl::mathfunc::max {*}$ys]
    }

    # bias spines; those through the pair and the loads are on metal5, and
    # vdd drops onto the rail
    foreach net {gp gn vbn tref vsrc} {gm_spines $net 0.3}
    gm_spines lref 0.3 {} metal5
    set x $gm_spine(vdd)
    gm_spines vdd 0.3 [expr {$H - 0.6}] metal5
    rect metal3 [expr {$x - 0.4}] [expr {$H - 2.2}] [expr {$x + 0.4}] [expr {$H - 0.2}]
    rect via3 [expr {$x - 0.3}] [expr {$H - 1.4}] [expr {$x + 0.3}] [expr {$H - 0.8}]
    rect via4 [expr {$x - 0.3}] [expr {$H - 1.4}] [expr {$x + 0.3}] [expr {$H - 0.8}]
    rect via2 [expr {$x - 0.3}] [expr {$H - 2.1}] [expr {$x + 0.3}] [expr {$H - 1.6}]

    # top-edge pins keep their places; each spine jogs to its pin on metal3, the
    # two lower jogs passing under the other two
    foreach {net px low} [list vctl [expr {$c - 4.2}] 1 vbl [expr {$c - 2.8}] 0 \
        vcm [expr {$c + 2.8}] 0 vbp [expr {$c + 7.0}] 1] {
        set x $gm_spine($net)
        set jog [expr {$low ? [list [expr {$H - 2.5}] [expr {$H - 1.9}]] : [list [expr {$H - 1.6}] [expr {$H - 0.9}]]}]
        gm_spines $net 0.3 [lindex $jog 1] metal5
        rect metal3 [expr {min($x, $px) - 0.3}] [lindex $jog 0] [expr {max($x, $px) + 0.3}] [lindex $jog 1]
        rect metal3 [expr {$px - 0.4}] [lindex $jog 0] [expr {$px + 0.4}] $H
        foreach via {via3 via4} {
            rect $via [expr {$x - 0.2}] [lindex $jog 0] [expr {$x + 0.2}] [lindex $jog 1]
        }
        pin $net metal3 [expr {$px - 0.4}] [expr {$H - 1.6}] [expr {$px + 0.4}] $H
    }

    box 0 [expr {$H - 2.5}] $W $H
    label vdd c metal1
    port make
    box 0 0 $W 2.5
    label vss c metal1
    port make
    return [list $W $H]
}

gm_draw
