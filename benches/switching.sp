* amux8 break-before-make on every address step between neighbouring and between opposite channels, and enable times
.param vdd=3.0
.csparam vdd={vdd}

* full=1 adds the level pairs that cannot hold the least break, for make switching-full; ramps=1 takes 1 us
* ramps of each address bit up from channel 0 and back in place of the walk, with the inputs at 0 V and VDD
.param full=0
.csparam full={full}
.param ramps=0
.csparam ramps={ramps}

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
if ramps ne 0
  compose walk values 0 1 0 2 0 4 0
  let steps = 6
end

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
let passes = 1 + 4 * (full ne 0) * (ramps eq 0)
let count = passes * steps

* each step takes one period: the address moves at its start, and the next step's inputs a lead before its end
let start = 20n
let period = 45n
let edge = 0.1n
let step_edge = edge
if ramps ne 0
  let step_edge = 1u
  let period = step_edge + 45n
end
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

* address bits: edges of 0.1 ns, or ramps of 1 us, at the start of each step
foreach bit 0 1 2
  let wave = vector(4 * count + 2)
  let scale = 2 ^ $bit
  let wave[1] = vdd * (floor(walk[0] / scale) - 2 * floor(walk[0] / scale / 2))
  let k = 0
  while k lt count
    let at = start + k * period
    let wave[4 * k + 2] = at
    let wave[4 * k + 3] = vdd * (floor(old_channel[k] / scale) - 2 * floor(old_channel[k] / scale / 2))
    let wave[4 * k + 4] = at + step_edge
    let wave[4 * k + 5] = vdd * (floor(new_channel[k] / scale) - 2 * floor(new_channel[k] / scale / 2))
    let k = k + 1
  end
  alter @va{$bit}[pwl] = wave
end

* inputs: a step's old and new inputs move a lead before it where their levels differ; the others keep theirs
let level_at = vector(8 * count)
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
    let level_at[8 * k + $channel] = level
    let k = k + 1
  end
  let wave = wave[0, n - 1]
  alter @vi{$channel}[pwl] = wave
end

tran 0.1n $&stop 0 5n

* every step: a channel conducts while its current lies above a tenth of what it carries when on, and the break
* is the least time between the conduction of any two channels. A pulse other than the old channel's conduction
* from the step and the new one's to the end of the window is judged together with the lobes of either sign
* that follow within the turnaround: it is coupled current and set aside when the group gives back three
* quarters of the charge it carried, conducts when it keeps three quarters, and voids the run otherwise.
let point = vector(length(time))
let last_point = length(time) - 1

* running charge through each input, both ways and each way
foreach channel 0 1 2 3 4 5 6 7
  let charge$channel = integ(i(vi$channel)) / 1n
  let rising$channel = integ(i(vi$channel) * (i(vi$channel) gt 0)) / 1n
  let falling$channel = integ(i(vi$channel) * (i(vi$channel) lt 0)) / 1n
