ravask prbs: 32-bit PRBS7 Manchester payload at 1 Mb/s, 25% depth, 2 V peak
* ----------------------------------------------------------------------------
* prbs.sp    whole receiver with calibration, then one frame
* ----------------------------------------------------------------------------

.include $ROOT/benches/chain.inc
.include $ROOT/tests/cases/frame_1m.inc

.control
set num_threads=1
save v(data) v(valid) v(half_supply) i(vsupply) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.xslicer.inpf) v(ibias)
tran 1n 67u 0 1n

* calibration time from en
meas tran valid_at when v(valid)=v(half_supply) rise=1
let valid_us = (valid_at - 1.0005e-6) * 1e6
echo "valid_us = $&valid_us"

* supply current over calibrated idle carrier and the frame
meas tran supply_mean avg i(vsupply) from=20u to=66u
let supply_current_ua = -supply_mean * 1e6
echo "supply_current_ua = $&supply_current_ua"

* carrier ripple at the decision's input, idle carrier after valid, over
* four carrier periods so that the baseline's drift stays out
let ripple_decision_mv = 0
foreach start 23.5u 24.5u 25.5u
  let stop = $start + 4 / 13.56e6
  meas tran ripple_top max v(xdut.xslicer.inpf) from=$start to=$&stop
  meas tran ripple_bottom min v(xdut.xslicer.inpf) from=$start to=$&stop
  let ripple_decision_mv = max(ripple_decision_mv, (ripple_top - ripple_bottom) * 1e3)
end
echo "ripple_decision_mv = $&ripple_decision_mv"

* bias pin level, so a starved input switch shows
meas tran ibias_pin_v avg v(ibias) from=20u to=25u
echo "ibias_pin_v = $&ibias_pin_v"

* code found by calibration
meas tran half find v(half_supply) at=1u
let trim_code = 0
foreach bit trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=25u
  let trim_code = 2 * trim_code
  if level > half
    let trim_code = trim_code + 1
  end
end
echo "trim_code = $&trim_code"

set wr_singlescale
set wr_vecnames
wrdata data.txt v(data)
.endc
.end
