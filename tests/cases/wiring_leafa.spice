* leafa, extracted
.subckt leafa p q vss
X0 p inner vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 p vss 2f
C1 q inner 1e-15
C2 q vss 0.5f
.ends
