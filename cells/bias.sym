v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 140 -60 140 -60 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 150 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {vdd} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {en} -55 -6 0 0 0.15 0.15 {}
L 4 60 40 80 40 {}
T {ibias} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {ib_pd} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
T {ib_vm} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
T {ib_cmp} 55 94 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
T {ib_dac} 55 114 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 37.5 82.5 42.5 {name=ibias dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=ib_pd dir=out}
B 5 77.5 77.5 82.5 82.5 {name=ib_vm dir=out}
B 5 77.5 97.5 82.5 102.5 {name=ib_cmp dir=out}
B 5 77.5 117.5 82.5 122.5 {name=ib_dac dir=out}
B 5 77.5 137.5 82.5 142.5 {name=ib_bp dir=out}
L 4 60 140 80 140 {}
T {ib_bp} 55 134 0 1 0.15 0.15 {}
