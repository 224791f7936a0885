# ----------------------------------------------------------------------------
# trim_dac.tcl    layout of the 5-bit comparator trim DAC
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# start empty, not from the last run's view
file delete -force trim_dac.mag
load trim_dac
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Unit sinks by row, top row first: D is a diode unit, 0 to 4 the bit
# served, O the fixed offset and X a dummy. Every group is point symmetric
# about the centre unit.
set map {
    {X 3 4 3 4 3 4 3 X}
    {O 4 4 1 D 2 4 4 O}
    {4 O 2 D 0 D 2 O 4}
    {O 4 4 2 D 1 4 4 O}
    {X 3 4 3 4 3 4 3 X}
}
set groups {0 1 2 3 4 O}
set rows    [llength $map]
set columns [expr {[llength [lindex $map 0]] + 2}]

set pitch_x     5.0
set pitch_y     4.4
set track_pitch 0.5
set wall        0.41

# unit offsets from the generated cell's origin
set stripe_x    2.145
set stripe_low  -1.155
set stripe_high 0.845
set bus_low     0.99
set bus_high    1.25
set vss_track   -0.6

set x_end   [expr {($columns - 1) * $pitch_x}]
set centre  [expr {($columns - 1) / 2 * $pitch_x}]
set ring_x0 [expr {-2.29 - 0.6 - $wall}]
set ring_x1 [expr {$x_end + 2.29 + 0.6 + $wall}]
set ring_y0 [expr {-2.2 - $wall}]
set ring_y1 [expr {($rows - 1) * $pitch_y + 2.0 + $wall}]

set trunk_x0    [expr {$ring_x1 + 0.7}]
set trunk_pitch 0.8
set switch_x    [expr {$trunk_x0 + 5 * $trunk_pitch + 1.2}]
set itrim_x     [expr {$switch_x + 1.2}]
set edge_x      [expr {$itrim_x + 0.7 + $wall}]
set cell_x1     [expr {$edge_x + 0.5}]
set vdd_y0      [expr {$ring_y1 + 0.3}]
set cell_y1     [expr {$vdd_y0 + 0.5}]

# third metal trunk of a bit or of the offset
proc trunk_x {group} {
    global trunk_x0 trunk_pitch groups
    return [expr {$trunk_x0 + [lsearch $groups $group] * $trunk_pitch}]
}

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------

array set count {D 0 0 0 1 0 2 0 3 0 4 0 O 0 X 0}

for {set row 0} {$row < $rows} {incr row} {
    set y     [expr {$row * $pitch_y}]
    set codes [lindex $map [expr {$rows - 1 - $row}]]
    set bits  [lsort -unique [lsearch -all -inline -not -regexp $codes {^[DX]$}]]

    # The dummies of a row sit at its ends only, so the gate bus starts past
    # them and each end is shorted to vss through the ring in one piece.
    set inner [expr {[lsearch -not $codes X] + 1}]
    centred DUMMY_${row}_W nfet_01v8 0 $y 0 w 2 l 4 nf 1 guard 0 topc 1 botc 0
    centred DUMMY_${row}_E nfet_01v8 $x_end $y 0 w 2 l 4 nf 1 guard 0 topc 1 botc 0
    rect m1 [expr {$ring_x0 + 0.3}] [expr {$y + $stripe_low}] \
        [expr {($inner - 1) * $pitch_x + 2.26}] [expr {$y + $bus_high}]
    rect m1 [expr {$x_end - ($inner - 1) * $pitch_x - 2.26}] [expr {$y + $stripe_low}] \
        [expr {$ring_x1 - 0.3}] [expr {$y + $bus_high}]

    # gate bus and vss track
    rect m1 [expr {$inner * $pitch_x - $stripe_x - 0.13}] [expr {$y + $bus_low}] \
        [expr {$x_end - $inner * $pitch_x + $stripe_x + 0.13}] [expr {$y + $bus_high}]
    hwire m2 -0.215 [expr {$x_end + 0.215}] [expr {$y + $vss_track}]
    via1 0 [expr {$y + $vss_track}]
    via1 $x_end [expr {$y + $vss_track}]

    set column 1
    foreach code $codes {
        set x [expr {$column * $pitch_x}]
        incr count($code)
        switch $code {
            D       { set name MD$count(D) }
            O       { set name MO$count(O) }
            X       { set name DUMMY_${row}_$count(X) }
            default { set name MU${code}_$count($code) }
        }
        centred $name nfet_01v8 $x $y 0 w 2 l 4 nf 1 guard 0 topc 1 botc 0
        if {$code eq "X"} {
            incr column
            continue
        }

        # source to vss
        set source [expr {$x + $stripe_x}]
        vwire m1 $source [expr {$y + $vss_track - 0.215}] [expr {$y + $stripe_high}]
        via1 $source [expr {$y + $vss_track}]

        # drain to the gate bus or to its bit track
        set drain [expr {$x - $stripe_x}]
        if {$code eq "D"} {
            vwire m1 $drain [expr {$y + $stripe_low}] [expr {$y + $bus_high}]
        } else {
            set track [expr {$y + $vss_track - $track_pitch * (1 + [lsearch $bits $code])}]
            vwire m1 $drain [expr {$track - 0.215}] [expr {$y + $stripe_high}]
            via1 $drain $track
            if {![info exists west($row,$code)]} { set west($row,$code) $drain }
        }
        incr column
    }

    # bit tracks out to their trunks
    foreach bit $bits {
        set track [expr {$y + $vss_track - $track_pitch * (1 + [lsearch $bits $bit])}]
        hwire m2 [expr {$west($row,$bit) - 0.215}] [expr {[trunk_x $bit] + 0.25}] $track
        via2 [trunk_x $bit] $track
        lappend reach($bit) $track
    }

    # gate bus up to the ib_dac trunk
    via1 $centre [expr {$y + 1.12}]
    rect m2 [expr {$centre - 0.19}] [expr {$y + 0.53}] [expr {$centre + 0.19}] [expr {$y + $bus_high}]
    via2 $centre [expr {$y + 0.72}]
}

