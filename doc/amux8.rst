amux8
=====

``amux8`` is an 8:1 analog multiplexer for sensor inputs on a 3.3 V rail that may sag to 2.7 V. Each of its eight channels is a transmission gate of one ``sky130_fd_pr__nfet_g5v0d10v5`` and one ``sky130_fd_pr__pfet_g5v0d10v5``, driven by a pair of inverters from a decoder with enable. A channel turns off at once when it is deselected and turns on only after a delay, so two channels never conduct together on an address change. Every device size comes from ``design/amux8/sizes.toml``, which ``switch-sizer size`` writes, and ``make`` draws the schematics and layouts again from that file.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - pin
     - direction
     - function
   * - in0 to in7
     - analog
     - channel inputs, 0 to VDD, on met2 at the left edge
   * - out
     - analog
     - common output, on the met3 bus over the switches
   * - a0, a1, a2
     - input
     - channel address, 3.3 V logic, a0 the least significant bit, on met2 at the top edge
   * - en
     - input
     - high enables the addressed channel, low turns every channel off, on met2 at the top edge
   * - vdd
     - supply
     - 2.7 to 3.6 V, on the met2 strap at the right edge
   * - vss
     - ground
     - substrate and nfet bulks, on the met2 strap at the right edge

Function
--------

With en high, exactly the channel whose number is ``a2 a1 a0`` conducts. With en low, no channel conducts, whatever the address. The specification holds at 3.0 V over the 15 corners of ``signoff/amux8.limits.toml``, and the on-resistance and its yield under mismatch also at 2.7 V.

Decoder
~~~~~~~

The enable is folded into the least significant address bit, so each channel needs one three-input gate:

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - net
     - logic
     - cells
   * - a0b, a1b, a2b
     - not a0, not a1, not a2
     - ``inv33`` each
   * - e1
     - a0 and en
     - ``nand2`` then ``inv33``
   * - e0
     - not a0 and en
     - ``nand2`` then ``inv33``
   * - selb\ *k*
     - not (e\ *b0* and a1 or a1b and a2 or a2b)
     - ``nand3`` of channel *k*, with the literals of its address bits *b0*, *b1*, *b2*

selb\ *k* is low exactly when channel *k* is addressed and en is high. The seven address cells, three inverters of the address and the ``nand2`` and ``inv33`` of e0 and of e1, sit in one row above the channels, and six vertical buses (e0, e1, a1, a1b, a2, a2b) carry the literals down to the channels.

Break-before-make
~~~~~~~~~~~~~~~~~

``break_delay`` is two inverters of long-channel devices in series, so delb\ *k* is a delayed copy of selb\ *k*. The channel's enable is on\ *k* = ``nor2``\ (selb\ *k*, delb\ *k*), the AND of the decoded select and its delayed copy. When selb\ *k* rises, on\ *k* falls through one gate. When selb\ *k* falls, on\ *k* rises only after delb\ *k* has fallen too. A decode glitch shorter than the delay never turns a channel on.

The delay was sized with ``switch-sizer break`` on the schematic of the whole block, which steps the address between neighbouring and between opposite channels with the old and new inputs at 2.0 V and 1.0 V and at every combination of 0 and VDD, holds the output by 100 Ohm to VDD/2, and takes the break from the two channels' input currents (the old one below 10 % of its settled value, the new one above 10 % of its settled value). The plan asks for at least 2 ns of break at ff -40 C on the least break. On the committed schematic, ``switch-sizer break --corners all`` read a least break of 4.52 ns at ff -40 C, and 4.92 to 9.81 ns at the other 14 corners, the largest at ss 125 C. At every corner the least break came on the step from channel 4 to channel 5 with both inputs at VDD. The old channel is off 1.49 to 2.24 ns after the address step and the new one is on 6.01 to 12.04 ns after it. ``make break`` repeats that run, which takes about 18 minutes on six cores.

Gate drivers
~~~~~~~~~~~~

on\ *k* drives an ``inv33`` whose output is the pfet gate gb\ *k*, and a second ``inv33`` takes gb\ *k* to the nfet gate g\ *k*. On turn-off the pfet gate moves first and the nfet gate one inverter later. ``make compare`` drives the same gate through the same pair at every corner and checks that it injects no more than the 2 ns ramp of the sizer's estimate, with 5 % allowed (see the Switch sizer reference, section "Injected charge"). In the ``switch-sizer break --corners all`` run above, the pfet gate of the new channel falls from 90 % to 10 % of VDD in 1.35 to 2.50 ns. At ss -40 C and 2.7 V (``switch-sizer break --corners ss_m40 --vdd 2.7``) it falls in 0.85 ns with the new input at 0 V and in 1.59 ns with it at VDD.

