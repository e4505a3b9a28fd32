v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 30 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
A 4 25 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} 25 -25 0 0 0.2 0.2 {}
T {@name} 25 10 0 0 0.2 0.2 {}
T {a} -35 -16 0 0 0.2 0.2 {}
T {y} 35 -16 0 1 0.2 0.2 {}
T {vdd} 5 -40 0 0 0.15 0.15 {}
T {vss} 5 28 0 0 0.15 0.15 {}
