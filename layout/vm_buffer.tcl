# ----------------------------------------------------------------------------
# vm_buffer.tcl    layout of the V_m flipped-voltage-follower buffer
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# start empty, not from the last run's view
file delete -force vm_buffer.mag
load vm_buffer
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Divider bars west, a trunk lane, then the transistor blocks stacked from
# the bottom: NMOS sinks, FVF row in its vm well, MPB in its own well, and
# the PMOS sources with MPA in the vdd well. CT and CC lie over the bars.
set wall      0.41
set margin    0.5
set pitch     1.9
set units     20
set rt_length 50.3
set rb_length 49.7
set rz_length 31.75
set bar_y     4.4

# ----------------------------------------------------------------------------
# Divider bars
# ----------------------------------------------------------------------------

# Positions 0 to 39 hold RT (T) and RB (B) units, alternating in each half
# and mirrored about the centre, so both have their centroid there. -1 and
# 40 are dummies, 41 and 42 the two halves of RZ.
set count [expr {2 * $units}]
set bar_first 2.415

set chain(T) {}
set chain(B) {}
for {set position 0} {$position < $count} {incr position} {
    set mirror [expr {$position < $units ? $position : $count - 1 - $position}]
    set kind [expr {$mirror % 2 == 0 ? "T" : "B"}]
    set kind_of($position) $kind
    lappend chain($kind) $position
}
set length(T) $rt_length
set length(B) $rb_length

# bar with its poly bottom on bar_y; returns its top head's centre
proc bar {name position l} {
    global bar_y bar_first
    place $name res_high_po_0p35 [bar_x $bar_first $position] [expr {$bar_y + $l / 2.0 + 2.08}] 0 \
        l $l nx 1 guard 0
    return [expr {$bar_y + $l + 3.16}]
}

set serial(T) 0
set serial(B) 0
for {set position 0} {$position < $count} {incr position} {
    set kind $kind_of($position)
    incr serial($kind)
    set name [expr {$kind eq "T" ? "RT" : "RB"}]_$serial($kind)
    set top_head($position) [bar $name $position $length($kind)]
}
set dummy_top [bar DUMMY_W -1 $rt_length]
bar DUMMY_E $count $rt_length
bar RZ_1 41 $rz_length
set rz_head [bar RZ_2 42 $rz_length]

# Channel tracks: RT links on first metal, RB links on second metal, then
# the terminal lines that leave eastward to the lane.
set t_low   [expr {$bar_y - 0.6}]
set b_low   [expr {$bar_y - 1.1}]
set t_high  [expr {$bar_y + $rt_length + 4.76}]
set b_high  [expr {$t_high + 0.5}]
set line(tap) [expr {$bar_y - 1.6}]
set line(x)   [expr {$bar_y - 2.1}]
set line(xz)  [expr {$bar_y - 2.6}]
set line(s)   [expr {$bar_y - 3.1}]
set line(b)   [expr {$bar_y - 3.6}]
set low_head  [expr {$bar_y + 1.0}]

# RT ends on first metal stubs, RB ends on second metal stubs
proc bar_end {kind position end y} {
    global bar_y bar_first low_head top_head
    set x [bar_x $bar_first $position]
    if {$end eq "low"} {
        set head $low_head
        set reach [expr {$bar_y + 0.5}]
    } else {
        set head $top_head($position)
        set reach [expr {$head - 0.5}]
    }
    if {$kind eq "T"} {
        vwire m1 $x [expr {min($y, $reach) - 0.13}] [expr {max($y, $reach) + 0.13}]
        via12 $x $y h
    } else {
        via12 $x $head
        vwire m2 $x [expr {min($y, $head) - 0.13}] [expr {max($y, $head) + 0.13}]
    }
}

foreach kind {T B} low_track [list $t_low $b_low] high_track [list $t_high $b_high] {
    set layer [expr {$kind eq "T" ? "m1" : "m2"}]
    set bars $chain($kind)
    for {set link 1} {$link < $units} {incr link} {
        set first  [lindex $bars [expr {$link - 1}]]
        set second [lindex $bars $link]
        set track  [expr {$link % 2 ? $high_track : $low_track}]
        set end    [expr {$link % 2 ? "high" : "low"}]
        foreach position [list $first $second] {
            if {$kind eq "T"} {
                set x [bar_x $bar_first $position]
                if {$end eq "low"} {
                    vwire m1 $x [expr {$track - 0.13}] [expr {$bar_y + 0.5}]
                } else {
                    vwire m1 $x [expr {$top_head($position) - 0.5}] [expr {$track + 0.13}]
                }
            } else {
                bar_end B $position $end $track
            }
        }
        hwire $layer [expr {[bar_x $bar_first $first] - 0.13}] [expr {[bar_x $bar_first $second] + 0.13}] $track
    }
}

