# ----------------------------------------------------------------------------
# comparator.tcl    layout of the hysteretic slicer comparator
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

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

proc entry {name kind left right gate} {
    return [list $name {*}$kind $left $right $gate]
}

set rows [list]

# logic, switches and stage2 sinks, nfets
lappend rows [list [list vss p \
    {MB2  nfet_01v8     2    2    vss       stage2     ib_cmp} \
    {MB3  nfet_01v8     2    2    vss       stage2     ib_cmp} \
    {MDN  nfet_01v8     0.5  0.15 vss       decision   stage2} \
    {MEN  nfet_01v8     0.5  0.15 vss       decision_n decision} \
    {MBN  nfet_01v8     0.5  0.15 vss       decision_b decision_n} \
    {MRW  nfet_01v8     1    0.15 ramp_sink ramp       decision} \
    {MRN  nfet_01v8     0.5  0.5  vss       delayed    ramp} \
    {MAN2 nfet_01v8     1    0.15 vss       stack      delayed} \
    {MAN1 nfet_01v8     1    0.15 stack     data_n     decision} \
    {MON  nfet_01v8     1    0.15 vss       data       data_n} \
    {MCN1 nfet_01v8     0.5  0.15 vss       settle_n   settle} \
    {MCN2 nfet_01v8     0.5  0.15 vss       hold_n     hold} \
    {MJN  nfet_01v8     1    0.15 vss       injection  inject} \
    {MTN2 nfet_01v8_lvt 2    0.5  held      vm         settle} \
    {MTN  nfet_01v8_lvt 2    0.5  inm       vm         settle} \
    {MHN2 nfet_01v8_lvt 1    0.5  inpg      held       hold} \
    {MHN1 nfet_01v8_lvt 1    0.5  inpg      inpf       hold_n} \
    {MTD  nfet_01v8     2    8    vss       dump       ib_cmp}]]

# logic, switches and stage2 pull-up, pfets, with the injection inverter's
# pfet in its own well on vref
lappend rows [list \
  [list vref n \
    {MJP  pfet_01v8_lvt 1    0.35 vref      injection  inject}] \
  [list vdd n \
    {MKP  pfet_01v8     0.42 0.35 vdd       stage2     en} \
    {MDP  pfet_01v8     1    0.35 vdd       decision   stage2} \
    {MEP  pfet_01v8     1    0.35 vdd       decision_n decision} \
    {MBP  pfet_01v8     1    0.35 vdd       decision_b decision_n} \
    {MPRE pfet_01v8     1    0.35 vdd       ramp       decision} \
    {MRP  pfet_01v8     1    0.5  vdd       delayed    ramp} \
    {MAP2 pfet_01v8     1    0.35 vdd       data_n     delayed} \
    {MAP1 pfet_01v8     1    0.35 vdd       data_n     decision} \
    {MOP  pfet_01v8     2    0.35 vdd       data       data_n} \
    {MCP1 pfet_01v8     1    0.35 vdd       settle_n   settle} \
    {MCP2 pfet_01v8     1    0.35 vdd       hold_n     hold} \
    {MTP2 pfet_01v8_lvt 2    0.35 vm        held       settle_n} \
    {MTP  pfet_01v8_lvt 2    0.35 vm        inm        settle_n} \
    {MHP2 pfet_01v8_lvt 1    0.35 held      inpg       hold_n} \
    {MHP1 pfet_01v8_lvt 1    0.35 inpf      inpg       hold}]]

# mirror about its diode, then the second stage and the feedback steering
# and dump devices
set group [list vdd n \
    {MS2  pfet_01v8_lvt 4    1    vdd       stage2     itrim}]
