ravask comparator thresholds: comparator and trim DAC at a fixed code
* ----------------------------------------------------------------------------
* comparator_thresholds.sp   comparator and trim DAC threshold bench
* ----------------------------------------------------------------------------

.param code=16
.param depth=0.15
.param rate=5e3
.param vmid=0.9
.param vreference=1.2

.include $ROOT/benches/slicer.inc

* ---- ramp on inp ----
.param tdown=2u
.param tlow={tdown + depth/rate}
.param tup={tlow + 1u}
.param tback={tup + depth/rate}
Vramp   inp_src  vm_src   pwl(0 0 {tdown} 0 {tlow} {-depth} {tup} {-depth} {tback} 0)
Rinp    inp_src  inp      10k
* inp's load in the chain, C_HP in series with the last low-pass capacitor
Cinp    inp      0        0.45p

* ---- calibration trial ----
.param thold={tback + 2u}
.param tsettle={thold + 2u}
.param tinject={tsettle + 100n}
.param tstop={tinject + 1.5u}
Vhold   hold_src   0  pwl(0 0 {thold} 0 {thold + 1n} {vdd})
Vsettle settle_src 0  pwl(0 0 {thold} 0 {thold + 1n} {vdd} {tsettle} {vdd} {tsettle + 1n} 0)
Vinject inject_src 0  pwl(0 0 {tinject} 0 {tinject + 1n} {vdd})
Rhold   hold_src   hold    1k
Rsettle settle_src settle  1k
Rinject inject_src inject  1k

* ---- event times, read back by the control block ----
* reltol is tightened because the release otherwise moves by about 1.5 mV with the time step.
Vtinj   time_inject  0    {tinject}
Vtstop  time_stop    0    {tstop}
.options reltol=1e-4
.tran 5n {tstop} 0 20n

.control
set num_threads=1
save v(inp) v(vm) v(data) v(xc.inpg) v(xc.inm) v(xc.held) v(xc.decision) i(Vdd) v(vdd) v(time_inject) v(time_stop)
run
let tinject = v(time_inject)[0]
let tstop = v(time_stop)[0]
let half = v(vdd)[0]/2

* thresholds at the undelayed decision
meas tran t_fall when v(xc.decision)=$&half fall=1
meas tran t_rise when v(xc.decision)=$&half rise=1
meas tran inpg_fall find v(xc.inpg) at=t_fall
meas tran vm_fall find v(vm) at=t_fall
meas tran inpg_rise find v(xc.inpg) at=t_rise
meas tran vm_rise find v(vm) at=t_rise
let falling_mv = 1000*(inpg_fall - vm_fall)
let rising_mv = 1000*(inpg_rise - vm_rise)
let hysteresis_mv = rising_mv - falling_mv
echo "falling_mv = $&falling_mv"
echo "rising_mv = $&rising_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* output edge delays
meas tran t_data_fall when v(data)=$&half fall=1
meas tran t_data_rise when v(data)=$&half rise=1
let fall_delay_ns = 1e9*(t_data_fall - t_fall)
let rise_delay_ns = 1e9*(t_data_rise - t_rise)
echo "fall_delay_ns = $&fall_delay_ns"
echo "rise_delay_ns = $&rise_delay_ns"

* injected step on the held gate
let t_before = tinject - 10n
let t_peak_end = tinject + 200n
let t_sample = tinject + 900n
meas tran held_before find v(xc.held) at=t_before
meas tran held_after min v(xc.held) from=$&tinject to=$&t_peak_end
meas tran held_sample find v(xc.held) at=t_sample
meas tran data_trial min v(data) from=$&tinject to=$&tstop
let step_mv = 1000*(held_after - held_before)
let step_sample_mv = 1000*(held_sample - held_before)
echo "step_mv = $&step_mv"
echo "step_sample_mv = $&step_sample_mv"
echo "trial_data_min_v = $&data_trial"

* idle supply current, bias sources included
meas tran idd_avg avg i(Vdd) from=0.5u to=1.5u
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