# b - RT - tap - RB - s
set rt_first [lindex $chain(T) 0]
set rt_last  [lindex $chain(T) end]
set rb_first [lindex $chain(B) 0]
set rb_last  [lindex $chain(B) end]
bar_end T $rt_first low $line(b)
bar_end T $rt_last  low $line(tap)
bar_end B $rb_last  low $line(tap)
bar_end B $rb_first low $line(s)
set line_west(b)   [bar_x $bar_first $rt_first]
set line_west(tap) [bar_x $bar_first $rb_last]
set line_west(s)   [bar_x $bar_first $rb_first]

# RZ halves joined at the top, x and xz below
rect m1 [expr {[bar_x $bar_first 41] - 0.125}] [expr {$rz_head - 0.5}] [expr {[bar_x $bar_first 42] + 0.125}] [expr {$rz_head + 0.5}]
foreach position {41 42} net {x xz} {
    set x [bar_x $bar_first $position]
    vwire m1 $x [expr {$line($net) - 0.13}] [expr {$bar_y + 0.5}]
    via12 $x $line($net) h
    set line_west($net) $x
}

# bar ring, dummies on it at both ends
set array_x1 [expr {[bar_x $bar_first 42] + 0.175 + 1.0 + $wall}]
set array_y1 [expr {$b_high + 0.5 + $wall}]
ring p 0 0 $array_x1 $array_y1
foreach position [list -1 $count] {
    set x [bar_x $bar_first $position]
    vwire m1 $x 0.3 [expr {$bar_y + 0.5}]
    vwire m1 $x [expr {$dummy_top - 0.5}] [expr {$array_y1 - 0.3}]
}

# ----------------------------------------------------------------------------
# MIM capacitors over the bars
# ----------------------------------------------------------------------------

# Turned half a turn so that the bottom plate's fourth metal strip lies
# west and the top plate can leave east.
set cap_x  [expr {([bar_x $bar_first -1] + [bar_x $bar_first 42]) / 2.0}]
set ct_y   [expr {$bar_y + 54.0 - 11.2}]
set cc_y   [expr {$ct_y - 11.2 - 1.5 - 8.2}]
place CT cap_mim_m3_1 $cap_x $ct_y 180 w 22 l 22 wmax 50 lmax 50
place CC cap_mim_m3_1 $cap_x $cc_y 180 w 16 l 16 wmax 50 lmax 50

foreach y [list $ct_y $cc_y] half {11.93 8.93} {
    rect m3 0.1 [expr {$y - 1.0}] [expr {$cap_x - $half + 0.5}] [expr {$y + 1.0}]
    via12 0.25 $y
    via2  0.25 $y
}

# ----------------------------------------------------------------------------
# Trunk lane
# ----------------------------------------------------------------------------

set lane {b s xz x tap en}
set position 0
foreach net $lane {
    set trunk_x($net) [expr {$array_x1 + 0.8 + $position * 0.8}]
    set reach($net) {}
    incr position
}
set column_x0 [expr {$trunk_x(en) + 1.0}]

foreach net {b s xz x tap} {
    hwire m2 [expr {$line_west($net) - 0.215}] [expr {$trunk_x($net) + 0.25}] $line($net)
    via2 $trunk_x($net) $line($net)
    lappend reach($net) $line($net)
}

foreach net {tap xz} y [list $ct_y $cc_y] half {11.535 8.535} {
    hwire m4 [expr {$cap_x + $half - 1.0}] [expr {$trunk_x($net) + 0.25}] $y 0.5
    via3 $trunk_x($net) $y
    lappend reach($net) $y
}

# block line west to its lane trunk
proc to_lane {net x y} {
    global trunk_x reach
    hwire m2 [expr {$trunk_x($net) - 0.25}] $x $y
    via2 $trunk_x($net) $y
    lappend reach($net) $y
}

# ----------------------------------------------------------------------------
# NMOS sinks, mirror, shunt and divider switch
# ----------------------------------------------------------------------------