Address inputs
~~~~~~~~~~~~~~

The break holds for address edges of a few nanoseconds. The nand3 of a channel and the inverter of the same address bit switch at different input levels, so while a bit lies between those levels the old and the new channel are both decoded. When that lasts longer than the delay, both channels conduct and join their input sources through the two switches. In the design review of the block (see the Design review, section "Review of the amux8 block"), a ramp on a2 from channel 4 to channel 0 at ff -40 C and 3.0 V left 0.74 ns of break at 80 ns and an overlap of 0.40 ns at 100 ns, and a2 held at a fixed level inside a band of 64 to 241 mV, over the corners, kept two channels on. The address inputs must therefore be driven between the rails with edges of a few nanoseconds. An inverting Schmitt trigger on each address input is the fix that the review proposes, and it is not built.

Cells
-----

Every cell of the block is the project's own, drawn on the 5 V devices, and each is a cell of ``signoff/amux8.toml`` with its own drc, lvs, pex and lef. Each entry of ``sizes.toml`` for a logic cell gives the size of every nfet or every pfet of that cell.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - cell
     - ports
     - function
   * - ``tgate``
     - in out g gb vdd vss
     - the switch, each device in a closed tap ring tied to its bulk rail
   * - ``inv33``
     - a y vdd vss
     - inverter, gate driver and address inverter
   * - ``nand2``
     - a b y vdd vss
     - enable gating of a0
   * - ``nand3``
     - a b c y vdd vss
     - channel decode
   * - ``nor2``
     - a b y vdd vss
     - AND of the select and its delayed copy, in negative logic
   * - ``nor3``
     - a b c y vdd vss
     - three-input NOR of the same family, not used in ``amux8`` as drawn
   * - ``break_delay``
     - a y vdd vss
     - two inverters of long-channel devices

The logic cells share one row template 13.665 um high. A vss rail of met1 over p-tap runs along the bottom and a vdd rail of met1 over n-tap along the top, and the n-well covers the upper part over the whole width, so that cells placed side by side join rails, wells and implants. Inputs and the output are 0.4 um met1 pads, all on one line across the cell and each at its own x, and no cell uses met2 or above, so the block reaches every pin from above with a via1.

Floorplan
---------

The block is built by ``layout/amux8.py`` from the cell layouts in ``build/layout/`` and from one switch per channel drawn by ``layout/cells.py``. The eight channels are stacked from channel 0 at the bottom, each a row with its switch on the left and its cells on the right in signal order from the switch outwards: nfet-gate driver, pfet-gate driver, ``nor2``, ``break_delay`` and ``nand3``. Above each row a band of horizontal met3 tracks joins the pins, reached by met2 stubs with via1 and via2 and by the switch's gate risers carried up on met2. The address row and its band sit on top, with the pins a0, a1, a2 and en leaving the top edge on met2.

Each input enters on met2 at the left edge straight into its switch. The output bus runs on met3 over the left side of the nfet rings, with a via2 onto each switch's output strap. The vss strip of each row, the logic cells' vss rail carried to the left edge, is tied to the nfet ring, and the pfet ring is tied across to the row's vdd rail. Two met2 straps at the right edge join the rails of every row and carry the vdd and vss pins. The block measures 77.9 um by 218.2 um, 17009 um2 by the lvs figure of ``signoff run signoff/amux8.toml``, against 20000 um2 in the stretch row area. It holds 178 devices in the schematic, which extraction reports as 546 because each pfet finger of a switch is a device of its own.

Ring check
----------

``make check-rings`` runs ``layout/check_rings.py`` on ``build/layout/amux8.gds``. A switch device is a transistor whose source or drain is connected to the net labelled out, so the check finds the devices from the layout's connectivity, not from the rings. For each such device it looks for a ring of tap diffusion that forms one closed loop whose hole holds the device's whole diffusion, with at least one licon and one mcon on each of its four sides and a closed met1 loop over it, p+ implant outside the n-well for an nfet and n+ implant inside the n-well for a pfet, and a net that carries the vss or vdd label respectively and no other. It prints one line per ring and the count against ``--expect`` (16 for eight channels), and exits non-zero on any failure, including a file that is missing, empty or not GDS, a missing layer and a missing out label. On the committed layout it prints 16 rings, each closed, holding its device and tied to its rail, and PASS.

Extraction cost
---------------

