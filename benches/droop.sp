ravask peak detector droop with the band-pass load
* ----------------------------------------------------------------------------
* droop.sp    detector fall rate, levels and ripple
* ----------------------------------------------------------------------------

.param carrier=13.56e6
.param full=2.0 dip=1.2
.param t_dip=4u t_back=5u

*--------------------------------------------------------------
* supply and bias
*--------------------------------------------------------------
Vdd     vdd      0        {vdd}
Vsense  vdd      vdd_pd   0
Ibias   vdd      ib_pd    1u

*--------------------------------------------------------------
* AM coil drive and tank
*--------------------------------------------------------------
* The amplitude steps in 1 ns, so the 94 ns envelope comes from the tank alone.
Vamp    amplitude 0       pwl(0 {full} {t_dip} {full} {t_dip+1n} {dip} {t_back} {dip} {t_back+1n} {full})
Bdrive  drive    0        v = v(amplitude)*sin(2*pi*carrier*time)
Rsource drive    coil     341
Ltank   coil     0        1u
Ctank   coil     0        137.8p

*--------------------------------------------------------------
* cells under test
*--------------------------------------------------------------
Xdivider coil tap 0 divider
Xdetector vdd_pd 0 ib_pd tap env peak_detector

*--------------------------------------------------------------
* band-pass load
*--------------------------------------------------------------
Xfilter vdd 0 env clamp vm inp ib_bp bandpass
Ifloor  vdd      ib_bp    1u
Vclamp  clamp    0        0
Vvm     vm       0        0.9

* Start the high-pass charged near its settled level, because its 5 us
* recovery would otherwise add about 1 uA to the supply reading.
.ic v(xfilter.lp1)=0.9 v(xfilter.lp2)=0.9 v(inp)=0.9

.control
set num_threads=1
save v(env) v(tap) v(xfilter.lp2) v(inp) i(Vsense)
tran 0.1n 5.6u 0 0.5n

* settled windows, whole carrier periods
let period = 1/13.56e6
let a_start = 4u - 8*period
let a_stop = 4u
let b_start = 5u - 5*period
let b_stop = 5u
meas tran env_a_v avg v(env) from=$&a_start to=$&a_stop
meas tran env_b_v avg v(env) from=$&b_start to=$&b_stop
meas tran env_max max v(env) from=$&a_start to=$&a_stop
meas tran env_min min v(env) from=$&a_start to=$&a_stop
meas tran lp2_a avg v(xfilter.lp2) from=$&a_start to=$&a_stop
meas tran lp2_b avg v(xfilter.lp2) from=$&b_start to=$&b_stop
meas tran lp2_max max v(xfilter.lp2) from=$&a_start to=$&a_stop
meas tran lp2_min min v(xfilter.lp2) from=$&a_start to=$&a_stop
meas tran inp_max max v(inp) from=$&a_start to=$&a_stop
meas tran inp_min min v(inp) from=$&a_start to=$&a_stop
meas tran idd avg i(Vsense) from=$&a_start to=$&a_stop
meas tran env_b_top max v(env) from=$&b_start to=$&b_stop
meas tran env_b_low min v(env) from=$&b_start to=$&b_stop
meas tran tap_min_v min v(tap) from=$&a_start to=$&a_stop
meas tran env_peak_v max v(env) from=0 to=5.6u

* steepest fall of the per-period peak after the dip
* Windows run from carrier trough to trough, so each holds one recharge.
let first = floor(4u/period - 1) + 0.75
let fall_env = 0
let fall_tap = 0
let k = 0
let previous_env = 0
let previous_tap = 0
while k < 14
  let start = (first + k)*period
  let stop = start + period
  meas tran peak_env max v(env) from=$&start to=$&stop
  meas tran peak_tap max v(tap) from=$&start to=$&stop
  if k > 0
    let fall_env = max(fall_env, (previous_env - peak_env)/period)
    let fall_tap = max(fall_tap, (previous_tap - peak_tap)/period)
  end
  let previous_env = peak_env
  let previous_tap = peak_tap
  let k = k + 1
end

let fall_rate_mv_per_ns = fall_env*1e-6
let tap_fall_mv_per_ns = fall_tap*1e-6
let ripple_mv = (env_max - env_min)*1e3
let swing_mv = (lp2_a - lp2_b)*1e3
let lp2_ripple_mv = (lp2_max - lp2_min)*1e3
let inp_ripple_mv = (inp_max - inp_min)*1e3
let idd_ua = idd*1e6
echo "fall_rate_mv_per_ns = $&fall_rate_mv_per_ns"
echo "tap_fall_mv_per_ns = $&tap_fall_mv_per_ns"
echo "env_a_v = $&env_a_v"
echo "env_b_v = $&env_b_v"
echo "ripple_mv = $&ripple_mv"
echo "swing_mv = $&swing_mv"
echo "lp2_ripple_mv = $&lp2_ripple_mv"
echo "inp_ripple_mv = $&inp_ripple_mv"
echo "env_a_peak_v = $&env_max"
echo "env_b_peak_v = $&env_b_top"
echo "env_b_min_v = $&env_b_low"
echo "idd_ua = $&idd_ua"
echo "tap_min_v = $&tap_min_v"
echo "env_peak_v = $&env_peak_v"
.endc
.end
