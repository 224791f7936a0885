ravask off: supply current and data with en dropped after calibration
* ----------------------------------------------------------------------------
* off.sp    power-down after operation
* ----------------------------------------------------------------------------

* The carrier keeps running, with a burst at 52 us, while en is low.
.include $ROOT/benches/chain.inc
.include $ROOT/tests/cases/frame_burst.inc
.param enable_off = 25u

.control
set num_threads=1
save v(data) v(valid) v(half_supply) i(vblock) i(vsupply)
* The off current is a 40 us mean and data lies far from any threshold, so
* a looser tolerance and a 5 ns step limit serve, at 45% of the run time.
option reltol=1e-3
tran 1n 75u 0 5n

* calibration ran before en fell
meas tran valid_at when v(valid)=v(half_supply) rise=1
let valid_us = (valid_at - 1.0005e-6) * 1e6
echo "valid_us = $&valid_us"

* block current, bench bias included, before and 10 to 50 us after en falls
meas tran on_mean avg i(vblock) from=22u to=25u
let on_current_ua = on_mean * 1e6
echo "on_current_ua = $&on_current_ua"
meas tran off_mean avg i(vblock) from=35u to=75u
meas tran off_peak max i(vblock) from=35u to=75u
let supply_current_ua = off_mean * 1e6
let supply_peak_ua = off_peak * 1e6
echo "supply_current_ua = $&supply_current_ua"
echo "supply_peak_ua = $&supply_peak_ua"

* data level while disabled
meas tran data_high max v(data) from=35u to=75u
let data_max_v = data_high
echo "data_max_v = $&data_max_v"
.endc
.end