end
let turnaround = 0.2n
let set_aside_share = 0.25
let kept_share = 0.75
let least_current = 1e-10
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
  let settled = abs(old_earlier - old_settled) le settle_limit * abs(old_settled) & abs(new_earlier - new_settled) le settle_limit * abs(new_settled) & abs(old_settled) gt least_current & abs(new_settled) gt least_current
  let undecided = 1 - settled
  set why = "old current $&old_earlier A then $&old_settled A, new current $&new_earlier A then $&new_settled A, not settled"

  * the step's window, with one point either side, indexed from its first point
  let inside = (time gt at) & (time lt new_at)
  let low = vecmin(point + last_point * (1 - inside)) - 1
  let high = vecmax(point * inside) + 1
  let window = time[low, high]
  let place = vector(length(window))
  let last_place = length(window) - 1
  let within = (place gt 0) & (place lt last_place)
  let first_in = 1
  let last_in = last_place - 1
  let starts = vector(8)
  let ends = vector(8)
  let conducting = 0 * vector(8)
  let mid_level = vdd / 2

  * each channel's conduction, against the current it carries at its level when on
  foreach channel 0 1 2 3 4 5 6 7
    if undecided eq 0
      let reference = new_settled * (level_at[8 * k + $channel] - mid_level) / (new_level[k] - mid_level)
      if $channel eq old_v
        let reference = old_settled
      end
      if $channel eq new_v
        let reference = new_settled
      end
      let flow = i(vi{$channel})[low, high] / reference
      let on = within * (flow ge share)
      let cursor = first_in - 1
      let pulses = 0
      if vecmax(on) gt 0
        let quiet = (flow gt -share) & (flow lt share)
      end
      while undecided eq 0 & vecmax(on * (place gt cursor)) gt 0
        let previous = cursor
        let pulse_start = vecmin(place + last_place * (1 - on * (place gt cursor)))
        let pulse_stop = vecmin(place + last_place * (1 - within * (place gt pulse_start) * (1 - on))) - 1
        if pulse_stop ge last_place - 1
          let pulse_stop = last_in
        end
        let cursor = pulse_stop
        let settled_on = ($channel eq old_v & pulse_start le first_in) | ($channel eq new_v & pulse_stop ge last_in)
        if settled_on eq 0

          * lobes either side that follow within the turnaround
          let group_stop = pulse_stop
          let extending = 1
          while extending
            let group_stop = vecmin(place + last_place * (1 - (place gt group_stop) * quiet)) - 1
            let extending = 0
            let next_lobe = vecmin(place + last_place * (1 - (place gt group_stop) * (1 - quiet)))
            if next_lobe le last_in & group_stop lt last_in
              if window[next_lobe] - window[group_stop] le turnaround
                let group_stop = next_lobe
                let extending = 1
              end
            end
          end
          if group_stop gt last_in
            let group_stop = last_in
          end
          let group_start = pulse_start
          let extending = 1
          while extending
            let group_start = vecmax(place * (place lt group_start) * quiet) + 1
            let extending = 0
            let last_lobe = vecmax(place * (place lt group_start - 1) * (1 - quiet))
            if last_lobe gt previous
              if window[group_start] - window[last_lobe] le turnaround
                let group_start = last_lobe
                let extending = 1
              end
            end
          end
          if group_start le previous
            let group_start = previous + 1
          end

          let carried = (rising{$channel}[low + group_stop + 1] - rising{$channel}[low + group_start - 1]) / reference
          if reference lt 0
            let carried = (falling{$channel}[low + group_stop + 1] - falling{$channel}[low + group_start - 1]) / reference
          end
          let kept = (charge{$channel}[low + group_stop + 1] - charge{$channel}[low + group_start - 1]) / reference / carried
          let from_ns = (window[pulse_start] - at) / 1n
          if flow[pulse_start - 1] lt share
            let from_ns = (window[pulse_start - 1] + (share - flow[pulse_start - 1]) * (window[pulse_start] - window[pulse_start - 1]) / (flow[pulse_start] - flow[pulse_start - 1]) - at) / 1n
          end
          let to_ns = (window[pulse_stop] - at) / 1n
          if flow[pulse_stop + 1] lt share
            let to_ns = (window[pulse_stop] + (share - flow[pulse_stop]) * (window[pulse_stop + 1] - window[pulse_stop]) / (flow[pulse_stop + 1] - flow[pulse_stop]) - at) / 1n
          end
          set seen = "step $&k: channel $channel is above a tenth from $&from_ns to $&to_ns ns and with its lobes keeps $&kept of its charge"
          if kept ge kept_share
            echo "$seen, so it conducts"
          else
            if kept le set_aside_share
              echo "$seen, so the pulse is set aside"
              let on = on * ((place lt group_start) | (place gt group_stop))
            else
              let undecided = 1
              set why = "channel $channel is above a tenth from $&from_ns to $&to_ns ns and with its lobes keeps $&kept of its charge, which is undecided"
            end
          end
          if group_stop gt cursor
            let cursor = group_stop
          end
        end
        let pulses = pulses + 1
        if pulses ge most_pulses
          let undecided = 1
          set why = "channel $channel holds more than $&most_pulses pulses"
        end
      end

      * first and last conduction, from the step or to the end of the window where it touches them
      if undecided eq 0 & vecmax(on) gt 0
        let first_on = vecmin(place + last_place * (1 - on))
        let last_on = vecmax(place * on)
        let starts[$channel] = at
        if first_on gt first_in
          let starts[$channel] = window[first_on]
          if flow[first_on - 1] lt share
            let starts[$channel] = window[first_on - 1] + (share - flow[first_on - 1]) * (window[first_on] - window[first_on - 1]) / (flow[first_on] - flow[first_on - 1])
          end
        end
        let ends[$channel] = new_at
        if last_on lt last_in
          let ends[$channel] = window[last_on]
          if flow[last_on + 1] lt share
            let ends[$channel] = window[last_on] + (share - flow[last_on]) * (window[last_on + 1] - window[last_on]) / (flow[last_on + 1] - flow[last_on])
          end
        end
        let conducting[$channel] = 1
        if $channel eq old_v & (first_on gt first_in | last_on ge last_in)
          let undecided = 1
          set why = "the old channel does not conduct at the step or still conducts at the end of the window"
        end
        if $channel eq new_v & (last_on lt last_in | flow[first_in - 1] ge share)
          let undecided = 1
          set why = "the new channel conducts before the step or does not conduct at the end of the window"
        end
      end
      if undecided eq 0 & vecmax(on) eq 0 & ($channel eq old_v | $channel eq new_v)
        let undecided = 1
        set why = "channel $channel never conducts inside the window"
      end
    end
  end

  * least time between the conduction of any two channels
  if undecided eq 0
    let gap = 1
    let pair_first = old_v
    let pair_second = new_v
    let first = 0
    while first lt 8
      let second = first + 1
      while second lt 8
        if conducting[first] & conducting[second]
          let apart = max(starts[first], starts[second]) - min(ends[first], ends[second])
          if apart lt gap
            let gap = apart
            let off_at = min(ends[first], ends[second])
            let on_at = max(starts[first], starts[second])
            let pair_first = first
            let pair_second = second
          end
        end
        let second = second + 1
      end
      let first = first + 1
    end
    let gap = gap / 1n
    let off_ns = (off_at - at) / 1n
    let on_ns = (on_at - at) / 1n
    let v_old = old_level[k]
    let v_new = new_level[k]
    echo "step $&k: channel $old at $&v_old V to $new at $&v_new V, off $&off_ns ns, on $&on_ns ns, break $&gap ns"
    if (pair_first ne old_v | pair_second ne new_v) & (pair_first ne new_v | pair_second ne old_v)
      echo "step $&k: the least break lies between channels $&pair_first and $&pair_second"
    end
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
