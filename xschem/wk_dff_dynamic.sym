v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -20 70 -20 {}
L 4 -70 20 70 20 {}
L 4 -70 -20 -70 20 {}
L 4 70 -20 70 20 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 70 -10 90 -10 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=ck dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=d dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=q dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -55 -6 0 0 0.25 0.25 {}
T {@name} 75 -32 0 0 0.2 0.2 {}
T {ck} -65 -14 0 0 0.2 0.2 {}
T {d} -65 6 0 0 0.2 0.2 {}
T {q} 65 -14 0 1 0.2 0.2 {}
