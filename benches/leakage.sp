* amux8 leakage: off input, output and on path currents at 125 C
.param vdd=3.0
.csparam vdd={vdd}
.option klu

xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8

* KLU stalled on this netlist when sources came before the block, so they are written after it
* the pins take plain sources, because with B or E sources on them KLU needed gmin and source stepping and ran for minutes
vsupply vdd 0 {vdd}
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 0

vin0 in0 0 0
vin1 in1 0 0
vin2 in2 0 0
vin3 in3 0 0
vin4 in4 0 0
vin5 in5 0 0
vin6 in6 0 0
vin7 in7 0 0
vout out 0 0

.control
* the pins alone are saved, because writing every node of this netlist made the run up to a fifth slower
save v(out) i(vout) v(in0) i(vin0) v(in1) i(vin1) v(in2) i(vin2) v(in3) i(vin3)
save v(in4) i(vin4) v(in5) i(vin5) v(in6) i(vin6) v(in7) i(vin7)

setplot new
set tally = $curplot
let off_na = 0
let off_channel = -1
let off_in_v = -1
let off_en = -1
let out_na = 0
let on_na = 0
let points = 0
let wrong = 0

* off channel k at one rail, out and every other input at the other, channel k + 1 (mod 8) addressed
* en is stepped low then high by one dc sweep, which costs less than two op commands and, in hspice mode,
* still solves each point from scratch
foreach k 0 1 2 3 4 5 6 7
  foreach high 1 0
    let level = $high * vdd
    let rest = vdd - level
    let addressed = $k + 1 - 8 * floor(($k + 1) / 8)
    alter va0 dc = vdd * (addressed - 2 * floor(addressed / 2))
    alter va1 dc = vdd * (floor(addressed / 2) - 2 * floor(addressed / 4))
    alter va2 dc = vdd * floor(addressed / 4)
    foreach j 0 1 2 3 4 5 6 7
      alter vin$j dc = rest
    end
    alter vin$k dc = level
    alter vout dc = rest

    dc ven 0 $&vdd $&vdd
    set point = $curplot
    setplot $tally
    let reading = 1e9 * abs({$point}.i(vin$k))
    let away = (abs({$point}.v(in$k) - level) gt 1u) + (abs({$point}.v(out) - rest) gt 1u) + (reading le 0)
    let points = points + length(reading)
    let wrong = wrong + mean(away) * length(away)
    foreach enable 0 1
      if reading[$enable] gt off_na
        let off_na = reading[$enable]
        let off_channel = $k
        let off_in_v = level
        let off_en = $enable
      end
    end
  end
end

* output with every channel off, all inputs at one rail and out at the other
alter ven dc = 0
foreach high 1 0
  let level = $high * vdd
  let rest = vdd - level
  foreach j 0 1 2 3 4 5 6 7
    alter vin$j dc = level
  end
  alter vout dc = rest

  op
  set point = $curplot
  setplot $tally
  let reading = 1e9 * abs({$point}.i(vout))
  let points = points + 1
  let wrong = wrong + (abs({$point}.v(out) - rest) gt 1u) + (reading le 0)
  if reading gt out_na
    let out_na = reading
  end
end

* channel 0 on with in0 and out at one rail, the other inputs at the other
* the on path draws its current through both vin0 and vout
alter ven dc = vdd
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
foreach high 1 0
  let level = $high * vdd
  let rest = vdd - level
  foreach j 1 2 3 4 5 6 7
    alter vin$j dc = rest
  end
  alter vin0 dc = level
  alter vout dc = level

  op
  set point = $curplot
  setplot $tally
  let reading = 1e9 * abs({$point}.i(vin0) + {$point}.i(vout))
  let points = points + 1
  let wrong = wrong + (abs({$point}.v(in1) - rest) gt 1u) + (abs({$point}.v(out) - level) gt 1u) + (reading le 0)
  if reading gt on_na
    let on_na = reading
  end
end

* a point that was not solved, or not at the levels set, voids the run
if points eq 36 & wrong eq 0
  print off_na off_channel off_in_v off_en out_na on_na
else
  echo "$&points points solved, $&wrong of them away from the levels set, so no figure is printed"
end
.endc

.end
