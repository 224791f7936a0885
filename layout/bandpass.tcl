# ----------------------------------------------------------------------------
# bandpass.tcl    layout of the envelope band-pass and floor clamp
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# start empty, not from the last run's view
file delete -force bandpass.mag
load bandpass
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set wall        0.41
set gap         1.0
set margin      1.0
set track_pitch 0.5
set trunk_pitch 0.8
set group_gap   3.0
set row_gap     1.5

# resistor field: bar length and head span from the generator
set bar_l     50
set bar_count 82
set head_near [expr {$bar_l / 2.0 - 0.055}]
set head_far  [expr {$bar_l / 2.0 + 2.05}]
set bar_clear 1.2

# low-pass column
set lp_l        59
set lp_near     [expr {$lp_l / 2.0 - 0.055}]
set lp_far      [expr {$lp_l / 2.0 + 2.05}]

# MIM units (um) and the gap between their bottom plates
set hp_w     25
set lp_w     16
set cap_gap  1.0
set hp_half  [expr {$hp_w / 2.0 + 0.93}]
set hp_high  [expr {$hp_w / 2.0 + 0.2}]
set lp_half  [expr {$lp_w / 2.0 + 0.93}]
set lp_high  [expr {$lp_w / 2.0 + 0.2}]

# C1 and C2 keep 1.34 um between their capm and the lp2 plate (capm.11)
set lp_gap   1.5

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# via onto a resistor head, widened for its first metal enclosure
proc head_via {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
}

# resistor head to third metal, the second metal running from y0 to y1
proc riser_foot {x y0 y1} {
    head_via $x $y0
    vwire m2 $x [expr {min($y0, $y1) - 0.215}] [expr {max($y0, $y1) + 0.215}]
    via2 $x $y1
}

# ----------------------------------------------------------------------------
# Device row
# ----------------------------------------------------------------------------

# Three groups, each in its own tap ring: ring net, well, then devices as
# {name type w l left right gate}. The floor pair has its own well on the
# tail, apart from the vdd well.
set groups {
    {ib_bp n
        {MFA   pfet_01v8_lvt 2    1    ib_bp sense   inp}
        {MFB   pfet_01v8_lvt 2    1    ib_bp below   floor}}
    {vss p
        {MNCL  nfet_01v8     2    0.15 inp   vm      clamp}
        {MFLA  nfet_01v8     1    2    vss   sense   sense}
        {MFLB  nfet_01v8     1    2    vss   below   sense}
        {MFK   nfet_01v8     0.42 0.15 vss   below   clamp}
        {MNINV nfet_01v8     0.42 0.15 vss   clampb  clamp}
        {MFN1  nfet_01v8     0.42 0.5  vss   below_n below}
        {MFN2  nfet_01v8     0.42 0.15 vss   lift_n  below_n}}
    {vdd n
        {MPCL  pfet_01v8     4    0.15 inp   vm      clampb}
        {MFI   pfet_01v8     0.42 8    inp   lift    lift_n}
        {MFS   pfet_01v8     0.42 0.35 vdd   lift    clamp}
        {MPINV pfet_01v8     0.84 0.35 vdd   clampb  clamp}
        {MFP1  pfet_01v8     0.42 0.5  vdd   below_n below}
        {MFP2  pfet_01v8     0.84 0.35 vdd   lift_n  below_n}}
}

# channel nets: sources and drains below the devices, gates and rings above
set lower {}
set upper {}
set low_edge 0
set high_edge 0
foreach group $groups {
    set ring_net [lindex $group 0]
    if {[lsearch $upper $ring_net] < 0} { lappend upper $ring_net }
    foreach device [lrange $group 2 end] {
        lassign $device name type w l left right gate
        lassign [outline $type $w $l] half bottom top pad
        set low_edge  [expr {min($low_edge, $bottom)}]
        set high_edge [expr {max($high_edge, $pad + 0.115)}]
        foreach net [list $left $right] {
            if {$net ne $ring_net && [lsearch $lower $net] < 0} { lappend lower $net }
        }
        if {$gate ne $ring_net && [lsearch $upper $gate] < 0} { lappend upper $gate }
    }
}