foreach {name right} {X vdd MO1 itrim MO2 itrim MD1 mirror MO3 itrim MO4 itrim X vdd} {
    set input [expr {$name eq "X" ? "vdd" : "mirror"}]
    lappend group [entry $name $load vdd $right $input]
}
lappend group \
    {MSP  pfet_01v8_lvt 2    0.35 mirror    feedback   decision_n} \
    {MSD  pfet_01v8_lvt 2    0.35 dump      feedback   decision_b} \
    {MDD  pfet_01v8_lvt 8    2    vdd       dump       dump} \
    {MUP  pfet_01v8_lvt 8    2    vdd       returned   dump}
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
        lappend group [entry X $pair vss vss vss]
        continue
    }
    incr count($code)
    lappend group [entry $prefix($code)$count($code) $pair tail $unit_drain($code) $unit_gate($code)]
}
lappend group \
    {MUS  nfet_01v8     2    2    vss       tail       returned} \
    {MUD  nfet_01v8     2    2    vss       returned   returned}
set group [linsert $group 2 \
    {MCL  nfet_01v8     0.42 1    vdd       itrim      vdd}]
lappend rows [list $group]

# tail and bias row
set group [list vss p]
foreach {name right} {X vss MT1 tail MT2 tail MB1 ib_cmp MRI ramp_sink MT3 tail
                      MRI2 ramp_sink MT4 tail MT5 tail X vss} {
    set input [expr {$name eq "X" ? "vss" : "ib_cmp"}]
    lappend group [entry $name $tail vss $right $input]
}
lappend rows [list $group]

# rows whose rings share a wall with the one below (the lowest with the
# resistor ring)
set shared {1 0 1 0 1}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

set wall        0.41
set gap         1.0
set margin      1.0
set track_pitch 0.5
set row_gap     1.0
set group_gap   3.0

# cell edges, set by the n-well (west) and the resistor ring's implant (south)
set west_edge   -0.3
set south_edge  -0.125

# vertical spacing (centre to centre)
set clearance          0.8
set critical_clearance 1.4
set coupled_clearance  2.5

# Wiring on these nets sets the decision time, so they are placed first.
# The pairs swing in opposite directions, so a few fF between them cost
# several times as much as the same to ground.
set critical {itrim stage2 mirror decision decision_n decision_b inpg inpf}
set coupled_pairs {
    {itrim mirror} {itrim stage2} {itrim feedback} {itrim decision_n}
    {stage2 decision} {stage2 decision_b} {decision decision_n}
    {decision_n decision_b}
}

# ports in the subcircuit's order, with the way each leaves the cell: west
# on a channel track or a ring wall, or south on a vertical
set ports {vdd vss ib_cmp inp vm vref settle hold inject itrim data en}
array set exit {
    vdd     {wall 2}
    vss     {wall 0}
    ib_cmp  {track 4 upper}
    inp     {south}
    vm      {track 0 lower}
    vref    {wall 1}
    settle  {track 0 upper}
    hold    {track 0 upper}
    inject  {track 1 upper}
    itrim   {track 3 lower}
    data    {track 0 lower}
    en      {track 1 upper}
}

# resistor bars, R_ref from vm (bar 0) to inm and RF from inp (bar 0, south
# end) to inpf, 0.83 um apart as the generator draws them
set ref_bars    32
set ref_length  37.5
set pole_bars   5
set pole_length 24
set res_margin  1.2
set res_gap     1.0

# MIM capacitors: w, l, top plate, bottom plate
array set mim {
    CH {44.5 44.5 held vss}
    CR {44.5 44.5 inm  vss}
    CI {13.4 13.4 held injection}
    CF {9.6  9.6  inpf vss}
    CD {11.9 11.9 ramp vss}
}
set mim_gap 1.6

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc coupled {a b} {
    global coupled_pairs
    return [expr {[lsearch $coupled_pairs [list $a $b]] >= 0 || [lsearch $coupled_pairs [list $b $a]] >= 0}]
}

# via stack from a ring wall up to third metal
proc wall_tap {x y} {
    via1 $x $y
    via2 $x $y
}

proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# ----------------------------------------------------------------------------
# Resistor tier
# ----------------------------------------------------------------------------

