* amux8 break-before-make on every address step between neighbouring and between opposite channels, and enable times
.param vdd=3.0
.csparam vdd={vdd}

* full=1 adds the level pairs that cannot hold the least break, for make switching-full
.param full=0
.csparam full={full}

xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8

* gear rather than trapezoidal integration, which rings on this extraction and unsettles the read currents by 1 %
.option klu method=gear trtol=4

vsupply vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1n {vdd})

* address and inputs written as staircases in the control section
va0 a0 0 pwl(0 0 1n 0)
va1 a1 0 pwl(0 0 1n 0)
va2 a2 0 pwl(0 0 1n 0)
vi0 in0 0 pwl(0 0 1n 0)
vi1 in1 0 pwl(0 0 1n 0)
vi2 in2 0 pwl(0 0 1n 0)
vi3 in3 0 pwl(0 0 1n 0)
vi4 in4 0 pwl(0 0 1n 0)
vi5 in5 0 pwl(0 0 1n 0)
vi6 in6 0 pwl(0 0 1n 0)
vi7 in7 0 pwl(0 0 1n 0)

* 100 Ohm to VDD/2 for the breaks; 300 Ohm and 35 pF to ground for the enable times
vmid mid 0 {vdd / 2}
rload out mid 100
cload out mid 1f

.control
save i(vi0) i(vi1) i(vi2) i(vi3) i(vi4) i(vi5) i(vi6) i(vi7) v(out) v(en)

* a closed walk that takes each step between neighbours and between opposite channels once
compose walk values 0 1 6 1 2 5 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0
let steps = 20

* old and new inputs of each pass of the walk: 0 and VDD; with full=1 also VDD and VDD, 0 and 0, VDD and 0, and
* 2.0 V and 1.0 V, which the amux8 reference shows cannot hold the least break (section "Benches")
let old_of_pass = vector(5)
let new_of_pass = vector(5)
let old_of_pass[0] = 0
let new_of_pass[0] = vdd
let old_of_pass[1] = vdd
let new_of_pass[1] = vdd
let old_of_pass[2] = 0
let new_of_pass[2] = 0
let old_of_pass[3] = vdd
let new_of_pass[3] = 0
let old_of_pass[4] = 2.0
let new_of_pass[4] = 1.0
let passes = 1 + 4 * (full ne 0)
let count = passes * steps

* each step takes one period: the address moves at its start, and the next step's inputs a lead before its end
let start = 20n
let period = 45n
let edge = 0.1n
let lead = 12n
let ramp = 0.5n
let before = 0.2n
let old_span = 3n
let new_span = 5n
let settle_limit = 0.01
let share = 0.1
let stop = start + (count - 1) * period + period - lead

let old_channel = vector(count)
let new_channel = vector(count)
let old_level = vector(count)
let new_level = vector(count)
let k = 0
while k lt count
  let j = k - steps * floor(k / steps)
  let old_channel[k] = walk[j]
  let new_channel[k] = walk[j + 1]
  let old_level[k] = old_of_pass[floor(k / steps)]
  let new_level[k] = new_of_pass[floor(k / steps)]
  let k = k + 1
end

* address bits: edges of 0.1 ns at the start of each step
foreach bit 0 1 2
  let wave = vector(4 * count + 2)
  let scale = 2 ^ $bit
  let wave[1] = vdd * (floor(walk[0] / scale) - 2 * floor(walk[0] / scale / 2))
  let k = 0
  while k lt count
    let at = start + k * period
    let wave[4 * k + 2] = at
    let wave[4 * k + 3] = vdd * (floor(old_channel[k] / scale) - 2 * floor(old_channel[k] / scale / 2))
    let wave[4 * k + 4] = at + edge
    let wave[4 * k + 5] = vdd * (floor(new_channel[k] / scale) - 2 * floor(new_channel[k] / scale / 2))
    let k = k + 1
  end
  alter @va{$bit}[pwl] = wave
end

* inputs: a step's old and new inputs move a lead before it where their levels differ; the others keep theirs
foreach channel 0 1 2 3 4 5 6 7
  let wave = vector(4 * count + 2)
  let level = old_level[0]
  let wave[1] = level
  let n = 2
  let k = 0
  while k lt count
    let wanted = level
    if old_channel[k] eq $channel
      let wanted = old_level[k]
    end
    if new_channel[k] eq $channel
      let wanted = new_level[k]
    end
    if wanted ne level
      let at = start + k * period - lead
      let wave[n] = at
      let wave[n + 1] = level
      let wave[n + 2] = at + ramp
      let wave[n + 3] = wanted
      let n = n + 4
      let level = wanted
    end
    let k = k + 1
  end
  let wave = wave[0, n - 1]
  alter @vi{$channel}[pwl] = wave
