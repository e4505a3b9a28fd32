v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 0 -50 0 {}
L 4 50 0 70 0 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 -60 20 -40 {}
L 4 20 40 20 60 {}
B 4 -50 -40 50 40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=in dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=out dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=g dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=gb dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=vdd dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 55 -30 0 0 0.2 0.2 {}
T {in} -45 -6 0 0 0.2 0.2 {}
T {out} 45 -6 0 1 0.2 0.2 {}
T {g} -20 -35 0 0 0.2 0.2 {hcenter=true}
T {gb} -20 23 0 0 0.2 0.2 {hcenter=true}
T {vdd} 20 -35 0 0 0.2 0.2 {hcenter=true}
T {vss} 20 23 0 0 0.2 0.2 {hcenter=true}
