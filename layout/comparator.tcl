# ----------------------------------------------------------------------------
# comparator.tcl    layout of the hysteretic slicer comparator
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# MIM sizes (um)
set cd_w 7.6
set cd_l 7.6
set ci_w 13.4
set ci_l 13.4
set ch_w 44.5
set ch_l 44.5
set cr_w 44.5
set cr_l 44.5

# start empty, not from the last run's view
file delete -force comparator.mag
load comparator
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# Rows from the bottom up. A row holds one or more groups, each inside its
# own tap ring: ring net, well (p or n), then devices as
# {name type w l left right gate}. Units named X are dummies on the ring net.
set tail {nfet_01v8 2 2}
set pair {nfet_01v8_lvt 2 1}
set load {pfet_01v8_lvt 4 1}

proc unit {name kind left right gate} {
    return [list $name {*}$kind $left $right $gate]
}

set rows [list]

# tail and bias row
set group [list vss p]
foreach {name right} {X vss MT1 tail MT2 tail MB1 ib_cmp MB2 stage2 MRI ramp_sink
                      MT3 tail MRI2 ramp_sink MB3 stage2 MT4 tail MT5 tail X vss} {
    set input [expr {$name eq "X" ? "vss" : "ib_cmp"}]
    lappend group [unit $name $tail vss $right $input]
}
lappend rows [list $group]

# Input pair: F feedback unit, I fixed inp unit, R inm unit. The two inm
# units sit either side of the centre and both inp groups are mirror
# symmetric about it.
set order {X F I F I F R I R F I F I F X}
array set unit_drain {F feedback I mirror R itrim}
array set unit_gate  {F inpg I inpg R inm}
array set prefix {F MF I MI R MR}
array set count {F 0 I 0 R 0}
set group [list vss p]
foreach code $order {
    if {$code eq "X"} {
        lappend group [unit X $pair vss vss vss]
        continue
    }
    incr count($code)
    lappend group [unit $prefix($code)$count($code) $pair tail $unit_drain($code) $unit_gate($code)]
}
lappend rows [list $group]

# logic, switches and output stage, nfets
lappend rows [list [list vss p \
    {MUD  nfet_01v8     2   2    vss       returned   returned} \
    {MUS  nfet_01v8     2   2    vss       tail       returned} \
    {MTD  nfet_01v8     2   8    vss       dump       ib_cmp} \
    {MRW  nfet_01v8     1   0.15 ramp_sink ramp       decision} \
    {MDN  nfet_01v8     0.5 0.15 vss       decision   stage2} \
    {MEN  nfet_01v8     0.5 0.15 vss       decision_n decision} \
    {MBN  nfet_01v8     0.5 0.15 vss       decision_b decision_n} \
    {MRN  nfet_01v8     0.5 0.5  vss       delayed    ramp} \
    {MAN2 nfet_01v8     1   0.15 vss       stack      delayed} \
    {MAN1 nfet_01v8     1   0.15 stack     data_n     decision} \
    {MON  nfet_01v8     1   0.15 vss       data       data_n} \
    {MCN1 nfet_01v8     0.5 0.15 vss       settle_n   settle} \
    {MCN2 nfet_01v8     0.5 0.15 vss       hold_n     hold} \
    {MJN  nfet_01v8     1   0.15 vss       injection  inject} \
    {MHN1 nfet_01v8_lvt 1   0.5  inpg      inp        hold_n} \
    {MHN2 nfet_01v8_lvt 1   0.5  inpg      held       hold} \
    {MTN  nfet_01v8_lvt 2   0.5  inm       vm         settle} \
    {MTN2 nfet_01v8_lvt 2   0.5  held      vm         settle}]]