# The tier under the rows holds the two resistors in one tap ring and the
# three small capacitors in a column east of it. Its heights are fixed here,
# so its connection points carry plain y values, and rows get levels later.
set bar_height  [expr {$ref_length + 4.16}]
set pole_height [expr {$pole_length + 4.16}]
set res_x0      [expr {$wall + $res_margin}]
set res_y0      [expr {$wall + $res_margin}]
set pole_x0     [expr {$res_x0 + ($ref_bars - 1) * $bar_pitch + 0.35 + $res_gap}]
set pole_y0     [expr {$res_y0 + $bar_height - $pole_height}]
set res_ring_x1 [expr {$pole_x0 + ($pole_bars - 1) * $bar_pitch + 0.35 + $res_margin + $wall}]
set res_ring_y1 [expr {$res_y0 + $bar_height + $res_margin + $wall}]

set ref_first   [expr {$res_x0 + 0.175}]
set pole_first  [expr {$pole_x0 + 0.175}]
set pad_top    [expr {$res_y0 + $bar_height - 1.08}]
set pad_bottom [expr {$pole_y0 + 1.08}]

# small capacitors, CI flipped so that its bottom plate contact faces west
set column_x0 [expr {$res_ring_x1 + 0.9}]
set y [expr {$res_ring_y1 - $wall - 0.5}]
foreach name {CI CF CD} {
    lassign $mim($name) w l
    set mim_y1($name) $y
    set mim_y0($name) [expr {$y - $l - 0.4}]
    set y [expr {$mim_y0($name) - $mim_gap}]
}

# CI's plate keeps 1.34 um from the rail, which is not its bottom plate
proc column_x {rail_x} {
    global mim mim_x0
    foreach name {CI CF CD} {
        lassign $mim($name) w
        set mim_x0($name) [expr {$rail_x - 0.2 - $w - 1.86}]
    }
    set mim_x0(CI) [expr {$mim_x0(CI) - 1.4}]
    return $mim_x0(CI)
}
lassign $mim(CI) w
set rail_x [expr {$column_x0 + $w + 1.86 + 1.4 + 0.2}]
column_x $rail_x

# ----------------------------------------------------------------------------
# Rows: x plan
# ----------------------------------------------------------------------------

# Levels order the connection points from the bottom up before any row has
# a height: row r has its bottom wall at 5r, lower channel at 5r + 1,
# device band at 5r + 2, upper channel at 5r + 3 and top wall at 5r + 4.
# Tier points sit below 0.
proc level {row part} {
    return [expr {5 * $row + [dict get {bottom 0 lower 1 devices 2 upper 3 top 4} $part]}]
}
proc tier_level {y} {
    return [expr {$y - 1000.0}]
}

# device centres of a row that starts at x
proc centres {row x} {
    global wall margin gap group_gap
    set result {}
    foreach group $row {
        set edge [expr {$x + $wall + $margin}]
        foreach device [lrange $group 2 end] {
            lassign $device name type w l
            lassign [outline $type $w $l] half
            dict set result $name [expr {$edge + $half}]
            set edge [expr {$edge + 2 * $half + $gap}]
        }
        set x [expr {$edge - $gap + $margin + $wall + $group_gap}]
    }
    return $result
}

# the mirror diode sits over the centre unit of the pair
set row_count [llength $rows]
set row_start [lrepeat $row_count 0]
lset row_start 2 [expr {[dict get [centres [lindex $rows 3] 0] MI3] - [dict get [centres [lindex $rows 2] 0] MD1]}]

