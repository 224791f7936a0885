ravask vmloop: V_m buffer loop gain by Tian probe, light and settle loads
* ------------------------------------------------------------
* vmloop.sp   V_m buffer loop gain and output impedance
* ------------------------------------------------------------

* models, corner and the netlist copy with the probe, from vmloop.tcl
.include loop.inc


* ------------------------------------------------------------
* Supply, bias and enable
* ------------------------------------------------------------
vsupply  vdd     0      {vdd}
vsense   vdd     vddc   0
ibias    vdd     ib     dc 1u pulse(0 1u 20u 1n 1n 1 2)
ven      endrv   0      dc {vdd} pulse(0 {vdd} 20u 1n 1n 1 2)
ren      endrv   en     1k

x1 vddc 0 en ib vm vm_buffer

* ------------------------------------------------------------
* Receiver loads on vm
* ------------------------------------------------------------
cwire    vm      0      3p
rhp      vm      inp    500k
chp      inp     lp2    10p
clp2     lp2     0      0.5p
rlp2     lp2     lp1    60k
clp1     lp1     0      0.5p
rlp1     lp1     0      60k
rref     vm      inm    1meg
cref     inm     0      4p

* settle load, opened for the light-load runs
rsettle  vm      nset   5k
csettle  nset    nstep  10p
vstep    nstep   0      dc 0 pwl(0 0 60u 0 60.01u -0.4 75u -0.4 75.01u 0)

* ------------------------------------------------------------
* Loop-gain and impedance probes
* ------------------------------------------------------------
* Tian injection into x1.x, the plus side of the probe
iloop    0       x1.x   dc 0 ac 0
izout    0       vm     dc 0 ac 0

.control
set num_threads=1
save v(vm) v(x1.x) i(v.x1.vloop) i(vsense)

* light load
alter rsettle = 1e12
alter @v.x1.vloop[acmag] = 1
ac dec 40 1k 1g
alter @v.x1.vloop[acmag] = 0
alter iloop ac = 1
ac dec 40 1k 1g
alter iloop ac = 0
alter izout ac = 1
ac dec 40 1k 1g
alter izout ac = 0

let t_light = -1/(1-1/(2*(ac1.i(v.x1.vloop)*ac2.v(x1.x)-ac1.v(x1.x)*ac2.i(v.x1.vloop))+ac1.v(x1.x)+ac2.i(v.x1.vloop)))
let tdb_light = db(t_light)
let tph_light = 180/pi*cph(t_light)
let zout = mag(ac3.v(vm))
setplot ac3
meas ac ugf_light when tdb_light=0 fall=1
meas ac ph_light find tph_light at=ugf_light
meas ac dcg find tdb_light at=1k
meas ac zout_1m find zout at=1meg
meas ac zout_max max zout from=1k to=1.001meg

* settle load
alter rsettle = 5k
alter @v.x1.vloop[acmag] = 1
ac dec 40 1k 1g
alter @v.x1.vloop[acmag] = 0
alter iloop ac = 1
ac dec 40 1k 1g
alter iloop ac = 0

let t_settle = -1/(1-1/(2*(ac4.i(v.x1.vloop)*ac5.v(x1.x)-ac4.v(x1.x)*ac5.i(v.x1.vloop))+ac4.v(x1.x)+ac5.i(v.x1.vloop)))
let tdb_settle = db(t_settle)
let tph_settle = 180/pi*cph(t_settle)
setplot ac5
meas ac ugf_settle when tdb_settle=0 fall=1
meas ac ph_settle find tph_settle at=ugf_settle

* enable, DC level, current and recovery from a 0.4 V kick through the settle load
tran 10n 90u
meas tran idd_off avg i(vsense) from=15u to=19u
meas tran idd_on avg i(vsense) from=50u to=59u
meas tran vm_dc avg v(vm) from=50u to=59u
meas tran vm_low min v(vm) from=60u to=75u
meas tran vm_high max v(vm) from=75u to=90u
meas tran t_low when v(vm)=vm_dc-5m rise=1 from=60u
meas tran t_high when v(vm)=vm_dc+5m fall=1 from=75u

let pm_light = 180 + ac3.ph_light
let pm_settle = 180 + ac5.ph_settle
let phase_margin_deg = min(pm_light, pm_settle)
let unity_gain_mhz = ac3.ugf_light/1e6
let unity_gain_settle_mhz = ac5.ugf_settle/1e6
let dc_loop_gain_db = ac3.dcg
let vm_v = vm_dc
let zout_kohm_1mhz = ac3.zout_1m/1e3
let zout_max_kohm = ac3.zout_max/1e3
let idd_ua = idd_on*1e6
let idd_off_ua = idd_off*1e6
let kick_low_mv = (vm_low-vm_dc)*1e3
let kick_high_mv = (vm_high-vm_dc)*1e3
let recover_low_us = (t_low-60.01u)*1e6
let recover_high_us = (t_high-75.01u)*1e6

echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_light_deg = $&pm_light"
echo "pm_settle_deg = $&pm_settle"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "unity_gain_settle_mhz = $&unity_gain_settle_mhz"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "vm_v = $&vm_v"
echo "zout_kohm_1mhz = $&zout_kohm_1mhz"
echo "zout_max_kohm = $&zout_max_kohm"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "kick_low_mv = $&kick_low_mv"
echo "kick_high_mv = $&kick_high_mv"
echo "recover_low_us = $&recover_low_us"
echo "recover_high_us = $&recover_high_us"
.endc

.end
