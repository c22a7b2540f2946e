v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 -10 -80 -10 {}
L 6 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=isum dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=tap[0..31] dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vref dir=out}
T {vdd} -75 -46 0 0 0.2 0.2 {}
T {vss} -75 34 0 0 0.2 0.2 {}
T {isum} -75 -16 0 0 0.2 0.2 {}
T {tap[0..31]} -75 20 0 0 0.2 0.2 {}
T {vref} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