set x_east 0
set row_index 0
foreach row $rows {
    set x [lindex $row_start $row_index]
    set group_index 0
    foreach group $row {
        set ring_net [lindex $group 0]
        set ring_west $x
        set edge [expr {$x + $wall + $margin}]
        set devices {}
        foreach device [lrange $group 2 end] {
            lassign $device name type w l left right gate
            lassign [outline $type $w $l] half
            set centre [expr {$edge + $half}]
            lappend devices [list $device $centre]
            foreach net [list $left $right] side {-1 1} {
                if {$net ne $ring_net} {
                    set stub [expr {$centre + $side * ($l / 2.0 + 0.145)}]
                    lappend points($net) [list [level $row_index lower] $stub stub]
                    lappend obstacles [list $net $stub [level $row_index lower] [level $row_index devices]]
                    lappend stubs(lower,$row_index,$net) $stub
                }
            }
            if {$gate ne $ring_net} {
                lappend points($gate) [list [level $row_index upper] $centre stub]
                lappend obstacles [list $gate $centre [level $row_index devices] [level $row_index upper]]
                lappend stubs(upper,$row_index,$gate) $centre
            }
            set edge [expr {$centre + $half + $gap}]
        }
        set ring_east [expr {$edge - $gap + $margin + $wall}]
        set groups($row_index,$group_index) [list $ring_net [lindex $group 1] $ring_west $ring_east $devices]
        lappend rings($ring_net) [list $row_index $ring_west $ring_east]
        set x_east [expr {max($x_east, $ring_east)}]
        set x [expr {$ring_east + $group_gap}]
        incr group_index
    }
    set group_count($row_index) $group_index
    incr row_index
}
set rail_x [expr {max($rail_x, $x_east + 1.0)}]
set column_x0 [column_x $rail_x]

# ----------------------------------------------------------------------------
# Verticals
# ----------------------------------------------------------------------------

# Every net that meets more than one level gets one third metal vertical.
# A resistor end pins it, a capacitor plate keeps it west of the capacitor
# column and a ring wall keeps it within the ring.
set res_west  [bar_x $ref_first 0]
set res_east  [bar_x $ref_first [expr {$ref_bars - 1}]]
set pole_west [bar_x $pole_first 0]
set pole_east [bar_x $pole_first [expr {$pole_bars - 1}]]
lappend points(vm)   [list [tier_level $pad_top] $res_west pin]
lappend points(inm)  [list [tier_level $pad_top] $res_east pin]
lappend points(inp)  [list [tier_level $pad_bottom] $pole_west pin]
lappend points(inp)  [list [tier_level $south_edge] $pole_west pin]
lappend points(inpf) [list [tier_level $pad_top] $pole_east pin]

# capacitor taps in the tier, by y: plate jogs run east on fourth metal,
# held's in the gap under CI
foreach name {CD CF CI} {
    set jog($name) [expr {($mim_y0($name) + $mim_y1($name)) / 2.0}]
}
set jog(held) [expr {$mim_y0(CI) - $mim_gap / 2.0}]
foreach {net y} [list [lindex $mim(CD) 2] $jog(CD) [lindex $mim(CF) 2] $jog(CF) \
                      [lindex $mim(CI) 3] $jog(CI) held $jog(held)] {
    lappend points($net) [list [tier_level $y] {} west]
}

# Ring nets. Every vss ring joins the rail, so a vss vertical serves stubs
# alone and takes the nearest wall. Any other ring net joins all its rings,
# each at its wall nearer the middle of the span.
foreach net [array names rings] {
    set levels {}
    if {[info exists points($net)]} {
        foreach point $points($net) { lappend levels [lindex $point 0] }
    } elseif {$net eq "vss" || [llength $rings($net)] < 2} {
        continue
    } else {
        foreach ring $rings($net) { lappend levels [level [lindex $ring 0] devices] }
    }
    set centre [expr {([tcl::mathfunc::min {*}$levels] + [tcl::mathfunc::max {*}$levels]) / 2.0}]
    set walls {}
    foreach ring $rings($net) {
        lassign $ring row_index west east
        set bottom [level $row_index bottom]
        set top    [level $row_index top]
        set near   [expr {abs($bottom - $centre) < abs($top - $centre) ? $bottom : $top}]
        lappend walls [list $near [list $west $east] wall [expr {abs($near - $centre)}]]
    }
    if {$net eq "vss"} {
        set walls [lrange [lsort -real -index 3 $walls] 0 0]
    }
    foreach wall_point $walls { lappend points($net) [lrange $wall_point 0 2] }
}

