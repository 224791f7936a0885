v {xschem version=3.4.7RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ib_vm dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vm dir=out}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {en} -55 -27 0 0 0.2 0.2 {}
T {ib_vm} -55 13 0 0 0.2 0.2 {}
T {vm} 35 -7 0 0 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 30 0 0 0.2 0.2 {}