# logic, switches and output stage, pfets; the injection inverter's pfet
# sits in its own well on vref
lappend rows [list [list vdd n \
    {MDP  pfet_01v8     1   0.15 vdd       decision   stage2} \
    {MEP  pfet_01v8     1   0.15 vdd       decision_n decision} \
    {MBP  pfet_01v8     1   0.15 vdd       decision_b decision_n} \
    {MPRE pfet_01v8     1   0.15 vdd       ramp       decision} \
    {MRP  pfet_01v8     1   0.5  vdd       delayed    ramp} \
    {MAP1 pfet_01v8     1   0.15 vdd       data_n     decision} \
    {MAP2 pfet_01v8     1   0.15 vdd       data_n     delayed} \
    {MOP  pfet_01v8     2   0.15 vdd       data       data_n} \
    {MCP1 pfet_01v8     1   0.15 vdd       settle_n   settle} \
    {MCP2 pfet_01v8     1   0.15 vdd       hold_n     hold} \
    {MS2  pfet_01v8_lvt 4   1    vdd       stage2     itrim} \
    {MSD  pfet_01v8_lvt 2   0.35 dump      feedback   decision_b} \
    {MSP  pfet_01v8_lvt 2   0.35 mirror    feedback   decision_n} \
    {MDD  pfet_01v8_lvt 8   2    vdd       dump       dump} \
    {MUP  pfet_01v8_lvt 8   2    vdd       returned   dump} \
    {MHP1 pfet_01v8_lvt 1   0.35 inp       inpg       hold} \
    {MHP2 pfet_01v8_lvt 1   0.35 held      inpg       hold_n} \
    {MTP  pfet_01v8_lvt 2   0.35 vm        inm        settle_n} \
    {MTP2 pfet_01v8_lvt 2   0.35 vm        held       settle_n}] \
  [list vref n \
    {MJP  pfet_01v8_lvt 1   0.35 vref      injection  inject}]]

# mirror: diode at the centre, outputs two a side
set group [list vdd n]
foreach {name right} {X vdd MO1 itrim MO2 itrim MD1 mirror MO3 itrim MO4 itrim X vdd} {
    set input [expr {$name eq "X" ? "vdd" : "mirror"}]
    lappend group [unit $name $load vdd $right $input]
}
lappend rows [list $group]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set wall        0.41
set gap         1.0
set margin      1.0
set track_pitch 0.5
set trunk_pitch 0.8
set row_gap     2.0
set group_gap   3.0
set m4_pitch    1.2

# resistor bars, pitch from the generator
set res_bars {-1.245 -0.415 0.415 1.245}
set res_end  {150.005 152.05}
set res_y    2.2
set res_x    [expr {152.05 + 1.2 + $wall}]

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------









# kit device with its origin on (x, y)
proc place {name type x y args} {
    global corner
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set def [instance list celldef $name]
    if {![info exists corner($def)]} {
        box values 0 0 0 0
        set probe [getcell $def child 0 0 parent 0 0]
        select cell $probe
        set corner($def) [lrange [box values] 0 1]
        delete
    }
    set scale [magic::i2u 1]
    lassign $corner($def) x0 y0
    select cell $name
    move to [on_grid [expr {$x + $x0 * $scale}]]um [on_grid [expr {$y + $y0 * $scale}]]um
    select clear
}



# generated device outline: half width, diffusion offset, gate pad offset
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

# ----------------------------------------------------------------------------
# Rows, stubs and tap rings
# ----------------------------------------------------------------------------

# Source and drain stubs run down to the row's lower channel, gate stubs up
# to its upper channel. Each channel has one second metal track per net.

set y_base [expr {$res_y + 1.245 + 1.2 + 2 * $wall + $row_gap + 1.0}]
set x_east 0
set row_index 0

