* amux8 spot noise: channel 0 on, every input at VDD/2, out open, sqrt(4kT Re Zout) at 100 kHz
.param vdd=3.0
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* address 0, enabled
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 {vdd}

* inputs at mid-supply
vin0 in0 0 {vdd / 2}
vin1 in1 0 {vdd / 2}
vin2 in2 0 {vdd / 2}
vin3 in3 0 {vdd / 2}
vin4 in4 0 {vdd / 2}
vin5 in5 0 {vdd / 2}
vin6 in6 0 {vdd / 2}
vin7 in7 0 {vdd / 2}

* 1 A into out, so v(out) reads the output impedance
iprobe 0 out dc 0 ac 1

* the control section cannot read .temp, so the circuit temperature is taken from a source
bkelvin kelvin 0 v = temper + 273.15

xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8

.control
op
set kelvin = $&kelvin
ac lin 1 100k 100k

* thermal noise of the output resistance, since .noise reads the fully-on nfet low
* without the 1 A drive Re Zout reads 0, which would pass, so nothing is printed then
let resistance = real(v(out))
if resistance gt 0
  let spot_nv = 1e9 * sqrt(4 * 1.380649e-23 * $kelvin * resistance)
  print spot_nv
else
  echo "no output resistance at 100 kHz, so spot_nv is not printed"
end
.endc

.end
