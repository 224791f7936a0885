v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
divider.sch    coil divider, res_high_po unit string
============================================} -200 -420 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=coil}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=tap}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -250 0 0 {name=R1 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l1 sig_type=std_logic lab=coil}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l2 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -130 0 0 {name=R2 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -160 0 1 {name=l4 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l5 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 -10 0 0 {name=R3 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l7 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 100 20 0 1 {name=l8 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 110 0 0 {name=R4 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 80 0 1 {name=l10 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 100 140 0 1 {name=l11 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 80 110 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 230 0 0 {name=R5 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 200 0 1 {name=l13 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 100 260 0 1 {name=l14 sig_type=std_logic lab=upper5}
C {devices/lab_pin.sym} 80 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 350 0 0 {name=R6 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 320 0 1 {name=l16 sig_type=std_logic lab=upper5}
C {devices/lab_pin.sym} 100 380 0 1 {name=l17 sig_type=std_logic lab=upper6}
C {devices/lab_pin.sym} 80 350 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 470 0 0 {name=R7 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 440 0 1 {name=l19 sig_type=std_logic lab=upper6}
C {devices/lab_pin.sym} 100 500 0 1 {name=l20 sig_type=std_logic lab=upper7}
C {devices/lab_pin.sym} 80 470 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 590 0 0 {name=R8 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 560 0 1 {name=l22 sig_type=std_logic lab=upper7}
C {devices/lab_pin.sym} 100 620 0 1 {name=l23 sig_type=std_logic lab=upper8}
C {devices/lab_pin.sym} 80 590 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 710 0 0 {name=R9 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 680 0 1 {name=l25 sig_type=std_logic lab=upper8}
C {devices/lab_pin.sym} 100 740 0 1 {name=l26 sig_type=std_logic lab=upper9}
C {devices/lab_pin.sym} 80 710 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 830 0 0 {name=R10 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 800 0 1 {name=l28 sig_type=std_logic lab=upper9}
C {devices/lab_pin.sym} 100 860 0 1 {name=l29 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 80 830 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -250 0 0 {name=R11 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l31 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l32 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -130 0 0 {name=R12 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -160 0 1 {name=l34 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l35 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -10 0 0 {name=R13 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -40 0 1 {name=l37 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 300 20 0 1 {name=l38 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 280 -10 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 110 0 0 {name=R14 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 80 0 1 {name=l40 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 300 140 0 1 {name=l41 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 280 110 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 230 0 0 {name=R15 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 200 0 1 {name=l43 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 300 260 0 1 {name=l44 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 280 230 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 350 0 0 {name=R16 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 320 0 1 {name=l46 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 300 380 0 1 {name=l47 sig_type=std_logic lab=lower6}
C {devices/lab_pin.sym} 280 350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 470 0 0 {name=R17 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 440 0 1 {name=l49 sig_type=std_logic lab=lower6}
C {devices/lab_pin.sym} 300 500 0 1 {name=l50 sig_type=std_logic lab=lower7}
C {devices/lab_pin.sym} 280 470 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 590 0 0 {name=R18 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 560 0 1 {name=l52 sig_type=std_logic lab=lower7}
C {devices/lab_pin.sym} 300 620 0 1 {name=l53 sig_type=std_logic lab=lower8}
C {devices/lab_pin.sym} 280 590 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 710 0 0 {name=R19 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 680 0 1 {name=l55 sig_type=std_logic lab=lower8}
C {devices/lab_pin.sym} 300 740 0 1 {name=l56 sig_type=std_logic lab=lower9}
C {devices/lab_pin.sym} 280 710 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 830 0 0 {name=R20 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 800 0 1 {name=l58 sig_type=std_logic lab=lower9}
C {devices/lab_pin.sym} 300 860 0 1 {name=l59 sig_type=std_logic lab=lower10}
C {devices/lab_pin.sym} 280 830 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -250 0 0 {name=R21 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l61 sig_type=std_logic lab=lower10}
C {devices/lab_pin.sym} 500 -220 0 1 {name=l62 sig_type=std_logic lab=lower11}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -130 0 0 {name=R22 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l64 sig_type=std_logic lab=lower11}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l65 sig_type=std_logic lab=lower12}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -10 0 0 {name=R23 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l67 sig_type=std_logic lab=lower12}
C {devices/lab_pin.sym} 500 20 0 1 {name=l68 sig_type=std_logic lab=lower13}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 110 0 0 {name=R24 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 80 0 1 {name=l70 sig_type=std_logic lab=lower13}
C {devices/lab_pin.sym} 500 140 0 1 {name=l71 sig_type=std_logic lab=lower14}
C {devices/lab_pin.sym} 480 110 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 230 0 0 {name=R25 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 200 0 1 {name=l73 sig_type=std_logic lab=lower14}
C {devices/lab_pin.sym} 500 260 0 1 {name=l74 sig_type=std_logic lab=lower15}
C {devices/lab_pin.sym} 480 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 350 0 0 {name=R26 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 320 0 1 {name=l76 sig_type=std_logic lab=lower15}
C {devices/lab_pin.sym} 500 380 0 1 {name=l77 sig_type=std_logic lab=lower16}
C {devices/lab_pin.sym} 480 350 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 470 0 0 {name=R27 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 440 0 1 {name=l79 sig_type=std_logic lab=lower16}
C {devices/lab_pin.sym} 500 500 0 1 {name=l80 sig_type=std_logic lab=lower17}
C {devices/lab_pin.sym} 480 470 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 590 0 0 {name=R28 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 560 0 1 {name=l82 sig_type=std_logic lab=lower17}
C {devices/lab_pin.sym} 500 620 0 1 {name=l83 sig_type=std_logic lab=lower18}
C {devices/lab_pin.sym} 480 590 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 710 0 0 {name=R29 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 680 0 1 {name=l85 sig_type=std_logic lab=lower18}
C {devices/lab_pin.sym} 500 740 0 1 {name=l86 sig_type=std_logic lab=lower19}
C {devices/lab_pin.sym} 480 710 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 830 0 0 {name=R30 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 800 0 1 {name=l88 sig_type=std_logic lab=lower19}
C {devices/lab_pin.sym} 500 860 0 1 {name=l89 sig_type=std_logic lab=lower20}
C {devices/lab_pin.sym} 480 830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=R31 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l91 sig_type=std_logic lab=lower20}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l92 sig_type=std_logic lab=lower21}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -130 0 0 {name=R32 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l94 sig_type=std_logic lab=lower21}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l95 sig_type=std_logic lab=lower22}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -10 0 0 {name=R33 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l97 sig_type=std_logic lab=lower22}
C {devices/lab_pin.sym} 700 20 0 1 {name=l98 sig_type=std_logic lab=lower23}
C {devices/lab_pin.sym} 680 -10 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 110 0 0 {name=R34 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 80 0 1 {name=l100 sig_type=std_logic lab=lower23}
C {devices/lab_pin.sym} 700 140 0 1 {name=l101 sig_type=std_logic lab=lower24}
C {devices/lab_pin.sym} 680 110 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 230 0 0 {name=R35 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 200 0 1 {name=l103 sig_type=std_logic lab=lower24}
C {devices/lab_pin.sym} 700 260 0 1 {name=l104 sig_type=std_logic lab=lower25}
C {devices/lab_pin.sym} 680 230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 350 0 0 {name=R36 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 320 0 1 {name=l106 sig_type=std_logic lab=lower25}
C {devices/lab_pin.sym} 700 380 0 1 {name=l107 sig_type=std_logic lab=lower26}
C {devices/lab_pin.sym} 680 350 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 470 0 0 {name=R37 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 440 0 1 {name=l109 sig_type=std_logic lab=lower26}
C {devices/lab_pin.sym} 700 500 0 1 {name=l110 sig_type=std_logic lab=lower27}
C {devices/lab_pin.sym} 680 470 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 590 0 0 {name=R38 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 560 0 1 {name=l112 sig_type=std_logic lab=lower27}
C {devices/lab_pin.sym} 700 620 0 1 {name=l113 sig_type=std_logic lab=lower28}
C {devices/lab_pin.sym} 680 590 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 710 0 0 {name=R39 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 680 0 1 {name=l115 sig_type=std_logic lab=lower28}
C {devices/lab_pin.sym} 700 740 0 1 {name=l116 sig_type=std_logic lab=lower29}
C {devices/lab_pin.sym} 680 710 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 830 0 0 {name=R40 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 800 0 1 {name=l118 sig_type=std_logic lab=lower29}
C {devices/lab_pin.sym} 700 860 0 1 {name=l119 sig_type=std_logic lab=lower30}
C {devices/lab_pin.sym} 680 830 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -250 0 0 {name=R41 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l121 sig_type=std_logic lab=lower30}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l122 sig_type=std_logic lab=lower31}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -130 0 0 {name=R42 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -160 0 1 {name=l124 sig_type=std_logic lab=lower31}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l125 sig_type=std_logic lab=lower32}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -10 0 0 {name=R43 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -40 0 1 {name=l127 sig_type=std_logic lab=lower32}
C {devices/lab_pin.sym} 900 20 0 1 {name=l128 sig_type=std_logic lab=lower33}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 110 0 0 {name=R44 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 80 0 1 {name=l130 sig_type=std_logic lab=lower33}
C {devices/lab_pin.sym} 900 140 0 1 {name=l131 sig_type=std_logic lab=lower34}
C {devices/lab_pin.sym} 880 110 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 230 0 0 {name=R45 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 200 0 1 {name=l133 sig_type=std_logic lab=lower34}
C {devices/lab_pin.sym} 900 260 0 1 {name=l134 sig_type=std_logic lab=lower35}
C {devices/lab_pin.sym} 880 230 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 350 0 0 {name=R46 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 320 0 1 {name=l136 sig_type=std_logic lab=lower35}
C {devices/lab_pin.sym} 900 380 0 1 {name=l137 sig_type=std_logic lab=lower36}
C {devices/lab_pin.sym} 880 350 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 470 0 0 {name=R47 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 440 0 1 {name=l139 sig_type=std_logic lab=lower36}
C {devices/lab_pin.sym} 900 500 0 1 {name=l140 sig_type=std_logic lab=lower37}
C {devices/lab_pin.sym} 880 470 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 590 0 0 {name=R48 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 560 0 1 {name=l142 sig_type=std_logic lab=lower37}
C {devices/lab_pin.sym} 900 620 0 1 {name=l143 sig_type=std_logic lab=lower38}
C {devices/lab_pin.sym} 880 590 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 710 0 0 {name=R49 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 680 0 1 {name=l145 sig_type=std_logic lab=lower38}
C {devices/lab_pin.sym} 900 740 0 1 {name=l146 sig_type=std_logic lab=lower39}
C {devices/lab_pin.sym} 880 710 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 830 0 0 {name=R50 W=0.35 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 800 0 1 {name=l148 sig_type=std_logic lab=lower39}
C {devices/lab_pin.sym} 900 860 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 830 0 0 {name=l150 sig_type=std_logic lab=vss}
T {upper leg, 10 equal units} 60 -340 0 0 0.3 0.3 {}
T {lower leg, 40 units for a 40/50 ratio} 260 -340 0 0 0.3 0.3 {}
T {2 k units at the narrowest W,
so the edge C is least and spread} 60 950 0 0 0.3 0.3 {}
