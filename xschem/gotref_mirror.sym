v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 90 -80 90 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vg dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vgc dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=ip dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=ik dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=c2 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=ib dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=isense dir=out}
B 5 97.5 7.5 102.5 12.5 {name=isp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=isc dir=out}
B 5 97.5 47.5 102.5 52.5 {name=x dir=out}
T {vdd} -75 -94 0 0 0.2 0.2 {}
T {vss} -75 86 0 0 0.2 0.2 {}
T {vg} -75 -44 0 0 0.2 0.2 {}
T {vgc} -75 -24 0 0 0.2 0.2 {}
T {ip} 75 -94 0 1 0.2 0.2 {}
T {ik} 75 -74 0 1 0.2 0.2 {}
T {c2} 75 -54 0 1 0.2 0.2 {}
T {ib} 75 -34 0 1 0.2 0.2 {}
T {isense} 75 -14 0 1 0.2 0.2 {}
T {isp} 75 6 0 1 0.2 0.2 {}
T {isc} 75 26 0 1 0.2 0.2 {}
T {x} 75 46 0 1 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.25 0.25 {hcenter=true}