set ring_low  0
set y_dev     [expr {$ring_low + $wall + 0.5 + ([llength $lower] - 1) * $track_pitch + 0.6 - $low_edge}]
set ring_high [expr {$y_dev + $high_edge + 0.6 + ([llength $upper] - 1) * $track_pitch + 0.5 + $wall}]
set bottom_mid [expr {$ring_low + $wall / 2.0}]
set top_mid    [expr {$ring_high - $wall / 2.0}]
set index 0
foreach net $lower {
    set lower_y($net) [expr {$y_dev + $low_edge - 0.6 - $index * $track_pitch}]
    incr index
}
set index 0
foreach net $upper {
    set upper_y($net) [expr {$y_dev + $high_edge + 0.6 + $index * $track_pitch}]
    incr index
}

# Source and drain stubs run down to the lower channel, gate stubs up to
# the upper one, each onto its own net's second metal track.
set x 0
foreach group $groups {
    lassign $group ring_net well
    set ring_west $x
    set edge [expr {$x + $wall + $margin}]
    foreach device [lrange $group 2 end] {
        lassign $device name type w l left right gate
        lassign [outline $type $w $l] half bottom top pad
        set centre [expr {$edge + $half}]
        place $name $type $centre $y_dev 0 w $w l $l nf 1 guard 0 topc 1 botc 0

        set middle [expr {$y_dev + ($bottom + $top) / 2.0}]
        foreach net [list $left $right] side {-1 1} {
            set stub [expr {$centre + $side * ($l / 2.0 + 0.145)}]
            if {$net eq $ring_net} {
                vwire m1 $stub $bottom_mid $middle
            } else {
                set y $lower_y($net)
                vwire m1 $stub [expr {$y - 0.215}] $middle
                via1 $stub $y
                lappend stubs($net,$y) $stub
            }
        }

        set pad_y [expr {$y_dev + $pad}]
        set y $upper_y($gate)
        vwire m1 $centre $pad_y [expr {$y + 0.215}]
        via1 $centre $y
        lappend stubs($gate,$y) $centre
        set edge [expr {$centre + $half + $gap}]
    }

    # ring tap onto its own net's track
    set tap [expr {$edge - $gap + 0.8}]
    set y $upper_y($ring_net)
    vwire m1 $tap [expr {$y - 0.215}] $top_mid
    via1 $tap $y
    lappend stubs($ring_net,$y) $tap

    set ring_east [expr {$tap + 0.8 + $wall}]
    ring $well $ring_west $ring_low $ring_east $ring_high
    set x [expr {$ring_east + $group_gap}]
}
set row_east [expr {$x - $group_gap}]

# ----------------------------------------------------------------------------
# Resistor field
# ----------------------------------------------------------------------------

# 82 bars of 50 um in one generated array, west to east: R_HP as bars 0 to
# 19 (four to a unit), a dummy, the floor divider as bars 21 to 80 (five to
# a unit) and a dummy. Links alternate top and bottom, so both ends of each
# string lie on the bottom side, where the taps leave on third metal.
set field_x0 0
set field_y0 [expr {$ring_high + $row_gap}]
set field_x1 [expr {$field_x0 + 2 * ($wall + $bar_clear) + ($bar_count - 1) * $bar_pitch}]
set field_y1 [expr {$field_y0 + 2 * ($wall + $bar_clear + $head_far)}]
set field_cx [expr {($field_x0 + $field_x1) / 2.0}]
set field_cy [expr {($field_y0 + $field_y1) / 2.0}]

centred RF res_high_po_0p35 $field_cx $field_cy 0 l $bar_l nx $bar_count guard 0
ring p $field_x0 $field_y0 $field_x1 $field_y1

set bar_first [expr {$field_x0 + $wall + $bar_clear}]

