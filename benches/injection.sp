* amux8 charge injection: channel 0 on into 10 pF, en falls, input stepped over 0 to VDD and refined about the largest
.param vdd=3.0
.csparam vdd={vdd}

* klu stalls on this extraction when sources come before the block, so the block is written first
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8

* trtol=1 holds the charge within 0.3 % of a 20 ps time step, where the default of 7 read it up to 4 % low
.option klu trtol=1

vsupply vdd 0 {vdd}

* address 0, with en and in0 written as staircases in the control section
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 pwl(0 0 1n 0)
vin0 in0 0 pwl(0 0 1n 0)

vin1 in1 0 {vdd / 2}
vin2 in2 0 {vdd / 2}
vin3 in3 0 {vdd / 2}
vin4 in4 0 {vdd / 2}
vin5 in5 0 {vdd / 2}
vin6 in6 0 {vdd / 2}
vin7 in7 0 {vdd / 2}

cload out 0 10p

.control
save v(out) v(en)

* each level takes one period: in0 steps as en rises, out settles through channel 0, en falls, out is read
* en stays high for 60 ns, because the channel turns on about 15 ns after en rises and out then settles
* with a time constant of about 3 ns near 0 V at fs 125 C
* out is read 14 ns after en falls, since the tail of the pfet gate's edge still couples into it at 10 ns
let period = 78n
let rise = 2n
let ramp = 1n
let fall = 62n
let edge = 0.2n
let after = 14n
let window = 5n
let grid = 0.5n
let load = 10p
let coarse_step = vdd / 24
let fine_step = coarse_step / 5
let drift_limit = 0.1m

setplot new
set tally = $curplot
let charge_pc = -1
let level_v = -1
let coarse_level = -1
let coarse_pc = 0
let repeat_pc = -1
let readings = 0
let wanted = 0

foreach pass 0 1
  * levels of the pass
  if $pass eq 0
    let levels = coarse_step * vector(25)
    let count = 25
  else
    let coarse_level = level_v
    let coarse_pc = charge_pc
    let candidates = coarse_level + fine_step * (vector(7) - 3)
    let levels = candidates
    let count = 0
    foreach j 0 1 2 3 4 5 6
      if candidates[$j] ge -1u & candidates[$j] le vdd + 1u
        let levels[count] = candidates[$j]
        let count = count + 1
      end
    end
  end

  if count eq 0
    let wanted = wanted + 1
  else
    let levels = levels[0, count - 1]
    let n = count
    let wanted = wanted + n

    * staircases on in0 and en, en high from the start
    let stimulus = vector(4 * n)
    let enable = vector(8 * n)
    let k = 0
    while k lt n
      let start = k * period
      let stimulus[4 * k] = start + rise
      let stimulus[4 * k + 1] = levels[(k gt 0) * (k - 1)]
      let stimulus[4 * k + 2] = start + rise + ramp
      let stimulus[4 * k + 3] = levels[k]
      let enable[8 * k] = start + rise
      let enable[8 * k + 1] = 0
      let enable[8 * k + 2] = start + rise + ramp
      let enable[8 * k + 3] = vdd
      let enable[8 * k + 4] = start + fall
      let enable[8 * k + 5] = vdd
      let enable[8 * k + 6] = start + fall + edge
      let enable[8 * k + 7] = 0
      let k = k + 1
    end
    let enable[1] = vdd
    alter @vin0[pwl] = stimulus
    alter @ven[pwl] = enable
    let stop = (n - 1) * period + fall + after + grid
    tran $&grid $&stop 0 5n

    * readings on a uniform grid, so that each time is an index
    linearize v(out) v(en)
    set point = $curplot
    setplot $tally
    let out = {$point}.v(out)
    let en = {$point}.v(en)
    let k = 0
    while k lt n
      let edge_index = floor((k * period + fall) / grid + 0.5)
      let settled_index = edge_index + floor(after / grid + 0.5)
      let before = out[edge_index]
      let earlier = out[edge_index - floor(window / grid + 0.5)]
      let settled = out[settled_index]
      let later = out[settled_index - 4]
      let charge = load * (settled - before) / 1p
      let level = levels[k]
      let steady = abs(before - earlier) lt drift_limit & abs(settled - later) lt drift_limit
      let switched = en[edge_index] gt 0.9 * vdd & en[settled_index] lt 0.1 * vdd
      if steady & switched
        echo "level $&level V charge $&charge pC"
        let readings = readings + 1
        if abs(charge) gt charge_pc
          let charge_pc = abs(charge)
          let level_v = level
        end
        if abs(level - coarse_level) lt 1u
          let repeat_pc = abs(charge)
        end
      else
        echo "level $&level V gives no reading: out not settled or en not switched"
      end
      let k = k + 1
    end
  end
end

* a missing reading, or a coarse maximum that reads otherwise in the fine pass, voids the run
if readings eq wanted & abs(repeat_pc - coarse_pc) le 0.01 * coarse_pc
  print charge_pc level_v
else
  echo "$&readings of $&wanted levels read, coarse maximum $&coarse_pc pC and $&repeat_pc pC again, so charge_pc is not printed"
end
.endc

.end
