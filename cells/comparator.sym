v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=ib_cmp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=inp dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vm dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=vref dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=settle dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=hold dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=inject dir=in}
B 5 97.5 47.5 102.5 52.5 {name=itrim dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=data dir=out}
B 5 97.5 87.5 102.5 92.5 {name=en dir=in}
L 4 -80 -10 80 -10 {}
L 4 -80 150 80 150 {}
L 4 -80 -10 -80 150 {}
L 4 80 -10 80 150 {}
L 4 80 10 100 10 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {vss} 75 24 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {ib_cmp} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {inp} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {vm} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {vref} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {settle} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {hold} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {inject} -75 124 0 0 0.2 0.2 {}
L 4 80 50 100 50 {}
T {itrim} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {data} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {en} 75 84 0 1 0.2 0.2 {}
T {@symname} -80 -35 0 0 0.3 0.3 {}
T {@name} -80 155 0 0 0.2 0.2 {}