set head_top    [list [expr {$field_cy + $head_near}] [expr {$field_cy + $head_far}]]
set head_bottom [list [expr {$field_cy - $head_far}] [expr {$field_cy - $head_near}]]

proc link {first second head} {
    global bar_first
    lassign $head y0 y1
    rect m1 [expr {[bar_x $bar_first $first] - 0.125}] $y0 [expr {[bar_x $bar_first $second] + 0.125}] $y1
}

# R_HP, inp at bar 0 and vm at bar 19
for {set bar 0} {$bar < 19} {incr bar} {
    link $bar [expr {$bar + 1}] [expr {$bar % 2 == 0 ? $head_top : $head_bottom}]
}

# floor divider, vm at bar 21, floor tap at the 35-36 link, vss at bar 80
for {set bar 21} {$bar < 80} {incr bar} {
    link $bar [expr {$bar + 1}] [expr {($bar - 21) % 2 == 0 ? $head_top : $head_bottom}]
}

# dummies and the vss end onto the ring
set ring_top_mid    [expr {$field_y1 - $wall / 2.0}]
set ring_bottom_mid [expr {$field_y0 + $wall / 2.0}]
foreach bar {20 81} {
    vwire m1 [bar_x $bar_first $bar] [lindex $head_top 0] $ring_top_mid 0.25
    vwire m1 [bar_x $bar_first $bar] $ring_bottom_mid [lindex $head_bottom 1] 0.25
}
vwire m1 [bar_x $bar_first 80] $ring_bottom_mid [lindex $head_bottom 1] 0.25

# taps: second metal along the bottom heads and down into the gap above
# the ring, then third metal risers down to the device row
set tap_y      [expr {[lindex $head_bottom 0] + 0.25}]
set riser_top  [expr {[lindex $head_bottom 0] - 0.6}]
set riser_x(inp)   3.0
set riser_x(vm)    [bar_x $bar_first 20]
set riser_x(floor) [expr {([bar_x $bar_first 35] + [bar_x $bar_first 36]) / 2.0}]

head_via [bar_x $bar_first 0] $tap_y
hwire m2 [expr {[bar_x $bar_first 0] - 0.215}] [expr {$riser_x(inp) + 0.13}] $tap_y

head_via [bar_x $bar_first 19] $tap_y
head_via [bar_x $bar_first 21] $tap_y
hwire m2 [expr {[bar_x $bar_first 19] - 0.215}] [expr {[bar_x $bar_first 21] + 0.215}] $tap_y

foreach net {inp vm} {
    vwire m2 $riser_x($net) [expr {$riser_top - 0.19}] [expr {$tap_y + 0.13}]
    via2 $riser_x($net) $riser_top
    set reach($net) [list $riser_top]
}

# The floor tap is 15 bars from vm, so it lies on a top link. Its second
# metal drops over the gap between bars 35 and 36, clear of the bodies.
riser_foot $riser_x(floor) [expr {[lindex $head_top 1] - 0.25}] $riser_top
set reach(floor) [list $riser_top]

# ----------------------------------------------------------------------------
# Low-pass column
# ----------------------------------------------------------------------------

# R1 (west bar) from env at the top to lp1 at the bottom, R2 (east bar)
# from lp1 up to lp2. Its ring shares the field ring's east wall.
set column_x0 [expr {$field_x1 - $wall}]
set column_x1 [expr {$column_x0 + 2 * ($wall + $bar_clear) + $bar_pitch}]
set column_y0 [expr {$field_cy - $lp_far - $bar_clear - $wall}]
set column_y1 [expr {$field_cy + $lp_far + $bar_clear + $wall}]
set r1_x [expr {$column_x0 + $wall + $bar_clear}]
set r2_x [expr {$r1_x + $bar_pitch}]

centred RLP res_high_po_0p35 [expr {($r1_x + $r2_x) / 2.0}] $field_cy 0 l $lp_l nx 2 guard 0
ring p $column_x0 $column_y0 $column_x1 $column_y1