set d_y0   $bar_y
set d_y    [expr {$d_y0 + 2.29 + $margin + $wall}]
set d_top  [expr {$d_y + 2.29 + $margin + $wall}]
set d_track [expr {$d_y + 2.8}]
set floor  [expr {$d_y0 + $wall - 0.06}]

set mne_x  [expr {$column_x0 + $wall + $margin + 0.785}]
proc d_column {index} {
    global mne_x pitch
    return [expr {$mne_x + 2.2 + $index * $pitch}]
}
set mn2_x  [expr {[d_column 10] + 3.4}]
set d_x1   [expr {$mn2_x + 2.8 + $wall}]
ring p $column_x0 $d_y0 $d_x1 $d_top

# sinks and mirror, symmetric about MNR
set column 0
array set count_of {S 0 B 0}
foreach code {X S S S B R B S S S X} {
    set x [d_column $column]
    set strip [strip_x nfet $x]
    set drain [end_y 4 $d_y 1]
    if {$code eq "X"} {
        unit DUMMY_D$column nfet_01v8 1 4 $x $d_y
        rect m1 [expr {$x - 0.655}] $floor [expr {$x + 0.735}] [expr {$drain + 0.115}]
        incr column
        continue
    }
    switch -- $code {
        S { set name MNS[incr count_of(S)] }
        B { set name MNB[incr count_of(B)] }
        R { set name MNR }
    }
    unit $name nfet_01v8 1 4 $x $d_y
    rect m1 [expr {$x - 0.655}] $floor [expr {$x + 0.345}] [end_y 4 $d_y -1]
    via12 [gate_x nfet 1 $x] $d_y
    switch -- $code {
        S {
            via12 $strip $drain h
            vwire m2 $strip [expr {$drain - 0.13}] [expr {$d_track + 0.13}]
        }
        B {
            rect m1 [expr {$x - 0.655}] [expr {$d_y + 1.7}] [expr {$x + 0.735}] [expr {$drain + 0.115}]
        }
        R {
            via12 $strip $drain h
            via2  $strip $drain
            set pg_x $strip
            set pg_low [expr {$drain - 0.19}]
        }
    }
    incr column
}

# MN2: drain on vm, gate up to x
unit MN2 nfet_01v8 4 1.2 $mn2_x $d_y
lassign [diffusion nfet 4 $mn2_x] west east
rect m1 $west $floor $east [end_y 1.2 $d_y -1]
set mn2_drain [end_y 1.2 $d_y 1]
via12 [strip_x nfet $mn2_x] $mn2_drain h
set gate [gate_x nfet 4 $mn2_x]
rect m1 [expr {$gate - 0.115}] [expr {$d_y + [pad_half 1.2]}] [expr {$gate + 0.115}] [expr {$d_y + 1.715}]
via12 $gate [expr {$d_y + 1.5}]
vwire m2 $gate [expr {$d_y + 1.37}] [expr {$d_track + 0.13}]

# MNE: drain up to s, gate down to en
unit MNE nfet_01v8 1 0.15 $mne_x $d_y
lassign [diffusion nfet 1 $mne_x] west east
rect m1 $west $floor $east [end_y 0.15 $d_y -1]
rect m1 $west [end_y 0.15 $d_y 1] $east [expr {$d_y + 1.215}]
via12 [strip_x nfet $mne_x] [expr {$d_y + 1.0}]
set gate [gate_x nfet 1 $mne_x]
rect m1 [expr {$gate - 0.115}] [expr {$d_y - 1.415}] [expr {$gate + 0.115}] [expr {$d_y + [pad_half 0.15]}]
via12 $gate [expr {$d_y - 1.2}]

to_lane s  [expr {[strip_x nfet $mne_x] + 0.13}] [expr {$d_y + 1.0}]
to_lane en [expr {$gate + 0.13}] [expr {$d_y - 1.2}]
to_lane x  [expr {[gate_x nfet 4 $mn2_x] + 0.13}] $d_track

# first metal strap to the bar ring, so both vss rings are one net
hwire m1 [expr {$array_x1 - 0.3}] [expr {$column_x0 + 0.3}] [expr {$d_y0 + 0.205}] 0.3

# ----------------------------------------------------------------------------
# FVF row in the vm well
# ----------------------------------------------------------------------------

set f_y0    [expr {$d_top + 0.8}]
set f_y     [expr {$f_y0 + $wall + 6.2}]
set f_top   [expr {$f_y + 5.805 + $wall}]
set f_track [expr {$f_y - 5.78}]
set f_gate  [expr {$f_y + 5.14}]
set f_floor [expr {$f_y0 + $wall - 0.06}]
set f_pitch 2.1

