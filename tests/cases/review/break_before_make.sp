break-before-make of two static gates at ff -40 C and 3.0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vold=2.0 vnew=1.0 delay=2n

.subckt gate in out g gb vdd
xn in g out 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
xp in gb out vdd sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5
.ends

vdd vdd 0 3.0
vmid mid 0 1.5
rload out mid 100
vinold inold 0 {vold}
vinnew innew 0 {vnew}
xold inold out gold gbold vdd gate
xnew innew out gnew gbnew vdd gate

* old turns off at 10 ns, new turns on after the stand-in delay
vgold gold 0 pwl(0 3 10n 3 11.5n 0)
vgbold gbold 0 pwl(0 0 10n 0 11.5n 3)
vgnew gnew 0 pwl(0 0 {10n+delay} 0 {11.5n+delay} 3)
vgbnew gbnew 0 pwl(0 3 {10n+delay} 3 {11.5n+delay} 0)

.control
tran 2p 25n 0 2p
let iold = i(vinold)
let inew = i(vinnew)
meas tran old_settled find iold at=9.9n
meas tran new_settled find inew at=25n
let xold = iold/old_settled
let xnew = inew/new_settled
meas tran old_off when xold=0.1 fall=1 from=10n
meas tran new_on when xnew=0.1 rise=1 from=10n
let old_off_ns = old_off*1e9
let new_on_ns = new_on*1e9
let break_ns = new_on_ns - old_off_ns
let old_settled_ma = old_settled*1e3
let new_settled_ma = new_settled*1e3
echo "old_settled_ma = $&old_settled_ma"
echo "new_settled_ma = $&new_settled_ma"
echo "old_off_ns = $&old_off_ns"
echo "new_on_ns = $&new_on_ns"
echo "break_ns = $&break_ns"
.endc
.end
