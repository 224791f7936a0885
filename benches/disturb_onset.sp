ravask disturb_onset: a 6% 500 kHz disturbance switched on during idle carrier after calibration
* ----------------------------------------------------------------------------
* disturb_onset.sp    idle immunity, disturbance starting after calibration
* ----------------------------------------------------------------------------

* The disturbance starts 4 us after valid with a dip, the baseline settled,
* so its first dips carry no stored offset to meet.
.include $ROOT/benches/chain.inc
.include $ROOT/tests/cases/frame_disturb_onset.inc

.control
set num_threads=1
save v(data) v(valid) v(xdut.inp) v(xdut.vm)
* Edges are counted with tens of mV to spare, so a looser tolerance and a
* 5 ns step limit serve, at 40% of the run time.
option reltol=1e-3
tran 1n 64u 0 5n

set wr_singlescale
set wr_vecnames
wrdata data.txt v(data) v(valid) v(xdut.inp)-v(xdut.vm)
.endc
.end
