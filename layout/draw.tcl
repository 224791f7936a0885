# ----------------------------------------------------------------------------
# draw.tcl    shared drawing helpers of the layout scripts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Shapes and vias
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

# first via with its metal, long along x (h) or y (v)
proc via12 {x y {along v}} {
    if {$along eq "h"} {
        set dx 0.215
        set dy 0.13
    } else {
        set dx 0.13
        set dy 0.215
    }
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    via1 $x $y
}

proc hwire {layer x0 x1 y {width 0.26}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# ----------------------------------------------------------------------------
# Rings and pins
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# kit device with its origin on (x, y), one generated cell for each size
proc place {name type x y orient args} {
    global cell_of
    set key "$type $args"
    if {![info exists cell_of($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$type PROBE {*}$args
        set cell_of($key) [instance list celldef PROBE]
        select cell PROBE
        delete
    }
    box values 0 0 0 0
    set where [list child 0 0 parent [on_grid $x]um [on_grid $y]um]
    if {$orient eq "0"} {
        select cell [getcell $cell_of($key) {*}$where]
    } else {
        select cell [getcell $cell_of($key) $orient {*}$where]
    }
    identify $name
    select clear
}

# generated kit device, selected and mirrored east to west on request;
# returns its width and height
proc generate {name type flip args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x0 y0 x1 y1
    set scale [magic::i2u 1]
    return [list [expr {($x1 - $x0) * $scale}] [expr {($y1 - $y0) * $scale}]]
}

# kit device with its box's lower left corner on (x, y)
proc place_box {name type x y flip args} {
    generate $name $type $flip {*}$args
    move to [on_grid $x]um [on_grid $y]um
    select clear
}

# kit device with its box centred on (x, y)
proc centred {name type x y flip args} {
    lassign [generate $name $type $flip {*}$args] width height
    move to [on_grid [expr {$x - $width / 2}]]um [on_grid [expr {$y - $height / 2}]]um
    select clear
}

# ----------------------------------------------------------------------------
# Transistors in a row
# ----------------------------------------------------------------------------

# outline of an unturned device about its origin: half width, diffusion
# bottom and top, gate pad top
proc outline {type w l} {
    if {[string match n* $type]} {
        set half  [expr {$l / 2.0 + 0.29}]
        set shift 0.155
        set pad   0.16
    } else {
        set half  [expr {$l / 2.0 + 0.47}]
        set shift 0.18
        set pad   0.205
    }
    set bottom [expr {-$w / 2.0 - $shift}]
    set top    [expr {$w / 2.0 - $shift}]
    return [list $half $bottom $top [expr {$top + $pad + 0.115}]]
}

# Transistor turned a quarter so that its channel runs up the column, with
# its origin on (x, y). The gate contact lies east of the diffusion, source
# and drain are strips across its ends.
proc unit {name type w l x y} {
    place $name $type $x $y 90 w $w l $l nf 1 guard 0 topc 1 botc 0
}

proc strip_offset {type} {
    return [expr {[string match n* $type] ? 0.155 : 0.18}]
}

# centre line of the source and drain strips of a turned unit
proc strip_x {type x} {
    return [expr {$x - [strip_offset $type]}]
}

# diffusion edges of a turned unit, west then east
proc diffusion {type w x} {
    set offset [strip_offset $type]
    return [list [expr {$x - $w / 2.0 - $offset}] [expr {$x + $w / 2.0 - $offset}]]
}

# centre of the gate contact strip of a turned unit
proc gate_x {type w x} {
    set offset [expr {[string match n* $type] ? 0.12 : 0.14}]
    return [expr {$x + $w / 2.0 + $offset}]
}

# centre of the source or drain strip, side -1 below and 1 above
proc end_y {l y side} {
    return [expr {$y + $side * ($l / 2.0 + 0.145)}]
}

# half height of the gate contact pad
proc pad_half {l} {
    return [expr {max($l / 2.0 - 0.02, 0.145)}]
}

# ----------------------------------------------------------------------------
# Resistor bars
# ----------------------------------------------------------------------------

# pitch of the generator's 0.35 um poly bars
set bar_pitch 0.83

# centre of a bar, counted from the bar centred on first
proc bar_x {first index} {
    global bar_pitch
    return [expr {$first + $index * $bar_pitch}]
}
