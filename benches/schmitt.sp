* schmitt33 thresholds and hysteresis from a slow ramp of the input up and down, driving 100 fF
.param vdd=3.0
.csparam vdd={vdd}

xdut a y vdd 0 schmitt33
cload y 0 100f
vsupply vdd 0 {vdd}

* 20 us each way, 0.15 mV a ns at 3 V, so the output's own edge of a few ns moves a threshold by under 1 mV
vin a 0 pwl(0 0 1u 0 21u {vdd} 22u {vdd} 42u 0)

.control
save v(a) v(y)
let start = 1u
let ramp = 20u
let turn = 22u
tran 1n 43u 0 2n

* thresholds: the input where the output crosses VDD/2, falling on the way up and rising on the way down
let half = vdd / 2
let up_at = 0
let down_at = 0
meas tran up_at when v(y)=$&half fall=1 > /dev/null
meas tran down_at when v(y)=$&half rise=1 td=$&turn > /dev/null
let crossed = up_at gt start & up_at lt start + ramp & down_at gt turn & down_at lt turn + ramp
if crossed
  let rising_v = vdd * (up_at - start) / ramp
  let falling_v = vdd * (1 - (down_at - turn) / ramp)
  let rise_share = rising_v / vdd
  let fall_share = falling_v / vdd
  let hysteresis_share = rise_share - fall_share
  print rising_v falling_v rise_share fall_share hysteresis_share
else
  echo "the output does not cross VDD/2 once on each ramp, so no threshold is printed"
end
.endc

.end
