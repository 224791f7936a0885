# ----------------------------------------------------------------------------
# bias.tcl    layout of the switched cascoded bias mirror
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# start empty, not from the last run's view
file delete -force bias.mag
load bias
catch {cellname delete (UNNAMED)}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# PMOS columns west to east: X dummy, A1 and A2 the master units, others
# the outputs, and B the cascode bias diode MPB at the east end. The master
# halves and the output pairs dac and cmp, pd and vm stand mirror symmetric
# about column 5, where the bp unit sits on the masters' centroid. The
# NMOS row sits under PMOS columns 2 to 8, symmetric about MN3 under 5.
set pmos_row {X X pd dac A1 bp A2 cmp vm X B}
set nmos_row {X 2A 1A 3 1B 2B X}

set pitch     1.9
set wall      0.41
set margin    0.5
set cascode_y 2.79
set nmos_y    -7.2
set top_y     5.2

proc column {index} {
    global pitch
    return [expr {$index * $pitch}]
}

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

set last_pmos  13
set switch_x   [expr {[column 11] + 0.4}]
set enb_x      [expr {[column 13] - 0.18}]
set en_x       [expr {[column 13] + 1.3}]
set ibias_x    [expr {$en_x + 0.8}]

set pring_x0 [expr {[column 0] - 0.68 - $margin - $wall}]
set pring_x1 [expr {[column $last_pmos] + 0.725 + $margin + $wall}]
set pring_y0 [expr {-2.29 - $margin - $wall}]
set pring_y1 [expr {$cascode_y + 0.79 + $margin + $wall}]
ring n $pring_x0 $pring_y0 $pring_x1 $pring_y1

set nring_x0 [expr {[column 2] - 0.655 - $margin - $wall}]
set nring_x1 [expr {$switch_x + 1.235 + $margin + $wall}]
set nring_y0 [expr {$nmos_y - 2.29 - $margin - $wall}]
set nring_y1 [expr {$nmos_y + 2.29 + $margin + $wall}]
ring p $nring_x0 $nring_y0 $nring_x1 $nring_y1

# top of each ring's first metal bottom wall
set pring_floor [expr {$pring_y0 + $wall - 0.06}]
set nring_floor [expr {$nring_y0 + $wall - 0.06}]

# ----------------------------------------------------------------------------
# PMOS mirror and cascode columns
# ----------------------------------------------------------------------------

# Each unit's drain strip is also its cascode's source strip, so the two
# share one diffusion and the node between them needs no wire.
array set output_of {pd ib_pd dac ib_dac cmp ib_cmp vm ib_vm bp ib_bp}
set index 0
foreach code $pmos_row {
    set x [column $index]
    set strip [expr {$x - 0.18}]
    set drain [end_y 1 $cascode_y 1]

    switch -- $code {
        X {
            unit DUMMY_M$index pfet_01v8 1 4 $x 0
            unit DUMMY_C$index pfet_01v8 1 1 $x $cascode_y
            rect m1 [expr {$x - 0.68}] $pring_floor [expr {$x + 0.755}] [expr {$drain + 0.115}]
        }
        B {
            unit MPB pfet_01v8 0.42 4 $x 0
            rect m1 [expr {$x - 0.39}] $pring_floor [expr {$x + 0.03}] [end_y 4 0 -1]
            rect m1 [expr {$x - 0.39}] 1.7 [expr {$x + 0.465}] [expr {$cascode_y + 0.215}]
            via12 [expr {$x - 0.155}] $cascode_y
        }
        default {
            if {[string match A* $code]} {
                set suffix [expr {$code eq "A1" ? "A" : "B"}]
                unit MP1$suffix pfet_01v8 1 4 $x 0
                unit MPC1$suffix pfet_01v8 1 1 $x $cascode_y
            } else {
                set upper [string toupper $code]
                unit MPO_$upper pfet_01v8 1 4 $x 0
                unit MPCO_$upper pfet_01v8 1 1 $x $cascode_y
            }
            rect m1 [expr {$x - 0.68}] $pring_floor [expr {$x + 0.32}] [end_y 4 0 -1]
            via12 [gate_x pfet 1 $x] 0
            via12 [gate_x pfet 1 $x] $cascode_y

            if {[string match A* $code]} {
                # pm between the two stacks, drain down to pb
                via12 $strip [end_y 4 0 1] h
                via12 $strip $drain h
                via2 $strip $drain
                via2 $strip 0
                set bottom [expr {$code eq "A1" ? $nmos_y + 2.8 : 0}]
                vwire m3 $strip [expr {$bottom - 0.19}] [expr {$drain + 0.19}] 0.4
                set master_x($code) $strip
            } else {
                via12 $strip $drain h
                vwire m2 $strip [expr {$drain - 0.13}] $top_y
                set pin_x($output_of($code)) $strip
            }
        }
    }
    incr index
}