set lp_bottom [list [expr {$field_cy - $lp_far}] [expr {$field_cy - $lp_near}]]
lassign $lp_bottom y0 y1
rect m1 [expr {$r1_x - 0.125}] $y0 [expr {$r2_x + 0.125}] $y1

# env out to the north edge on second metal
set cell_y1 [expr {$column_y1 + 0.5}]
set env_y [expr {$field_cy + $lp_far - 0.25}]
head_via $r1_x $env_y
vwire m2 $r1_x [expr {$env_y - 0.215}] $cell_y1

# lp2 up to fourth metal at R2's top, lp1 at the bottom link
set lp2_y [expr {$field_cy + $lp_near + 0.25}]
riser_foot $r2_x $lp2_y [expr {$lp2_y + 0.7}]
vwire m3 $r2_x [expr {$lp2_y + 0.7}] [expr {$lp2_y + 1.4}] 0.4
via3 $r2_x [expr {$lp2_y + 1.4}]
set lp2_m4_y [expr {$lp2_y + 1.4}]

set lp1_y [expr {$field_cy - $lp_far + 0.25}]
riser_foot [expr {($r1_x + $r2_x) / 2.0}] $lp1_y [expr {$lp1_y + 0.7}]
vwire m3 [expr {($r1_x + $r2_x) / 2.0}] [expr {$lp1_y + 0.7}] [expr {$lp1_y + 1.4}] 0.4
via3 [expr {($r1_x + $r2_x) / 2.0}] [expr {$lp1_y + 1.4}]
set lp1_m4_y [expr {$lp1_y + 1.4}]

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

# C_HP as a 2 x 2 array over the field, west column mirrored so that both
# bottom-plate straps face outwards and the top plates join on fourth
# metal across the middle. C1 and C2 stand east of it, C2 at the top.
set hp_west [expr {$field_x0 + $hp_half}]
set hp_east [expr {$hp_west + 2 * $hp_half + $cap_gap}]
set hp_south [expr {$field_cy - $cap_gap / 2.0 - $hp_high}]
set hp_north [expr {$field_cy + $cap_gap / 2.0 + $hp_high}]
set index 0
foreach {cx cy flip} [list $hp_west $hp_south 1 $hp_east $hp_south 0 \
                           $hp_west $hp_north 1 $hp_east $hp_north 0] {
    incr index
    centred CHP$index cap_mim_m3_1 $cx $cy $flip w $hp_w l $hp_w wmax 50 lmax 50
}
set block_x1 [expr {$hp_east + $hp_half}]
set block_y0 [expr {$hp_south - $hp_high}]
set block_y1 [expr {$hp_north + $hp_high}]

# one bottom plate, one top-plate cross
rect m3 $field_x0 $block_y0 $block_x1 $block_y1
set plate_in [expr {$hp_w / 2.0 - 0.6}]
rect m4 [expr {$hp_west + $plate_in - 2.0}] [expr {$hp_south - 1.0}] \
    [expr {$hp_east - $plate_in + 2.0}] [expr {$hp_south + 1.0}]
rect m4 [expr {$hp_west + $plate_in - 2.0}] [expr {$hp_north - 1.0}] \
    [expr {$hp_east - $plate_in + 2.0}] [expr {$hp_north + 1.0}]
rect m4 [expr {$hp_west - 1.0}] [expr {$hp_south + $plate_in - 2.0}] \
    [expr {$hp_west + 1.0}] [expr {$hp_north - $plate_in + 2.0}]
rect m4 [expr {$hp_east - 1.0}] [expr {$hp_south + $plate_in - 2.0}] \
    [expr {$hp_east + 1.0}] [expr {$hp_north - $plate_in + 2.0}]

# inp down from the south-west plate onto its riser
set inp_via_y [expr {$riser_top - 0.7}]
vwire m4 $riser_x(inp) [expr {$inp_via_y - 0.25}] [expr {$hp_south - $hp_w / 2.0 + 0.6}] 0.5
via3 $riser_x(inp) $inp_via_y

