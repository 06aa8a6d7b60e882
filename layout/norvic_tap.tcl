# one half of the output tap, drawn twice: the channel-01 switch on outp and
# its dummy on outn. Strips on the inner side (toward the gain stage) carry
# the output, those on the outer side carry chan or, in the dummy, vss.
proc tap_half {cell dummy} {
    load $cell
    set xc 1.5
    set outer [expr {$xc - 0.255}]
    set inner [expr {$xc + 0.255}]
    set width 3.0

    # ties: substrate at the bottom, the n-well's at the top
    rect metal1 0.3 0 2.7 0.6
    tie p 0.3 0 2.7 0.6
    rect nwell 0 3.09 $width 9.1
    rect metal1 0.3 8.2 2.7 8.8
    tie n 0.3 8.2 2.7 8.8

    # nmos under pmos, gates contacted away from each other
    place_cell [device sg13_lv_nmos w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0] $xc 1.905
    place_cell [device sg13_lv_pmos w 4 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0] $xc 5.495
    foreach x [list $outer $inner] {
        rect metal1 [expr {$x - 0.13}] 2.4 [expr {$x + 0.13}] 3.5
    }

    # output: via stack on the inner pmos strip, metal3 out to the inner edge
    rect metal2 [expr {$inner - 0.1}] 4.9 [expr {$inner + 0.1}] 5.9
    cut via1 $inner 5.4
    cut via2 $inner 5.4
    pin [expr {$dummy ? "outn" : "outp"}] metal3 [expr {$inner - 0.15}] 5.25 $width 5.55

    if {$dummy} {
        rect metal1 [expr {$outer - 0.13}] 0.3 [expr {$outer + 0.13}] 1.6
        rect metal1 [expr {$xc - 0.13}] 7.6 [expr {$xc + 0.13}] 8.3
        return
    }

    # chan, out_on and out_b rise on metal3 out of the top
    set top 9.1
    rect metal2 [expr {$outer - 0.1}] 6.1 [expr {$outer + 0.1}] 6.9
    cut via1 $outer 6.5
    cut via2 $outer 6.5
    pin chan metal3 [expr {$outer - 0.15}] 6.35 [expr {$outer + 0.15}] $top

    rect metal1 [expr {$xc - 0.13}] 1.0 [expr {$xc + 0.13}] 1.36
    rect metal2 0.45 1.03 [expr {$xc + 0.15}] 1.33
    cut via1 $xc 1.18
    cut via2 0.6 1.18
    pin out_on metal3 0.45 1.03 0.75 $top

    set gate 1.95
    rect metal1 [expr {$xc - 0.13}] 7.54 [expr {$gate + 0.18}] 8.0
    cut via1 $gate 7.8
    cut via2 $gate 7.8
    rect metal2 [expr {$gate - 0.15}] 7.55 [expr {$gate + 0.15}] 8.05
    pin out_b metal3 [expr {$gate - 0.15}] 7.65 [expr {$gate + 0.15}] $top
}

tap_half norvic_tap_channel 0
tap_half norvic_tap_dummy 1
