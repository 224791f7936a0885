# ----------------------------------------------------------------------------
# divider.tcl    layout of the coil divider resistor string
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# start empty, not from the last run's view
file delete -force divider.mag
load divider
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Bars from west to east: a dummy, units R1 to R50, a dummy. Offsets are
# those of the generator's 0.35 um bar with its guard ring.
set units     50
set bars      [expr {$units + 2}]
set head_low  0.465
set head_high 2.57
set ring_in   3.08
set ring_out  3.25
set tap_joint 10

set lead_top  [expr {$ring_out + 1.2}]

# bars centred on x = 0
set bar_first [expr {-($bars - 1) / 2.0 * $bar_pitch}]

# head of a bar: 1 on top, -1 at the bottom
proc head_y {side} {
    global head_low head_high
    return [expr {$side * ($head_low + $head_high) / 2.0}]
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------

centred XR res_high_po_0p35 0 0 0 l 1.04 nx $bars guard 1

# ----------------------------------------------------------------------------
# Series straps
# ----------------------------------------------------------------------------

# R1 starts on top, so joint j (between Rj and Rj+1) lies at the bottom for
# odd j and on top for even j. R50 ends on top at the east dummy.
for {set joint 1} {$joint <= $units} {incr joint} {
    set side [expr {$joint % 2 ? -1 : 1}]
    set low  [expr {$side > 0 ? $head_low + 0.4 : -$head_high + 0.4}]
    set high [expr {$side > 0 ? $head_high - 0.4 : -$head_low - 0.4}]
    rect m1 [expr {[bar_x $bar_first $joint] - 0.125}] $low [expr {[bar_x $bar_first [expr {$joint + 1}]] + 0.125}] $high
}

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

# Both ends of each dummy go to the ring by first-level metal.
foreach index [list 0 [expr {$bars - 1}]] {
    set x [bar_x $bar_first $index]
    rect li [expr {$x - 0.085}] 2.4 [expr {$x + 0.085}] $ring_out
    rect li [expr {$x - 0.085}] -$ring_out [expr {$x + 0.085}] -2.4
}

# ----------------------------------------------------------------------------
# Leads and pins
# ----------------------------------------------------------------------------

# coil, tap and vss rise on second metal over the ring to the north edge
set lead_y [head_y 1]
set coil_x [bar_x $bar_first 1]
set tap_x  [expr {([bar_x $bar_first $tap_joint] + [bar_x $bar_first [expr {$tap_joint + 1}]]) / 2.0}]
set vss_x  [bar_x $bar_first [expr {$bars - 1}]]

rect m1 [expr {$coil_x - 0.19}] [expr {$lead_y - 0.3}] [expr {$coil_x + 0.19}] [expr {$lead_y + 0.3}]
foreach x [list $coil_x $tap_x $vss_x] {
    via1 $x $lead_y
    vwire m2 $x [expr {$lead_y - 0.215}] $lead_top 0.4
}
rect m1 [expr {$vss_x - 0.19}] [expr {$lead_y - 0.3}] [expr {$vss_x + 0.19}] [expr {$lead_y + 0.3}]

pin coil 1 m2 $coil_x [expr {$lead_top - 0.2}]
pin tap  2 m2 $tap_x  [expr {$lead_top - 0.2}]
pin vss  3 m2 $vss_x  [expr {$lead_top - 0.2}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write divider
quit -noprompt
