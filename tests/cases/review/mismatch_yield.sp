mismatch yield of eight static gates at ss -40 C and 2.7 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss_mm
.option seed=1
.temp -40

.subckt gate in out vdd
xn in vdd out 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
xp in 0 out vdd sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5
.ends

vdd vdd 0 2.7
vin in 0 0

* each output sits 1 mV above the shared input
e0 out0 x0 in 0 1
vdelta0 x0 0 1m
x0 in out0 vdd gate
e1 out1 x1 in 0 1
vdelta1 x1 0 1m
x1 in out1 vdd gate
e2 out2 x2 in 0 1
vdelta2 x2 0 1m
x2 in out2 vdd gate
e3 out3 x3 in 0 1
vdelta3 x3 0 1m
x3 in out3 vdd gate
e4 out4 x4 in 0 1
vdelta4 x4 0 1m
x4 in out4 vdd gate
e5 out5 x5 in 0 1
vdelta5 x5 0 1m
x5 in out5 vdd gate
e6 out6 x6 in 0 1
vdelta6 x6 0 1m
x6 in out6 vdd gate
e7 out7 x7 in 0 1
vdelta7 x7 0 1m
x7 in out7 vdd gate

.control
dc vin 0 2.7 0.02
let largest = 0
foreach k 0 1 2 3 4 5 6 7
  let peak = vecmax(1m/abs(i(vdelta$k)))
  echo "peak_$k = $&peak"
  if peak > largest
    let largest = peak
  end
end
echo "peak_largest = $&largest"
.endc
.end
