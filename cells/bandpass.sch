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
C {devices/ipin.sym} 840 -460 0 0 {name=p7 lab=ib_bp}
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
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPINV W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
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
T {---- floor clamp at 0.75 V_m ----} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RF1 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l52 lab=vm}
C {devices/lab_pin.sym} 0 730 0 1 {name=l53 lab=fd1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l54 lab=vss}
T {floor divider unit} -60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 700 0 0 {name=RF2 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 670 0 1 {name=l55 lab=fd1}
C {devices/lab_pin.sym} 220 730 0 1 {name=l56 lab=fd2}
C {devices/lab_pin.sym} 200 700 0 0 {name=l57 lab=vss}
T {floor divider unit} 160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 700 0 0 {name=RF3 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 670 0 1 {name=l58 lab=fd2}
C {devices/lab_pin.sym} 440 730 0 1 {name=l59 lab=floor}
C {devices/lab_pin.sym} 420 700 0 0 {name=l60 lab=vss}
T {floor divider unit} 380 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 700 0 0 {name=RF4 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 670 0 1 {name=l61 lab=floor}
C {devices/lab_pin.sym} 660 730 0 1 {name=l62 lab=fd4}
C {devices/lab_pin.sym} 640 700 0 0 {name=l63 lab=vss}
T {floor divider unit} 600 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 700 0 0 {name=RF5 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 670 0 1 {name=l64 lab=fd4}
C {devices/lab_pin.sym} 880 730 0 1 {name=l65 lab=fd5}
C {devices/lab_pin.sym} 860 700 0 0 {name=l66 lab=vss}
T {floor divider unit} 820 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 700 0 0 {name=RF6 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l67 lab=fd5}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l68 lab=fd6}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l69 lab=vss}
T {floor divider unit} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 700 0 0 {name=RF7 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l70 lab=fd6}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l71 lab=fd7}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l72 lab=vss}
T {floor divider unit} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1540 700 0 0 {name=RF8 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1540 670 0 1 {name=l73 lab=fd7}
C {devices/lab_pin.sym} 1540 730 0 1 {name=l74 lab=fd8}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l75 lab=vss}
T {floor divider unit} 1480 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 700 0 0 {name=RF9 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 670 0 1 {name=l76 lab=fd8}
C {devices/lab_pin.sym} 1760 730 0 1 {name=l77 lab=fd9}
C {devices/lab_pin.sym} 1740 700 0 0 {name=l78 lab=vss}
T {floor divider unit} 1700 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1980 700 0 0 {name=RF10 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 670 0 1 {name=l79 lab=fd9}
C {devices/lab_pin.sym} 1980 730 0 1 {name=l80 lab=fd10}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l81 lab=vss}
T {floor divider unit} 1920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 700 0 0 {name=RF11 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 670 0 1 {name=l122 lab=fd10}
C {devices/lab_pin.sym} 2200 730 0 1 {name=l123 lab=fd11}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l124 lab=vss}
T {floor divider unit} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 700 0 0 {name=RF12 W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l125 lab=fd11}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2400 700 0 0 {name=l127 lab=vss}
T {floor divider unit} 2360 740 0 0 0.2 0.2 {}
T {floor 3 of 12 units below vm. 250 um units
keep the 3 mm string, so the divider still
draws about 0.3 uA from vm} 2520 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=MFA W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 950 0 1 {name=l82 lab=sense}
C {devices/lab_pin.sym} -20 920 0 0 {name=l83 lab=inp}
C {devices/lab_pin.sym} 20 890 0 1 {name=l84 lab=ib_bp}
C {devices/lab_pin.sym} 20 920 0 1 {name=l85 lab=ib_bp}
T {inp side, body on its source} -60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 920 0 0 {name=MFB W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 950 0 1 {name=l86 lab=below}
C {devices/lab_pin.sym} 200 920 0 0 {name=l87 lab=floor}
C {devices/lab_pin.sym} 240 890 0 1 {name=l88 lab=ib_bp}
C {devices/lab_pin.sym} 240 920 0 1 {name=l89 lab=ib_bp}
T {floor side} 160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 920 0 0 {name=MFLA W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 890 0 1 {name=l90 lab=sense}
C {devices/lab_pin.sym} 420 920 0 0 {name=l91 lab=sense}
C {devices/lab_pin.sym} 460 950 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 460 920 0 1 {name=l93 lab=vss}
T {mirror diode} 380 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 920 0 0 {name=MFLB W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 890 0 1 {name=l94 lab=below}
C {devices/lab_pin.sym} 640 920 0 0 {name=l95 lab=sense}
C {devices/lab_pin.sym} 680 950 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 680 920 0 1 {name=l97 lab=vss}
T {low while inp is under the floor} 600 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 920 0 0 {name=MFP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 950 0 1 {name=l98 lab=below_n}
C {devices/lab_pin.sym} 860 920 0 0 {name=l99 lab=below}
C {devices/lab_pin.sym} 900 890 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 900 920 0 1 {name=l101 lab=vdd}
T {long L, slow input} 820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 920 0 0 {name=MFN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l102 lab=below_n}
C {devices/lab_pin.sym} 1080 920 0 0 {name=l103 lab=below}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l105 lab=vss}
T {long L, slow input} 1040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 920 0 0 {name=MFP2 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 950 0 1 {name=l106 lab=lift_n}
C {devices/lab_pin.sym} 1300 920 0 0 {name=l107 lab=below_n}
C {devices/lab_pin.sym} 1340 890 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1340 920 0 1 {name=l109 lab=vdd}
T {injector drive} 1260 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 920 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 890 0 1 {name=l110 lab=lift_n}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l111 lab=below_n}
C {devices/lab_pin.sym} 1560 950 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1560 920 0 1 {name=l113 lab=vss}
T {injector drive} 1480 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 920 0 0 {name=MFS W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 950 0 1 {name=l114 lab=lift}
C {devices/lab_pin.sym} 1740 920 0 0 {name=l115 lab=clamp}
C {devices/lab_pin.sym} 1780 890 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1780 920 0 1 {name=l117 lab=vdd}
T {off while clamp is high,
L 0.35 for a low leak} 1700 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 920 0 0 {name=MFI W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2000 950 0 1 {name=l118 lab=inp}
C {devices/lab_pin.sym} 1960 920 0 0 {name=l119 lab=lift_n}
C {devices/lab_pin.sym} 2000 890 0 1 {name=l120 lab=lift}
C {devices/lab_pin.sym} 2000 920 0 1 {name=l121 lab=vdd}
T {about 1 uA into inp} 1920 960 0 0 0.2 0.2 {}
T {The floor comparator senses inp at a gate and drives a switched source, so no current reaches inp while it stays above the floor. clamp is high while en is low, which keeps the injector off when the comparator has no bias.} 0 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 900 0 0 {name=MFK W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2160 870 0 1 {name=lMFKd lab=below}
C {devices/lab_pin.sym} 2120 900 0 0 {name=lMFKg lab=clamp}
C {devices/lab_pin.sym} 2160 930 0 1 {name=lMFKs lab=vss}
C {devices/lab_pin.sym} 2160 900 0 1 {name=lMFKb lab=vss}
T {below held low while clamp is high, so no
inverter input floats with en low; the injector
stays off through MFS} 2080 960 0 0 0.2 0.2 {}