end

tran 0.1n $&stop 0 5n

* every step: the old channel is off after its last fall below a tenth of its settled current and the new one on
* from its first rise above a tenth. A pulse above a tenth apart from the settled conduction is judged by the
* charge it keeps, in ns of the settled current: the running charge from its start, or from its highest point in
* the span before it, to its lowest point in the span after it. A glitch of a gate gives its charge back and an
* edge coupled from the address or a gate keeps at most its capacitance times VDD, so a pulse is set aside when
* it keeps at most set_aside_share of what it carried or at most coupled_ns, and conducts when it keeps
* kept_share or more and conducting_ns or more. Any other pulse voids the run.
let point = vector(length(time))
let last_point = length(time) - 1
let return_span = 1n
let set_aside_share = 0.25
let kept_share = 0.75
let coupled_ns = 0.05
let conducting_ns = 0.1
let most_pulses = 40
let bbm_ns = 0
let least_step = -1
let voids = 0
let pass_least = 0 * vector(5)
let pass_breaks = 0 * vector(5)
let k = 0
while k lt count
  let old_v = old_channel[k]
  let new_v = new_channel[k]
  set old = "$&old_v"
  set new = "$&new_v"
  let at = start + k * period
  let old_at = at - before
  let old_earlier_at = old_at - old_span
  let new_at = at + period - lead - before
  let new_earlier_at = new_at - new_span
  let old_settled = 0
  let old_earlier = 0
  let new_settled = 0
  let new_earlier = 0
  meas tran old_settled find i(vi$old) at=$&old_at > /dev/null
  meas tran old_earlier find i(vi$old) at=$&old_earlier_at > /dev/null
  meas tran new_settled find i(vi$new) at=$&new_at > /dev/null
  meas tran new_earlier find i(vi$new) at=$&new_earlier_at > /dev/null
  let settled = abs(old_earlier - old_settled) le settle_limit * abs(old_settled) & abs(new_earlier - new_settled) le settle_limit * abs(new_settled)
  let inside = (time gt at) & (time lt new_earlier_at)
  let first_in = vecmin(point + last_point * (1 - inside))
  let last_in = vecmax(point * inside)
  let undecided = 1 - settled
  set why = "old current $&old_earlier A then $&old_settled A, new current $&new_earlier A then $&new_settled A, not settled"
  if settled
    let old_share = i(vi$old) / old_settled
    let new_share = i(vi$new) / new_settled
    let old_charge = integ(old_share) / 1n
    let new_charge = integ(new_share) / 1n
    let old_on = inside * (old_share ge share)
    let new_on = inside * (new_share ge share)
    if old_on[first_in] eq 0 | old_on[last_in] ne 0 | new_on[last_in] eq 0
      let undecided = 1
      set why = "the old channel does not conduct at the step or still conducts at the end of the step, or the new one does not conduct at the end"
    end
  end

  * old channel, from its last pulse back to its settled conduction
  let off_index = -1
  let pulses = 0
  while off_index lt 0 & undecided eq 0
    let pulse_stop = vecmax(point * old_on)
    let pulse_start = 1 + vecmax(point * inside * (point lt pulse_stop) * (1 - old_on))
    if pulse_start le first_in
      let off_index = pulse_stop
    else
      let span = (time ge time[pulse_start - 1] - return_span) & (point le pulse_start - 1)
      let base = vecmax(old_charge * span - 1e12 * (1 - span))
      let across = (point ge pulse_start - 1) & (point le pulse_stop + 1)
      let carried = vecmax(old_charge * across - 1e12 * (1 - across)) - vecmin(old_charge * across + 1e12 * (1 - across))
      let span = (point ge pulse_stop + 1) & (time le time[pulse_stop + 1] + return_span)
      let kept = vecmin(old_charge * span + 1e12 * (1 - span)) - base
      let held = kept / carried
      let from_ns = (time[pulse_start - 1] + (share - old_share[pulse_start - 1]) * (time[pulse_start] - time[pulse_start - 1]) / (old_share[pulse_start] - old_share[pulse_start - 1]) - at) / 1n
      let to_ns = (time[pulse_stop] + (share - old_share[pulse_stop]) * (time[pulse_stop + 1] - time[pulse_stop]) / (old_share[pulse_stop + 1] - old_share[pulse_stop]) - at) / 1n
      if held ge kept_share & kept ge conducting_ns
        echo "step $&k: the old current is above a tenth again from $&from_ns to $&to_ns ns and keeps $&held of its charge, $&kept ns of the settled current, so the channel conducts"
        let off_index = pulse_stop
      else
        if held le set_aside_share | kept le coupled_ns
          echo "step $&k: the old current is above a tenth again from $&from_ns to $&to_ns ns and keeps $&held of its charge, $&kept ns of the settled current, so the pulse is set aside"
          let old_on = old_on * (point lt pulse_start)
        else
          let undecided = 1
          set why = "the old current is above a tenth again from $&from_ns to $&to_ns ns and keeps $&held of its charge, $&kept ns of the settled current, which is undecided"
        end
      end
      let pulses = pulses + 1
      if pulses ge most_pulses & off_index lt 0
        let undecided = 1
        set why = "the old current holds more than $&most_pulses pulses"
      end
    end
  end

  * new channel, from its first pulse on to its settled conduction
  let on_index = -1
  let pulses = 0
  while on_index lt 0 & undecided eq 0
    let pulse_start = vecmin(point + last_point * (1 - new_on))
    let pulse_after = vecmin(point + last_point * (1 - inside * (point gt pulse_start) * (1 - new_on)))
    if new_share[pulse_start - 1] ge share
      let undecided = 1
      set why = "the new current is above a tenth before the step"
    else
      if pulse_after ge last_point
        let on_index = pulse_start
      else
        let pulse_stop = pulse_after - 1
        let span = (time ge time[pulse_start - 1] - return_span) & (point le pulse_start - 1)
        let base = vecmax(new_charge * span - 1e12 * (1 - span))
        let across = (point ge pulse_start - 1) & (point le pulse_stop + 1)
        let carried = vecmax(new_charge * across - 1e12 * (1 - across)) - vecmin(new_charge * across + 1e12 * (1 - across))
        let span = (point ge pulse_stop + 1) & (time le time[pulse_stop + 1] + return_span)
        let kept = vecmin(new_charge * span + 1e12 * (1 - span)) - base
        let held = kept / carried
        let from_ns = (time[pulse_start - 1] + (share - new_share[pulse_start - 1]) * (time[pulse_start] - time[pulse_start - 1]) / (new_share[pulse_start] - new_share[pulse_start - 1]) - at) / 1n
        let to_ns = (time[pulse_stop] + (share - new_share[pulse_stop]) * (time[pulse_stop + 1] - time[pulse_stop]) / (new_share[pulse_stop + 1] - new_share[pulse_stop]) - at) / 1n
        if held ge kept_share & kept ge conducting_ns
          echo "step $&k: the new current is above a tenth from $&from_ns to $&to_ns ns before it settles and keeps $&held of its charge, $&kept ns of the settled current, so the channel conducts"
          let on_index = pulse_start
        else
          if held le set_aside_share | kept le coupled_ns
            echo "step $&k: the new current is above a tenth from $&from_ns to $&to_ns ns before it settles and keeps $&held of its charge, $&kept ns of the settled current, so the pulse is set aside"
            let new_on = new_on * (point gt pulse_stop)
          else
            let undecided = 1
            set why = "the new current is above a tenth from $&from_ns to $&to_ns ns before it settles and keeps $&held of its charge, $&kept ns of the settled current, which is undecided"
          end
        end
        let pulses = pulses + 1
        if pulses ge most_pulses & on_index lt 0
          let undecided = 1
          set why = "the new current holds more than $&most_pulses pulses"
        end
      end
    end
  end

  if undecided eq 0
    let off_at = time[off_index] + (share - old_share[off_index]) * (time[off_index + 1] - time[off_index]) / (old_share[off_index + 1] - old_share[off_index])
    let on_at = time[on_index - 1] + (share - new_share[on_index - 1]) * (time[on_index] - time[on_index - 1]) / (new_share[on_index] - new_share[on_index - 1])
    let gap = (on_at - off_at) / 1n
    let off_ns = (off_at - at) / 1n
    let on_ns = (on_at - at) / 1n
    let v_old = old_level[k]
    let v_new = new_level[k]
    echo "step $&k: channel $old at $&v_old V to $new at $&v_new V, off $&off_ns ns, on $&on_ns ns, break $&gap ns"
    let pass = floor(k / steps)
    if pass_breaks[pass] eq 0 | gap lt pass_least[pass]
      let pass_least[pass] = gap
    end
    let pass_breaks[pass] = pass_breaks[pass] + 1
    if least_step lt 0 | gap lt bbm_ns
      let bbm_ns = gap
      let least_step = k
      let least_old = old_v
      let least_new = new_v
      let least_old_v = v_old
      let least_new_v = v_new
      let least_off_ns = off_ns
      let least_on_ns = on_ns
    end
  else
    echo "step $&k from channel $old to $new gives no break: $why"
    let voids = voids + 1
  end
  let k = k + 1
