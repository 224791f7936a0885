ravask disturb_opposite: the disturb bench with the disturbance phase turned by 180 degrees
* ----------------------------------------------------------------------------
* disturb_opposite.sp    idle immunity, trough at the clamp release
* ----------------------------------------------------------------------------

* The disturbance runs from t = 0, before enable, with its phase set so that
* an envelope trough reaches inp when the band-pass clamp opens.
.include $ROOT/benches/chain.inc
.include $ROOT/tests/cases/frame_disturb_opposite.inc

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