set lp_x  [expr {$block_x1 + $lp_gap + $lp_half}]
set c2_y  [expr {$block_y1 - $lp_high}]
set c1_y  [expr {$block_y0 + $lp_high}]
centred C2 cap_mim_m3_1 $lp_x $c2_y 0 w $lp_w l $lp_w
centred C1 cap_mim_m3_1 $lp_x $c1_y 0 w $lp_w l $lp_w

# C2 top plate onto the C_HP bottom-plate strap, and up to R2
rect m4 [expr {$block_x1 - 0.6}] [expr {$c2_y - 2.0}] [expr {$lp_x - $lp_w / 2.0 + 1.0}] [expr {$c2_y + 2.0}]
vwire m4 [expr {$lp_x - 2.0}] [expr {$c2_y + $lp_w / 2.0 - 0.6}] [expr {$lp2_m4_y + 0.25}] 0.5
hwire m4 [expr {$lp_x - 2.25}] [expr {$r2_x + 0.25}] $lp2_m4_y 0.5

# C1 top plate down to the lp1 link
vwire m4 [expr {$lp_x - 2.0}] [expr {$lp1_m4_y - 0.25}] [expr {$c1_y - $lp_w / 2.0 + 0.6}] 0.5
hwire m4 [expr {$lp_x - 2.25}] [expr {($r1_x + $r2_x) / 2.0 + 0.25}] $lp1_m4_y 0.5

# C1 and C2 bottom plates onto the field ring
set plate_x [expr {$lp_x - 4.0}]
foreach {y0 y1} [list $block_y1 $ring_top_mid $ring_bottom_mid $block_y0] {
    vwire m3 $plate_x [expr {min($y0, $y1) - 0.2}] [expr {max($y0, $y1) + 0.2}] 0.6
}
foreach y [list $ring_top_mid $ring_bottom_mid] {
    via1 $plate_x $y
    via2 $plate_x $y
}

# ----------------------------------------------------------------------------
# Trunks and risers
# ----------------------------------------------------------------------------

# Ports and nets on both channels get a third metal trunk east of the row.
# inp, vm and floor ride their field risers instead.
set trunk_x0 [expr {$row_east + 1.5}]
set index 0
foreach net {clamp clampb sense below below_n lift_n ib_bp vdd vss} {
    set riser_x($net) [expr {$trunk_x0 + $index * $trunk_pitch}]
    if {![info exists reach($net)]} { set reach($net) {} }
    incr index
}

# tracks out to their riser, via at each
foreach name [array names stubs] {
    lassign [split $name ,] net y
    set xs [lsort -real $stubs($name)]
    if {[info exists riser_x($net)]} {
        set west [expr {min([lindex $xs 0] - 0.215, $riser_x($net) - 0.25)}]
        set east [expr {max([lindex $xs end] + 0.215, $riser_x($net) + 0.25)}]
        hwire m2 $west $east $y
        via2 $riser_x($net) $y
        lappend reach($net) $y
    } else {
        hwire m2 [expr {[lindex $xs 0] - 0.215}] [expr {[lindex $xs end] + 0.215}] $y
    }
}

# vss trunk up to the field ring
via1 $riser_x(vss) $ring_bottom_mid
via2 $riser_x(vss) $ring_bottom_mid
lappend reach(vss) $ring_bottom_mid

set ports {vdd vss env clamp vm inp ib_bp}
foreach net {clamp vm inp ib_bp vdd vss} {
    lappend reach($net) 0
}
foreach net [array names riser_x] {
    set ys [lsort -real $reach($net)]
    set low [lindex $ys 0]
    if {$low > 0} { set low [expr {$low - 0.3}] }
    vwire m3 $riser_x($net) $low [expr {[lindex $ys end] + 0.3}] 0.4
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set index 1
foreach net $ports {
    if {$net eq "env"} {
        pin env $index m2 $r1_x [expr {$cell_y1 - 0.2}]
    } else {
        pin $net $index m3 $riser_x($net) 0.2
    }
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write bandpass
quit -noprompt