end

* a step that gives no break voids the run
let pass = 0
while pass lt passes
  let v_old = old_of_pass[pass]
  let v_new = new_of_pass[pass]
  let gap = pass_least[pass]
  let given = pass_breaks[pass]
  if given eq 0
    echo "pass $&pass, old at $&v_old V and new at $&v_new V: no step gave a break"
  else
    echo "pass $&pass, old at $&v_old V and new at $&v_new V: least break $&gap ns over $&given of $&steps steps"
  end
  let pass = pass + 1
end
if voids eq 0
  print bbm_ns least_old least_new least_old_v least_new_v least_off_ns least_on_ns
else
  echo "$&voids of $&count steps gave no break, so bbm_ns is not printed"
end

* enable times of channels 0 and 7, at the two ends of the array, into 300 Ohm and 35 pF to ground with the input
* at 2.0 V: from en crossing VDD/2 to out crossing 90 % of its settled level, rising after en rises and falling
* after en falls
compose ends values 0 7
let segment = 120n
let rise_at = 10n
let fall_at = 80n
let hold = 0.2n
let source_v = 2.0
let mark = 0.9
alter rload 300
alter cload 35p
alter vmid dc = 0
let flat = vector(4)
let flat[1] = source_v
let flat[2] = 1n
let flat[3] = source_v
foreach channel 0 1 2 3 4 5 6 7
  alter @vi{$channel}[pwl] = flat
