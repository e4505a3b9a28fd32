v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -30 -30 30 30 {}
L 4 -50 -10 -30 -10 {}
L 4 -50 10 -30 10 {}
L 4 30 0 50 0 {}
L 4 0 -30 0 -50 {}
L 4 0 30 0 50 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 35 -45 0 0 0.2 0.2 {}
