v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandpass.sch  ---  two RC low-pass sections and high-pass to V_m} -40 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 140 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 280 -460 0 0 {name=p3 lab=env}
C {devices/ipin.sym} 420 -460 0 0 {name=p4 lab=clamp}
C {devices/iopin.sym} 560 -460 0 0 {name=p5 lab=vm}
C {devices/opin.sym} 700 -460 0 0 {name=p6 lab=inp}
T {Low-pass, 30 ns each} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=0.35 L=59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=env}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=lp1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
T {60 kOhm} -40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l4 lab=lp1}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l5 lab=vss}
T {0.5 pF, small for the detector droop} 160 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R2 W=0.35 L=59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l6 lab=lp1}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l7 lab=lp2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l8 lab=vss}
T {60 kOhm} 360 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l9 lab=lp2}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l10 lab=vss}
T {0.5 pF} 560 -155 0 0 0.2 0.2 {}
T {High-pass, 5 us} -40 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CHP1 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 0 180 0 0 {name=l12 lab=lp2}
T {4 units make 5 pF, top plate on inp} -40 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=CHP2 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 200 180 0 0 {name=l14 lab=lp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=CHP3 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 400 180 0 0 {name=l16 lab=lp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=CHP4 W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 0 {name=l17 lab=inp}
C {devices/lab_pin.sym} 600 180 0 0 {name=l18 lab=lp2}
C {sky130_fd_pr/res_high_po.sym} 800 150 0 0 {name=RHP1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 120 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 800 180 0 0 {name=l20 lab=hp1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l21 lab=vss}
T {5 x 200 kOhm, 1 MOhm} 760 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 150 0 0 {name=RHP2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l22 lab=hp1}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l23 lab=hp2}
C {devices/lab_pin.sym} 980 150 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=RHP3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l25 lab=hp2}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l26 lab=hp3}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 150 0 0 {name=RHP4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l28 lab=hp3}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l29 lab=hp4}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 150 0 0 {name=RHP5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l31 lab=hp4}
C {devices/lab_pin.sym} 1600 180 0 0 {name=l32 lab=vm}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 150 0 0 {name=CWIRE W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l35 lab=vss}
T {wire-load estimate to the comparator} 1860 195 0 0 0.2 0.2 {}
T {Clamp: inp to V_m in the first settle step} -40 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNCL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 530 0 0 {name=l36 lab=inp}
C {devices/lab_pin.sym} -20 560 0 0 {name=l37 lab=clamp}
C {devices/lab_pin.sym} 20 590 0 0 {name=l38 lab=vm}
C {devices/lab_pin.sym} 20 560 0 0 {name=l39 lab=vss}
T {wide: charges C_HP in 0.6 us} -40 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 560 0 0 {name=MPCL W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 590 0 0 {name=l40 lab=vm}
C {devices/lab_pin.sym} 230 560 0 0 {name=l41 lab=clampb}
C {devices/lab_pin.sym} 270 530 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 270 560 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPINV W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 530 0 0 {name=l44 lab=clampb}
C {devices/lab_pin.sym} 480 500 0 0 {name=l45 lab=clamp}
C {devices/lab_pin.sym} 520 470 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 520 500 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MNINV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 670 0 0 {name=l48 lab=clampb}
C {devices/lab_pin.sym} 480 700 0 0 {name=l49 lab=clamp}
C {devices/lab_pin.sym} 520 730 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 520 700 0 0 {name=l51 lab=vss}
