v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
peak_detector.sch    source-follower envelope detector
============================================} -200 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -180 0 0 {name=p3 lab=ib_pd}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=tap}
C {devices/opin.sym} -300 -100 0 0 {name=p5 lab=env}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 0 0 0 0 {name=M1 W=10 L=1 nf=2 mult=1 model=nfet_05v0_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {native 5 V follower, since the
tap swings to -1.6 V. W recharges
the hold C in the 13 ns window} 40 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Chold W=19.85 L=19.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {0.8 pF hold, sized so the droop
stays above 3 mV/ns with the low-pass} 260 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {1 uA reference diode,
long L for matching} -60 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 1 {name=l11 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 180 300 0 0 {name=l12 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 220 330 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M4 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 270 0 1 {name=l15 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 300 300 0 0 {name=l16 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 340 330 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=M5 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 270 0 1 {name=l19 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 460 330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=M6 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 270 0 1 {name=l23 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 540 300 0 0 {name=l24 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 580 330 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=M7 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 700 270 0 1 {name=l27 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 660 300 0 0 {name=l28 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 700 330 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M8 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 270 0 1 {name=l31 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=ib_pd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {sink of 6 diode units,
6 uA droop current} 200 360 0 0 0.25 0.25 {}
