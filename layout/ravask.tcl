# ----------------------------------------------------------------------------
# ravask.tcl    top cell of the ravask hard block
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# leaf cells from their own runs, one folder up
foreach cell {divider peak_detector bandpass vm_buffer comparator trim_dac bias} {
    gds read ../$cell.gds
}

file delete -force ravask.mag
load ravask
catch {cellname delete (UNNAMED)}

set scale [magic::i2u 1]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Pins of each leaf, read from its own labels so that a leaf may change size
array set pins_of {
    divider       {coil tap vss}
    peak_detector {vdd vss ib_pd tap env}
    bandpass      {vdd vss env clamp vm inp ib_bp}
    vm_buffer     {vdd vss en ib_vm vm}
    comparator    {vdd vss ib_cmp inp vm vref settle hold inject itrim data en}
    trim_dac      {vdd vss ib_dac trim0 trim1 trim2 trim3 trim4 itrim}
    bias          {vdd vss en ibias ib_pd ib_vm ib_cmp ib_dac ib_bp}
}

# box of a leaf in um
proc extent {cell} {
    global scale
    load $cell
    select top cell
    set values {}
    foreach value [box values] { lappend values [expr {$value * $scale}] }
    load ravask
    return $values
}

# Place a leaf, unturned or turned by 180 degrees, with the lower left
# corner of its box on (x, y), and note its box and pins in um.
proc leaf {name cell orient x y} {
    global scale box_of pin_of pins_of
    lassign [extent $cell] x0 y0 x1 y1
    load $cell
    foreach label $pins_of($cell) {
        findlabel $label
        lassign [box values] lx ly
        set local($label) [list [expr {$lx * $scale}] [expr {$ly * $scale}]]
    }
    load ravask

    box values 0 0 0 0
    if {$orient eq "180"} {
        select cell [getcell $cell 180 child 0 0 parent 0 0]
        set dx [expr {$x + $x1}]
        set dy [expr {$y + $y1}]
    } else {
        select cell [getcell $cell child 0 0 parent 0 0]
        set dx [expr {$x - $x0}]
        set dy [expr {$y - $y0}]
    }
    identify $name
    move to [on_grid $x]um [on_grid $y]um
    select clear

    set box_of($name) [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
    foreach label $pins_of($cell) {
        lassign $local($label) lx ly
        if {$orient eq "180"} {
            set pin_of($name,$label) [list [expr {$dx - $lx}] [expr {$dy - $ly}]]
        } else {
            set pin_of($name,$label) [list [expr {$dx + $lx}] [expr {$dy + $ly}]]
        }
    }
}

proc px {name label} { global pin_of; return [lindex $pin_of($name,$label) 0] }
proc py {name label} { global pin_of; return [lindex $pin_of($name,$label) 1] }
proc left   {name} { global box_of; return [lindex $box_of($name) 0] }
proc bottom {name} { global box_of; return [lindex $box_of($name) 1] }
proc right  {name} { global box_of; return [lindex $box_of($name) 2] }
proc top    {name} { global box_of; return [lindex $box_of($name) 3] }

proc width_of  {cell} { lassign [extent $cell] x0 y0 x1 y1; return [expr {$x1 - $x0}] }
proc height_of {cell} { lassign [extent $cell] x0 y0 x1 y1; return [expr {$y1 - $y0}] }

# pin of an unplaced leaf in its own um
proc local_pin {cell label} {
    global scale
    load $cell
    findlabel $label
    lassign [box values] lx ly
    load ravask
    return [list [expr {$lx * $scale}] [expr {$ly * $scale}]]
}

# Bottom row: V_m buffer and bias. Upper row: the comparator with the trim
# DAC turned above it, and the band-pass with the detector and the divider
# above it. The channel under the upper row carries inp with vm beside it.
set row_y 84.5
leaf xvm     vm_buffer  0 8.0 8.5
leaf xbias   bias       0 150.0 [expr {[top xvm] - [height_of bias]}]
leaf xslicer comparator 0 27.0 $row_y
leaf xfilter bandpass   0 [expr {[right xslicer] + 6.0}] $row_y
leaf xdetector peak_detector 0 [expr {[right xfilter] - [width_of peak_detector]}] \
    [expr {[top xfilter] + 5.72}]

# itrim drops straight from the DAC to the comparator's pin
set itrim_x 22.7
lassign [extent trim_dac] x0 y0 x1 y1
leaf xtrim trim_dac 180 [expr {$itrim_x - $x1 + [lindex [local_pin trim_dac itrim] 0]}] \
    [expr {[top xslicer] + 3.76}]

set tap_x 172.0
lassign [extent divider] x0 y0 x1 y1
leaf xdivider divider 0 [expr {$tap_x - [lindex [local_pin divider tap] 0] + $x0}] \
    [expr {[top xdetector] + 3.27}]

# ----------------------------------------------------------------------------
# Block outline and supply rings
# ----------------------------------------------------------------------------

set block_x1 [expr {[right xfilter] + 9.88}]
set block_y1 [expr {[top xtrim] + 3.66}]

# vss outside on the block edge, vdd inside; both metal 4
proc frame {layer inset width} {
    global block_x1 block_y1
    set a $inset
    set b [expr {$inset + $width}]
    rect $layer $a $a [expr {$block_x1 - $a}] $b
    rect $layer $a [expr {$block_y1 - $b}] [expr {$block_x1 - $a}] [expr {$block_y1 - $a}]
    rect $layer $a $a $b [expr {$block_y1 - $a}]
    rect $layer [expr {$block_x1 - $b}] $a [expr {$block_x1 - $a}] [expr {$block_y1 - $a}]
}
frame m4 0 2.0
frame m4 3.0 2.0

set vss_west  1.0
set vdd_west  4.0
set vss_south 1.0
set vdd_south 4.0
set vss_east  [expr {$block_x1 - 1.0}]
set vdd_east  [expr {$block_x1 - 4.0}]
set vss_north [expr {$block_y1 - 1.0}]
set vdd_north [expr {$block_y1 - 4.0}]

# ----------------------------------------------------------------------------
# Strap helpers
# ----------------------------------------------------------------------------

# second metal runs along x, third along y
proc m2h {y x0 x1} { hwire m2 [expr {min($x0, $x1) - 0.13}] [expr {max($x0, $x1) + 0.13}] $y }
proc m3v {x y0 y1} { vwire m3 $x [expr {min($y0, $y1) - 0.2}] [expr {max($y0, $y1) + 0.2}] 0.4 }
proc m2v {x y0 y1} { vwire m2 $x [expr {min($y0, $y1) - 0.13}] [expr {max($y0, $y1) + 0.13}] }

# Strap through corners {x y ...}: a run along x is second metal, one along
# y third metal, with a via at every inner corner.
proc strap {corners} {
    set count [expr {[llength $corners] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $corners [expr {2 * $index}] [expr {2 * $index + 3}]] x0 y0 x1 y1
        if {$y0 == $y1} { m2h $y0 $x0 $x1 } else { m3v $x0 $y0 $y1 }
        if {$index > 0} { via2 $x0 $y0 }
    }
}

# second metal down to a ring
proc to_ring {x y} {
    via2 $x $y
    via3 $x $y
}

# first metal pad out of a leaf, with the via up to second metal
proc m1_out {x0 y0 x1 y1 x y} {
    rect m1 $x0 $y0 $x1 $y1
    via12 $x $y
}

# ----------------------------------------------------------------------------
# Signal path
# ----------------------------------------------------------------------------

# channel tracks under the upper row, lowest first
set track_ib_bp  70.9
set track_ib_pd  72.0
set track_ib_dac 73.1
set track_ib_cmp 74.2
set track_ibias  75.3
set track_ib_vm  76.4
set track_en     77.5
set track_clamp  78.6
set track_vm     80.4
set track_inp    81.8

# inp, with vm between it and every other track
set x0 [px xslicer inp]
set x1 [px xfilter inp]
m3v $x0 [py xslicer inp] $track_inp
via2 $x0 $track_inp
m2h $track_inp $x0 $x1
via2 $x1 $track_inp
m3v $x1 $track_inp [expr {[py xfilter inp] + 0.3}]

# vm: buffer up to the track, then to the band-pass and the comparator
set vm_west 18.0
set x [px xvm vm]
m3v $x [expr {[py xvm vm] - 0.3}] $track_vm
via2 $x $track_vm
set x [px xfilter vm]
m3v $x [expr {[py xfilter vm] + 0.3}] $track_vm
via2 $x $track_vm
m2h $track_vm $vm_west $x
via2 $vm_west $track_vm
m3v $vm_west $track_vm [py xslicer vm]
via2 $vm_west [py xslicer vm]
m2h [py xslicer vm] $vm_west [expr {[px xslicer vm] + 0.3}]

# env: detector down into the channel over the band-pass, then its pin
set env_y [expr {[top xfilter] + 3.22}]
set x0 [px xdetector env]
set x1 [px xfilter env]
m3v $x0 [expr {[bottom xdetector] + 1.4}] $env_y
via2 $x0 $env_y
m2h $env_y $x0 $x1
via2 $x1 $env_y
m3v $x1 $env_y [expr {[top xfilter] - 0.28}]
via2 $x1 [expr {[top xfilter] - 0.28}]

# tap: detector top, west, then over the divider to its pin
set tap_y [expr {[top xdetector] + 1.4}]
set x0 [px xdetector tap]
m2v $x0 [expr {[py xdetector tap] - 0.3}] $tap_y
m2h $tap_y $x0 $tap_x
via2 $tap_x $tap_y
set y1 [expr {[top xdivider] + 0.5}]
m3v $tap_x $tap_y $y1
via2 $tap_x $y1
m2v $tap_x [expr {[py xdivider tap] - 0.3}] $y1

# itrim: a short drop from the DAC to the comparator
set y [py xslicer itrim]
m3v $itrim_x [expr {[py xtrim itrim] + 0.3}] $y
via2 $itrim_x $y
m2h $y $itrim_x [expr {[px xslicer itrim] + 0.3}]

# ----------------------------------------------------------------------------
# Bias lines, kept off the inp and itrim straps
# ----------------------------------------------------------------------------

# out of the bias cell's top onto a channel track
proc bias_out {pin track layer} {
    set x [px xbias $pin]
    set y [py xbias $pin]
    if {$layer eq "m2"} {
        m2v $x [expr {$y - 0.3}] [expr {$y + 0.6}]
        via2 $x [expr {$y + 0.6}]
        m3v $x [expr {$y + 0.6}] $track
    } else {
        m3v $x [expr {$y - 0.3}] $track
    }
    via2 $x $track
}

# down from a leaf's bottom pin on third metal to a track
proc down_to {name pin track} {
    set x [px $name $pin]
    m3v $x [expr {[py $name $pin] + 0.3}] $track
    via2 $x $track
}

set corridor_cmp [expr {[right xfilter] + 1.5}]
set corridor_dac [expr {[right xfilter] + 2.5}]
set corridor_pd  [expr {[right xfilter] + 3.5}]
set gap_cmp      [expr {[right xslicer] + 2.4}]
set gap_dac      [expr {[right xslicer] + 3.8}]
set over_cmp     [expr {[top xfilter] + 1.22}]
set over_dac     [expr {[top xfilter] + 2.22}]
set over_pd      [expr {[top xfilter] + 4.22}]
set under_dac    [expr {[top xslicer] + 1.26}]
set under_cmp    [expr {[top xslicer] + 2.26}]
set cmp_drop     25.0

# ib_bp straight up to the band-pass
bias_out ib_bp $track_ib_bp m2
m2h $track_ib_bp [px xbias ib_bp] [px xfilter ib_bp]
down_to xfilter ib_bp $track_ib_bp

# ib_pd round the band-pass's east side
bias_out ib_pd $track_ib_pd m2
strap [list [px xbias ib_pd] $track_ib_pd $corridor_pd $track_ib_pd $corridor_pd $over_pd \
    [px xdetector ib_pd] $over_pd]
down_to xdetector ib_pd $over_pd

# ib_dac and ib_cmp round the band-pass, back over it and down the gap
# between comparator and band-pass, then over the comparator
bias_out ib_dac $track_ib_dac m2
strap [list [px xbias ib_dac] $track_ib_dac $corridor_dac $track_ib_dac $corridor_dac $over_dac \
    $gap_dac $over_dac $gap_dac $under_dac [px xtrim ib_dac] $under_dac \
    [px xtrim ib_dac] [expr {[py xtrim ib_dac] + 0.3}]]

bias_out ib_cmp $track_ib_cmp m2
strap [list [px xbias ib_cmp] $track_ib_cmp $corridor_cmp $track_ib_cmp $corridor_cmp $over_cmp \
    $gap_cmp $over_cmp $gap_cmp $under_cmp $cmp_drop $under_cmp \
    $cmp_drop [py xslicer ib_cmp] [expr {[px xslicer ib_cmp] + 0.3}] [py xslicer ib_cmp]]

# ib_vm west to the buffer
bias_out ib_vm $track_ib_vm m2
m2h $track_ib_vm [px xbias ib_vm] [px xvm ib_vm]
via2 [px xvm ib_vm] $track_ib_vm
m3v [px xvm ib_vm] [expr {[py xvm ib_vm] - 0.3}] $track_ib_vm

# ----------------------------------------------------------------------------
# Logic and pins
# ----------------------------------------------------------------------------

# pin on the block edge: a stub of the strap's own metal, labelled
proc edge_pin {name index layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc west_pin {name index y class} {
    m2h $y 0.13 1.0
    edge_pin $name $index m2 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}] $class signal
}

