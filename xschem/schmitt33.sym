v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -20 30 20 {}
L 4 -50 0 -30 0 {}
L 4 30 0 50 0 {}
L 4 0 -20 0 -40 {}
L 4 0 20 0 40 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=a dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 35 -35 0 0 0.2 0.2 {}