set f_first [expr {$column_x0 + $wall + $margin + 0.79}]
set f_x1    [expr {$f_first + 7 * $f_pitch + 0.79 + $margin + $wall}]
ring n $column_x0 $f_y0 $f_x1 $f_top

for {set index 0} {$index < 8} {incr index} {
    set x [expr {$f_first + $index * $f_pitch}]
    if {$index == 0 || $index == 7} {
        place DUMMY_F$index pfet_01v8_lvt $x $f_y 0 w 10 l 1 nf 1 guard 0 topc 1 botc 0
        rect m1 [expr {$x - 0.76}] $f_floor [expr {$x + 0.76}] [expr {$f_y + 5.255}]
        continue
    }
    place MF$index pfet_01v8_lvt $x $f_y 0 w 10 l 1 nf 1 guard 0 topc 1 botc 0
    vwire m1 [expr {$x - 0.645}] $f_floor [expr {$f_y - 5.0}]
    vwire m1 [expr {$x + 0.645}] [expr {$f_track - 0.13}] [expr {$f_y - 5.0}]
    via12 [expr {$x + 0.645}] $f_track h
    via12 $x $f_gate h
    set f_last $x
}
to_lane x   [expr {$f_last + 0.645 + 0.215}] $f_track
to_lane tap [expr {$f_last + 0.215}] $f_gate

# ----------------------------------------------------------------------------
# MPB in its own well on a
# ----------------------------------------------------------------------------

set c_y0  [expr {$f_top + 1.9}]
set c_y   [expr {$c_y0 + $wall + $margin + 0.79}]
set c_top [expr {$c_y + 0.79 + $margin + $wall}]
set c_x   [expr {$column_x0 + $wall + $margin + 5.31}]
set c_x1  [expr {$c_x + 5.305 + $margin + $wall}]
ring n $column_x0 $c_y0 $c_x1 $c_top

unit MPB pfet_01v8_lvt 10 1 $c_x $c_y
lassign [diffusion pfet 10 $c_x] west east
rect m1 $west [expr {$c_y0 + $wall - 0.06}] $east [end_y 1 $c_y -1]
rect m1 [expr {$east - 0.32}] [expr {$c_y + 0.3}] [expr {[gate_x pfet 10 $c_x] + 0.115}] [expr {$c_y + 0.76}]
set a_x [expr {$west + 0.4}]
via12 $a_x [end_y 1 $c_y 1] h
to_lane b [expr {$a_x + 0.215}] [end_y 1 $c_y 1]
via12 $a_x [expr {$c_top - 0.205}] h

# ----------------------------------------------------------------------------
# PMOS sources, MPE and MPA in the vdd well
# ----------------------------------------------------------------------------

set a_y0   [expr {$c_top + 1.9}]
set mpa_y  [expr {$a_y0 + $wall + $margin + 0.79}]
set rail_y [expr {$mpa_y + 0.79 + $margin + 0.25}]
set a_y    [expr {$rail_y + 0.25 + 0.3 + 2.29}]
set a_top  [expr {$a_y + 2.29 + $margin + $wall}]
set a_vm   [expr {$a_y + 2.8}]

set mpe_x  [expr {$column_x0 + $wall + $margin + 0.52}]
proc a_column {index} {
    global mpe_x pitch
    return [expr {$mpe_x + 2.0 + $index * $pitch}]
}
set a_x1 [expr {[a_column 12] + 0.755 + $margin + $wall}]
ring n $column_x0 $a_y0 $a_x1 $a_top
hwire m1 [expr {$column_x0 + 0.1}] [expr {$a_x1 - 0.1}] $rail_y 0.5
set rail_top [expr {$rail_y + 0.25}]

# MPA diode on a, its source up to the rail
unit MPA pfet_01v8_lvt 10 1 $c_x $mpa_y
lassign [diffusion pfet 10 $c_x] west east
rect m1 $west [end_y 1 $mpa_y 1] $east $rail_y
rect m1 [expr {$east - 0.32}] [expr {$mpa_y - 0.76}] [expr {[gate_x pfet 10 $c_x] + 0.115}] [expr {$mpa_y - 0.3}]
via12 $a_x [end_y 1 $mpa_y -1] h
vwire m2 $a_x [expr {$c_top - 0.335}] [expr {[end_y 1 $mpa_y -1] + 0.13}]