# The x that adds the least track length, since a track must reach the
# vertical from its own stubs. Of equal ones the nearest the median wins.
proc shortest {net median} {
    global stubs ports exit west_edge
    set bounds {}
    set candidates {}
    foreach name [array names stubs *,$net] {
        lassign [split $name ,] channel row_index
        set xs $stubs($name)
        if {[lsearch $ports $net] >= 0 && $exit($net) eq [list track $row_index $channel]} {
            lappend xs $west_edge
        }
        set from [tcl::mathfunc::min {*}$xs]
        set to   [tcl::mathfunc::max {*}$xs]
        lappend bounds [list $from $to]
        lappend candidates $from $to
    }
    set best {}
    foreach x $candidates {
        set cost 0
        foreach bound $bounds {
            lassign $bound from to
            set cost [expr {$cost + max(0, $from - $x, $x - $to)}]
        }
        set key [list $cost [expr {abs($x - $median)}]]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0] - 1e-6 ||
                (abs([lindex $key 0] - [lindex $best 0]) < 1e-6 && [lindex $key 1] < [lindex $best 1])} {
            set best [concat $key $x]
        }
    }
    return [lindex $best 2]
}

set placed {}
proc free {x low high net} {
    global placed obstacles clearance critical_clearance coupled_clearance critical
    foreach other $placed {
        lassign $other other_net other_x other_low other_high
        if {$other_high < $low || $other_low > $high} continue
        set need $clearance
        if {[lsearch $critical $net] >= 0 || [lsearch $critical $other_net] >= 0} {
            set need $critical_clearance
        }
        if {[coupled $net $other_net]} { set need $coupled_clearance }
        if {abs($other_x - $x) < $need} { return 0 }
    }
    foreach other $obstacles {
        lassign $other other_net other_x other_low other_high
        if {$other_high < $low || $other_low > $high || ![coupled $net $other_net]} continue
        if {abs($other_x - $x) < 1.0} { return 0 }
    }
    return 1
}

# pinned nets first, then the critical ones
set order {vm inm inp inpf}
foreach net $critical { if {[lsearch $order $net] < 0} { lappend order $net } }
foreach net [lsort [array names points]] {
    if {[lsearch $order $net] < 0} { lappend order $net }
}

foreach net $order {
    set levels {}
    set xs {}
    set pinned {}
    set low_x 0.8
    set high_x [expr {$rail_x - 1.0}]
    foreach point $points($net) {
        lassign $point point_level x kind
        lappend levels $point_level
        switch $kind {
            stub { lappend xs $x }
            pin  { set pinned $x }
            wall {
                set low_x  [expr {max($low_x, [lindex $x 0] + 1.0)}]
                set high_x [expr {min($high_x, [lindex $x 1] - 1.0)}]
            }
            west { set high_x [expr {min($high_x, $column_x0 - 0.8)}] }
        }
    }
    set levels [lsort -unique -real $levels]
    if {[llength $levels] < 2} continue
    set low  [lindex $levels 0]
    set high [lindex $levels end]

    if {$pinned ne ""} {
        set x $pinned
        if {![free $x $low $high $net]} { error "the pinned vertical of $net collides" }
    } else {
        set preferred [expr {[llength $xs] ? [shortest $net [median $xs]] : ($low_x + $high_x) / 2.0}]
        set preferred [expr {min(max($preferred, $low_x), $high_x)}]
        set x {}
        for {set step 0} {$step < 2000} {incr step} {
            foreach sign {1 -1} {
                set candidate [expr {$preferred + $sign * $step * 0.05}]
                if {$candidate < $low_x || $candidate > $high_x} continue
                if {[free $candidate $low $high $net]} {
                    set x $candidate
                    break
                }
            }
            if {$x ne ""} break
        }
        if {$x eq ""} { error "no room for the vertical of $net" }
    }
    set x [on_grid $x]
    set vertical($net) $x
    lappend placed [list $net $x $low $high]
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

# Greedy packing, critical nets first so that they take the tracks next to
# the devices. Port exits run the track out to the west edge. Nets of a
# coupled pair never run on neighbouring tracks where their spans overlap,
# because a few fF between them cost more than the same to ground.
foreach name [array names stubs] {
    lassign [split $name ,] channel row_index net
    set xs $stubs($name)
    if {[info exists vertical($net)]} { lappend xs $vertical($net) }
    set from [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set to   [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {[lsearch $ports $net] >= 0 && $exit($net) eq [list track $row_index $channel]} {
        set from $west_edge
    }
    set span($name) [list $from $to]
    lappend channel_nets($channel,$row_index) $net
}

proc fits {tracks index from to net} {
    if {$index < [llength $tracks]} {
        foreach interval [lindex $tracks $index] {
            lassign $interval other_from other_to
            if {$from < $other_to + 0.3 && $to > $other_from - 0.3} { return 0 }
        }
    }
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $tracks]} continue
        foreach interval [lindex $tracks $neighbour] {
            lassign $interval other_from other_to other_net
            if {[coupled $net $other_net] && $from < $other_to && $to > $other_from} { return 0 }
        }
    }
    return 1
}

