* ----------------------------------------------------------------------------
* chain.inc    whole-receiver fixture shared by the chain benches
* ----------------------------------------------------------------------------

.include $ROOT/build/netlist/ravask_wired.spice

* ----------------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------------

vsupply   supply 0     {vdd}
rsupply   supply vdd   1
vground   ground 0     0
vhalf     half_supply 0 {vdd / 2}
rground   ground vss   1

* the block's own supply, sensed apart from the fixture's inverters
vblock    vdd vdd_block 0

* bench bias as a PMOS mirror output: 2 uA, collapsing within about 0.1 V of
* vdd, so it stops when the block opens its input; drawn through the block's
* sense, so it counts in both supply currents
bbench    vdd_block ibias i = {ibias} * (1 - exp(-max(v(vdd_block) - v(ibias), 0) / 0.05))
vreference reference 0 {vref}
rreference reference vref 1k

* ----------------------------------------------------------------------------
* Coil: carrier behind 341 Ohm into the parallel tank
* ----------------------------------------------------------------------------

bcarrier  carrier 0 v = v(amplitude) * (1 + v(disturbance) * v(disturbance_gate))
+                       * sin(2 * 3.14159265358979 * 13.56e6 * time)
rsource   carrier coil 341
ltank     coil 0 1u
ctank     coil 0 137.8p

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------

vclock    clock_source 0 pulse(0 {vdd} 0.2u 1n 1n 146.5n 295n)
rclock    clock_source clock 1k
* en falls at enable_off; a deck that drops en sets it after this include
.param enable_off = 1
venable   enable_source 0 pwl(0 0 1u 0 1.001u {vdd} {enable_off} {vdd} {enable_off + 1n} 0)
renable   enable_source en 1k

* ----------------------------------------------------------------------------
* Calibration logic in Icarus, outputs through the kit's inverters
* ----------------------------------------------------------------------------

* The logic's outputs reach the block through inverters of kit devices,
* two fingers and one as the standard cells inv_2 and inv_1, so that its
* pins see real edges and data a real load.
.subckt fixture_driver in out vdd vss
xn1 out in vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xn2 out in vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends fixture_driver

.subckt fixture_load in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends fixture_load

* One threshold: a level between in_low and in_high reads as unknown, and
* Icarus takes 0 to X and X to 1 as two rising clock edges.
.model bridge_in  adc_bridge in_low=0.9 in_high=0.9
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ravask_cal"]

abridge_in  [clock en data] [clock_d en_d data_d] bridge_in
acal        [clock_d en_d data_d]
+           [~settle_d ~clamp_d ~hold_d ~inject_d valid_d ~trim4_d ~trim3_d ~trim2_d ~trim1_d ~trim0_d] logic
abridge_out [settle_d clamp_d hold_d inject_d valid_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+           [settle_b clamp_b hold_b inject_b valid trim4_b trim3_b trim2_b trim1_b trim0_b] bridge_out

xsettle   settle_b settle vdd vss fixture_driver
xclamp    clamp_b  clamp  vdd vss fixture_driver
xhold     hold_b   hold   vdd vss fixture_driver
xinject   inject_b inject vdd vss fixture_driver
xtrim4    trim4_b  trim4  vdd vss fixture_driver
xtrim3    trim3_b  trim3  vdd vss fixture_driver
xtrim2    trim2_b  trim2  vdd vss fixture_driver
xtrim1    trim1_b  trim1  vdd vss fixture_driver
xtrim0    trim0_b  trim0  vdd vss fixture_driver

* ----------------------------------------------------------------------------
* Receiver and its load
* ----------------------------------------------------------------------------

xdut      coil vdd_block vss vref ibias en settle clamp hold inject
+         trim0 trim1 trim2 trim3 trim4 data ravask
xload     data data_load vdd vss fixture_load