# comparator's logic and reference pins straight out west
foreach {name index class} {vref 4 input settle 7 input hold 9 input inject 10 input data 16 output} {
    set y [py xslicer $name]
    m2h $y 0.13 [expr {[px xslicer $name] + 0.3}]
    west_pin $name $index $y $class
}

# en to the comparator, then down to the buffer and the bias cell
set en_x 12.0
set y [py xslicer en]
m2h $y 0.13 [expr {[px xslicer en] + 0.3}]
west_pin en 6 $y input
via2 $en_x $y
m3v $en_x $y $track_en
via2 $en_x $track_en
m2h $track_en $en_x [px xbias en]
via2 [px xvm en] $track_en
m3v [px xvm en] [expr {[py xvm en] - 0.3}] $track_en
bias_out en $track_en m3

# clamp from the band-pass out west under the channel
down_to xfilter clamp $track_clamp
m2h $track_clamp 0.13 [px xfilter clamp]
west_pin clamp 8 $track_clamp input

# trim code straight out west from the turned DAC
foreach bit {0 1 2 3 4} {
    set y [py xtrim trim$bit]
    m2h $y 0.13 [expr {[px xtrim trim$bit] + 0.3}]
    west_pin trim$bit [expr {11 + $bit}] $y input
}

# ibias east round the bias cell and down to the south edge
set ibias_x [expr {[right xbias] + 3.0}]
bias_out ibias $track_ibias m3
m2h $track_ibias [px xbias ibias] $ibias_x
via2 $ibias_x $track_ibias
m3v $ibias_x 0.2 $track_ibias
edge_pin ibias 5 m3 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] 0.5 input signal

