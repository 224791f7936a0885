# ----------------------------------------------------------------------------
# draw.tcl    shared drawing helpers of the layout scripts
# ----------------------------------------------------------------------------

# A wire runs 0.215 um past the centre of a via at its end, so the via
# keeps its 0.085 um end enclosure along the wire.

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.25}] [expr {$y - 0.19}] [expr {$x + 0.25}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.19}] [expr {$x + 0.2}]  [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {layer x0 x1 y {width 0.26}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# tap ring, outer edges given; p on vss, n on a well net
proc ring {well x0 y0 x1 y1} {
    global wall
    if {$well eq "n"} {
        set diff nsd
        set cont nsc
        rect nwell [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]
    } else {
        set diff psd
        set cont psc
    }
    set sides [list \
        $x0 $y0 $x1 [expr {$y0 + $wall}] \
        $x0 [expr {$y1 - $wall}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $wall}] $y1 \
        [expr {$x1 - $wall}] $y0 $x1 $y1]
    foreach {a b c d} $sides {
        rect $diff $a $b $c $d
        rect li  $a $b $c $d
        rect m1  [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
    foreach {a b c d} $sides {
        rect $cont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect mcon  [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

proc pin {name index layer x y} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make $index
}
