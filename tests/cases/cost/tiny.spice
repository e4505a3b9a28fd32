* tiny, in the form that Magic writes with rc extraction
.subckt tiny in out g vdd vss
X0 out__t1 g in vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29
+ w=5 l=0.5
x1 out g in__t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
* X9 a commented device
R0 out out__t1 0.81
r1 in in__t2 1.2
R2 vdd vdd__t3 3.5e6
C0 out vss 1.1e-15
c1 in__t2 out__t1 2.5e-16
.ends tiny