# coil straight up to the north edge
set x [px xdivider coil]
m2v $x [expr {[py xdivider coil] - 0.3}] [expr {$block_y1 - 0.13}]
edge_pin coil 1 m2 [expr {$x - 0.13}] [expr {$block_y1 - 0.5}] [expr {$x + 0.13}] $block_y1 inout signal

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# comparator: second metal pins out west
set y [py xslicer vss]
m2h $y $vss_west [expr {[px xslicer vss] + 0.3}]
to_ring $vss_west $y
set y [py xslicer vdd]
m2h $y $vdd_west [expr {[px xslicer vdd] + 0.3}]
to_ring $vdd_west $y

# band-pass: third metal pins down, then east
foreach {name ring drop} [list vdd $vdd_east 1.3 vss $vss_east 2.1] {
    set x [px xfilter $name]
    set y [expr {[bottom xfilter] - $drop}]
    m3v $x [expr {[py xfilter $name] + 0.3}] $y
    via2 $x $y
    m2h $y $x $ring
    to_ring $ring $y
}

# trim DAC: vdd strip along its bottom, vss ring along its top
set x [expr {[left xtrim] + 0.3}]
set y [expr {[bottom xtrim] + 0.25}]
via12 $x $y h
m2h $y $vdd_west $x
to_ring $vdd_west $y
set x [expr {[left xtrim] + 20.0}]
m1_out [expr {$x - 0.3}] [expr {[top xtrim] - 0.45}] [expr {$x + 0.3}] [expr {[top xtrim] + 0.8}] \
    $x [expr {[top xtrim] + 0.5}]
