proc um {value} {
    return [format %.3fum $value]
}

# coordinates go to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [snap [expr {min($x1, $x2)}]]] [um [snap [expr {min($y1, $y2)}]]] \
        [um [snap [expr {max($x1, $x2)}]]] [um [snap [expr {max($y1, $y2)}]]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2
}

# one generated cell per parameter set
proc device {generator args} {
    global devices
    set key [list $generator {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$generator {*}$args]
    }
    return $devices($key)
}

proc place_cell {cell x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal lower up to metal upper, with square pads
proc stack {x y lower upper {pad 0.6} {size 0.3}} {
    for {set level $lower} {$level <= $upper} {incr level} {
        cut metal$level $x $y [expr {$pad / 2.0}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        cut via$level $x $y [expr {$size / 2.0}]
    }
}

# substrate (p) or well (n) tie, the contact 0.1 um inside its diffusion
proc tie {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psubdiff n nsubdiff} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect ${diffusion}cont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