The sign-off simulates amux8 as Magic extracts it with wire resistance, and that netlist sets the cost of every bench. ``probes/extraction_cost.py`` counts the devices, nodes and resistors of ``build/extracted/amux8.spice`` by net and times the load of models and netlist, one operating point, one point of a dc sweep and one 80 ns transient with one en edge and ``.option klu``, on one core at tt 27 C and 3.0 V. It also reads the on-resistance of channels 0 and 7 at ss -40 C and 2.7 V with the input at 1.35 V, so that a layout change can be shown not to raise the signal path's resistance.

Most of the resistors came from the tap rings and the n-well under each pfet, because every contact of a ring ties each finger's bulk contact to every other through the well, and from the gate bar of each pfet. The rings now take a licon and an mcon every 5 um (at least one of each on every side, with a closed met1 loop), the pfet gate bar a via1 every 10 um and the logic rails a cut every 3.4 um. The source and drain straps, the input straps and the output bus are drawn as before. The table gives two runs of the probe, on the layout of commit e5b02eb and on the layout of commit 744fc53.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - quantity
     - e5b02eb
     - 744fc53
   * - resistors
     - 16011
     - 7650
   * - resistors on vdd, vss, gb0 to gb7
     - 9520, 1843, 2424
     - 2898, 1360, 1168
   * - resistors on in0 to in7, out, other nets
     - 896, 893, 435
     - 896, 893, 435
   * - resistors above 1 MOhm
     - 2209
     - 920
   * - devices, nodes
     - 546, 3089
     - 546, 2826
   * - load of models and netlist
     - 6.6 s
     - 5.2 s
   * - operating point
     - 0.85 s
     - 0.93 s
   * - dc sweep point, default solver
     - 720 ms
     - 750 ms
   * - 80 ns transient, ``.option klu``
     - 30.0 s
     - 19.3 s
   * - channel 0 and channel 7 at ss -40 C, 2.7 V, 1.35 V input
     - 1077.5 and 1057.4 Ohm
     - 1077.5 and 1057.4 Ohm

The wiring adds 43.9 Ohm to channel 0 and 23.8 Ohm to channel 7 against the schematic (1033.6 Ohm) in both layouts. Fewer resistors did not make a dc point cheaper. A dc point of this block takes about 50 Newton iterations at every step of a sweep, as many as an operating point from scratch, and the schematic netlist behaves the same way (54 iterations a point), so the cost is set by the iteration count, not by the size of the network. The wider pfet fingers that would remove most of the remaining well network were not drawn, because 235 um in whole fingers of 5 to 14 um has no other finger width than 5 um, and the sizer would have to choose it.

Sign-off
--------

``signoff run signoff/amux8.toml`` judges drc, lvs, pex and lef on every cell and on amux8, whose netlist is extracted with wire resistance (``parasitics = "rc"``), and the rows of the specification on that netlist at every corner. The project's own row ``decode`` is held at every corner too. Its bench ``benches/decode.sp`` sets every address with en high and with en low and takes two operating points each, with every input at 0 V and the output held 0.1 V above, so that the nfets carry any current, and with every input at VDD and the output 0.1 V below, so that the pfets do. A channel counts as conducting when its input current exceeds 0.1 V over 100 kOhm. A channel in the wrong state in either operating point counts as one error, and ``decode.errors`` must be 0.

Benches
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 16 16

   * - bench
     - conditions
     - figures
     - rows
     - time per run
   * - ron
     - en high, each channel addressed in turn through a0 to a2, every input from one source through its own ammeter, the output forced 1 mV below the input; each channel swept from 0 to VDD at 50 mV, then at 11 levels 5 mV apart centred on its coarse maximum
     - peak_ohm of the worst channel, flatness_pct of that channel
     - ron_peak (3.0 V), ron_lowvdd (2.7 V), ron_flatness (stretch)
     - 114 to 187 s
   * - noise
     - en high, channel 0 addressed, every input at VDD/2 from an ideal source, output open, 1 A of AC current into out; Re Z_out at 100 kHz and the corner's temperature
     - spot_nv = sqrt(4 k T Re Z_out)
     - noise_100k
     - 4 to 5 s
   * - decode
     - every address with en high and low, inputs at 0 V and at VDD
     - errors
     - decode
     - 24 to 34 s

