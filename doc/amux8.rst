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

``signoff run signoff/amux8.toml`` judges drc, lvs, pex and lef on every cell and on amux8, whose netlist is extracted with wire resistance (``parasitics = "rc"``). The project adds one row of its own, ``decode``, held at every corner on the extracted netlist. Its bench ``benches/decode.sp`` sets every address with en high and with en low and takes two operating points each, with every input at 0 V and the output held 0.1 V above, so that the nfets carry any current, and with every input at VDD and the output 0.1 V below, so that the pfets do. A channel counts as conducting when its input current exceeds 0.1 V over 100 kOhm. A channel in the wrong state in either operating point counts as one error, and ``decode.errors`` must be 0.

Two faults of the plan guard the layout. ``ring_removed`` draws channel 3's nfet without its ring and must fail ``make check-rings``. ``off_switch_short`` joins in3 to out with met1 across channel 3's nfet and must fail lvs on amux8. In the whole sign-off run of the committed layout, decode read 0 errors at all 15 corners, and both faults were caught together with the two noise faults of ``make compare``. The sign-off's decode deck of tt 27 C, with its extracted netlist of 16011 resistors, took 22 s when run alone in ngspice on one core.