end
let enable = vector(8 * 2)
let k = 0
while k lt 2
  let enable[8 * k] = k * segment + rise_at
  let enable[8 * k + 1] = 0
  let enable[8 * k + 2] = k * segment + rise_at + edge
  let enable[8 * k + 3] = vdd
  let enable[8 * k + 4] = k * segment + fall_at
  let enable[8 * k + 5] = vdd
  let enable[8 * k + 6] = k * segment + fall_at + edge
  let enable[8 * k + 7] = 0
  let k = k + 1
end
alter @ven[pwl] = enable
foreach bit 0 1 2
  let wave = vector(4 * 2)
  let scale = 2 ^ $bit
  let k = 0
  while k lt 2
    let wave[4 * k] = k * segment + rise_at / 2
    let wave[4 * k + 1] = vdd * (floor(ends[1 - k] / scale) - 2 * floor(ends[1 - k] / scale / 2))
    let wave[4 * k + 2] = k * segment + rise_at / 2 + edge
    let wave[4 * k + 3] = vdd * (floor(ends[k] / scale) - 2 * floor(ends[k] / scale / 2))
    let k = k + 1
  end
  alter @va{$bit}[pwl] = wave
end
let enable_stop = 2 * segment
set walks = $curplot
* steps of at most 1 ns, since with 5 ns gear read t_on 0.8 % short of a fine-step run at ff -40 C
tran 0.1n $&enable_stop 0 1n
foreach name segment rise_at fall_at hold mark new_span settle_limit ends
  let $name = {$walks}.$name
end

let t_on_ns = 0
let t_off_ns = 0
let unread = 0
let k = 0
while k lt 2
  let begin = k * segment
  let on_at = begin + fall_at - hold
  let on_earlier_at = on_at - new_span
  let out_on = 0
  let out_earlier = 0
  let en_up = -1
  let en_down = -1
  let out_up = -1
  let out_down = -1
  meas tran out_on find v(out) at=$&on_at > /dev/null
  meas tran out_earlier find v(out) at=$&on_earlier_at > /dev/null
  let out_mark = mark * out_on
  let half = vdd / 2
  meas tran en_up when v(en)=$&half rise=1 td=$&begin > /dev/null
  meas tran en_down when v(en)=$&half fall=1 td=$&begin > /dev/null
  meas tran out_up when v(out)=$&out_mark rise=1 td=$&begin > /dev/null
  meas tran out_down when v(out)=$&out_mark fall=1 td=$&on_at > /dev/null
  let settled = out_on gt 0 & abs(out_earlier - out_on) le settle_limit * out_on
  let read = en_up gt begin & out_up gt en_up & out_up lt on_earlier_at & en_down gt begin & out_down gt en_down & out_down lt begin + segment
  if settled & read
    let on_ns = (out_up - en_up) / 1n
    let off_ns = (out_down - en_down) / 1n
    let channel = ends[k]
    echo "channel $&channel: out settles at $&out_on V; on $&on_ns ns, off $&off_ns ns"
    let t_on_ns = max(t_on_ns, on_ns)
    let t_off_ns = max(t_off_ns, off_ns)
  else
    let channel = ends[k]
    echo "channel $&channel: out does not settle or does not cross 90 % of its level"
    let unread = unread + 1
  end
  let k = k + 1
end
if unread eq 0
  print t_on_ns t_off_ns
else
  echo "$&unread of 2 channels gave no enable time, so t_on_ns and t_off_ns are not printed"
end
.endc

.end
