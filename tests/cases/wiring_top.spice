* test block, extracted flat: the leaves' own capacitance, a 4 fF strap on
* mid to ground, 1.5 fF between mid and out, 0.7 fF from mid to an inner net
.subckt ravask in out vss
X0 in xa_inner vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 mid out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 vss in 2f
C1 mid xa_inner 1f
C2 mid vss 0.5f
C3 mid vss 1f
C4 out vss 3f
C5 vss mid 4f
C6 out mid 1.5f
C7 xa_inner mid
+ 0.7f
.ends