The ron bench is the command ``python3 -m switch_sizer.ron peak``, which writes one ngspice deck holding the sign-off's models and netlist, runs it in the run's folder and prints the figures. The deck sets the address of a channel, sweeps the input over the coarse levels, picks the level of the largest resistance in its control section, and sweeps the 11 fine levels about it, channel after channel. The command reads every sweep back and fails the run when a level differs from the one it set, when a channel does not conduct at a level, or when the coarse maximum read again in the fine sweep differs by more than 0.1 %, and it writes each channel's peak, its level and its least resistance to ``channels.csv`` in the run's folder. flatness_pct is (peak - least) / least of the worst channel, the least taken over both sweeps.

A dc point of this netlist takes about 50 Newton iterations whatever the step, as many as an operating point from scratch, so sweeping every channel and level from one state source (as ``benches/decode.sp`` does) saves nothing here. ``.option klu`` makes each iteration about five times cheaper than the default solver on this netlist, for the same resistance to six digits, but it is fragile. With the address and input sources written before the block's instance, a deck of the ron_mc search at ss -40 C and 2.7 V had swept only channel 0 and the coarse levels of channel 1 after ten minutes, and with them after the instance the whole deck ran in 45 s, so the deck writes them after it. A single state source with KLU ran past ten minutes, and a transient sweep of the levels with KLU, about five times cheaper a level than the dc sweep, stalled for minutes on some address changes, so both were dropped.

The noise bench drives 1 A of AC current into the open output and reads Re Z_out at 100 kHz, with the temperature taken from a B-source of ``temper``, since the control section cannot read ``.temp``. It prints nothing when Re Z_out is not positive, so a deck that lost its drive fails. At tt 27 C ``tests/test_noise_bench.py`` compares spot_nv with sqrt(4 k T R), R being channel 0's on-resistance at VDD/2 from an operating point of the same netlist, within 5 %. They read 1.7752 and 1.7760 nV per root hertz, with R = 190.3 Ohm.

The search of the ron_mc bench is ``python3 -m switch_sizer.ron yield``. Each channel's coarse window is 7 levels 50 mV apart centred on the model's peak level for the corner and supply (``switch.peak`` on the fit tables and ``sizes.toml``), the fine window is the same as the ron bench's, and a coarse maximum on the edge of its window fails the run. The bench is not listed in ``signoff/amux8.toml``. One run of its deck at ss -40 C and 2.7 V, on nominal devices, took about 45 s on one core, against an allowance of 13 s, so the 600 runs of the row would take about 56 minutes on 8 cores on their own, and ron_yield_lowvdd stands in ``signoff/pending``.

The time per run is the time from the first to the last file of each run's folder, in the whole sign-off of ``.ci/run`` on commit 20f47ba, where each run had a core of its own on the 8 cores. The ron bench is over its allowance of 40 s, since its 528 or 576 dc points take about 0.3 s each, and ``signoff/pending`` lists it.

The same sign-off read the figures below. Each margin is taken against the limit at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - row
     - limit
     - worst
     - corner
     - best
   * - ron_peak
     - 1000 Ohm
     - 467.0 Ohm (53 % under)
     - ss 125 C
     - 294.3 Ohm at ff -40 C
   * - ron_lowvdd
     - 1500 Ohm
     - 1089.1 Ohm (27 % under)
     - ss -40 C, 2.7 V
     - 415.1 Ohm
   * - noise_100k
     - 5 nV per root hertz
     - 2.111 (58 % under)
     - ss -40 C
     - 1.487
   * - ron_flatness (stretch)
     - 20 %
     - 684.8 %, missed
     - ss -40 C
     - 441.6 % at ff 27 C
   * - decode
     - 0
     - 0
     - every corner
     - 0

At ss -40 C and 2.7 V the peak lies at 1.365 V on every channel, and it falls by about 2.9 Ohm from channel 0 to each next channel up to 1069.0 Ohm on channel 7, because channel 0 is farthest from the out pin along the output bus. The sizer predicted 1138 Ohm there with its 50 Ohm wiring allowance. The flatness row misses because the least on-resistance, with the input at a rail, is 34 to 72 Ohm over the channels and corners at 3.0 V, against a peak of 294 to 467 Ohm.

The fault ``nfet_half_lowvdd`` plants ``tests/faults/nfet_half.patch``, which halves the switch nfet in ``sizes.toml``, remakes schematic and layout and must fail ron_lowvdd. In the sign-off of commit 20f47ba it was caught at ss -40 C, where the halved switch read 1845.2 Ohm at 2.7 V against 1500, while the other 14 corners read 895 to 1342 Ohm. ``ring_removed`` draws channel 3's nfet without its ring and must fail ``make check-rings``. ``off_switch_short`` joins in3 to out with met1 across channel 3's nfet and must fail lvs on amux8.