# sources, symmetric about MPR
set column 0
set count_of(S) 0
foreach code {X X S S S S R S S S S S X} {
    set x [a_column $column]
    set strip [strip_x pfet $x]
    set drain [end_y 4 $a_y 1]
    if {$code eq "X"} {
        unit DUMMY_A$column pfet_01v8 1 4 $x $a_y
        rect m1 [expr {$x - 0.68}] [expr {$rail_top - 0.1}] [expr {$x + 0.755}] [expr {$drain + 0.115}]
        incr column
        continue
    }
    set name [expr {$code eq "S" ? "MPS[incr count_of(S)]" : "MPR"}]
    unit $name pfet_01v8 1 4 $x $a_y
    rect m1 [expr {$x - 0.68}] [expr {$rail_top - 0.1}] [expr {$x + 0.32}] [end_y 4 $a_y -1]
    via12 [gate_x pfet 1 $x] $a_y
    if {$code eq "S"} {
        via12 $strip $drain h
        vwire m2 $strip [expr {$drain - 0.13}] [expr {$a_vm + 0.13}]
        lappend vm_reach $strip
    } else {
        rect m1 [expr {$x - 0.68}] [expr {$a_y + 1.7}] [expr {$x + 0.755}] [expr {$drain + 0.115}]
    }
    incr column
}

# MPE: drain on pg, gate down to en
unit MPE pfet_01v8 0.42 0.15 $mpe_x $a_y
lassign [diffusion pfet 0.42 $mpe_x] west east
rect m1 $west [expr {$rail_top - 0.1}] $east [end_y 0.15 $a_y -1]
via12 [strip_x pfet $mpe_x] [end_y 0.15 $a_y 1] h
set gate [gate_x pfet 0.42 $mpe_x]
rect m1 [expr {$gate - 0.115}] [expr {$a_y - 1.415}] [expr {$gate + 0.115}] [expr {$a_y + [pad_half 0.15]}]
via12 $gate [expr {$a_y - 1.2}]
to_lane en [expr {$gate + 0.13}] [expr {$a_y - 1.2}]

# pg bus, and MNR's drain up to it
hwire m2 [expr {[strip_x pfet $mpe_x] - 0.215}] [expr {[gate_x pfet 1 [a_column 11]] + 0.13}] $a_y
via2 $pg_x $a_y
vwire m3 $pg_x $pg_low [expr {$a_y + 0.19}] 0.4

# ----------------------------------------------------------------------------
# East trunks: vm and ib_vm
# ----------------------------------------------------------------------------

set cell_top $array_y1
set vm_x   [expr {max($d_x1, $a_x1) + 0.8}]
set ib_x   [expr {$vm_x + 0.8}]

hwire m2 [expr {[strip_x nfet $mn2_x] - 0.215}] [expr {$vm_x + 0.25}] $mn2_drain
via2 $vm_x $mn2_drain
hwire m2 [expr {[lindex $vm_reach 0] - 0.13}] [expr {$vm_x + 0.25}] $a_vm
via2 $vm_x $a_vm
via12 [expr {$f_x1 - 0.205}] $f_y h
hwire m2 [expr {$f_x1 - 0.42}] [expr {$vm_x + 0.25}] $f_y
via2 $vm_x $f_y
vwire m3 $vm_x [expr {$mn2_drain - 0.19}] $cell_top 0.4

hwire m2 [expr {[gate_x nfet 1 [d_column 1]] - 0.13}] [expr {$ib_x + 0.25}] $d_y
via2 $ib_x $d_y
vwire m3 $ib_x [expr {$d_y - 0.19}] $cell_top 0.4

# ----------------------------------------------------------------------------
# Lane trunks
# ----------------------------------------------------------------------------

lappend reach(en) $cell_top
foreach net $lane {
    set ys [lsort -real $reach($net)]
    set top [lindex $ys end]
    if {$top < $cell_top} { set top [expr {$top + 0.3}] }
    vwire m3 $trunk_x($net) [expr {[lindex $ys 0] - 0.3}] $top 0.4
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin vdd   1 m1 [expr {$column_x0 + 0.2}] [expr {$a_top - 0.2}]
pin vss   2 m1 0.2 0.2
pin en    3 m3 $trunk_x(en) [expr {$cell_top - 0.2}]
pin ib_vm 4 m3 $ib_x [expr {$cell_top - 0.2}]
pin vm    5 m3 $vm_x [expr {$cell_top - 0.2}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write vm_buffer
quit -noprompt