vwire m3 $centre [expr {0.72 - 0.3}] $cell_y1 0.4

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

# Each switch sits in the free band of its own row, between that row's
# tracks and the next row's, because its bit stub crosses the trunk field.
# The offset switch sits in the gap above the bit 0 switch, where its stub
# has only its own trunk to reach.
foreach group {0 1 2 3 4 O} width {1 1 1 1 2 1} {
    if {$group eq "O"} {
        # clear of the trim0 wire below and of MS1 above
        set stub 2.73
        set name MSO
    } else {
        set stub [expr {$group * $pitch_y + 0.6}]
        set name MS$group
    }
    set y    [expr {$stub - $width / 2.0 + 0.37}]
    centred $name nfet_01v8 $switch_x $y 0 w $width l 0.15 nf 1 guard 0 topc 1 botc 0
    set low  [expr {$y - $width / 2.0 - 0.155}]
    set high [expr {$y + $width / 2.0 - 0.155}]
    set gate [expr {$y + $width / 2.0 + 0.005}]

    # bit side
    vwire m1 [expr {$switch_x - 0.22}] $low $high
    via1 [expr {$switch_x - 0.22}] $stub
    rect m2 [expr {$switch_x - 0.35}] [expr {$stub - 0.16}] [expr {$switch_x - 0.09}] [expr {$stub + 0.16}]
    hwire m2 [expr {[trunk_x $group] - 0.25}] [expr {$switch_x - 0.09}] $stub
    via2 [trunk_x $group] $stub
    lappend reach($group) $stub

    # itrim side
    vwire m1 [expr {$switch_x + 0.22}] $low $high
    via1 [expr {$switch_x + 0.22}] $stub
    rect m2 [expr {$switch_x + 0.09}] [expr {$stub - 0.16}] [expr {$switch_x + 0.35}] [expr {$stub + 0.16}]
    hwire m2 [expr {$switch_x + 0.09}] [expr {$itrim_x + 0.25}] $stub
    via2 $itrim_x $stub

    # gate out to the east edge, or up to vdd for the offset
    vwire m1 $switch_x $gate [expr {$gate + 0.615}] 0.29
    via1 $switch_x [expr {$gate + 0.4}]
    if {$group eq "O"} {
        via2 $switch_x [expr {$gate + 0.4}]
        vwire m3 $switch_x [expr {$gate + 0.1}] [expr {$vdd_y0 + 0.45}] 0.4
        set vdd_y [expr {$vdd_y0 + 0.25}]
        via1 $switch_x $vdd_y
        via2 $switch_x $vdd_y
    } else {
        hwire m2 [expr {$switch_x - 0.215}] $cell_x1 [expr {$gate + 0.4}]
        set trim_y($group) [expr {$gate + 0.4}]
    }
}

foreach group $groups {
    set ys [lsort -real $reach($group)]
    vwire m3 [trunk_x $group] [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.4
}
vwire m3 $itrim_x [expr {0.6 - 0.3}] $cell_y1 0.4

# ----------------------------------------------------------------------------
# Guard rings, vdd rail and pins
# ----------------------------------------------------------------------------

ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1
ring p [expr {$ring_x1 - $wall}] $ring_y0 $edge_x $ring_y1
rect m1 $ring_x0 $vdd_y0 $cell_x1 $cell_y1

set mid_y [expr {($ring_y0 + $ring_y1) / 2}]
pin vdd    1 m1 [expr {$ring_x0 + 1.0}] [expr {$vdd_y0 + 0.25}]
pin vss    2 m1 [expr {$ring_x0 + 0.09}] $mid_y
pin ib_dac 3 m3 $centre [expr {$cell_y1 - 0.2}]
foreach bit {0 1 2 3 4} {
    pin trim$bit [expr {4 + $bit}] m2 [expr {$cell_x1 - 0.2}] $trim_y($bit)
}
pin itrim  9 m3 $itrim_x [expr {$cell_y1 - 0.2}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write trim_dac
quit -noprompt