# pb on the unit gates, pc on the cascode gates, pm between masters
hwire m2 [expr {[gate_x pfet 1 [column 2]] - 0.13}] [expr {[column 11] - 0.18 + 0.215}] 0
hwire m2 [expr {[gate_x pfet 1 [column 2]] - 0.13}] [expr {[column 12] - 0.18 + 0.13}] $cascode_y
hwire m2 [expr {$master_x(A1) - 0.215}] [expr {$master_x(A2) + 0.215}] [end_y 4 0 1]

# ----------------------------------------------------------------------------
# PMOS switches and enable inverter
# ----------------------------------------------------------------------------

set en_low -1.2
foreach index {11 12 13} name {MPOFF1 MPOFF2 MPINV} w {0.42 0.42 0.84} {
    set x [column $index]
    set strip [expr {$x - 0.18}]
    lassign [diffusion pfet $w $x] west east
    unit $name pfet_01v8 $w 0.15 $x 0
    rect m1 $west $pring_floor $east [end_y 0.15 0 -1]

    # gate down to the en track
    set gate [gate_x pfet $w $x]
    rect m1 [expr {$gate - 0.115}] [expr {$en_low - 0.215}] [expr {$gate + 0.115}] [pad_half 0.15]
    via12 $gate $en_low
    lappend en_reach $gate
}

# MPOFF1 drain on pb, MPOFF2 drain up to pc, MPINV drain to enb
via12 [expr {[column 11] - 0.18}] [end_y 0.15 0 1] h
set x [expr {[column 12] - 0.18}]
rect m1 [expr {$x - 0.21}] [end_y 0.15 0 1] [expr {$x + 0.21}] [expr {$cascode_y + 0.215}]
via12 $x $cascode_y
via12 $enb_x [end_y 0.15 0 1] h
via2  $enb_x [end_y 0.15 0 1]

hwire m2 [expr {[lindex $en_reach 0] - 0.13}] [expr {$en_x + 0.25}] $en_low
via2 $en_x $en_low

# ----------------------------------------------------------------------------
# NMOS input diode and master sinks
# ----------------------------------------------------------------------------

set pb_y [expr {$nmos_y + 2.8}]
set index 2
foreach code $nmos_row {
    set x [column $index]
    set strip [expr {$x - 0.155}]
    set drain [end_y 4 $nmos_y 1]
    if {$code eq "X"} {
        unit DUMMY_N$index nfet_01v8 1 4 $x $nmos_y
        rect m1 [expr {$x - 0.655}] $nring_floor [expr {$x + 0.735}] [expr {$drain + 0.115}]
        incr index
        continue
    }

    unit MN$code nfet_01v8 1 4 $x $nmos_y
    rect m1 [expr {$x - 0.655}] $nring_floor [expr {$x + 0.345}] [end_y 4 $nmos_y -1]
    via12 [gate_x nfet 1 $x] $nmos_y

    switch -- $code {
        1A - 1B {
            rect m1 [expr {$x - 0.655}] [expr {$nmos_y + 1.7}] [expr {$x + 0.735}] [expr {$drain + 0.115}]
        }
        2A - 2B {
            via12 $strip $drain h
            vwire m2 $strip [expr {$drain - 0.13}] [expr {$pb_y + 0.13}]
            lappend pb_reach $strip
        }
        3 {
            # up to pc under the bp unit's cascode
            via12 $strip $drain h
            via2  $strip $drain
            vwire m3 $strip [expr {$drain - 0.19}] [expr {$cascode_y + 0.19}] 0.4
            via2  $strip $cascode_y
        }
    }
    incr index
}

# pb across the NMOS row to the master trunk
hwire m2 [expr {[lindex $pb_reach 0] - 0.13}] [expr {[lindex $pb_reach end] + 0.13}] $pb_y
via2 $master_x(A1) $pb_y