for {set row_index 0} {$row_index < $row_count} {incr row_index} {
    foreach channel {lower upper} {
        set key $channel,$row_index
        set tracks {}
        if {![info exists channel_nets($key)]} {
            set track_count($key) 0
            continue
        }
        set first {}
        set rest {}
        foreach net $channel_nets($key) {
            if {[lsearch $critical $net] >= 0} { lappend first $net } else { lappend rest $net }
        }
        set by_start {}
        foreach net $rest { lappend by_start [list $net [lindex $span($key,$net) 0]] }
        set ordered $first
        foreach entry [lsort -real -index 1 $by_start] { lappend ordered [lindex $entry 0] }
        foreach net $ordered {
            lassign $span($key,$net) from to
            set index 0
            while {![fits $tracks $index $from $to $net]} { incr index }
            while {[llength $tracks] <= $index} { lappend tracks {} }
            set intervals [lindex $tracks $index]
            lappend intervals [list $from $to $net]
            lset tracks $index $intervals
            set track_index($key,$net) $index
        }
        set track_count($key) [llength $tracks]
    }
}

# ----------------------------------------------------------------------------
# Rows: y plan and drawing
# ----------------------------------------------------------------------------

set y_base [expr {$res_ring_y1 - $wall}]
set level_y([level 0 bottom]) [expr {$y_base + $wall / 2.0}]
for {set row_index 0} {$row_index < $row_count} {incr row_index} {
    if {$row_index > 0} {
        set y_base [expr {[lindex $shared $row_index] ? $ring_high - $wall : $ring_high + $row_gap}]
        set level_y([level $row_index bottom]) [expr {$y_base + $wall / 2.0}]
    }
    set low_edge 0
    set high_edge 0
    for {set group_index 0} {$group_index < $group_count($row_index)} {incr group_index} {
        foreach entry [lindex $groups($row_index,$group_index) 4] {
            lassign [lindex $entry 0] name type w l
            lassign [outline $type $w $l] -> bottom top pad
            set low_edge  [expr {min($low_edge, $bottom)}]
            set high_edge [expr {max($high_edge, $pad + 0.115)}]
        }
    }
    set lower [expr {max(1, $track_count(lower,$row_index))}]
    set upper [expr {max(1, $track_count(upper,$row_index))}]
    set ring_low  $y_base
    set y_dev     [expr {$y_base + $wall + 0.5 + ($lower - 1) * $track_pitch + 0.6 - $low_edge}]
    set ring_high [expr {$y_dev + $high_edge + 0.6 + ($upper - 1) * $track_pitch + 0.5 + $wall}]
    set bottom_mid [expr {$ring_low + $wall / 2.0}]
    set top_mid    [expr {$ring_high - $wall / 2.0}]
    set level_y([level $row_index devices]) $y_dev
    set level_y([level $row_index top]) $top_mid
    set row_y($row_index) [list $ring_low $ring_high $y_dev]

    foreach name [array names track_index lower,$row_index,*] {
        set track_y($name) [expr {$y_dev + $low_edge - 0.6 - $track_index($name) * $track_pitch}]
    }
    foreach name [array names track_index upper,$row_index,*] {
        set track_y($name) [expr {$y_dev + $high_edge + 0.6 + $track_index($name) * $track_pitch}]
    }

    for {set group_index 0} {$group_index < $group_count($row_index)} {incr group_index} {
        lassign $groups($row_index,$group_index) ring_net well ring_west ring_east devices
        foreach entry $devices {
            lassign $entry device centre
            lassign $device name type w l left right gate
            lassign [outline $type $w $l] half bottom top pad
            if {$name eq "X"} {
                set name DUMMY_${row_index}_[incr dummies($row_index)]
            }
            place $name $type $centre $y_dev 0 w $w l $l nf 1 guard 0 topc 1 botc 0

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
            }
        }
        ring $well $ring_west $ring_low $ring_east $ring_high
    }
}
set cell_top $ring_high

