v {xschem version=3.4.7RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=ib_vm}
C {devices/opin.sym} -400 -540 0 0 {name=p5 lab=vm}
T {----------------------------------------------------
vm_buffer.sch   V_m flipped-voltage-follower buffer
----------------------------------------------------} -420 -900 0 0 0.5 0.5 {}
T {bias mirror} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNB1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=ib_vm}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=ib_vm}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}
T {diode unit, 0.5 uA} 45 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MNB2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l5 lab=ib_vm}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l7 lab=ib_vm}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l8 lab=vss}
T {diode unit, 0.5 uA} 45 -465 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=MNR W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l9 lab=pg}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l11 lab=ib_vm}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l12 lab=vss}
T {one unit feeds MPR} 45 -285 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -600 0 0 {name=MNS1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -630 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 280 -570 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l15 lab=ib_vm}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l16 lab=vss}
T {sink unit, 6 set 3 uA in MF} 305 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -420 0 0 {name=MNS2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 280 -390 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l19 lab=ib_vm}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -240 0 0 {name=MNS3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 240 -240 0 0 {name=l23 lab=ib_vm}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -60 0 0 {name=MNS4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l27 lab=ib_vm}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=MNS5 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 90 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 280 150 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 240 120 0 0 {name=l31 lab=ib_vm}
C {devices/lab_pin.sym} 280 120 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=MNS6 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 270 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 280 330 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 240 300 0 0 {name=l35 lab=ib_vm}
C {devices/lab_pin.sym} 280 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=MPR W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -570 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 580 -630 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l39 lab=pg}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l40 lab=vdd}
T {PMOS diode, 0.5 uA} 605 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -420 0 0 {name=MPS1 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -390 0 0 {name=l41 lab=vm}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l43 lab=pg}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l44 lab=vdd}
T {source unit, 9 give 4.5 uA} 605 -465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -420 0 0 {name=MPS2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -390 0 0 {name=l45 lab=vm}
C {devices/lab_pin.sym} 840 -450 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l47 lab=pg}
C {devices/lab_pin.sym} 840 -420 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -420 0 0 {name=MPS3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -390 0 0 {name=l49 lab=vm}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l51 lab=pg}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=MPS4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -210 0 0 {name=l53 lab=vm}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l55 lab=pg}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -240 0 0 {name=MPS5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -210 0 0 {name=l57 lab=vm}
C {devices/lab_pin.sym} 840 -270 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l59 lab=pg}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -240 0 0 {name=MPS6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -210 0 0 {name=l61 lab=vm}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l63 lab=pg}
C {devices/lab_pin.sym} 1100 -240 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPS7 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l65 lab=vm}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l67 lab=pg}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -60 0 0 {name=MPS8 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l69 lab=vm}
C {devices/lab_pin.sym} 840 -90 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l71 lab=pg}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -60 0 0 {name=MPS9 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l73 lab=vm}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l75 lab=pg}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=MPE W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -570 0 0 {name=l77 lab=pg}
C {devices/lab_pin.sym} 840 -630 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l79 lab=en}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l80 lab=vdd}
T {holds pg at vdd while en is low} 865 -645 0 0 0.25 0.25 {}
T {follower core} 1400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MF1 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l81 lab=x}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l82 lab=vm}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l83 lab=tap}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l84 lab=vm}
T {follower unit, matches MPA and MPB} 1445 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -600 0 0 {name=MF2 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 -570 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 1680 -630 0 0 {name=l86 lab=vm}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=l87 lab=tap}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l88 lab=vm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -600 0 0 {name=MF3 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 -570 0 0 {name=l89 lab=x}
C {devices/lab_pin.sym} 1940 -630 0 0 {name=l90 lab=vm}
C {devices/lab_pin.sym} 1900 -600 0 0 {name=l91 lab=tap}
C {devices/lab_pin.sym} 1940 -600 0 0 {name=l92 lab=vm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -420 0 0 {name=MF4 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -390 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 1420 -450 0 0 {name=l94 lab=vm}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l95 lab=tap}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l96 lab=vm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -420 0 0 {name=MF5 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 -390 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=l98 lab=vm}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l99 lab=tap}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l100 lab=vm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -420 0 0 {name=MF6 W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 -390 0 0 {name=l101 lab=x}
C {devices/lab_pin.sym} 1940 -450 0 0 {name=l102 lab=vm}
C {devices/lab_pin.sym} 1900 -420 0 0 {name=l103 lab=tap}
C {devices/lab_pin.sym} 1940 -420 0 0 {name=l104 lab=vm}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MN2 W=4 L=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -210 0 0 {name=l107 lab=vm}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l109 lab=x}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l110 lab=vss}
T {shunt device, 1.5 uA, L=1.2 clear of a bin edge} 1745 -225 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 40 0 0 {name=RZ W=0.35 L=63.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 10 0 0 {name=l111 lab=x}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l112 lab=xz}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l113 lab=vss}
T {60k zero for the light load} 1425 -5 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 40 0 0 {name=CC W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l114 lab=xz}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l115 lab=vss}
T {0.5 pF sets the loop crossover} 1725 -5 0 0 0.25 0.25 {}
T {divider and level replica} 2300 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -600 0 0 {name=MPA W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -570 0 0 {name=l116 lab=a}
C {devices/lab_pin.sym} 2320 -630 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l118 lab=a}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l119 lab=vdd}
T {replica of one MF unit} 2345 -645 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -420 0 0 {name=MPB W=10 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 -390 0 0 {name=l120 lab=b}
C {devices/lab_pin.sym} 2320 -450 0 0 {name=l121 lab=a}
C {devices/lab_pin.sym} 2280 -420 0 0 {name=l122 lab=b}
C {devices/lab_pin.sym} 2320 -420 0 0 {name=l123 lab=a}
T {replica, own well like MF} 2345 -465 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -240 0 0 {name=RT W=0.35 L=1006 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=l124 lab=b}
C {devices/lab_pin.sym} 2300 -210 0 0 {name=l125 lab=tap}
C {devices/lab_pin.sym} 2280 -240 0 0 {name=l126 lab=vss}
T {937k upper leg} 2325 -285 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -60 0 0 {name=RB W=0.35 L=994 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -90 0 0 {name=l127 lab=tap}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l128 lab=s}
C {devices/lab_pin.sym} 2280 -60 0 0 {name=l129 lab=vss}
T {926k, 12 um short to centre V_m over corners} 2325 -105 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 120 0 0 {name=MNE W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 90 0 0 {name=l130 lab=s}
C {devices/lab_pin.sym} 2320 150 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2280 120 0 0 {name=l132 lab=en}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l133 lab=vss}
T {opens the divider while en is low} 2345 75 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -60 0 0 {name=CT W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -90 0 0 {name=l134 lab=tap}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l135 lab=vss}
T {1 pF filters the 470k tap} 2625 -105 0 0 0.25 0.25 {}
