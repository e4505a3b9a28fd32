* amux8 off-isolation: en low, every input at VDD/2, out into 1 kOhm to VDD/2, 1 V AC on each input in turn at 10 MHz
.param vdd=3.0
.csparam vdd={vdd}

* each ac solves its own operating point, which klu makes about twice as cheap here for the same figures;
* klu stalls on this extraction when sources come before the block, so the block is written first
xdut in0 in1 in2 in3 in4 in5 in6 in7 out a0 a1 a2 en vdd 0 amux8

.option klu

vsupply vdd 0 {vdd}

* address 0, disabled
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
ven en 0 0

* inputs at mid-supply, each given its 1 V of AC in turn below
vin0 in0 0 dc {vdd / 2} ac 0
vin1 in1 0 dc {vdd / 2} ac 0
vin2 in2 0 dc {vdd / 2} ac 0
vin3 in3 0 dc {vdd / 2} ac 0
vin4 in4 0 dc {vdd / 2} ac 0
vin5 in5 0 dc {vdd / 2} ac 0
vin6 in6 0 dc {vdd / 2} ac 0
vin7 in7 0 dc {vdd / 2} ac 0

* load
vmid mid 0 {vdd / 2}
rload out mid 1k

.control
set worst_db = 1e6
set worst_channel = none
set readings = 0
foreach channel 0 1 2 3 4 5 6 7
  alter vin$channel acmag = 1
  ac lin 1 10meg 10meg
  alter vin$channel acmag = 0
  let gain = mag(v(out))
  if gain gt 0
    let isolation = -db(gain)
    echo "channel $channel isolation $&isolation dB"
    let readings = $readings + 1
    set readings = "$&readings"
    if isolation lt $worst_db
      set worst_db = "$&isolation"
      set worst_channel = $channel
    end
  end
end

* a channel that read no coupling at all leaves off_db unprinted, so the run fails
if $readings eq 8
  let off_db = $worst_db
  let off_channel = $worst_channel
  print off_db
  print off_channel
else
  echo "$readings of 8 channels read a positive v(out), so off_db is not printed"
end
.endc

.end
