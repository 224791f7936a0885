v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  Schmitt comparator, inm network, held node, output delay} -200 -520 0 0 0.5 0.5 {}
T {itrim is the first-stage output. The trim DAC sinks its current from it, so a higher code moves the falling threshold towards vm.} -200 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -180 -340 0 0 {name=p3 lab=ib_cmp}
C {devices/ipin.sym} -180 -310 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -180 -280 0 0 {name=p5 lab=vm}
C {devices/ipin.sym} -180 -250 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -180 -220 0 0 {name=p7 lab=settle}
C {devices/ipin.sym} -180 -190 0 0 {name=p8 lab=hold}
C {devices/ipin.sym} -180 -160 0 0 {name=p9 lab=inject}
C {devices/iopin.sym} -180 -130 0 0 {name=p10 lab=itrim}
C {devices/opin.sym} -180 -100 0 0 {name=p11 lab=data}
C {devices/ipin.sym} -180 -70 0 0 {name=p12 lab=en}
T {---- bias mirror ----} 100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MB1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=ib_cmp}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=ib_cmp}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vss}
T {1 uA diode, L=2 for matching} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -400 0 0 {name=MT1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -430 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l6 lab=ib_cmp}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l8 lab=vss}
T {tail unit, 1 uA} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -400 0 0 {name=MT2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -430 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l10 lab=ib_cmp}
C {devices/lab_pin.sym} 560 -370 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l12 lab=vss}
T {tail unit, 1 uA} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -400 0 0 {name=MT3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l14 lab=ib_cmp}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l16 lab=vss}
T {tail unit, 1 uA} 700 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=MT4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l18 lab=ib_cmp}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l20 lab=vss}
T {tail unit, 1 uA} 920 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MT5 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l22 lab=ib_cmp}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l24 lab=vss}
T {tail unit, 1 uA} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -400 0 0 {name=MB2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 -430 0 1 {name=l25 lab=stage2}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l26 lab=ib_cmp}
C {devices/lab_pin.sym} 1440 -370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=l28 lab=vss}
T {second stage load, 1 uA} 1360 -360 0 0 0.2 0.2 {}
T {---- unequal input pair ----} 100 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -150 0 0 {name=MI1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l30 lab=inpg}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l32 lab=vss}
T {inp unit, 5 fixed set the release} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -150 0 0 {name=MI2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l33 lab=mirror}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l34 lab=inpg}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l36 lab=vss}
T {inp unit, 5 fixed set the release} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -150 0 0 {name=MI3 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -180 0 1 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l38 lab=inpg}
C {devices/lab_pin.sym} 560 -120 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l40 lab=vss}
T {inp unit, 5 fixed set the release} 480 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -150 0 0 {name=MI4 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l41 lab=mirror}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l42 lab=inpg}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l44 lab=vss}
T {inp unit, 5 fixed set the release} 700 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -150 0 0 {name=MI5 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 960 -150 0 0 {name=l46 lab=inpg}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l48 lab=vss}
T {inp unit, 5 fixed set the release} 920 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=MF1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l49 lab=feedback}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l50 lab=inpg}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l51 lab=tail}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l52 lab=vss}
T {inp unit, switched in while decision high} 1140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 -150 0 0 {name=MF2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l53 lab=feedback}
C {devices/lab_pin.sym} 1400 -150 0 0 {name=l54 lab=inpg}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l56 lab=vss}
T {inp unit, switched in while decision high} 1360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -150 0 0 {name=MF3 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -180 0 1 {name=l57 lab=feedback}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l58 lab=inpg}
C {devices/lab_pin.sym} 1660 -120 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l60 lab=vss}
T {inp unit, switched in while decision high} 1580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 -150 0 0 {name=MF4 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 -180 0 1 {name=l61 lab=feedback}
C {devices/lab_pin.sym} 1840 -150 0 0 {name=l62 lab=inpg}
C {devices/lab_pin.sym} 1880 -120 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l64 lab=vss}
T {inp unit, switched in while decision high} 1800 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -150 0 0 {name=MF5 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=l65 lab=feedback}
C {devices/lab_pin.sym} 2060 -150 0 0 {name=l66 lab=inpg}
C {devices/lab_pin.sym} 2100 -120 0 1 {name=l67 lab=tail}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l68 lab=vss}
T {inp unit, switched in while decision high} 2020 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -150 0 0 {name=MF6 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l69 lab=feedback}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l70 lab=inpg}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l72 lab=vss}
T {inp unit, switched in while decision high} 2240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -150 0 0 {name=MR1 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 -180 0 1 {name=l73 lab=itrim}
C {devices/lab_pin.sym} 2500 -150 0 0 {name=l74 lab=inm}
C {devices/lab_pin.sym} 2540 -120 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 2540 -150 0 1 {name=l76 lab=vss}
T {inm unit, 2 against 11 set the offset} 2460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -150 0 0 {name=MR2 W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2760 -180 0 1 {name=l77 lab=itrim}
C {devices/lab_pin.sym} 2720 -150 0 0 {name=l78 lab=inm}
C {devices/lab_pin.sym} 2760 -120 0 1 {name=l79 lab=tail}
C {devices/lab_pin.sym} 2760 -150 0 1 {name=l80 lab=vss}
T {inm unit, 2 against 11 set the offset} 2680 -110 0 0 0.2 0.2 {}
T {---- mirror and feedback switch ----} 100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 100 0 0 {name=MD1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 130 0 1 {name=l81 lab=mirror}
C {devices/lab_pin.sym} 80 100 0 0 {name=l82 lab=mirror}
C {devices/lab_pin.sym} 120 70 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 120 100 0 1 {name=l84 lab=vdd}
T {lvt for headroom at 1.62 V} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 100 0 0 {name=MO1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 130 0 1 {name=l85 lab=itrim}
C {devices/lab_pin.sym} 300 100 0 0 {name=l86 lab=mirror}
C {devices/lab_pin.sym} 340 70 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 340 100 0 1 {name=l88 lab=vdd}
T {gain 4 sets the trim step} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 100 0 0 {name=MO2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 130 0 1 {name=l89 lab=itrim}
C {devices/lab_pin.sym} 520 100 0 0 {name=l90 lab=mirror}
C {devices/lab_pin.sym} 560 70 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 560 100 0 1 {name=l92 lab=vdd}
T {gain 4 sets the trim step} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 100 0 0 {name=MO3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 130 0 1 {name=l93 lab=itrim}
C {devices/lab_pin.sym} 740 100 0 0 {name=l94 lab=mirror}
C {devices/lab_pin.sym} 780 70 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 780 100 0 1 {name=l96 lab=vdd}
T {gain 4 sets the trim step} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 100 0 0 {name=MO4 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l97 lab=itrim}
C {devices/lab_pin.sym} 960 100 0 0 {name=l98 lab=mirror}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l100 lab=vdd}
T {gain 4 sets the trim step} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MSD W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l246 lab=feedback}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l247 lab=decision_b}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l248 lab=dump}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l249 lab=vdd}
T {steers feedback to dump} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 100 0 0 {name=MSP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 130 0 1 {name=l105 lab=feedback}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l106 lab=decision_n}
C {devices/lab_pin.sym} 1440 70 0 1 {name=l107 lab=mirror}
C {devices/lab_pin.sym} 1440 100 0 1 {name=l108 lab=vdd}
T {steers feedback to mirror} 1360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 100 0 0 {name=MDD W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 130 0 1 {name=l250 lab=dump}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l251 lab=dump}
C {devices/lab_pin.sym} 1660 70 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l253 lab=vdd}
T {dump load, near mirror level} 1580 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 100 0 0 {name=MUP W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 130 0 1 {name=l254 lab=returned}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l255 lab=dump}
C {devices/lab_pin.sym} 1880 70 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l257 lab=vdd}
T {copies dump current} 1800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 100 0 0 {name=MUD W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l258 lab=returned}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l259 lab=returned}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 2100 100 0 1 {name=l261 lab=vss}
T {return diode} 2020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MUS W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l262 lab=tail}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l263 lab=returned}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l264 lab=vss}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l265 lab=vss}
T {adds dump current to tail} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=MTD W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 70 0 1 {name=l266 lab=dump}
C {devices/lab_pin.sym} 2500 100 0 0 {name=l267 lab=ib_cmp}
C {devices/lab_pin.sym} 2540 130 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 2540 100 0 1 {name=l269 lab=vss}
T {about 0.25 uA, holds dump} 2460 140 0 0 0.2 0.2 {}
T {While decision is low the feedback units run into the dump load instead of floating, so their drains stay near the mirror level and do not kick inpg on the rising edge. MUP, MUD and MUS sink the dump current from the tail again, which keeps the inp-side share and so the hysteresis independent of the trim code. MTD holds the dump node biased while decision is high.} 100 190 0 0 0.2 0.2 {}
T {---- second stage and decision ----} 100 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 350 0 0 {name=MS2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 380 0 1 {name=l109 lab=stage2}
C {devices/lab_pin.sym} 80 350 0 0 {name=l110 lab=itrim}
C {devices/lab_pin.sym} 120 320 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 120 350 0 1 {name=l112 lab=vdd}
T {matches the mirror diode} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 350 0 0 {name=MDP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 380 0 1 {name=l113 lab=decision}
C {devices/lab_pin.sym} 300 350 0 0 {name=l114 lab=stage2}
C {devices/lab_pin.sym} 340 320 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 340 350 0 1 {name=l116 lab=vdd}
T {minimum inverter} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 350 0 0 {name=MDN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 320 0 1 {name=l117 lab=decision}
C {devices/lab_pin.sym} 520 350 0 0 {name=l118 lab=stage2}
C {devices/lab_pin.sym} 560 380 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 560 350 0 1 {name=l120 lab=vss}
T {minimum inverter} 480 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 350 0 0 {name=MEP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 380 0 1 {name=l121 lab=decision_n}
C {devices/lab_pin.sym} 740 350 0 0 {name=l122 lab=decision}
C {devices/lab_pin.sym} 780 320 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 780 350 0 1 {name=l124 lab=vdd}
T {switch drive} 700 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 350 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l125 lab=decision_n}
C {devices/lab_pin.sym} 960 350 0 0 {name=l126 lab=decision}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l128 lab=vss}
T {switch drive} 920 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=MBP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l270 lab=decision_b}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l271 lab=decision_n}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l273 lab=vdd}
T {steering drive} 1140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 350 0 0 {name=MBN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 320 0 1 {name=l274 lab=decision_b}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l275 lab=decision_n}
C {devices/lab_pin.sym} 1440 380 0 1 {name=l276 lab=vss}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l277 lab=vss}
T {steering drive} 1360 390 0 0 0.2 0.2 {}
T {---- rising-edge delay ----} 100 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=CD model=cap_mim_m3_1 W=11.9 L=11.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l132 lab=ramp}
C {devices/lab_pin.sym} 320 630 0 1 {name=l133 lab=vss}
T {ramp capacitor} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 600 0 0 {name=MRP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 630 0 1 {name=l134 lab=delayed}
C {devices/lab_pin.sym} 520 600 0 0 {name=l135 lab=ramp}
C {devices/lab_pin.sym} 560 570 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 560 600 0 1 {name=l137 lab=vdd}
T {long L, slow input} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=MRN W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 570 0 1 {name=l138 lab=delayed}
C {devices/lab_pin.sym} 740 600 0 0 {name=l139 lab=ramp}
C {devices/lab_pin.sym} 780 630 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 780 600 0 1 {name=l141 lab=vss}
T {long L, slow input} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 600 0 0 {name=MAP1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l150 lab=data_n}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l151 lab=decision}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l153 lab=vdd}
T {nand} 1360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 600 0 0 {name=MAP2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l154 lab=data_n}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l155 lab=delayed}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l157 lab=vdd}
T {nand} 1580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 600 0 0 {name=MAN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l158 lab=data_n}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l159 lab=decision}
C {devices/lab_pin.sym} 1880 630 0 1 {name=l160 lab=stack}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l161 lab=vss}
T {nand} 1800 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MAN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l162 lab=stack}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l163 lab=delayed}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l165 lab=vss}
T {nand} 2020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MOP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l166 lab=data}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l167 lab=data_n}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l169 lab=vdd}
T {drives 20 fF load} 2240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 600 0 0 {name=MON W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l170 lab=data}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l171 lab=data_n}
C {devices/lab_pin.sym} 2540 630 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 2540 600 0 1 {name=l173 lab=vss}
T {drives 20 fF load} 2460 640 0 0 0.2 0.2 {}
T {---- hold and settle switches ----} 100 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 850 0 0 {name=MHN1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 820 0 1 {name=l174 lab=inpf}
C {devices/lab_pin.sym} 80 850 0 0 {name=l175 lab=hold_n}
C {devices/lab_pin.sym} 120 880 0 1 {name=l176 lab=inpg}
C {devices/lab_pin.sym} 120 850 0 1 {name=l177 lab=vss}
T {inp to inpg, lvt at 0.9 V} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 850 0 0 {name=MHP1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 880 0 1 {name=l178 lab=inpg}
C {devices/lab_pin.sym} 300 850 0 0 {name=l179 lab=hold}
C {devices/lab_pin.sym} 340 820 0 1 {name=l180 lab=inpf}
C {devices/lab_pin.sym} 340 850 0 1 {name=l181 lab=vdd}
T {inp to inpg, lvt at 0.9 V} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 850 0 0 {name=MHN2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 820 0 1 {name=l182 lab=held}
C {devices/lab_pin.sym} 520 850 0 0 {name=l183 lab=hold}
C {devices/lab_pin.sym} 560 880 0 1 {name=l184 lab=inpg}
C {devices/lab_pin.sym} 560 850 0 1 {name=l185 lab=vss}
T {held to inpg, lvt at 0.9 V} 480 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 850 0 0 {name=MHP2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 880 0 1 {name=l186 lab=inpg}
C {devices/lab_pin.sym} 740 850 0 0 {name=l187 lab=hold_n}
C {devices/lab_pin.sym} 780 820 0 1 {name=l188 lab=held}
C {devices/lab_pin.sym} 780 850 0 1 {name=l189 lab=vdd}
T {held to inpg, lvt at 0.9 V} 700 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 850 0 0 {name=MTN W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 820 0 1 {name=l190 lab=vm}
C {devices/lab_pin.sym} 960 850 0 0 {name=l191 lab=settle}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l192 lab=inm}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l193 lab=vss}
T {settles 4 pF within 100 ns} 920 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 850 0 0 {name=MTP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l194 lab=inm}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l195 lab=settle_n}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l196 lab=vm}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l197 lab=vdd}
T {settles 4 pF within 100 ns} 1140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 850 0 0 {name=MCP1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l198 lab=settle_n}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l199 lab=settle}
C {devices/lab_pin.sym} 1440 820 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l201 lab=vdd}
T {complement} 1360 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 850 0 0 {name=MCN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 820 0 1 {name=l202 lab=settle_n}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l203 lab=settle}
C {devices/lab_pin.sym} 1660 880 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l205 lab=vss}
T {complement} 1580 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 850 0 0 {name=MCP2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 880 0 1 {name=l206 lab=hold_n}
C {devices/lab_pin.sym} 1840 850 0 0 {name=l207 lab=hold}
C {devices/lab_pin.sym} 1880 820 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l209 lab=vdd}
T {complement} 1800 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 850 0 0 {name=MCN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 820 0 1 {name=l210 lab=hold_n}
C {devices/lab_pin.sym} 2060 850 0 0 {name=l211 lab=hold}
C {devices/lab_pin.sym} 2100 880 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 2100 850 0 1 {name=l213 lab=vss}
T {complement} 2020 890 0 0 0.2 0.2 {}
T {---- inm network ----} 100 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1100 0 0 {name=RR1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l222 lab=vm}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l223 lab=ref1}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l224 lab=vss}
T {R_ref segment, 300 kOhm} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1100 0 0 {name=RR2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l225 lab=ref1}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l226 lab=ref2}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l227 lab=vss}
T {R_ref segment, 300 kOhm} 260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 1100 0 0 {name=RR3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l228 lab=ref2}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l229 lab=ref3}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l230 lab=vss}
T {R_ref segment, 300 kOhm} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1100 0 0 {name=RR4 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1070 0 1 {name=l231 lab=ref3}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l232 lab=inm}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l233 lab=vss}
T {R_ref segment, 300 kOhm} 700 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1100 0 0 {name=CR model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l234 lab=inm}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l235 lab=vss}
T {C_ref 4 pF, 4.8 us with R_ref} 920 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CI model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l236 lab=held}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l237 lab=injection}
T {C_inj on held, 100 mV step} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1100 0 0 {name=MJP W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 1130 0 1 {name=l238 lab=injection}
C {devices/lab_pin.sym} 1400 1100 0 0 {name=l239 lab=inject}
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l240 lab=vref}
C {devices/lab_pin.sym} 1440 1100 0 1 {name=l241 lab=vref}
T {lvt, on from 1.2 V} 1360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1100 0 0 {name=MJN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 1070 0 1 {name=l242 lab=injection}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l243 lab=inject}
C {devices/lab_pin.sym} 1660 1130 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 1660 1100 0 1 {name=l245 lab=vss}
T {driver from vref, low while inject is high} 1580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPRE W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 630 0 1 {name=l282 lab=ramp}
C {devices/lab_pin.sym} 80 600 0 0 {name=l283 lab=decision}
C {devices/lab_pin.sym} 120 570 0 1 {name=l284 lab=vdd}
C {devices/lab_pin.sym} 120 600 0 1 {name=l285 lab=vdd}
T {precharge while decision is low} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MRW W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l286 lab=ramp}
C {devices/lab_pin.sym} 960 600 0 0 {name=l287 lab=decision}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l288 lab=ramp_sink}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l289 lab=vss}
T {starts the ramp} 920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MRI W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l290 lab=ramp_sink}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l291 lab=ib_cmp}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l292 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l293 lab=vss}
T {1 uA ramp current} 1140 640 0 0 0.2 0.2 {}
T {The ramp capacitor is precharged to vdd while decision is low and discharged by a copy of the bias current once it rises, so the delay is C (vdd - V_inv) / I and starts from the same level after every low.} 100 700 0 0 0.2 0.2 {}
T {---- held node ----} 100 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1300 0 0 {name=CH model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l294 lab=held}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l295 lab=vss}
T {with C_inj sets the 100 mV step} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1300 0 0 {name=MTN2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l296 lab=vm}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l297 lab=settle}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l298 lab=held}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l299 lab=vss}
T {settles held with inm} 260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1300 0 0 {name=MTP2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1330 0 1 {name=l300 lab=held}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l301 lab=settle_n}
C {devices/lab_pin.sym} 560 1270 0 1 {name=l302 lab=vm}
C {devices/lab_pin.sym} 560 1300 0 1 {name=l303 lab=vdd}
T {settles held with inm} 480 1340 0 0 0.2 0.2 {}
T {While hold is high the input gate sits on held, which settle ties to vm together with inm. held then floats, and inject steps it down by about 100 mV, so the trial meets the pair at the common mode of operation and the step does not decay.} 100 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -400 0 0 {name=MB3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 -430 0 1 {name=l304 lab=stage2}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l305 lab=ib_cmp}
C {devices/lab_pin.sym} 1660 -370 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l307 lab=vss}
T {second stage load, 1 uA} 1580 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 600 0 0 {name=MRI2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2980 570 0 1 {name=l308 lab=ramp_sink}
C {devices/lab_pin.sym} 2940 600 0 0 {name=l309 lab=ib_cmp}
C {devices/lab_pin.sym} 2980 630 0 1 {name=l310 lab=vss}
C {devices/lab_pin.sym} 2980 600 0 1 {name=l311 lab=vss}
T {1 uA ramp current} 2900 640 0 0 0.2 0.2 {}

T {---- input pole and keepers ----} 100 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 1400 0 0 {name=RF W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1370 0 1 {name=lrf1 lab=inp}
C {devices/lab_pin.sym} 100 1430 0 1 {name=lrf2 lab=inpf}
C {devices/lab_pin.sym} 80 1400 0 0 {name=lrf3 lab=vss}
T {R_f 120 kOhm} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1400 0 0 {name=CF model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=lcf1 lab=inpf}
C {devices/lab_pin.sym} 320 1430 0 1 {name=lcf2 lab=vss}
T {C_f 0.19 pF: R_f with C_f, inpf's wiring and
the hold switches delays a ramp by 31 to 45 ns
over the res and cap corners, which keeps the
ripple under half the hysteresis} 260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1400 0 0 {name=MCL W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1370 0 1 {name=lMCLd lab=vdd}
C {devices/lab_pin.sym} 520 1400 0 0 {name=lMCLg lab=vdd}
C {devices/lab_pin.sym} 560 1430 0 1 {name=lMCLs lab=itrim}
C {devices/lab_pin.sym} 560 1400 0 1 {name=lMCLb lab=vss}
T {itrim floor near vdd - Vt,
short rise to the trip point} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1400 0 0 {name=MKP W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1370 0 1 {name=lMKPd lab=vdd}
C {devices/lab_pin.sym} 740 1400 0 0 {name=lMKPg lab=en}
C {devices/lab_pin.sym} 780 1430 0 1 {name=lMKPs lab=stage2}
C {devices/lab_pin.sym} 780 1400 0 1 {name=lMKPb lab=vdd}
T {stage2 high while en is low:
decision and data 0} 700 1440 0 0 0.2 0.2 {}