m2v $x [expr {[top xtrim] + 0.5}] $vss_north
to_ring $x $vss_north

# detector: vss strip out east, vdd up and east
set y [expr {[bottom xdetector] + 2.2}]
set x [expr {[right xdetector] + 0.6}]
m1_out [expr {[right xdetector] - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}] $x $y
m2h $y $x $vss_east
to_ring $vss_east $y
set x [px xdetector vdd]
set y [expr {[top xdetector] + 1.97}]
m2v $x [expr {[py xdetector vdd] - 0.3}] $y
m2h $y $x $vdd_east
to_ring $vdd_east $y

# divider: vss up to the north ring
set x [px xdivider vss]
m2v $x [expr {[py xdivider vss] - 0.3}] $vss_north
to_ring $x $vss_north

# V_m buffer: vdd stacked up to fourth metal over a free part of its
# supply plate, vss from the ring's corner out west
set x [expr {[left xvm] + 50.12}]
set y [expr {[bottom xvm] + 35.72}]
via12 $x $y
via2 $x $y
via3 $x $y
vwire m4 $x $vdd_south $y 0.6
set x [expr {[left xvm] - 0.4}]
set y [expr {[bottom xvm] + 2.6}]
m1_out $x [expr {$y - 0.4}] [expr {[left xvm] + 0.6}] [expr {$y + 0.4}] $x $y
m2h $y $vss_west $x
to_ring $vss_west $y

# bias: vdd plate out west and down, vss plate out south
set x [expr {[left xbias] - 0.7}]
set y [expr {[bottom xbias] + 10.5}]
m1_out [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {[left xbias] + 0.8}] [expr {$y + 0.4}] $x $y
m2v $x $vdd_south $y
to_ring $x $vdd_south
set x [expr {[left xbias] + 12.3}]
set y [expr {[bottom xbias] - 0.6}]
m1_out [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {[bottom xbias] + 0.6}] $x $y
m2v $x $vss_south $y
to_ring $x $vss_south

# supply pins: vss on its ring at the edge, vdd bridged out on fifth metal
edge_pin vss 3 m4 100.0 0 104.0 2.0 inout ground
set x 110.0
rect via4 [expr {$x - 0.59}] [expr {$vdd_south - 0.59}] [expr {$x + 0.59}] [expr {$vdd_south + 0.59}]
edge_pin vdd 2 m5 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] [expr {$vdd_south + 0.8}] inout power

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write ravask
lef write ravask -hide
quit -noprompt
