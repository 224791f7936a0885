# ----------------------------------------------------------------------------
# peak_detector.tcl    layout of the envelope follower and its sink
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# start empty, not from the last run's view
file delete -force peak_detector.mag
load peak_detector
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Sink row from west to east: dummy, three units, diode, three units, dummy.
# The hold capacitor lies over the west of the row, the follower east of it.
set row         {X S S S D S S S X}
set pitch       5.0
set wall        0.41

# sink unit offsets from its centre
set stripe_x    2.145
set stripe_low  -2.155
set stripe_high 1.845
set gate_half   1.98
set bus_low     1.99
set bus_high    2.25
set vss_track   -0.4
set env_track   -1.4

set x_end   [expr {([llength $row] - 1) * $pitch}]
set ring_x0 [expr {-2.29 - 0.6 - $wall}]
set ring_x1 [expr {$x_end + 2.29 + 0.6 + $wall}]
set ring_y0 -3.0
set ring_y1 3.0

# follower centre and its stripe offsets
set follower_x 26.0
set follower_y 8.0
set finger_x   1.29
set fgate_low  2.66
set fgate_high 2.89
set fring_in   3.45

# capacitor centre, mirrored so that its bottom plate via strip faces west
set cap_x 8.195
set cap_y 7.425

# trunks and ports
set ib_x      22.5
set env_x     31.0
set vdd_x     33.0
set cell_top  17.6

# ----------------------------------------------------------------------------
# Sink row
# ----------------------------------------------------------------------------

set index 0
set count 0
foreach code $row {
    set x [expr {$index * $pitch}]
    switch $code {
        X {
            centred DUMMY_[expr {$index ? "E" : "W"}] nfet_01v8 $x 0 0 w 4 l 4 nf 1 guard 0 topc 1 botc 0

            # every terminal on the ring
            if {$index == 0} {
                rect m1 [expr {$ring_x0 + 0.3}] $stripe_low [expr {$x + 2.26}] $bus_high
            } else {
                rect m1 [expr {$x - 2.26}] $stripe_low [expr {$ring_x1 - 0.3}] $bus_high
            }
            via1 $x $vss_track
        }
        D {
            centred MD nfet_01v8 $x 0 0 w 4 l 4 nf 1 guard 0 topc 1 botc 0
            vwire m1 [expr {$x + $stripe_x}] $stripe_low $bus_high
        }
        S {
            centred MS[incr count] nfet_01v8 $x 0 0 w 4 l 4 nf 1 guard 0 topc 1 botc 0
            set drain [expr {$x + $stripe_x}]
            vwire m1 $drain [expr {$env_track - 0.215}] $stripe_high
            via1 $drain $env_track
        }
    }

    # source to vss
    if {$code ne "X"} {
        set source [expr {$x - $stripe_x}]
        vwire m1 $source [expr {$vss_track - 0.215}] $stripe_high
        via1 $source $vss_track
    }
    incr index
}

# gate bus, vss and env tracks
rect m1 [expr {$pitch - $gate_half}] $bus_low [expr {$x_end - $pitch + $gate_half}] $bus_high
hwire m2 -0.215 [expr {$x_end + 0.215}] $vss_track
hwire m2 [expr {$pitch + $stripe_x - 0.215}] [expr {$x_end - $pitch + $stripe_x + 0.215}] $env_track

ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1

# ib_pd leaves the bus southward on third metal
via1 $ib_x [expr {($bus_low + $bus_high) / 2.0}]
rect m2 [expr {$ib_x - 0.19}] [expr {$bus_low - 0.06}] [expr {$ib_x + 0.19}] 2.79
via2 $ib_x 2.6
vwire m3 $ib_x $ring_y0 2.9 0.4

# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------

# The generator draws the thick-oxide marker and its own guard ring, which
# a first-level strap ties to the sink row's ring.
centred MF nfet_05v0_nvt $follower_x $follower_y 0 w 5 l 1 nf 2 guard 1
rect li [expr {$follower_x - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$follower_x + 0.3}] \
    [expr {$follower_y - $fring_in}]

# drains on the outer stripes to vdd
set vdd_y [expr {$follower_y - 1.2}]
foreach side {-1 1} {
    set x [expr {$follower_x + $side * $finger_x}]
    vwire m1 $x [expr {$vdd_y - 0.3}] [expr {$vdd_y + 0.3}]
    via1 $x $vdd_y
}
hwire m2 [expr {$follower_x - $finger_x - 0.215}] [expr {$vdd_x + 0.2}] $vdd_y
vwire m2 $vdd_x [expr {$vdd_y - 0.13}] $cell_top 0.4

# source on the middle stripe to env
set env_y [expr {$follower_y + 1.2}]
vwire m1 $follower_x [expr {$env_y - 0.3}] [expr {$env_y + 0.3}]
via1 $follower_x $env_y
hwire m2 [expr {$follower_x - 0.215}] [expr {$env_x + 0.25}] $env_y
via2 $env_x $env_y

# gate bar over both fingers, out to the north edge
set gate_y [expr {$follower_y + ($fgate_low + $fgate_high) / 2.0}]
rect m1 [expr {$follower_x - 1.125}] [expr {$follower_y + $fgate_low}] \
    [expr {$follower_x + 1.125}] [expr {$follower_y + $fgate_high}]
vwire m1 $follower_x $gate_y [expr {$cell_top - 0.8}]
via1 $follower_x [expr {$cell_top - 1.0}]
vwire m2 $follower_x [expr {$cell_top - 1.215}] $cell_top 0.4

# ----------------------------------------------------------------------------
# Hold capacitor
# ----------------------------------------------------------------------------

centred CHOLD cap_mim_m3_1 $cap_x $cap_y 1 w 19.85 l 19.85

# bottom plate down to the west dummy
via1 -1.5 1.0
via2 -1.5 1.0

# top plate east on fourth metal to the env trunk
set spur_y [expr {$follower_y + 3.5}]
hwire m4 [expr {$cap_x + 8.0}] [expr {$env_x + 0.25}] $spur_y 0.5
via3 $env_x $spur_y

# env trunk from the sink row's track to the north edge
via2 $env_x $env_track
vwire m3 $env_x [expr {$env_track - 0.3}] $cell_top 0.4

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin vdd   1 m2 $vdd_x      [expr {$cell_top - 0.2}]
pin vss   2 m1 20.0        [expr {$ring_y0 + $wall / 2.0}]
pin ib_pd 3 m3 $ib_x       [expr {$ring_y0 + 0.2}]
pin tap   4 m2 $follower_x [expr {$cell_top - 0.2}]
pin env   5 m3 $env_x      [expr {$cell_top - 0.2}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write peak_detector
quit -noprompt