foreach row $rows {
    set lower {}
    set upper {}
    set low_edge 0
    set high_edge 0
    foreach group $row {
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

    # vertical plan of the row
    set ring_low  $y_base
    set y_dev     [expr {$y_base + $wall + 0.5 + ([llength $lower] - 1) * $track_pitch + 0.6 - $low_edge}]
    set ring_high [expr {$y_dev + $high_edge + 0.6 + ([llength $upper] - 1) * $track_pitch + 0.5 + $wall}]
    set bottom_mid [expr {$ring_low + $wall / 2.0}]
    set top_mid    [expr {$ring_high - $wall / 2.0}]
    set index 0
    foreach net $lower {
        set track_y(lower,$row_index,$net) [expr {$y_dev + $low_edge - 0.6 - $index * $track_pitch}]
        incr index
    }
    set index 0
    foreach net $upper {
        set track_y(upper,$row_index,$net) [expr {$y_dev + $high_edge + 0.6 + $index * $track_pitch}]
        incr index
    }

    set x 0
    foreach group $row {
        lassign $group ring_net well
        set ring_west $x
        set edge [expr {$x + $wall + $margin}]
        foreach device [lrange $group 2 end] {
            lassign $device name type w l left right gate
            lassign [outline $type $w $l] half bottom top pad
            set centre [expr {$edge + $half}]
            if {$name eq "X"} {
                set name DUMMY_${row_index}_[incr dummies($row_index)]
            }
            place $name $type $centre $y_dev w $w l $l nf 1 guard 0 topc 1 botc 0

            # source and drain
            set middle [expr {$y_dev + ($bottom + $top) / 2.0}]
            foreach net [list $left $right] side {-1 1} {
                set stub [expr {$centre + $side * ($l / 2.0 + 0.145)}]
                if {$net eq $ring_net} {
                    vwire m1 $stub $bottom_mid $middle
                } else {
                    set y $track_y(lower,$row_index,$net)
                    vwire m1 $stub [expr {$y - 0.215}] $middle
                    via1 $stub $y
                    lappend stubs(lower,$row_index,$net) $stub
                }
            }

            # gate
            set pad_y [expr {$y_dev + $pad}]
            if {$gate eq $ring_net} {
                vwire m1 $centre $pad_y $top_mid
            } else {
                set y $track_y(upper,$row_index,$gate)
                vwire m1 $centre $pad_y [expr {$y + 0.215}]
                via1 $centre $y
                lappend stubs(upper,$row_index,$gate) $centre
            }
            set edge [expr {$centre + $half + $gap}]
        }

        # ring tap onto its own net's track
        set tap [expr {$edge - $gap + 0.8}]
        set y $track_y(upper,$row_index,$ring_net)
        vwire m1 $tap [expr {$y - 0.215}] $top_mid
        via1 $tap $y
        lappend stubs(upper,$row_index,$ring_net) $tap

        set ring_east [expr {$tap + 0.8 + $wall}]
        ring $well $ring_west $ring_low $ring_east $ring_high
        set x_east [expr {max($x_east, $ring_east)}]
        set x [expr {$ring_east + $group_gap}]
    }

    set channels($row_index) [list $lower $upper]
    set y_base [expr {$ring_high + $row_gap}]
    incr row_index
}
set rows_top  [expr {$y_base - $row_gap}]

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------

# Every net on more than one track, or on a port, or on a passive gets a
# third metal trunk east of the rows. vss is the east one because the
# capacitor return rail leaves it eastward.
set ports {vdd vss ib_cmp inp vm vref settle hold inject itrim data}
set passive {vm inm held injection ramp}

foreach name [array names stubs] {
    lassign [split $name ,] channel row_index net
    incr uses($net)
}
set trunk_nets {}
foreach name [lsort [array names stubs]] {
    set net [lindex [split $name ,] 2]
    if {$net eq "vss" || [lsearch $trunk_nets $net] >= 0} continue
    if {$uses($net) > 1 || [lsearch $ports $net] >= 0 || [lsearch $passive $net] >= 0} {
        lappend trunk_nets $net
    }
}
lappend trunk_nets vss

set trunk_x0 [expr {$x_east + 1.5}]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_x0 + $index * $trunk_pitch}]
    set reach($net) {}
    incr index
}
set trunk_x1 [expr {$trunk_x0 + ($index - 1) * $trunk_pitch}]

# channel tracks
foreach name [array names stubs] {
    lassign [split $name ,] channel row_index net
    set xs [lsort -real $stubs($name)]
    set y  $track_y($channel,$row_index,$net)
    if {[info exists trunk_x($net)]} {
        hwire m2 [expr {[lindex $xs 0] - 0.215}] [expr {$trunk_x($net) + 0.25}] $y
        via2 $trunk_x($net) $y
        lappend reach($net) $y
    } else {
        hwire m2 [expr {[lindex $xs 0] - 0.215}] [expr {[lindex $xs end] + 0.215}] $y
    }
}

# ----------------------------------------------------------------------------
# Reference resistor
# ----------------------------------------------------------------------------

# Four 300 um bars in series from vm to inm, both ends on the west side:
# vm at bar 0, links east 0-1, west 1-2, east 2-3, inm at bar 3.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RR l 300 nx 4 guard 0
select cell RR
rotate 90
select cell RR
lassign [box values] x0 y0 x1 y1
set scale [magic::i2u 1]
move to [on_grid [expr {$res_x - ($x1 - $x0) * $scale / 2}]]um [on_grid [expr {$res_y - ($y1 - $y0) * $scale / 2}]]um
select clear

