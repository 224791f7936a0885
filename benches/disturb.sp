ravask disturb: 30 us of idle carrier with a 6% 500 kHz disturbance, then a burst
* ----------------------------------------------------------------------------
* disturb.sp    idle immunity after calibration, disturbance from power-up
* ----------------------------------------------------------------------------

* The disturbance runs from t = 0, before enable, with its phase set so that
* an envelope crest reaches inp when the band-pass clamp opens.
.include $ROOT/benches/chain.inc
.include $ROOT/tests/cases/frame_disturb.inc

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
