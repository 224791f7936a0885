ravask divider ratio at the carrier
* ----------------------------------------------------------------------------
* divider_ac.sp    divider ratio and phase at 13.56 MHz
* ----------------------------------------------------------------------------

.param coil_dc=2.0

*--------------------------------------------------------------
* supply, bias and coil drive
*--------------------------------------------------------------
Vdd     vdd      0        {vdd}
Ibias   vdd      ib_pd    1u
Vcoil   coil     0        dc {coil_dc} ac 1

*--------------------------------------------------------------
* divider loaded by the follower gate
*--------------------------------------------------------------
* The coil is held at its 2 V peak so that the follower gate sits at the
* bias where the detector samples the tap.
Xdivider coil tap 0 divider
Xdetector vdd 0 ib_pd tap env peak_detector

.control
set num_threads=1
save v(coil) v(tap) i(Vcoil)

* points at 1 Hz and at the carrier
ac lin 11 1 13.56meg
let gain = v(tap)/v(coil)
let ratio_dc = mag(gain[0])
let ratio = mag(gain[10])
let phase_deg = 180/pi*cph(gain[10])
let ratio_error_pct = 100*(ratio/ratio_dc - 1)

* The tank is 341 Ohm in parallel at resonance, so the string's
* conductance gives its Q change directly.
let load = -i(Vcoil)/v(coil)
let coil_peak_ua = 2*mag(load[0])*1e6
let tank_q_change_pct = -100*341*real(load[10])/(1 + 341*real(load[10]))
echo "ratio = $&ratio"
echo "ratio_dc = $&ratio_dc"
echo "phase_deg = $&phase_deg"
echo "ratio_error_pct = $&ratio_error_pct"
echo "coil_peak_ua = $&coil_peak_ua"
echo "tank_q_change_pct = $&tank_q_change_pct"

* follower off, tap at vss
alter Vcoil dc = 0
ac lin 11 1 13.56meg
let gain = v(tap)/v(coil)
let ratio_off = mag(gain[10])
let phase_off_deg = 180/pi*cph(gain[10])
echo "ratio_off = $&ratio_off"
echo "phase_off_deg = $&phase_off_deg"
.endc
.end