lassign $res_end near far
set west0 [expr {$res_x - $far}]
set west1 [expr {$res_x - $near}]
set east0 [expr {$res_x + $near}]
set east1 [expr {$res_x + $far}]
foreach {first second x0 x1} [list 0 1 $east0 $east1  1 2 $west0 $west1  2 3 $east0 $east1] {
    rect m1 $x0 [expr {$res_y + [lindex $res_bars $first] - 0.125}] \
        $x1 [expr {$res_y + [lindex $res_bars $second] + 0.125}]
}
foreach bar {0 3} net {vm inm} {
    set y [expr {$res_y + [lindex $res_bars $bar]}]
    set x [expr {$west1 - 0.3}]
    hwire m1 [expr {$x - 0.4}] [expr {$x + 0.215}] $y
    via1 $x $y
    hwire m2 [expr {$x - 0.215}] [expr {$trunk_x($net) + 0.25}] $y
    via2 $trunk_x($net) $y
    lappend reach($net) $y
}

set res_ring_x0 [expr {$res_x - $far - 1.2 - $wall}]
set res_ring_x1 [expr {$res_x + $far + 1.2 + $wall}]
set res_ring_y0 [expr {$res_y - 1.245 - 1.2 - $wall}]
set res_ring_y1 [expr {$res_y + 1.245 + 1.2 + $wall}]
ring p $res_ring_x0 $res_ring_y0 $res_ring_x1 $res_ring_y1

# ring up to the vss trunk
set y [expr {$res_ring_y1 - $wall / 2.0}]
via1 $trunk_x(vss) $y
vwire m2 $trunk_x(vss) [expr {$y - 0.215}] [expr {$y + 0.8}]
via2 $trunk_x(vss) [expr {$y + 0.6}]
lappend reach(vss) [expr {$y + 0.6}]

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

# Bottom plates on vss reach a third metal rail that leaves the vss trunk
# eastward. Top plates, and the injection plate of CI, rise on fourth metal
# spurs to nested tracks above the tallest capacitor, one per spur, each
# track lower than those of the spurs east of it.
set rail_y  [expr {$res_ring_y1 + 1.5}]
set cap_y0  [expr {$rail_y + 1.5}]
set cap_x   [expr {$trunk_x1 + 3.0}]
set cap_top 0
set spurs {}
foreach {name w l top bottom} [list \
        CD $cd_w $cd_l ramp vss \
        CI $ci_w $ci_l held injection \
        CH $ch_w $ch_l held vss \
        CR $cr_w $cr_l inm vss] {
    set cx [expr {$cap_x + $w / 2.0 + 0.93}]
    set cy [expr {$cap_y0 + $l / 2.0 + 0.93}]
    place $name cap_mim_m3_1 $cx $cy w $w l $l wmax 50 lmax 50
    lappend spurs [expr {$cx - 1.0}] $cy $top 0.5
    if {$bottom eq "vss"} {
        rect m3 [expr {$cx - 2.0}] [expr {$rail_y - 0.3}] [expr {$cx + 2.0}] [expr {$cy - $l / 2.0}]
    } else {
        lappend spurs [expr {$cx + $w / 2.0 + 0.67}] $cy $bottom 0.48
    }
    set cap_top [expr {max($cap_top, $cy + $l / 2.0 + 0.93)}]
    set cap_x [expr {$cx + $w / 2.0 + 0.93 + 3.0}]
}
set cap_east [expr {$cap_x - 3.0}]
hwire m3 [expr {$trunk_x(vss) - 0.2}] $cap_east $rail_y 0.6
lappend reach(vss) $rail_y

set index 0
foreach {x y net width} $spurs {
    set track [expr {$cap_top + 1.5 + $index * $m4_pitch}]
    vwire m4 $x $y [expr {$track + 0.25}] $width
    hwire m4 [expr {$trunk_x($net) - 0.25}] [expr {$x + $width / 2.0}] $track 0.5
    via3 $trunk_x($net) $track
    lappend reach($net) $track
    incr index
}

# ----------------------------------------------------------------------------
# Trunks, outline and pins
# ----------------------------------------------------------------------------

set cell_top [expr {max($rows_top, $cap_top + 1.5 + $index * $m4_pitch) + 1.0}]
foreach net $ports {
    lappend reach($net) $cell_top
}
foreach net $trunk_nets {
    set ys [lsort -real $reach($net)]
    set top [lindex $ys end]
    if {$top < $cell_top} { set top [expr {$top + 0.3}] }
    vwire m3 $trunk_x($net) [expr {[lindex $ys 0] - 0.3}] $top 0.4
}

set index 1
foreach net $ports {
    pin $net $index m3 $trunk_x($net) [expr {$cell_top - 0.2}]
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write comparator
quit -noprompt
