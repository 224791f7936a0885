v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch  5-bit binary current trim DAC} -200 -520 0 0 0.5 0.5 {}
T {Every bit sinks its units from itrim, the comparator's first-stage output. Units are 0.25 uA each.} -200 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -180 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -180 -340 0 0 {name=p3 lab=ib_dac}
C {devices/ipin.sym} -180 -310 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -180 -280 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -180 -250 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -180 -220 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -180 -190 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -180 -160 0 0 {name=p9 lab=itrim}
T {---- reference ----} 100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MD1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 lab=ib_dac}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 lab=ib_dac}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vss}
T {diode unit, 4 take 1 uA} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -400 0 0 {name=MD2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -430 0 1 {name=l5 lab=ib_dac}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l6 lab=ib_dac}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l8 lab=vss}
T {diode unit, 4 take 1 uA} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -400 0 0 {name=MD3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 -430 0 1 {name=l9 lab=ib_dac}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l10 lab=ib_dac}
C {devices/lab_pin.sym} 560 -370 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l12 lab=vss}
T {diode unit, 4 take 1 uA} 480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -400 0 0 {name=MD4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l13 lab=ib_dac}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l14 lab=ib_dac}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l16 lab=vss}
T {diode unit, 4 take 1 uA} 700 -360 0 0 0.2 0.2 {}
T {---- bit 0 ----} 100 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l17 lab=itrim}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l18 lab=trim0}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l19 lab=bit0}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l20 lab=vss}
T {bit switch, full-swing gate} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -150 0 0 {name=MU0_1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l21 lab=bit0}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l22 lab=ib_dac}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l24 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 260 -110 0 0 0.2 0.2 {}
T {---- bit 1 ----} 100 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l25 lab=itrim}
C {devices/lab_pin.sym} 80 100 0 0 {name=l26 lab=trim1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l27 lab=bit1}
C {devices/lab_pin.sym} 120 100 0 1 {name=l28 lab=vss}
T {bit switch, full-swing gate} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=MU1_1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 70 0 1 {name=l29 lab=bit1}
C {devices/lab_pin.sym} 300 100 0 0 {name=l30 lab=ib_dac}
C {devices/lab_pin.sym} 340 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 100 0 1 {name=l32 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 100 0 0 {name=MU1_2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 70 0 1 {name=l33 lab=bit1}
C {devices/lab_pin.sym} 520 100 0 0 {name=l34 lab=ib_dac}
C {devices/lab_pin.sym} 560 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 560 100 0 1 {name=l36 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 480 140 0 0 0.2 0.2 {}
T {---- bit 2 ----} 100 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 320 0 1 {name=l37 lab=itrim}
C {devices/lab_pin.sym} 80 350 0 0 {name=l38 lab=trim2}
C {devices/lab_pin.sym} 120 380 0 1 {name=l39 lab=bit2}
C {devices/lab_pin.sym} 120 350 0 1 {name=l40 lab=vss}
T {bit switch, full-swing gate} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 350 0 0 {name=MU2_1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 320 0 1 {name=l41 lab=bit2}
C {devices/lab_pin.sym} 300 350 0 0 {name=l42 lab=ib_dac}
C {devices/lab_pin.sym} 340 380 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 340 350 0 1 {name=l44 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 350 0 0 {name=MU2_2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 320 0 1 {name=l45 lab=bit2}
C {devices/lab_pin.sym} 520 350 0 0 {name=l46 lab=ib_dac}
C {devices/lab_pin.sym} 560 380 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 560 350 0 1 {name=l48 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 480 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 350 0 0 {name=MU2_3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 320 0 1 {name=l49 lab=bit2}
C {devices/lab_pin.sym} 740 350 0 0 {name=l50 lab=ib_dac}
C {devices/lab_pin.sym} 780 380 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 780 350 0 1 {name=l52 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 700 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 350 0 0 {name=MU2_4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 320 0 1 {name=l53 lab=bit2}
C {devices/lab_pin.sym} 960 350 0 0 {name=l54 lab=ib_dac}
C {devices/lab_pin.sym} 1000 380 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1000 350 0 1 {name=l56 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 920 390 0 0 0.2 0.2 {}
T {---- bit 3 ----} 100 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 570 0 1 {name=l57 lab=itrim}
C {devices/lab_pin.sym} 80 600 0 0 {name=l58 lab=trim3}
C {devices/lab_pin.sym} 120 630 0 1 {name=l59 lab=bit3}
C {devices/lab_pin.sym} 120 600 0 1 {name=l60 lab=vss}
T {bit switch, full-swing gate} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MU3_1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 570 0 1 {name=l61 lab=bit3}
C {devices/lab_pin.sym} 300 600 0 0 {name=l62 lab=ib_dac}
C {devices/lab_pin.sym} 340 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l64 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=MU3_2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 570 0 1 {name=l65 lab=bit3}
C {devices/lab_pin.sym} 520 600 0 0 {name=l66 lab=ib_dac}
C {devices/lab_pin.sym} 560 630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 560 600 0 1 {name=l68 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 480 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=MU3_3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 570 0 1 {name=l69 lab=bit3}
C {devices/lab_pin.sym} 740 600 0 0 {name=l70 lab=ib_dac}
C {devices/lab_pin.sym} 780 630 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 780 600 0 1 {name=l72 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=MU3_4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l73 lab=bit3}
C {devices/lab_pin.sym} 960 600 0 0 {name=l74 lab=ib_dac}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l76 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MU3_5 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l77 lab=bit3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=ib_dac}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l80 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 600 0 0 {name=MU3_6 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l81 lab=bit3}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l82 lab=ib_dac}
C {devices/lab_pin.sym} 1440 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1440 600 0 1 {name=l84 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 600 0 0 {name=MU3_7 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l85 lab=bit3}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l86 lab=ib_dac}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l88 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 600 0 0 {name=MU3_8 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 570 0 1 {name=l89 lab=bit3}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l90 lab=ib_dac}
C {devices/lab_pin.sym} 1880 630 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l92 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1800 640 0 0 0.2 0.2 {}
T {---- bit 4 ----} 100 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 850 0 0 {name=MS4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 820 0 1 {name=l93 lab=itrim}
C {devices/lab_pin.sym} 80 850 0 0 {name=l94 lab=trim4}
C {devices/lab_pin.sym} 120 880 0 1 {name=l95 lab=bit4}
C {devices/lab_pin.sym} 120 850 0 1 {name=l96 lab=vss}
T {bit switch, full-swing gate} 40 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 850 0 0 {name=MU4_1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 820 0 1 {name=l97 lab=bit4}
C {devices/lab_pin.sym} 300 850 0 0 {name=l98 lab=ib_dac}
C {devices/lab_pin.sym} 340 880 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 340 850 0 1 {name=l100 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 850 0 0 {name=MU4_2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 820 0 1 {name=l101 lab=bit4}
C {devices/lab_pin.sym} 520 850 0 0 {name=l102 lab=ib_dac}
C {devices/lab_pin.sym} 560 880 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 560 850 0 1 {name=l104 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 480 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 850 0 0 {name=MU4_3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 820 0 1 {name=l105 lab=bit4}
C {devices/lab_pin.sym} 740 850 0 0 {name=l106 lab=ib_dac}
C {devices/lab_pin.sym} 780 880 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 780 850 0 1 {name=l108 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 700 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 850 0 0 {name=MU4_4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 820 0 1 {name=l109 lab=bit4}
C {devices/lab_pin.sym} 960 850 0 0 {name=l110 lab=ib_dac}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l112 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 920 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MU4_5 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l113 lab=bit4}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l114 lab=ib_dac}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l116 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 850 0 0 {name=MU4_6 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 820 0 1 {name=l117 lab=bit4}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l118 lab=ib_dac}
C {devices/lab_pin.sym} 1440 880 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1440 850 0 1 {name=l120 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1360 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 850 0 0 {name=MU4_7 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 820 0 1 {name=l121 lab=bit4}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l122 lab=ib_dac}
C {devices/lab_pin.sym} 1660 880 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1660 850 0 1 {name=l124 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1580 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 850 0 0 {name=MU4_8 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 820 0 1 {name=l125 lab=bit4}
C {devices/lab_pin.sym} 1840 850 0 0 {name=l126 lab=ib_dac}
C {devices/lab_pin.sym} 1880 880 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l128 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1800 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 970 0 0 {name=MU4_9 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 940 0 1 {name=l129 lab=bit4}
C {devices/lab_pin.sym} 300 970 0 0 {name=l130 lab=ib_dac}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 340 970 0 1 {name=l132 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 970 0 0 {name=MU4_10 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 940 0 1 {name=l133 lab=bit4}
C {devices/lab_pin.sym} 520 970 0 0 {name=l134 lab=ib_dac}
C {devices/lab_pin.sym} 560 1000 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 560 970 0 1 {name=l136 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 480 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 970 0 0 {name=MU4_11 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 940 0 1 {name=l137 lab=bit4}
C {devices/lab_pin.sym} 740 970 0 0 {name=l138 lab=ib_dac}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 780 970 0 1 {name=l140 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 700 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 970 0 0 {name=MU4_12 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 940 0 1 {name=l141 lab=bit4}
C {devices/lab_pin.sym} 960 970 0 0 {name=l142 lab=ib_dac}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l144 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 920 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 970 0 0 {name=MU4_13 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 940 0 1 {name=l145 lab=bit4}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l146 lab=ib_dac}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l148 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 970 0 0 {name=MU4_14 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 940 0 1 {name=l149 lab=bit4}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l150 lab=ib_dac}
C {devices/lab_pin.sym} 1440 1000 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1440 970 0 1 {name=l152 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1360 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 970 0 0 {name=MU4_15 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 940 0 1 {name=l153 lab=bit4}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l154 lab=ib_dac}
C {devices/lab_pin.sym} 1660 1000 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1660 970 0 1 {name=l156 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1580 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 970 0 0 {name=MU4_16 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 940 0 1 {name=l157 lab=bit4}
C {devices/lab_pin.sym} 1840 970 0 0 {name=l158 lab=ib_dac}
C {devices/lab_pin.sym} 1880 1000 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1880 970 0 1 {name=l160 lab=vss}
T {unit, 0.25 uA, L=4 for matching} 1800 1010 0 0 0.2 0.2 {}
T {---- offset ----} 100 1110 0 0 0.3 0.3 {}
T {Six offset units sink 1.5 uA from itrim at every code.} 400 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1170 0 0 {name=MSO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l161 lab=itrim}
C {devices/lab_pin.sym} 80 1170 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l163 lab=offset}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l164 lab=vss}
T {gate on vdd, W=1 like bits 0 to 3} 40 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1170 0 0 {name=MO1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1140 0 1 {name=l165 lab=offset}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l166 lab=ib_dac}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l168 lab=vss}
T {offset unit, 0.25 uA, L=4 for matching} 260 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1170 0 0 {name=MO2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 1140 0 1 {name=l169 lab=offset}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l170 lab=ib_dac}
C {devices/lab_pin.sym} 560 1200 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 560 1170 0 1 {name=l172 lab=vss}
T {offset unit, 0.25 uA, L=4 for matching} 480 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1170 0 0 {name=MO3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1140 0 1 {name=l173 lab=offset}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l174 lab=ib_dac}
C {devices/lab_pin.sym} 780 1200 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 780 1170 0 1 {name=l176 lab=vss}
T {offset unit, 0.25 uA, L=4 for matching} 700 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1170 0 0 {name=MO4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 1140 0 1 {name=l177 lab=offset}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l178 lab=ib_dac}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l180 lab=vss}
T {offset unit, 0.25 uA, L=4 for matching} 920 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1170 0 0 {name=MO5 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l181 lab=offset}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l182 lab=ib_dac}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l184 lab=vss}
T {offset unit, 0.25 uA, L=4 for matching} 1140 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1170 0 0 {name=MO6 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1440 1140 0 1 {name=l185 lab=offset}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l186 lab=ib_dac}
C {devices/lab_pin.sym} 1440 1200 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1440 1170 0 1 {name=l188 lab=vss}
T {offset unit, 0.25 uA, L=4 for matching} 1360 1210 0 0 0.2 0.2 {}
