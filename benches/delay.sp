ravask delay: rising-edge delay of the comparator after short and long low pulses
* ----------------------------------------------------------------------------
* delay.sp    output-stage rising delay after 300 ns and 900 ns lows
* ----------------------------------------------------------------------------

.param code=16
.param vmid=0.9
.param vreference=1.2
.param swing=0.2

.include $ROOT/benches/slicer.inc

* ---- inm and held settled to V_m, then free ----
Vsettle settle_src 0  pwl(0 {vdd} 5u {vdd} 5.001u 0)
Rsettle settle_src settle 1k
Vhold   hold_src   0  0
Rhold   hold_src   hold   1k
Vinject inject_src 0  0
Rinject inject_src inject 1k

* ---- inp: a 300 ns and a 900 ns low pulse, 50 ns edges ----
.param tshort=8u
.param tlong=12u
Vpulse  inp_src  vm_src   pwl(0 {swing}
+                             {tshort} {swing} {tshort + 50n} {-swing}
+                             {tshort + 300n} {-swing} {tshort + 350n} {swing}
+                             {tlong} {swing} {tlong + 50n} {-swing}
+                             {tlong + 900n} {-swing} {tlong + 950n} {swing})
Rinp    inp_src  inp      10k

.options reltol=1e-4
.tran 1n 15u 0 1n

.control
set num_threads=1
save v(data) v(xc.decision) v(vdd)
run
let half = v(vdd)[0]/2

* delay from the undelayed decision to data, each low pulse
meas tran short trig v(xc.decision) val=$&half rise=1 td=8u targ v(data) val=$&half rise=1 td=8u
meas tran long trig v(xc.decision) val=$&half rise=1 td=12u targ v(data) val=$&half rise=1 td=12u
meas tran low_short trig v(xc.decision) val=$&half fall=1 td=8u targ v(xc.decision) val=$&half rise=1 td=8u
meas tran low_long trig v(xc.decision) val=$&half fall=1 td=12u targ v(xc.decision) val=$&half rise=1 td=12u
let delay_short_ns = short * 1e9
let delay_long_ns = long * 1e9
let delay_memory_ns = delay_long_ns - delay_short_ns
let low_short_ns = low_short * 1e9
let low_long_ns = low_long * 1e9
echo "decision_low_short_ns = $&low_short_ns"
echo "decision_low_long_ns = $&low_long_ns"
echo "delay_short_ns = $&delay_short_ns"
echo "delay_long_ns = $&delay_long_ns"
echo "delay_memory_ns = $&delay_memory_ns"
.endc
.end