# channel tracks
foreach name [array names track_y] {
    lassign [split $name ,] channel row_index net
    lassign $span($name) from to
    hwire m2 $from $to $track_y($name)
    if {[info exists vertical($net)]} {
        via2 $vertical($net) $track_y($name)
        lappend reach($net) $track_y($name)
    }
}

# ----------------------------------------------------------------------------
# Verticals, walls and tier taps
# ----------------------------------------------------------------------------

# CR sits over CH, and inm reaches its plate at the pair row, or lower
# where the rows stand taller than CR
lassign $mim(CR) w l
set jog(CR) [expr {min([lindex $row_y(3) 2], 2 * $l + 0.4 + $mim_gap - 0.5)}]
lappend reach(inm) $jog(CR)

foreach net [array names vertical] {
    set x $vertical($net)
    foreach point $points($net) {
        lassign $point point_level where kind
        switch $kind {
            wall {
                wall_tap $x $level_y($point_level)
                lappend reach($net) $level_y($point_level)
            }
            pin {
                set y [expr {$point_level + 1000.0}]
                if {$y > 0} {
                    vwire m1 $x [expr {$y - 0.4}] [expr {$y + 0.4}]
                    via1 $x $y
                    via2 $x $y
                }
                lappend reach($net) $y
            }
            west {
                set y [expr {$point_level + 1000.0}]
                via3 $x $y
                lappend reach($net) $y
            }
        }
    }
    set ys [lsort -real $reach($net)]
    set bottom [lindex $ys 0]
    set top    [lindex $ys end]
    if {$bottom > 0} { set bottom [expr {$bottom - 0.3}] }
    vwire m3 $x $bottom [expr {$top + 0.3}] 0.4
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

# Bars in series, linked by first metal at alternate ends. An even count
# leaves both ends of R_ref on top, and an odd one puts inp at the south end.
proc resistor {name x0 y0 bars length first} {
    global bar_pitch
    place_box $name res_high_po_0p35 $x0 $y0 0 l $length nx $bars guard 0
    set height [expr {$length + 4.16}]
    for {set bar 0} {$bar < $bars - 1} {incr bar} {
        set west [expr {$x0 + $bar * $bar_pitch + 0.05}]
        set east [expr {$west + $bar_pitch + 0.25}]
        if {($bar + $first) % 2 == 0} {
            rect m1 $west [expr {$y0 + 0.03}] $east [expr {$y0 + 2.135}]
        } else {
            rect m1 $west [expr {$y0 + $height - 2.135}] $east [expr {$y0 + $height - 0.03}]
        }
    }
}

resistor RR $res_x0 $res_y0 $ref_bars $ref_length 0
resistor RF $pole_x0 $pole_y0 $pole_bars $pole_length 1
ring p 0 0 $res_ring_x1 $res_ring_y1

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

# The generated cell is w + 1.86 by l + 0.4 um: top plate on fourth metal
# 0.395 um inside, bottom plate contact strip on fourth metal at the east
# end (west once flipped).
foreach name {CI CF CD} flip {1 0 0} {
    lassign $mim($name) w l
    place_box $name cap_mim_m3_1 $mim_x0($name) $mim_y0($name) $flip w $w l $l wmax 50 lmax 50
}
set mim_x0(CH) [expr {$rail_x + 0.2}]
set mim_y0(CH) 0
lassign $mim(CH) w l
set mim_x0(CR) $mim_x0(CH)
set mim_y0(CR) [expr {$l + 0.4 + $mim_gap}]
foreach name {CH CR} {
    lassign $mim($name) w l
    place_box $name cap_mim_m3_1 $mim_x0($name) $mim_y0($name) 0 w $w l $l wmax 50 lmax 50
}
set cell_east [expr {$mim_x0(CH) + $w + 1.86}]

# plate jogs from the tier verticals, CI's onto its bottom plate strip
foreach name {CD CF} {
    set net [lindex $mim($name) 2]
    hwire m4 [expr {$vertical($net) - 0.25}] [expr {$mim_x0($name) + 1.0}] $jog($name) 0.5
}
set net [lindex $mim(CI) 3]
hwire m4 [expr {$vertical($net) - 0.25}] [expr {$mim_x0(CI) + 0.45}] $jog(CI) 0.5

# held runs under CI into its flipped top plate and on to CH
lassign $mim(CI) w l
set stub_x [expr {$mim_x0(CI) + 1.66 + $w / 2.0}]
hwire m4 [expr {$vertical(held) - 0.25}] [expr {$mim_x0(CH) + 1.0}] $jog(held) 0.5
vwire m4 $stub_x [expr {$jog(held) - 0.25}] [expr {$mim_y0(CI) + 1.0}] 0.5

# inm jogs east to CR at the pair row
via3 $vertical(inm) $jog(CR)
hwire m4 [expr {$vertical(inm) - 0.25}] [expr {$mim_x0(CR) + 1.0}] $jog(CR) 0.5

# ----------------------------------------------------------------------------
# Supply rail and ports
# ----------------------------------------------------------------------------

# Every vss ring joins the rail on second metal from its east wall, at its
# row's device band where no track runs. The rail touches the bottom
# plates of CF, CD, CH and CR.
vwire m3 $rail_x 0 $cell_top 0.4
foreach name [array names groups] {
    lassign [split $name ,] row_index group_index
    lassign $groups($name) ring_net well ring_west ring_east
    if {$ring_net ne "vss"} continue
    set x [expr {$ring_east - $wall / 2.0}]
    set y [lindex $row_y($row_index) 2]
    via1 $x $y
    hwire m2 [expr {$x - 0.215}] [expr {$rail_x + 0.25}] $y
    via2 $rail_x $y
}
set x [expr {$res_ring_x1 - $wall / 2.0}]
set y [expr {$res_ring_y1 / 2.0}]
via1 $x $y
hwire m2 [expr {$x - 0.215}] [expr {$rail_x + 0.25}] $y
via2 $rail_x $y

set index 1
foreach net $ports {
    switch [lindex $exit($net) 0] {
        wall {
            set row_index [lindex $exit($net) 1]
            set y [lindex $row_y($row_index) 2]
            set x [expr {[lindex $groups($row_index,0) 2] + $wall / 2.0}]
            via1 $x $y
            hwire m2 $west_edge [expr {$x + 0.215}] $y
            pin $net $index m2 [expr {$west_edge + 0.1}] $y
        }
        track {
            lassign $exit($net) kind row_index channel
            pin $net $index m2 [expr {$west_edge + 0.1}] $track_y($channel,$row_index,$net)
        }
        south {
            pin $net $index m3 $vertical($net) [expr {$south_edge + 0.1}]
        }
    }
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

puts [format "comparator: %.2f x %.2f um" [expr {$cell_east - $west_edge}] $cell_top]
select top cell
writeall force
gds write comparator
quit -noprompt
