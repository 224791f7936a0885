v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  ---  enable-gated cascoded bias distribution} -40 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 140 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 280 -460 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 420 -460 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} 560 -460 0 0 {name=p5 lab=ib_pd}
C {devices/opin.sym} 700 -460 0 0 {name=p6 lab=ib_vm}
C {devices/opin.sym} 840 -460 0 0 {name=p7 lab=ib_cmp}
C {devices/opin.sym} 980 -460 0 0 {name=p8 lab=ib_dac}
C {devices/opin.sym} 1120 -460 0 0 {name=p9 lab=ib_bp}
T {Input diode and master branch} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1A W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
T {unit, long L for matching} -40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -200 0 0 {name=MN1B W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l8 lab=vss}
T {2 units take 2 uA} 180 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MN2A W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l12 lab=vss}
T {master sink, 2 uA} 400 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=MN2B W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 -200 0 0 {name=MN3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l17 lab=pc}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l20 lab=vss}
T {1 uA into cascode bias} 840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MP1A W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 130 0 0 {name=l21 lab=pm}
C {devices/lab_pin.sym} 420 100 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 460 70 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 460 100 0 0 {name=l24 lab=vdd}
T {master source unit} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 100 0 0 {name=MP1B W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 130 0 0 {name=l25 lab=pm}
C {devices/lab_pin.sym} 640 100 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 680 70 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 300 0 0 {name=MPC1A W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 330 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 lab=pc}
C {devices/lab_pin.sym} 460 270 0 0 {name=l31 lab=pm}
C {devices/lab_pin.sym} 460 300 0 0 {name=l32 lab=vdd}
T {wide-swing cascode} 400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MPC1B W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 330 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 640 300 0 0 {name=l34 lab=pc}
C {devices/lab_pin.sym} 680 270 0 0 {name=l35 lab=pm}
C {devices/lab_pin.sym} 680 300 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MPB W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 900 130 0 0 {name=l37 lab=pc}
C {devices/lab_pin.sym} 860 100 0 0 {name=l38 lab=pc}
C {devices/lab_pin.sym} 900 70 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 900 100 0 0 {name=l40 lab=vdd}
T {weak diode: about 0.27 V across MP1} 840 145 0 0 0.2 0.2 {}
T {Outputs, 1 uA each} 1100 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MPO_PD W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l41 lab=po_pd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l42 lab=pb}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l44 lab=vdd}
T {one unit} 1060 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MPCO_PD W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l45 lab=ib_pd}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l46 lab=pc}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l47 lab=po_pd}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l48 lab=vdd}
T {cascode} 1060 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=MPO_VM W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l49 lab=po_vm}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 300 0 0 {name=MPCO_VM W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l53 lab=ib_vm}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l54 lab=pc}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l55 lab=po_vm}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 100 0 0 {name=MPO_CMP W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 130 0 0 {name=l57 lab=po_cmp}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 1560 70 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 300 0 0 {name=MPCO_CMP W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l61 lab=ib_cmp}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l62 lab=pc}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l63 lab=po_cmp}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=MPO_DAC W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l65 lab=po_dac}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l66 lab=pb}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=MPCO_DAC W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l69 lab=ib_dac}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l70 lab=pc}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l71 lab=po_dac}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l72 lab=vdd}
T {Enable: gates pulled off while en is low} -40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MPINV W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 650 0 0 {name=l73 lab=enb}
C {devices/lab_pin.sym} -20 620 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 20 590 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 620 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 820 0 0 {name=MNINV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 790 0 0 {name=l77 lab=enb}
C {devices/lab_pin.sym} -20 820 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 20 850 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 820 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 820 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 790 0 0 {name=l81 lab=ref}
C {devices/lab_pin.sym} 280 820 0 0 {name=l82 lab=enb}
C {devices/lab_pin.sym} 320 850 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 820 0 0 {name=l84 lab=vss}
T {input diode to vss} 260 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=MPOFF1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 650 0 0 {name=l85 lab=pb}
C {devices/lab_pin.sym} 500 620 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 540 590 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 540 620 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 620 0 0 {name=MPOFF2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 650 0 0 {name=l89 lab=pc}
C {devices/lab_pin.sym} 720 620 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 760 590 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 760 620 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MNSW W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l200 lab=ibias}
C {devices/lab_pin.sym} 980 620 0 0 {name=l201 lab=en}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l202 lab=ref}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l203 lab=vss}
T {series switch: the bench
current stops while en is low} 960 665 0 0 0.2 0.2 {}
T {---- band-pass floor output ----} -40 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPO_BP W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l93 lab=po_bp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 20 970 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l96 lab=vdd}
T {1 uA unit} -60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1000 0 0 {name=MPCO_BP W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l97 lab=ib_bp}
C {devices/lab_pin.sym} 200 1000 0 0 {name=l98 lab=pc}
C {devices/lab_pin.sym} 240 970 0 1 {name=l99 lab=po_bp}
C {devices/lab_pin.sym} 240 1000 0 1 {name=l100 lab=vdd}
T {cascode} 160 1040 0 0 0.2 0.2 {}
