* amux8 decode: with en high only the addressed channel conducts, with en low none does
.param vdd=3.0
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* one swept source steps through the 16 states: the address in a0 to a2, en in the fourth bit
vstate state 0 0
ba0 a0 0 v = {vdd} * (floor(v(state)) - 2 * floor(v(state) / 2))
ba1 a1 0 v = {vdd} * (floor(v(state) / 2) - 2 * floor(v(state) / 4))
ba2 a2 0 v = {vdd} * (floor(v(state) / 4) - 2 * floor(v(state) / 8))
ben en 0 v = {vdd} * floor(v(state) / 8)

* every input from one source through its own ammeter; out is held 0.1 V off the inputs
vinput input 0 0
vi0 input in0 0
vi1 input in1 0
vi2 input in2 0
vi3 input in3 0
vi4 input in4 0
vi5 input in5 0
vi6 input in6 0
vi7 input in7 0
vout out 0 0.1

xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8

.control
* 0.1 V across 100 kOhm: 50 times the largest on-resistance, a thousandth of the off resistance
setplot new
set tally = $curplot
let threshold = 0.1 / 100e3

* a DC sweep starts each state from the last one, which takes half the time of an operating point each
* inputs at 0 V, so the nfet carries the current
alter vinput dc = 0
alter vout dc = 0.1
dc vstate 0.5 15.5 1
set low = $curplot

* inputs at VDD, so the pfet carries the current
alter vinput dc = vdd
alter vout dc = vdd - 0.1
dc vstate 0.5 15.5 1
set high = $curplot

* a channel is wrong when either device disagrees with the decoded state
setplot $tally
let state = floor({$low}.v(state))
let enable = floor(state / 8)
let address = state - 8 * enable

* a state that the sweep left out counts as eight errors
let errors = 8 * abs(length(state) - 16)
foreach k 0 1 2 3 4 5 6 7
  let wanted = enable * (address eq $k)
  let nfet = abs({$low}.i(vi$k)) gt threshold
  let pfet = abs({$high}.i(vi$k)) gt threshold
  let wrong = (nfet ne wanted) | (pfet ne wanted)
  let errors = errors + mean(wrong) * length(wrong)
end
print errors
.endc

.end
