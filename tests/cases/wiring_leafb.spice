* leafb, extracted
.subckt leafb p q vss
X0 p q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 p vss 1f
C1 q vss 3f
.ends