# ----------------------------------------------------------------------------
# NMOS switches
# ----------------------------------------------------------------------------

set enb_y   [expr {$nmos_y + 1.0}]
set ibias_y [expr {$nmos_y + 1.7}]
set en_y    [expr {$nmos_y + $en_low}]

foreach index {9 10} name {MNOFF MNINV} {
    set x [column $index]
    lassign [diffusion nfet 0.42 $x] west east
    unit $name nfet_01v8 0.42 0.15 $x $nmos_y
    rect m1 $west $nring_floor $east [end_y 0.15 $nmos_y -1]
}

# MNOFF: drain on ref, gate up to enb
set x [column 9]
via12 [expr {$x - 0.155}] [end_y 0.15 $nmos_y 1] h
set gate [gate_x nfet 0.42 $x]
rect m1 [expr {$gate - 0.115}] [expr {$nmos_y - 0.145}] [expr {$gate + 0.115}] [expr {$enb_y + 0.215}]
via12 $gate $enb_y
set enb_west $gate

# MNINV: drain up to enb, gate down to en
set x [column 10]
set strip [expr {$x - 0.155}]
rect m1 [expr {$x - 0.365}] [end_y 0.15 $nmos_y 1] [expr {$x + 0.055}] [expr {$enb_y + 0.215}]
via12 $strip $enb_y
set gate [gate_x nfet 0.42 $x]
rect m1 [expr {$gate - 0.115}] [expr {$en_y - 0.215}] [expr {$gate + 0.115}] [expr {$nmos_y + 0.145}]
via12 $gate $en_y
set en_west $gate

# MNSW: ref below, ibias above, gate down to en
set x $switch_x
unit MNSW nfet_01v8 2 0.5 $x $nmos_y
set strip [expr {$x - 0.155}]
set low [end_y 0.5 $nmos_y -1]
via12 $strip $low h
rect m2 [expr {$strip - 0.215}] [expr {$low - 0.13}] [expr {$strip + 0.215}] [expr {$nmos_y + 0.13}]
set tap [expr {$x - 0.6}]
rect m1 [expr {$tap - 0.13}] [end_y 0.5 $nmos_y 1] [expr {$tap + 0.13}] [expr {$ibias_y + 0.215}]
via12 $tap $ibias_y
set gate [gate_x nfet 2 $x]
rect m1 [expr {$gate - 0.115}] [expr {$en_y - 0.215}] [expr {$gate + 0.115}] [expr {$nmos_y + [pad_half 0.5]}]
via12 $gate $en_y

# ref from the unit gates to MNOFF and MNSW
hwire m2 [expr {[gate_x nfet 1 [column 3]] - 0.13}] [expr {$strip + 0.13}] $nmos_y

# ----------------------------------------------------------------------------
# en, enb and ibias trunks
# ----------------------------------------------------------------------------

hwire m2 [expr {$en_west - 0.13}] [expr {$en_x + 0.25}] $en_y
via2 $en_x $en_y
vwire m3 $en_x [expr {$en_y - 0.19}] $top_y 0.4

hwire m2 [expr {$enb_west - 0.13}] [expr {$enb_x + 0.25}] $enb_y
via2 $enb_x $enb_y
vwire m3 $enb_x [expr {$enb_y - 0.19}] [expr {[end_y 0.15 0 1] + 0.19}] 0.4

hwire m2 [expr {$tap - 0.13}] [expr {$ibias_x + 0.25}] $ibias_y
via2 $ibias_x $ibias_y
vwire m3 $ibias_x [expr {$ibias_y - 0.19}] $top_y 0.4

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

pin vdd    1 m1 [expr {$pring_x0 + 0.2}] [expr {$pring_y1 - 0.2}]
pin vss    2 m1 [expr {$nring_x0 + 0.2}] [expr {$nring_y0 + 0.2}]
pin en     3 m3 $en_x [expr {$top_y - 0.2}]
pin ibias  4 m3 $ibias_x [expr {$top_y - 0.2}]
set index 5
foreach net {ib_pd ib_vm ib_cmp ib_dac ib_bp} {
    pin $net $index m2 $pin_x($net) [expr {$top_y - 0.2}]
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
writeall force
gds write bias
quit -noprompt
