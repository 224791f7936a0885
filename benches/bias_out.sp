ravask bias output currents and disabled supply current
* ----------------------------------------------------------------------------
* bias_out.sp    bias mirror outputs and current while disabled
* ----------------------------------------------------------------------------

.param t_off=20u t_stop=70u

*--------------------------------------------------------------
* supply, bench current and enable
*--------------------------------------------------------------
Vdd     supply   0        {vdd}
Vsense  supply   vdd      0
Vin     ibias    ibias_pin 0
Ven     en_drive 0        pwl(0 {vdd} {t_off} {vdd} {t_off + 10n} 0)
Ren     en_drive en       1k

* The bench current comes from a PMOS mirror, so it collapses as the
* pin rises to vdd once the input switch opens.
Bbench vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))

*--------------------------------------------------------------
* bias block
*--------------------------------------------------------------
Xbias vdd 0 en ibias_pin ib_pd ib_vm ib_cmp ib_dac ib_bp bias

*--------------------------------------------------------------
* loads like those of the receiving blocks
*--------------------------------------------------------------
Vpd     ib_pd    pd_load  0
Vvm     ib_vm    vm_load  0
Vcmp    ib_cmp   cmp_load 0
Vdac    ib_dac   dac_load 0
Vbp     ib_bp    0        1.0

XMpd  pd_load  pd_load  0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvm  vm_load  vm_load  0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcmp cmp_load cmp_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac dac_load dac_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(Vsense) i(Vin) i(Vpd) i(Vvm) i(Vcmp) i(Vdac) i(Vbp)
tran 50n 70u 0 100n

* enabled, settled
meas tran in_a  avg i(Vin)  from=15u to=19.5u
meas tran pd_a  avg i(Vpd)  from=15u to=19.5u
meas tran vm_a  avg i(Vvm)  from=15u to=19.5u
meas tran cmp_a avg i(Vcmp) from=15u to=19.5u
meas tran dac_a avg i(Vdac) from=15u to=19.5u
meas tran bp_a  avg i(Vbp)  from=15u to=19.5u

* disabled, 10 to 50 us after en falls
meas tran off_a avg i(Vsense) from=30u to=70u

let unit = in_a/2
let worst = abs(pd_a/unit - 1)
let worst = max(worst, abs(vm_a/unit - 1))
let worst = max(worst, abs(cmp_a/unit - 1))
let worst = max(worst, abs(dac_a/unit - 1))
let worst = max(worst, abs(bp_a/unit - 1))

let ibias_ua = in_a*1e6
let ib_pd_ua = pd_a*1e6
let ib_vm_ua = vm_a*1e6
let ib_cmp_ua = cmp_a*1e6
let ib_dac_ua = dac_a*1e6
let ib_bp_ua = bp_a*1e6
let output_error_pct = 100*worst
let off_current_na = off_a*1e9
echo "ibias_ua = $&ibias_ua"
echo "ib_pd_ua = $&ib_pd_ua"
echo "ib_vm_ua = $&ib_vm_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_bp_ua = $&ib_bp_ua"
echo "output_error_pct = $&output_error_pct"
echo "off_current_na = $&off_current_na"
.endc
.end
