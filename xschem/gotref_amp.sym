v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 50 -80 50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=inout}
T {vdd} -75 -56 0 0 0.2 0.2 {}
T {vss} -75 44 0 0 0.2 0.2 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {ib} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
