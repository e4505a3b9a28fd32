amux8
=====

``amux8`` is an 8:1 analog multiplexer for sensor inputs on a 3.3 V rail that may sag to 2.7 V. Each of its eight channels is a transmission gate of one ``sky130_fd_pr__nfet_g5v0d10v5`` and one ``sky130_fd_pr__pfet_g5v0d10v5``, driven by a pair of inverters from a decoder with enable. Each address bit enters through a Schmitt trigger. A channel turns off at once when it is deselected and turns on only after a delay, so two channels never conduct together on an address change. Every device size comes from ``design/amux8/sizes.toml``, which ``switch-sizer size`` writes, and ``make`` draws the schematics and layouts again from that file.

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
     - ``schmitt33`` each
   * - a0t, a1t, a2t
     - a0, a1, a2
     - ``inv33`` each, from a0b, a1b, a2b
   * - e1
     - a0t and en
     - ``nand2`` then ``inv33``
   * - e0
     - a0b and en
     - ``nand2`` then ``inv33``
   * - selb\ *k*
     - not (e\ *b0* and a1t or a1b and a2t or a2b)
     - ``nand3`` of channel *k*, with the literals of its address bits *b0*, *b1*, *b2*

selb\ *k* is low exactly when channel *k* is addressed and en is high. Both literals of a bit come from its trigger, the complement directly and the true level through one ``inv33``, so the two switch together at the trigger's threshold. The ten address cells sit in two rows above the channels, so that neither is wider than a channel's logic: the trigger and inverter of a0 with the ``nand2`` and ``inv33`` of e1 and of e0, and above them the triggers and inverters of a1 and a2. Six vertical buses (e0, e1, a1t, a1b, a2t, a2b) carry the literals down to the channels.

Break-before-make
~~~~~~~~~~~~~~~~~

``break_delay`` is two inverters of long-channel devices in series, so delb\ *k* is a delayed copy of selb\ *k*. The channel's enable is on\ *k* = ``nor2``\ (selb\ *k*, delb\ *k*), the AND of the decoded select and its delayed copy. When selb\ *k* rises, on\ *k* falls through one gate. When selb\ *k* falls, on\ *k* rises only after delb\ *k* has fallen too. A decode glitch shorter than the delay never turns a channel on.

The delay was sized with ``switch-sizer break`` on the schematic of the whole block, which steps the address between neighbouring and between opposite channels with the old and new inputs at 2.0 V and 1.0 V and at every combination of 0 and VDD, holds the output by 100 Ohm to VDD/2, and takes the break from the two channels' input currents, from the old one's last fall below 10 % of its settled value to the new one's first rise above 10 % of its settled value. It does not judge pulses as the switching bench does, so a pulse coupled into an input can only shorten its break. Those earlier runs read the old channel's first fall. The plan asks for at least 2 ns of break at ff -40 C on the least break. On the schematic with the earlier switch (nfet 1 x 14/0.5 um, pfet 47 x 5/0.5 um), ``switch-sizer break --corners all`` read a least break of 4.52 ns at ff -40 C, and 4.92 to 9.81 ns at the other 14 corners, the largest at ss 125 C. At every corner the least break came on the step from channel 4 to channel 5 with both inputs at VDD. The old channel is off 1.49 to 2.24 ns after the address step and the new one is on 6.01 to 12.04 ns after it. ``make break`` repeats that run, which takes about 18 minutes on six cores. ``make break`` was not run again on the wider fingers. On the extracted block with the wider fingers the switching bench of commit c8f637d reads a least break of 6.21 ns at ff -40 C and 6.81 to 13.28 ns at the other 14 corners, with the old channel off 3.96 ns and the new one on 10.17 ns after the step at ff -40 C (section "Benches").

Gate drivers
~~~~~~~~~~~~

on\ *k* drives an ``inv33`` whose output is the pfet gate gb\ *k*, and a second ``inv33`` takes gb\ *k* to the nfet gate g\ *k*. On turn-off the pfet gate moves first and the nfet gate one inverter later. ``make compare`` drives the same gate through the same pair at every corner and checks that it injects no more than the 2 ns ramp of the sizer's estimate, with 5 % allowed (see the Switch sizer reference, section "Injected charge"). In the ``switch-sizer break --corners all`` run above, on the earlier switch, the pfet gate of the new channel falls from 90 % to 10 % of VDD in 1.35 to 2.50 ns. At ss -40 C and 2.7 V (``switch-sizer break --corners ss_m40 --vdd 2.7``) it falls in 0.85 ns with the new input at 0 V and in 1.59 ns with it at VDD.

Address inputs
~~~~~~~~~~~~~~

Each address bit enters through an inverting Schmitt trigger (``schmitt33``, section "Cells"), and both of its literals are taken from the trigger's output. The decoder therefore sees a bit change only once its level has passed the trigger's rising threshold on the way up or its falling threshold on the way down, and then with the trigger's own edge of a few nanoseconds, however slowly the bit moves or wherever it is held. The break-before-make delay then holds on any address edge.

Without the triggers the nand3 of a channel and the inverter of the same bit switched at different input levels, so while a bit lay between those levels the old and the new channel were both decoded, and when that lasted longer than the delay both conducted. In the design review of the block (Design review, section "Review of the amux8 block", cases A1 and A2), a ramp on a2 from channel 4 to channel 0 at ff -40 C and 3.0 V left an overlap of 0.40 ns at 100 ns, and a2 held inside a band of 64 to 241 mV, over the corners, kept two channels on. ``tests/test_address_edges.py`` runs both cases on the schematic at ff -40 C. On the schematic of commit 27c57b0 the step from channel 4 to channel 0 with a 150 ns ramp read a least break of 3.418 ns over the five level pairs, and a2 swept from 0 to VDD and back in 5 mV steps, with a0 and a1 low, turned channels 0 and 4 on together at no level. Before the triggers both cases were expected failures, listed in ``signoff/pending`` at -3.24 ns and 175 mV.

Two rows of the block's own judge the address path on the extracted block at every corner. The row break_before_make_ramps takes the switching bench with ``ramps=1``, which ramps each address bit over 1 us up from channel 0 and back (section "Break-before-make and enable times"), and the row address_band takes the band bench, which sweeps each bit in DC with the other two at every combination of the rails (section "Address band"). The fault ``no_schmitt`` puts a plain ``inv33`` in place of each trigger, and the row address_band must catch it.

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
   * - ``break_delay``
     - a y vdd vss
     - two inverters of long-channel devices
   * - ``schmitt33``
     - a y vdd vss
     - inverting Schmitt trigger of an address input

The logic cells share one row template 13.665 um high. A vss rail of met1 over p-tap runs along the bottom and a vdd rail of met1 over n-tap along the top, and the n-well covers the upper part over the whole width, so that cells placed side by side join rails, wells and implants. The taps do not join. The p-tap starts 0.18 um above the cell's bottom and stops 0.18 um short of each side, and the n-tap stops 0.33 um short of each side, so that a cell alone holds the enclosure of its taps by the implants, the n-well and the thick-oxide marker. Every cell is covered by the marker hvi, drawn over its bounding box and at least 0.18 um beyond every diffusion and tap, which makes the switch 0.055 um larger on its left, top and bottom than its rings and their implant. A logic cell must hold its marker inside the row template, so ``layout/cells.py`` stops with an error when a shape of the cell lies outside the template or a diffusion or tap within 0.18 um of its edge, because cells placed side by side would otherwise open their rails. Inputs and the output are 0.4 um met1 pads, all on one line across the cell and each at its own x, and no cell uses met2 or above, so the block reaches every pin from above with a via1.

Schmitt trigger
~~~~~~~~~~~~~~~

``schmitt33`` (ports a y vdd vss) is an inverting Schmitt trigger for the address inputs a0, a1 and a2. The input drives a stack of two nfets from y to vss and a stack of two pfets from y to vdd. The inner node of the nfet stack (nx) is held up by a feedback nfet to vdd and the inner node of the pfet stack (px) is held down by a feedback pfet to vss, both gated by y. Every device is a unit of 3/0.5 um, one ``nfet_g5v0d10v5`` size and one ``pfet_g5v0d10v5`` size, so the cell has one nfet and one pfet entry in ``sizes.toml`` like the other logic cells. The ratios are made of units in parallel. The nfet at vss is two units and the pfet at vdd three, and the devices at the output and the two feedback devices are one unit each, nine devices in all.

The rising threshold is set by the nfet side, where the rail nfet must pull nx to a threshold below the input against the feedback nfet, and the falling threshold by the pfet side in the same way. With one unit for every device the falling threshold fell to 0.284 VDD at sf -40 C and 2.7 V and the rising threshold rose to 0.674 VDD at fs -40 C and 2.7 V. The extra rail units pull each threshold towards the middle at the cost of hysteresis. The load taken for sizing is one ``inv33`` and 100 fF, for the decoder's bus of up to eight gates and its wiring.

Thresholds
^^^^^^^^^^

The thresholds were sized on the schematic with ``python3 probes/schmitt_thresholds.py`` on commit 3fa65f3. It ramps the input from 0 to VDD in 20 us and back, with time steps of at most 0.5 ns, at each of the 15 corners of ``signoff/amux8.limits.toml`` and at 2.7, 3.0 and 3.6 V, and reads the input where y crosses VDD/2 on the way down (rising threshold) and on the way up (falling threshold). Both thresholds must lie within 0.3 to 0.7 VDD and the hysteresis, rising less falling, must be at least 0.1 VDD at all 45 points. The table gives each candidate's least margin to each bound over the 45 points, in units of VDD, and the longest time the output took from 0.3 to 0.7 VDD or back.

.. list-table::
   :header-rows: 1

   * - nfet units (rail, output, feedback)
     - pfet units (rail, output, feedback)
     - unit nfet and pfet
     - margin to 0.3 VDD
     - margin to 0.7 VDD
     - hysteresis margin
     - longest edge (ns)
   * - 1, 1, 1
     - 1, 1, 1
     - 3/0.5
     - -0.016
     - 0.026
     - 0.181
     - 4.01
   * - 2, 1, 1
     - 2, 1, 1
     - 3/0.5
     - 0.020
     - 0.084
     - 0.061
     - 4.06
   * - 3, 1, 1
     - 3, 1, 1
     - 3/0.5
     - 0.038
     - 0.117
     - 0.003
     - 4.70
   * - 2, 1, 1
     - 3, 1, 1
     - 2/0.5
     - 0.040
     - 0.081
     - 0.041
     - 6.67
   * - 2, 1, 1
     - 3, 1, 1
     - 3/0.5
     - 0.040
     - 0.083
     - 0.041
     - 4.59
   * - 2, 1, 1
     - 3, 1, 1
     - 4/0.5
     - 0.038
     - 0.086
     - 0.039
     - 3.37
   * - 2, 1, 1
     - 3, 1, 1
     - 2/0.5 and 3/0.5
     - 0.045
     - 0.080
     - 0.028
     - 4.89

The chosen trigger, two and three rail units of 3/0.5 um, keeps at least 0.040 VDD inside every bound. Its falling threshold comes closest to 0.3 VDD at sf -40 C and 2.7 V (0.917 V, 0.340 VDD), its rising threshold closest to 0.7 VDD at fs -40 C and 2.7 V (1.665 V, 0.617 VDD), and its hysteresis is least at ff 125 C and 3.6 V (0.506 V, 0.141 VDD). A third rail nfet took the hysteresis down to 0.103 VDD, and a pfet of 3 um against an nfet of 2 um took it to 0.128 VDD, because the nfet stack still conducts at the falling threshold and a stronger pfet side raises it. Units of 2 um and 4 um give nearly the same thresholds, and 3 um was taken for an output edge under 5 ns at every point. The output crosses from 0.7 to 0.3 VDD in at most 1.84 ns and from 0.3 to 0.7 VDD in at most 4.59 ns, both at ss 125 C and 2.7 V. While the input falls towards its threshold, y leaves 0 V slowly before it snaps. In a one-off run of the probe's deck at ff 125 C and 3.6 V with the waveforms written out, y rose to 0.2 VDD over about 0.7 us before the snap, so the edge is timed between 0.3 and 0.7 VDD.

The next table gives the thresholds of the chosen trigger in units of VDD at every corner and supply.

.. list-table::
   :header-rows: 2

   * - corner
     - 2.7 V
     -
     -
     - 3.0 V
     -
     -
     - 3.6 V
     -
     -
   * -
     - rising
     - falling
     - hysteresis
     - rising
     - falling
     - hysteresis
     - rising
     - falling
     - hysteresis
   * - tt -40 C
     - 0.587
     - 0.373
     - 0.214
     - 0.571
     - 0.375
     - 0.196
     - 0.540
     - 0.372
     - 0.168
   * - tt 27 C
     - 0.580
     - 0.381
     - 0.199
     - 0.565
     - 0.380
     - 0.184
     - 0.537
     - 0.376
     - 0.161
   * - tt 125 C
     - 0.567
     - 0.391
     - 0.176
     - 0.554
     - 0.388
     - 0.165
     - 0.531
     - 0.383
     - 0.148
   * - ss -40 C
     - 0.596
     - 0.370
     - 0.226
     - 0.581
     - 0.375
     - 0.205
     - 0.550
     - 0.375
     - 0.175
   * - ss 27 C
     - 0.589
     - 0.380
     - 0.209
     - 0.575
     - 0.382
     - 0.193
     - 0.546
     - 0.378
     - 0.168
   * - ss 125 C
     - 0.577
     - 0.391
     - 0.185
     - 0.563
     - 0.390
     - 0.173
     - 0.539
     - 0.385
     - 0.154
   * - ff -40 C
     - 0.577
     - 0.373
     - 0.203
     - 0.560
     - 0.374
     - 0.186
     - 0.530
     - 0.370
     - 0.160
   * - ff 27 C
     - 0.570
     - 0.380
     - 0.190
     - 0.554
     - 0.379
     - 0.176
     - 0.527
     - 0.373
     - 0.154
   * - ff 125 C
     - 0.557
     - 0.389
     - 0.168
     - 0.544
     - 0.387
     - 0.157
     - 0.522
     - 0.382
     - 0.141
   * - sf -40 C
     - 0.557
     - 0.340
     - 0.217
     - 0.544
     - 0.343
     - 0.200
     - 0.517
     - 0.344
     - 0.173
   * - sf 27 C
     - 0.550
     - 0.346
     - 0.204
     - 0.538
     - 0.348
     - 0.190
     - 0.514
     - 0.347
     - 0.167
   * - sf 125 C
     - 0.537
     - 0.354
     - 0.183
     - 0.526
     - 0.355
     - 0.172
     - 0.507
     - 0.354
     - 0.153
   * - fs -40 C
     - 0.617
     - 0.405
     - 0.212
     - 0.597
     - 0.406
     - 0.191
     - 0.562
     - 0.400
     - 0.162
   * - fs 27 C
     - 0.610
     - 0.415
     - 0.195
     - 0.591
     - 0.412
     - 0.179
     - 0.560
     - 0.404
     - 0.155
   * - fs 125 C
     - 0.597
     - 0.427
     - 0.171
     - 0.581
     - 0.422
     - 0.159
     - 0.554
     - 0.413
     - 0.142

``tests/test_schmitt.py`` reads the thresholds of ``build/schematic/schmitt33.spice`` at tt 27 C and 3.0 V with the same ramp, into 100 fF, and compares them with a square-law figure. At each edge the rail device works in triode and carries the current of the saturated feedback device, whose overdrive is the input's distance from the far rail, and the edge comes when the inner node lies one threshold from the input, so that the output device turns on. Each threshold is read from an operating point of a unit device at the inner node's bias. That gives 1.742 V rising and 1.315 V falling against 1.693 V and 1.141 V on the ramp. The figure of the falling edge leaves out the nfet stack, which still conducts there, so it lies 0.174 V high. The test allows 10 % on the rising threshold, 20 % on the falling threshold and 30 % on the hysteresis (0.427 V by hand, 0.552 V on the ramp), so a swapped edge or half the hysteresis fails, and a missing netlist fails.

Layout
^^^^^^

``layout/cells.py`` draws the cell on the logic row template, 7.51 um wide and 13.665 um high (102.62 um2 by the sign-off's area figure), in five columns. The four columns gated by a hold the output pair and the rail units, the fourth a pfet alone, and the feedback column stands at the right edge with the output pad beyond it. The input pad of a sits on the pin line with a met1 bar along it to the other three gates. The nets nx and px each run on an li bar between their row and the pin line, and each bar passes over rail contacts alone. The feedback nfet's contact on vdd and the feedback pfet's contact on vss run on met1 across the other row to its rail, each over a contact of nx or px that is on li alone. The cell uses no met2.

On commit 569be7b, ``signoff run signoff/amux8.toml --only drc,lvs,pex,lef -j 3`` passed ``schmitt33`` in drc (no violation), lvs (9 devices and 4 ports match), pex (22.91 fF of wiring) and lef (7.77 by 13.67 um, 4 pins), and the other eight cells, ``amux8`` among them, passed the same four checks. The other cells' layouts from the extended generator equal those from the earlier one, shape for shape. A one-off row of ``inv33``, ``schmitt33``, ``nand3``, a mirrored ``schmitt33``, ``nor2``, ``schmitt33``, a mirrored ``schmitt33`` and a mirrored ``inv33``, placed side by side from ``build/layout``, gave no marks in Magic's full rules or in the kit's KLayout deck.

The block's own rows schmitt_rising, schmitt_falling and schmitt_hysteresis hold the trigger to the same bounds on its extracted netlist at every corner and at 2.7, 3.0 and 3.6 V, with ``benches/schmitt.sp``. The bench ramps the input over 20 us up and then down into 100 fF and reads the input where the output crosses VDD/2. It prints nothing unless the output crosses once on each ramp. ``signoff sim signoff/amux8.toml schmitt`` on commit f3e880a read the rising threshold at 0.507 to 0.616 VDD, the falling threshold at 0.340 to 0.427 VDD and the hysteresis at 0.141 to 0.226 VDD over the 45 runs, within 0.001 VDD of the schematic's figures at the three worst points. ``tests/test_schmitt.py`` also runs the bench on a stand-in of known thresholds and on one that never switches, which must print nothing.

Floorplan
---------

The block is built by ``layout/amux8.py`` from the cell layouts in ``build/layout/`` and from one switch per channel drawn by ``layout/cells.py``. The eight channels are stacked from channel 0 at the bottom, each a row with its switch on the left and its cells on the right in signal order from the switch outwards: nfet-gate driver, pfet-gate driver, ``nor2``, ``break_delay`` and ``nand3``. Above each row a band of horizontal met3 tracks joins the pins, reached by met2 stubs with via1 and via2 and by the switch's gate risers carried up on met2. The two address rows and their bands sit on top, the trigger of a0 with the enable gating and then the triggers of a1 and a2, with the pins a0, a1, a2 and en leaving the top edge on met2.

Each input enters on met2 at the left edge straight into its switch. The output bus runs on met3 over the left side of the nfet rings, with a via2 onto each switch's output strap. The vss strip of each row, the logic cells' vss rail carried to the left edge, is tied to the nfet ring, and the pfet ring is tied across to the row's vdd rail. Two met2 straps at the right edge join the rails of every row and carry the vdd and vss pins. The block measures 65.0 um by 364.6 um, 23691 um2 by the figure of ``signoff run signoff/amux8.toml --only drc,lvs,pex,lef`` on commit 0bade8a, against 20000 um2 in the stretch row area, which it misses (``signoff/pending``). The triggers added 1108 um2 with the second address row. With the ten address cells in one row the block measured 79.8 um wide and 27813 um2. Each channel row is about 32 um tall, set by the switch nfet's fingers of 30 um. The block holds 205 devices in the schematic, which extraction reports as 421 because each finger of a switch is a device of its own, 29 a channel. Before the triggers it held 178 devices, extracted as 394. Before the switches were drawn in fewer, wider fingers (nfet 1 x 14/0.5 um and pfet 47 x 5/0.5 um) the block measured 77.9 um by 218.2 um, 17009 um2, and extracted to 546 devices.

Ring check
----------

``make check-rings`` runs ``layout/check_rings.py`` on ``build/layout/amux8.gds``. A switch device is a transistor whose source or drain is connected to the net labelled out, so the check finds the devices from the layout's connectivity, not from the rings. For each such device it looks for a ring of tap diffusion that forms one closed loop whose hole holds the device's whole diffusion, with at least one licon and one mcon on each of its four sides and a closed met1 loop over it, p+ implant outside the n-well for an nfet and n+ implant inside the n-well for a pfet, and a net that carries the vss or vdd label respectively and no other. It prints one line per ring and the count against ``--expect`` (16 for eight channels), and exits non-zero on any failure, including a file that is missing, empty or not GDS, a missing layer and a missing out label. On the committed layout it prints 16 rings, each closed, holding its device and tied to its rail, and PASS.

Enclosure check
---------------

``make check-enclosures`` runs ``layout/check_enclosures.py`` on the layout of every cell and of the block, because the sign-off's drc does not report these rules of the kit. It merges each layout's diffusion and tap through the hierarchy and takes, for psdm and nsdm, the part of them under the implant, which the implant must enclose by 0.125 um (psd.5a and nsd.5a), and for hvi the part under the marker, which the marker must enclose by 0.18 um (diff/tap.22). Each edge closer than that to the layer's edge, in KLayout's enclosure check with the Euclidian metric, is a shortfall. A shortfall at a butting edge between p+ and n+ diffusion is reported too, since no cell butts one. The limits are converted to each layout's database unit. A diffusion or tap wholly outside a layer has no edge to measure, so a fourth line, cover, reports every piece of diffusion or tap that lies outside hvi or outside both implants. The check prints one line for each rule of each cell, with the count of shortfalls, the least enclosure and the first three places, in the cell's own um. A missing or unreadable file, a layout with no top cell or more than one, and one without diffusion or tap, hvi, psdm or nsdm cannot be judged and fail the check. On commit f96ae22 it reported no shortfall in any of the eight layouts, and PASS.

Two faults are planted for the check. ``marker_on_bounds`` draws the marker over each cell's bounding box alone, which leaves it 0.125 um from the outer edge of the switch rings, and the check must report diff/tap.22 in ``tgate``. ``ring_implant_short`` draws the implant of each switch ring 0.1 um beyond its tap, and the check must report psd.5a in ``tgate``.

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

The wiring adds 43.9 Ohm to channel 0 and 23.8 Ohm to channel 7 against the schematic (1033.6 Ohm) in both layouts. Fewer resistors did not make a dc point cheaper, because under the kit's ngspice set-up every point of a dc sweep takes as many Newton iterations as an operating point from scratch, on this netlist and on the schematic alike. That comes from ngspice's HSPICE mode, which the sweep benches leave (section "Benches"). The two layouts of the table have the earlier switch of nfet 1 x 14/0.5 um and pfet 47 x 5/0.5 um. The switches in fewer, wider fingers came later, when the sizer took the count of device instances as a figure of a candidate (below).

Switch fingers and cost
~~~~~~~~~~~~~~~~~~~~~~~

Each finger of a switch extracts as a device instance of its own, and every instance costs load time, memory and Newton iterations in every bench. The sizer therefore takes the gate of fewest instances that meets every row (Switch sizer reference, section "Sizing"), and the switches are now drawn as an nfet of 4 x 30/1 um and a pfet of 25 x 17/0.5 um, 29 instances a channel, in place of an nfet of 1 x 14/0.5 um and a pfet of 47 x 5/0.5 um, 48 a channel. The 162 devices of the decoder, the delays and the gate drivers are unchanged.

``make cost`` measured one run of each bench at ss -40 C (the leakage bench at ss 125 C) on both extractions on 2026-12-26, the two runs side by side on their own pairs of cores with the machine otherwise idle: on a clone of commit bb4352a with ``make cost`` added (224113c), and on commit 672cea9. CPU is user and system time of the run, which for ron and ron_mc includes the Python that writes and reads the deck. The injection deck of 672cea9 takes 4 ns more a level, and its switching deck moves the inputs before every step.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - bb4352a
     - 672cea9
   * - device instances, resistors, capacitors
     - 546, 7650, 2017
     - 394, 5421, 2060
   * - load of models and netlist, memory
     - 1.54 to 1.64 s, 338 MiB
     - 1.10 to 1.18 s, 241 MiB
   * - ron at 3.0 V, CPU and peak memory
     - 19.03 s, 927 MiB
     - 13.37 s, 660 MiB
   * - ron at 2.7 V
     - 15.06 s, 928 MiB
     - 11.64 s, 660 MiB
   * - ron_mc, one mismatch sample at 2.7 V
     - 11.45 s, 927 MiB
     - 8.19 s, 659 MiB
   * - decode
     - 21.95 s, 418 MiB
     - 22.70 s, 297 MiB
   * - noise
     - 3.30 s, 414 MiB
     - 2.85 s, 295 MiB
   * - isolation
     - 3.96 s, 886 MiB
     - 2.45 s, 630 MiB
   * - leakage, at ss 125 C
     - 9.23 s, 349 MiB
     - 6.73 s, 249 MiB
   * - injection
     - 87.87 s, 346 MiB
     - 67.83 s, 247 MiB
   * - switching
     - 43.91 s, 346 MiB
     - 42.54 s, 247 MiB

The ron, ron_mc, isolation, leakage and injection runs are 23 to 38 % cheaper. The decode and switching runs cost within 3 % of what they did before, and why the smaller extraction did not make them cheaper was not measured.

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
     - 10.8 to 15.6 s, median 12.5 s (16.6 to 23.3 s before)
   * - ron_mc
     - as ron, at 2.7 V under one mismatch draw a run; each channel over 7 levels 50 mV apart centred on the model's peak level, then 11 levels 5 mV apart about its coarse maximum
     - within_limit, 1 when every channel's peak is at most ron_limit; peak_ohm of the worst channel
     - ron_yield_lowvdd (40 samples at every corner)
     - 7.0 to 12.2 s, median 8.8 s (9.7 to 17.9 s before)
   * - noise
     - en high, channel 0 addressed, every input at VDD/2 from an ideal source, output open, 1 A of AC current into out; Re Z_out at 100 kHz and the corner's temperature
     - spot_nv = sqrt(4 k T Re Z_out)
     - noise_100k
     - 2.5 to 3.8 s (3.0 to 4.5 s before)
   * - isolation
     - en low at address 0, every input at VDD/2 from an ideal source, output into 1 kOhm to VDD/2; 1 V of AC on each input in turn, one ac analysis at 10 MHz a channel, ``.option klu``
     - off_db, the least isolation over the channels, and off_channel, its channel
     - off_isolation
     - 2.4 to 2.9 s (3.9 to 5.2 s before)
   * - leakage
     - 125 C corners, every input and out from its own source; for each channel k, input k at one rail with out and the other inputs at the other, with en low and with channel k + 1 (mod 8) addressed; out with every channel off; channel 0 on with in0 and out at one rail
     - off_na, the largest input current of an off channel; out_na; on_na
     - leakage_125c
     - 5.5 to 6.7 s (9.2 to 11.1 s before)
   * - decode
     - every address with en high and low, inputs at 0 V and at VDD
     - errors
     - decode
     - 19.0 to 26.5 s (20.0 to 27.3 s before)
   * - injection
     - en high at address 0, in0 driven from an ideal source (0 Ohm), channel 0 into 10 pF, every other input at VDD/2; in0 stepped from 0 to VDD at 0.125 V, then over 7 levels 0.025 V apart centred on the coarse maximum, one en edge a level in a chained transient, ``.option klu trtol=1``
     - charge_pc, the largest magnitude of 10 pF times the output's step, and level_v, its level
     - charge_injection
     - 56.7 to 71.8 s (81.0 to 96.7 s before)
   * - switching
     - en high, every input from its own source, the output held by 100 Ohm to VDD/2; the address stepped with 0.1 ns edges along a walk of the 20 steps between neighbouring and between opposite channels, the old input of a step at 0 V and the new at VDD, one 45 ns period a step in a chained transient, ``.option klu method=gear trtol=4``; then en switching channels 0 and 7 into 300 Ohm and 35 pF to ground with the inputs at 2.0 V
     - bbm_ns, the least break, with its step, levels and crossings; t_on_ns and t_off_ns, the greater of channels 0 and 7
     - break_before_make
     - 33.1 to 49.9 s (36.9 to 51.1 s before)
   * - switching, ``ramps=1``
     - as switching, with 1 us ramps of each address bit up from channel 0 and back in place of the walk, one 1045 ns period a step
     - bbm_ns over the six ramp steps
     - break_before_make_ramps
     - 30.0 and 33.9 s alone at ss 125 C and ff -40 C
   * - band
     - en high, every input at 0 V through its own ammeter, out held 0.1 V above; each address bit swept in DC up and down with the others at every combination of the rails, in a coarse pass of 50 mV and a fine pass of 5 mV across each change, Spectre mode
     - band_mv, the widest band of a bit's level in which two channels conduct
     - address_band
     - 39 to 87 s with eight runs side by side, 61.1 s alone at ff -40 C
   * - schmitt
     - the cell ``schmitt33`` alone, its input ramped over 20 us up and down into 100 fF, at 2.7, 3.0 and 3.6 V
     - rise_share, fall_share, hysteresis_share
     - schmitt_rising, schmitt_falling, schmitt_hysteresis
     - 1.7 s alone at ss -40 C and 2.7 V

On-resistance
^^^^^^^^^^^^^

The ron bench is the command ``python3 -m switch_sizer.ron peak``, which writes one ngspice deck holding the sign-off's models and netlist, runs it in the run's folder and prints the figures. The deck sets the address of a channel, sweeps the input over the coarse levels, picks the level of the largest resistance in its control section, and sweeps the 11 fine levels about it, channel after channel. The command reads every sweep back and fails the run when a level differs from the one it set, when a channel does not conduct at a level, or when the coarse maximum read again in the fine sweep differs by more than 0.1 %, and it writes each channel's peak, its level and its least resistance to ``channels.csv`` in the run's folder. flatness_pct is (peak - least) / least of the worst channel, the least taken over both sweeps.

The deck sets ``.option klu reltol=1e-4``. The fine sweep reaches the coarse maximum from another level than the coarse sweep did, and at the default reltol of 1e-3 the two readings of one level can differ by up to 0.1 %, the tolerance of the repeat check.

The ron_mc bench is the command ``python3 -m switch_sizer.ron yield``, run at 2.7 V under one mismatch draw a run. Each channel's coarse window is 7 levels 50 mV apart centred on the model's peak level for the corner and supply (``switch.peak`` on the fit tables and ``sizes.toml``), the fine window is the same as the ron bench's, and a coarse maximum on the edge of its window fails the run. within_limit is 1 only when every channel's peak is at most ron_limit, and peak_ohm is the largest. ``tests/test_ron.py`` runs the deck on the extraction at ss -40 C and 2.7 V under one draw (section ss_mm of the kit's library, seed 11) and, in the same ngspice run, sweeps each channel from 0 to VDD in 5 mV steps; every channel's peak from the search must lie within 0.5 % of the dense sweep's. In a run of the test on commit e98179b the two agreed exactly on all eight channels, 1026.2 to 1110.9 Ohm at 1.360 or 1.365 V.

The kit's ngspice set-up (``set ngbehavior=hsa``) selects ngspice's HSPICE compatibility mode, in which ngspice 45 solves every point of a dc sweep as an operating point from scratch. Its Spectre compatibility mode (``set ngbehavior=spe``) solves each point from the last one, bins a device of nf fingers by its width per finger as the HSPICE mode does, and drops the model bins that no device uses. The ron and ron_mc decks therefore run in Spectre mode with one thread (``spice.SWEEP_SPICEINIT``), and the other benches keep the sign-off's set-up. ``tests/test_ron.py`` runs the ron_mc deck on the schematic at ss -40 C and 2.7 V in both modes and requires every current within 0.03 %.

``probes/sweep_mode.py`` compares the modes, and the table gives one run of it on commit e98179b, on one core while CI ran on the others. The plain set-up has no compatibility mode and sets ``wnflag``. The iterations are those of the schematic at ss -40 C and 2.7 V with channel 0's input swept from 1.0 V to 1.5 V in 50 mV steps. The ron deck is the bench's deck on the extraction at ss -40 C and 2.7 V, and the thresholds are those of 200 switch nfets (14/0.5) under one ss mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - HSPICE mode
     - Spectre mode
     - plain
   * - Newton iterations, operating point
     - 54
     - 54
     - 54
   * - Newton iterations, each dc point
     - 54.0
     - 14.0
     - 14.0
   * - ron deck, CPU
     - 135.0 s
     - 27.4 s
     - not run
   * - ron deck, worst peak
     - 1089.09 Ohm
     - 1089.09 Ohm
     - not run
   * - load of the mismatch models and the extraction, CPU
     - 6.54 s
     - 6.64 s
     - 8.63 s
   * - threshold, mean and sigma
     - 0.9675 V, 3.10 mV
     - 0.9675 V, 3.10 mV
     - not run

Every current of the ron deck agrees between the two modes to 0.0001 %, and Spectre mode draws the same threshold for every one of the 200 devices (largest difference 0.000 mV), so a sample's seed gives the same draw in both. Without ``wnflag`` the switch pfet of 47 fingers falls in another bin, and the schematic's currents differ from the HSPICE mode's by up to 19.6 %.

``.option klu`` makes each Newton iteration about five times cheaper than the default solver on the extraction, for the same resistance to six digits, but it is fragile. With the address and input sources written before the block's instance, a deck of the ron_mc search stalled for minutes, so the deck writes them after it. One state source driving the address and the input through B-sources, as ``benches/decode.sp`` steps its states, was tried again outside the HSPICE mode, in decks on commit 097978e that are not kept. With KLU the first operating point took 1905 to 7403 Newton iterations in four arrangements of the elements, against 47 with plain sources, or fell back to ngspice's transient operating point in a fifth, and without KLU the coarse sweep of the eight channels alone took 16.1 s. So each channel keeps two dc sweeps of its own, and their 16 operating points take about 750 of the 1870 iterations of a ron_mc run at ss -40 C. A transient sweep of the levels with KLU stalled for minutes on some address changes and was dropped.

Noise, isolation and leakage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The noise bench drives 1 A of AC current into the open output and reads Re Z_out at 100 kHz, with the temperature taken from a B-source of ``temper``, since the control section cannot read ``.temp``. It prints nothing when Re Z_out is not positive, so a deck that lost its drive fails. At tt 27 C ``tests/test_noise_bench.py`` compares spot_nv with sqrt(4 k T R), R being channel 0's on-resistance at VDD/2 from an operating point of the same netlist, within 5 %. They read 1.7752 and 1.7760 nV per root hertz, with R = 190.3 Ohm. The bench takes 4 k T Re Z_out and not ngspice .noise, because the kit's holistic noise model reads a switch at Vds = 0 low, and NaN with the nfet fully on, so .noise of this kit must not be read as the block's noise (Switch sizer reference, section "The kit's thermal noise").

The isolation bench turns every channel off with en low and holds every input at VDD/2, with the output loaded by 1 kOhm to VDD/2. Each input in turn carries 1 V of AC in its own ac analysis at 10 MHz, all in one ngspice run, and off_db is the least isolation over the eight channels. Each ac analysis solves its own operating point, which ``.option klu`` makes about twice as cheap for the same figures to six digits, with the sources written after the block's instance. The deck prints nothing unless all eight channels read an output, so a deck that lost its drive fails. At tt 27 C ``tests/test_isolation_bench.py`` compares off_db with the capacitive divider that the worst input's coupling to out forms with the 1 kOhm load, both read from the extracted netlist by ``switch_sizer.extracted``, within 1 dB. They read 52.087 and 52.066 dB, with 39.70 fF from in1 to out and 493 fF on out in all. Channels 1 to 6 read within 0.001 dB of each other, so the coupling is that of the layout. ``signoff sim signoff/amux8.toml isolation`` on commit e98179b with the bench added read 52.086 dB at fs 125 C, the least, to 52.089 dB at sf -40 C, and each run, repeated alone with ``/usr/bin/time``, took 3.8 to 5.2 s of CPU against an allowance of 15 s.

The leakage bench drives every input and the output from its own voltage source at the five 125 C corners. For each channel k, input k is held at VDD with the output and the other inputs at 0 V, and then at 0 V with the others at VDD, each with en low and with channel k + 1 (mod 8) addressed. The on channel's input sits at the output's level, so it carries no current. off_na is the largest magnitude of input k's current over these 32 points, and off_channel, off_in_v and off_en name the point that sets it. out_na is the output's current with en low, every input at one rail and the output at the other, and on_na the current into channel 0's on path (vin0 and vout together) with in0 and the output at one rail and the other inputs at the other, each the larger of the two levels. The deck prints nothing when a point is missing, when a pin is away from its level or when a reading is not positive. In the sign-off's HSPICE mode every dc point is solved from scratch, so en is stepped by one two-point dc sweep for each channel and polarity and only the pins are saved. ``tests/test_leakage_bench.py`` compares off_na at sf 125 C with the tgate cell's own devices at the same biases, within 10 %. On commit e98179b with the bench added they read 8.1002 and 7.9556 nA. About 0.14 nA of the difference is ngspice's gmin of 1 pS across each of the 47 reverse-biased pfet fingers of the extraction, which the schematic's single device of 47 fingers carries once. ``signoff sim signoff/amux8.toml leakage`` on the same read off_na from 1.29 nA at ss 125 C to 8.10 nA at sf 125 C, where out_na is 64.8 nA and on_na 57.0 nA. Every channel reads the same within 0.0001 nA, so the worst channel is set by the sixth digit.

Charge injection
^^^^^^^^^^^^^^^^

The injection bench addresses channel 0, drives in0 from an ideal source (0 Ohm), loads out with 10 pF and holds every other input at VDD/2. Each input level takes one 78 ns period of a transient: in0 steps to the level in 1 ns as en rises, the channel turns on about 15 ns later and out settles, en falls in 0.2 ns at 62 ns, and out is read 14 ns after the edge. The reading was moved from 10 to 14 ns after the edge when the switches were drawn in wider fingers. The pfet gate then carries 25 x 17/0.5 um, and at tt 27 C its edge still rose from 2.971 to 2.997 V between 8 and 10 ns after en fell, which coupled 0.07 to 0.28 mV into out through the overlap capacitance in those 2 ns and voided every level above 2 V. At 14 ns the drift over 2 ns read 0.006 to 0.011 mV at tt 27 C. The charge is 10 pF times the step of out from the start of the en edge to that reading. The first transient holds the 25 levels from 0 to VDD at 0.125 V, and the second holds 7 levels 0.025 V apart centred on the coarse maximum, leaving out any outside 0 to VDD. charge_pc is the largest magnitude over both transients and level_v its level. A level gives no reading when out moved by 0.1 mV or more in the 5 ns before the edge or in the 2 ns before the reading, or when en was not high at the edge and low at the reading, and the deck prints nothing unless every level gave a reading and the coarse maximum, read again in the second transient, agrees within 1 %. The deck sets ``trtol=1``, because with the default of 7 the charge read up to 4 % below that of a 20 ps time step. In one-off decks on commit b4ccc45 with the bench added, a chained level read within 0.5 % of a transient with one en edge from a settled output: 0.2353 against 0.2349 pC at fs 125 C and 2.3 V, and 0.2378 against 0.2368 pC at ff 125 C and 2.375 V.

``tests/test_injection_bench.py`` runs the deck at tt 27 C and compares charge_pc with the charge that the same en edge drives into a source holding out at the chosen level, within 10 %. On commit b4ccc45 with the bench added, on the earlier switch, they read 0.2230 pC at 2.45 V and 0.2981 pC, 34 % apart. In a run of the test on commit d71a05a they read 0.2130 pC at 2.075 V and 0.3061 pC, 44 % apart, so the comparison is an expected failure and stands in ``signoff/pending``. Its cause is given below. The test also runs the deck on a stand-in block of a switch and a coupling capacitor, with the largest charge inside the range, at 0 V or at VDD and of either sign, and a deck whose en never falls prints nothing, as does a stand-in whose output still moves by 0.21 mV before the edge. ``signoff sim signoff/amux8.toml injection`` on commit b4ccc45 read 0.2353 pC at 2.3 V at fs 125 C, 0.2378 pC at 2.375 V at ff 125 C and 0.2111 pC at 2.45 V at ss -40 C, against 0.5 pC. The charge is flat within 0.2 % over about 0.2 V around its maximum, so the level moves with the fourth digit. The decks of fs 125 C and ss -40 C, repeated alone with ``/usr/bin/time``, took 88.8 and 98.5 s of CPU against 100 s.

When en falls, gb0 rises and g0 falls, and channel 0 gives up its channel charge and the charge on its gate overlaps to in0 and to out. At 2.075 V the nfet holds no channel (Vgs = 0.925 V against a threshold of 1.391 V), so the charge is that of the pfet's holes and is positive. ``probes/injection_load.py`` turns channel 0 off once, from a settled output, at tt 27 C into loads of 1 to 1000 pF and into a source holding out at the input's level. It integrates the current into in0's source and into the load from the start of the en edge to the bench's reading 14 ns later, one ngspice run a case. The table gives its run on commit f1414c9 (``PYTHONPATH=. python3 probes/injection_load.py``, four runs at a time on one core each), at the bench's level on the committed layout and at the level of the earlier switch. The last row holds out on the schematic netlist instead of the extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - load
     - into load, 2.075 V
     - into in0, 2.075 V
     - together, 2.075 V
     - into load, 2.45 V
     - into in0, 2.45 V
     - together, 2.45 V
   * - 1 pF
     - 0.0582 pC
     - 0.5824 pC
     - 0.6406 pC
     - 0.0464 pC
     - 0.8625 pC
     - 0.9089 pC
   * - 10 pF
     - 0.2137 pC
     - 0.5255 pC
     - 0.7392 pC
     - 0.1978 pC
     - 0.7839 pC
     - 0.9817 pC
   * - 100 pF
     - 0.2940 pC
     - 0.4944 pC
     - 0.7884 pC
     - 0.3176 pC
     - 0.7094 pC
     - 1.0270 pC
   * - 1000 pF
     - 0.3052 pC
     - 0.4902 pC
     - 0.7954 pC
     - 0.3382 pC
     - 0.6966 pC
     - 1.0348 pC
   * - out held
     - 0.3065 pC
     - 0.4897 pC
     - 0.7962 pC
     - 0.3406 pC
     - 0.6951 pC
     - 1.0357 pC
   * - out held, schematic
     - 0.3648 pC
     - 0.3648 pC
     - 0.7296 pC
     - 0.4846 pC
     - 0.4846 pC
     - 0.9691 pC

The 10 pF case reads within 0.4 % of the bench's 0.2130 pC, and the held case reads 0.3062 pC at the test's reading 10.2 ns after the edge, against the test's 0.3061 pC. Every load has settled at the reading. In the 2 ns before it, 0.093 fC flows into 1000 pF at 2.075 V, 0.03 % of the reading and as much as into the held output, so it does not come from the load. With time steps of at most 0.01 ns instead of 0.1 ns, the 1 pF and 1000 pF cases at 2.075 V moved by at most 0.0004 pC on either side.

While the channel still conducts, the charge that reaches out raises it, and the channel carries part of it back to in0. The charge returned is the rise of the in0 figure over the held output's. At 2.075 V it is 0.093 pC with 1 pF, 0.036 pC with 10 pF, 0.005 pC with 100 pF and 0.0005 pC with 1000 pF. R_on is 72.9 Ohm from an operating point of the held case, and R_on times the whole capacitance on out (the load and the block's own, below) is 0.27, 0.92, 7.5 and 73 ns, against 3.0 ns for gb0 to rise from 10 to 90 % of VDD. Once R_on C passes the edge, the charge returned falls as 1 / C. At 2.45 V the pfet turns off only once gb0 passes about 1.36 V (the input less its threshold magnitude of 1.09 V), against 0.90 V at 2.075 V, and R_on is 63.3 Ohm, so the channel conducts further into the edge and 10 pF returns 0.089 pC. With 1000 pF the load reads 0.3052 pC against 0.3065 pC held, so a large load takes its full share.

Most of the bench's shortfall at 10 pF is not returned to in0, though. At every load the two sides together fall short of the held case by 2.67 pF times the step of out (2.73 pF at 2.45 V). That is the capacitance that out carries inside the block, in the eight switches (373 fF a gate in the sizer's model at zero junction bias) and the wiring. The bench counts 10 pF times the step, so the charge left on that capacitance is not read. At 2.075 V the 0.093 pC between the held output and 10 pF is thus 0.057 pC left on the block's own capacitance on out and 0.036 pC returned to in0.

With out held, the two sides do not share the charge equally on the extraction. in0 takes 62 % of it at 2.075 V and 67 % at 2.45 V, where the schematic gives each side the same, so the layout sets the split. Which part of the wiring does so was not measured. Together the two sides take 0.067 pC more on the extraction than on the schematic at both levels, which matches the 0.067 pC that the extraction's wiring couples into in0 and out over the 3 V swing of the gates, 38.8 fF from gb0 less 16.7 fF from g0, summed from the capacitors of the extracted netlist.

The sizer gives both sides together the channel charge Cox W L Vov and the overlap charge Cov W VDD of each gate on each side (Switch sizer reference, section "Injected charge"). At 2.075 V and tt 27 C the pfet (W = 425 um, L = 0.5 um, Cox = 2.321 fF/um2, a threshold magnitude of 1.179 V with 0.925 V of body bias) has Vov = 0.896 V and 0.442 pC of channel. The overlap charge on each side is 0.216 fF/um x 425 um x 3 V = 0.275 pC from the pfet gate less 0.320 fF/um x 120 um x 3 V = 0.115 pC from the nfet gate, so both sides together take 0.442 + 2 x 0.160 = 0.762 pC. The extraction reads 4.4 % above it and the schematic 4.3 % below. The channel charge alone would be 0.442 pC, which the two sides exceed by 80 %, so the overlap charge is not small beside it. ``tests/test_injection_bench.py`` requires the held case's two sides together on the extraction at 2.075 V to agree with the sizer's figure within 10 %, and the sizer's figure to agree with the hand figure within 1 %. In the run of the test on commit d71a05a they read 0.7957 pC (0.4896 pC into in0 and 0.3061 pC into out, 10.2 ns after the edge) against 0.7623 pC.

The held-output test and the bench therefore measure different charges. The held output takes everything that leaves the block on out, and the bench takes the share of 10 pF in what stays on out, less what the channel has returned to in0. The comparison stays an expected failure.

Break-before-make and enable times
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The switching bench steps the address along the closed walk 0 1 6 1 2 5 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0, which takes each of the 20 steps between neighbouring channels and between opposite channels once. Each step takes one 45 ns period of a chained transient. The three address bits move together with 0.1 ns edges at the start of the period, the old channel's input current is read 0.2 ns before the edge and the new channel's 12.2 ns before the end of the period, and each reading must lie within 1 % of the current 3 ns (old) or 5 ns (new) earlier. A step's read window runs from the edge to the new channel's reading, which comes 0.2 ns before the inputs of the next step move. In the window every channel's input current is read against the current it carries when on: the old and the new channel's readings, and for each other channel the new channel's reading scaled by the offset of its input from VDD/2 against the new input's. A channel conducts while its current lies above a tenth of that. The old channel is off after the last time its current falls below a tenth inside the window, and the new one is on from the first time its current rises above a tenth. The step's break is the least time between the conduction of any two channels, from the end of the earlier to the start of the later, so every interval in which two channels conduct together reads negative. A current that crosses a tenth more than once holds pulses, which the deck judges by their charge (below). A step gives no break when the old channel does not conduct at the edge or still conducts at the end of the window, when the new one conducts before the edge or not at the end of the window, when a reading is unsettled or at most 0.1 nA, or when a pulse is undecided, and the deck then prints no bbm_ns, so the row fails. bbm_ns is the least break over the steps, and least_old, least_new, least_old_v, least_new_v, least_off_ns and least_on_ns give its step, its levels and its two crossings after the edge. The deck prints each step's break and each pass's least in the run's log.

In CI the walk runs once with the old input at 0 V and the new at VDD, each input moving 12 ns before its step. With ``full=1``, which ``make switching-full`` sets, four more passes follow, with the old and new inputs at VDD and VDD, 0 V and 0 V, VDD and 0 V, and 2.0 V and 1.0 V. The CI bench leaves out those four level pairs on the argument below, and ``make switching-full`` checks it. A step's break is the new channel's turn-on less the old channel's turn-off. The old channel is off before the new one conducts, so its turn-off does not depend on the new input's level, and the new channel's turn-on does not depend on the old input's. On\ *k* drives gb\ *k* through one ``inv33`` and g\ *k* follows through a second, so the pfet gate moves first on both edges. A new input at VDD conducts through the pfet alone, which turns on once gb has fallen by about a threshold, before g starts to rise, so a new input at VDD turns on first. An old input at VDD conducts until gb has risen to within a threshold of VDD. An old input at 0 V conducts until g has fallen below a threshold, and g starts to fall only once gb passes the second inverter's switching point and then takes its own edge into the gate of the 4 x 30/1 um nfet, 368 fF in the review's run (Design review, case E2). So an old input at 0 V turns off last, and the pair of 0 V and VDD holds the least break of every step. Before the switches were drawn in wider fingers the nfet gate carried 14/0.5 um, g fell quickly after gb, and the pair at VDD and VDD held the least, which is why the CI pass changed with the sizes. At 2.0 V and 1.0 V the new channel needs g near 2 V to conduct, so that pair lies further from the least. The argument rests on the order of the two gate drivers, so ``make switching-full`` must be run again whenever the address path, the gate drivers or the switch change.

With ``ramps=1`` the deck takes, in place of the walk, the six steps from channel 0 up one bit and back down, on a0, a1 and a2 in turn, each bit ramping between the rails over 1 us, with the old input at 0 V and the new at VDD. Each step takes 1045 ns, and its break is read by the same rule in a window that ends 12.2 ns before the step's end. The enable times follow as in the walk. The row break_before_make_ramps holds the least of the six to the same 1 ns as the row break_before_make. ``signoff sim signoff/amux8.toml switching --at ramps=1`` on commit c42b47a read 4.837 ns at ff -40 C, on the step from channel 4 to 0 where a2 falls, and 4.84 to 11.52 ns over the corners. At ff -40 C the triggers switched about 545 ns into a rising ramp and 625 ns into a falling one. Run alone on one core on the same extraction, a ramp run took 33.9 s of CPU at ff -40 C and 30.0 s at ss 125 C, against an allowance of 60 s. On the extraction of commit 51af56c, before the triggers, the same deck at ff -40 C read overlaps of 7.7 to 45.0 ns on all six steps.

``make switching-full`` on commit 672cea9 ran the bench as CI runs it and with ``full=1`` at all 15 corners, in 11 min 32 s on 6 cores. The two least breaks were equal at 14 corners. At ff 125 C the pass with both inputs at VDD read 10.439 ns, 0.051 ns below the CI pass, which is within the 0.1 ns that the plan allows. The least of the four passes left out was the pass at VDD and VDD at every corner, 0.07 to 0.45 ns above the CI figure except at ff 125 C. In an earlier run on commit f2494fb, whose CI pass had both inputs at VDD, that pass read 0.10 to 0.44 ns above the least of every step and level at 11 corners, so the CI pass was changed to the old input at 0 V and the new at VDD. The table gives the least break before the change (the CI bench of commit 925c8b1) and after it, the least of every step and level, the least of the passes left out, and the enable times of the CI bench. At ff -40 C the old channel is off 3.96 ns and the new one on 10.17 ns after the step, against 2.52 and 9.36 ns before, so the heavier nfet gate delays the turn-off by 1.4 ns and the break shrinks by 0.6 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 12 14 14 18

   * - corner
     - before
     - CI bench
     - its step
     - every step and level
     - least left out
     - t_on, t_off
   * - ff -40 C
     - 6.839 ns
     - 6.214 ns
     - 0 to 1
     - 6.214 ns
     - 6.440 ns
     - 18.27, 2.79 ns
   * - ff 27 C
     - 8.681 ns
     - 8.167 ns
     - 0 to 1
     - 8.167 ns
     - 8.287 ns
     - 20.97, 3.05 ns
   * - ff 125 C
     - 10.931 ns
     - 10.491 ns
     - 2 to 3
     - 10.440 ns
     - 10.440 ns
     - 24.60, 3.49 ns
   * - fs -40 C
     - 7.466 ns
     - 6.806 ns
     - 0 to 1
     - 6.806 ns
     - 7.147 ns
     - 19.33, 2.91 ns
   * - fs 27 C
     - 9.522 ns
     - 8.936 ns
     - 0 to 1
     - 8.936 ns
     - 9.188 ns
     - 22.37, 3.18 ns
   * - fs 125 C
     - 12.000 ns
     - 11.555 ns
     - 0 to 1
     - 11.555 ns
     - 11.625 ns
     - 26.37, 3.61 ns
   * - sf -40 C
     - 7.958 ns
     - 7.348 ns
     - 2 to 3
     - 7.348 ns
     - 7.656 ns
     - 20.60, 2.82 ns
   * - sf 27 C
     - 10.024 ns
     - 9.463 ns
     - 2 to 3
     - 9.463 ns
     - 9.715 ns
     - 23.39, 3.12 ns
   * - sf 125 C
     - 12.481 ns
     - 12.051 ns
     - 0 to 1
     - 12.051 ns
     - 12.132 ns
     - 27.17, 3.57 ns
   * - ss -40 C
     - 8.701 ns
     - 8.032 ns
     - 0 to 1
     - 8.032 ns
     - 8.478 ns
     - 22.08, 2.91 ns
   * - ss 27 C
     - 10.995 ns
     - 10.437 ns
     - 0 to 1
     - 10.437 ns
     - 10.799 ns
     - 25.09, 3.21 ns
   * - ss 125 C
     - 13.752 ns
     - 13.284 ns
     - 0 to 1
     - 13.284 ns
     - 13.515 ns
     - 29.13, 3.69 ns
   * - tt -40 C
     - 7.690 ns
     - 7.042 ns
     - 0 to 1
     - 7.042 ns
     - 7.401 ns
     - 19.99, 2.84 ns
   * - tt 27 C
     - 9.751 ns
     - 9.156 ns
     - 0 to 1
     - 9.156 ns
     - 9.430 ns
     - 22.87, 3.13 ns
   * - tt 125 C
     - 12.219 ns
     - 11.728 ns
     - 0 to 1
     - 11.728 ns
     - 11.814 ns
     - 26.71, 3.58 ns

With the Schmitt triggers the address path changed, and ``make switching-full`` on commit 7f740d7 (17 min 44 s on 8 cores, with the ramp runs of both passes) read the least break of every step and level equal to the CI figure at 14 corners, and 0.054 ns below it at ff 125 C, where the pass at VDD and VDD holds it, within the 0.1 ns that the plan allows. The least break at ff -40 C is now 6.124 ns, on the step from channel 1 to channel 0, against 6.214 ns on the step from 0 to 1 before the triggers, and 6.12 to 13.16 ns over the corners. The pair of 0 V and VDD still holds the least at every corner but ff 125 C, so the argument for the CI pass stands (Design review, case B4).

Apart from the old channel's conduction from the edge and the new channel's conduction to the end of the window, each interval in which a current lies above a tenth is a pulse. A pulse is judged together with the lobes of either sign, above a tenth or below minus a tenth, that adjoin it with less than 0.2 ns inside that band between them. The group conducts when its net charge is at least three quarters of the charge that its positive parts carried, it is set aside as coupled current when its net charge is at most a quarter of it, and any other group voids the run. The log gives each pulse with its times and the share of its charge that its group kept, and names the two channels of a step's least break when they are not its old and new channel.

The criterion follows from how such a pulse arises. A gate that glitches couples a current into an input on its rising edge and the opposite current on its falling edge, back to back, so the group gives its charge back. A channel that conducts keeps the charge it carried. A single edge coupled from a gate or an address wire also keeps its charge, and it is read as conduction, so it can shorten the break or void the run but never hide an overlap. A real pulse of conduction is set aside only when an opposite coupled lobe of nearly its charge adjoins it within 0.2 ns. A glitch whose return lobe comes later than 0.2 ns, and a coupled pulse that runs into a channel's turn-on, read as conduction and shorten the break. A group that gives back between a quarter and three quarters of its charge cannot be told by its current alone, and the gates that would decide it are named in the extracted netlist after layout coordinates, so such a group voids the run.

The first rule of the bench took the old channel's first fall and the new channel's last rise. In a run of ``make switching-full`` on commit 975b33c, with the earlier switch, a current that the address edge coupled into a new input at 1.0 V passed a tenth 0.11 ns after the step from channel 7 to 0 at ss 27 C and fell back, and read from the first rise that step gave an overlap of 0.87 ns. That rule hid a second turn-on of the old channel and an early turn-on of the new one (Design review, case D1). A second rule judged each pulse by the charge it kept over 1 ns either side and also set aside any pulse that kept less than 0.05 ns of the settled current. Its review (Design review, section "Review of the break reading rule") found that it hid short overlaps and the chatter of a slow fall, that its spans took charge from neighbouring lobes, that it did not read the last 5 ns of the window or any third channel, and the rule above replaced it. In ``make switching-full`` on commit b6d5be8 (9 min 4 s on 8 cores) no input current crossed a tenth outside the old and new channels' own conduction at any corner or level pair, so each reading is the plain last fall and first rise. At every corner the least break of the CI bench equals the figure that the first rule gave in the CI of commit 0a787bd, and the least of every step and level equals the CI figure except at ff 125 C, where it lies 0.051 ns below it, as before. A moving input drives current through every off switch, so the last 12.2 ns of each period are not read.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - first rule, CI of 0a787bd
     - present rule, CI bench
     - present rule, every step and level
   * - tt 27 C
     - 9.156 ns
     - 9.156 ns
     - 9.156 ns
   * - tt -40 C
     - 7.042 ns
     - 7.042 ns
     - 7.042 ns
   * - tt 125 C
     - 11.728 ns
     - 11.728 ns
     - 11.728 ns
   * - ss -40 C
     - 8.032 ns
     - 8.032 ns
     - 8.032 ns
   * - ss 27 C
     - 10.437 ns
     - 10.437 ns
     - 10.437 ns
   * - ss 125 C
     - 13.284 ns
     - 13.284 ns
     - 13.284 ns
   * - ff -40 C
     - 6.214 ns
     - 6.214 ns
     - 6.214 ns
   * - ff 27 C
     - 8.167 ns
     - 8.167 ns
     - 8.167 ns
   * - ff 125 C
     - 10.491 ns
     - 10.491 ns
     - 10.440 ns
   * - sf -40 C
     - 7.348 ns
     - 7.348 ns
     - 7.348 ns
   * - sf 27 C
     - 9.463 ns
     - 9.463 ns
     - 9.463 ns
   * - sf 125 C
     - 12.051 ns
     - 12.051 ns
     - 12.051 ns
   * - fs -40 C
     - 6.806 ns
     - 6.806 ns
     - 6.806 ns
   * - fs 27 C
     - 8.936 ns
     - 8.936 ns
     - 8.936 ns
   * - fs 125 C
     - 11.555 ns
     - 11.555 ns
     - 11.555 ns

Trapezoidal integration rings on this extraction: after an input moved, the read currents alternated by about 1 % from one time point to the next long after the edge, so the settling check voided the run, which gear integration does not do. In one-off decks made from that of commit 0ebfa6e, which walked twice with the inputs at VDD and VDD and at 0 V and VDD, and against a transient of the same 40 steps with 20 ps time steps and reltol 1e-4 at ff -40 C, every step's break read within 0.039 ns with gear and ``trtol=4``, within 0.073 ns with 5 and within 0.10 ns with 7. ``tests/test_switching_bench.py`` runs the deck at ff -40 C and simulates the step that holds the least break alone, from its own operating point with 20 ps time steps, and reads the crossings in Python. The off time, the on time and the break must each agree within 0.1 ns. On commit 6139a04 the deck's least step, from channel 0 to channel 1 with both inputs at VDD, read off 2.517 ns, on 9.356 ns and a break of 6.839 ns, and the step alone 2.502, 9.369 and 6.867 ns. The test also runs the deck on ideal stand-ins of known timing for the least break wherever it falls, an overlap, the added passes of ``full=1``, the crossings just inside and just outside the period, the settling checks and the enable times. For the reading of pulses, a stand-in whose gates follow pwl sources gives the old channel a second turn-on from 14.1 to 20.9 ns against a new one conducting from 16.1 ns, which must read -4.8 ns within 0.2 ns, and an early turn-on of the new channel for 2 ns, which must read negative. A glitch of 0.3 ns at half the settled current on the new or on the old input ahead of a 3 ns break must read 3 ns within 0.05 ns, and of a second turn-on at 11 % and one at 9 % on two steps, in both orders, only the first conducts. The share of charge kept is tried just inside and just outside a quarter and three quarters, and the review's cases of a second turn-on late in the window, short conduction, conduction beside a coupled pair, chatter on a slow fall and a third channel conducting each have a test of their own. A dip of the conduction after the turn-on or before the turn-off must leave the reading, and a channel that carries no current at all voids the run.

After the walk the load becomes 300 Ohm and 35 pF to ground and every input 2.0 V, and en turns channel 0 and then channel 7 on for 70 ns and off for 50 ns. t_on_ns runs from en rising through VDD/2 to out rising through 90 % of its level 0.2 ns before en falls, and t_off_ns from en falling through VDD/2 to out falling through the same 90 %, each the greater of the two channels. Neither is printed unless out moved by less than 1 % in the 5 ns before that reading. Channels 0 and 7 sit at the two ends of the array, and in a one-off run of all eight channels at ff -40 C with the deck of commit feb2d62 they read 19.34 to 19.64 ns and 2.35 to 2.41 ns, the greatest on channels 0 and 1. The stand-in tests check both figures against an ideal switch of known resistance and delay, for which t_on is the delay plus tau ln 10 and t_off the delay plus 35 pF times 300 Ohm times ln(1/0.9), within 2 %.

Address band
^^^^^^^^^^^^

The address-band bench is the command ``python3 -m switch_sizer.band``, which writes two ngspice decks holding the sign-off's models and the extracted netlist, runs them in the run's folder and prints the figures. It finds the levels of an address bit, held between the logic levels, at which two or more channels conduct. With en high, every input is held at 0 V through its own ammeter and out 0.1 V above, so that the nfets carry the current, as in the decode bench. Each address bit is swept from 0 to VDD and back with the other two bits at each of their four combinations of 0 and VDD, 24 ramps in all. A new dc sweep would cost a fresh operating point, so in each pass one state source is stepped through a single dc sweep and three B-sources turn its value into the address levels. The ramps are taken along a closed walk over the eight rail addresses that holds each ramp once (an Euler circuit of the cube of addresses), so every ramp starts at the rail address where the last one ended and the address never jumps.

A channel conducts while its input current exceeds 10 % of its settled on current. The settled current of each channel is read in the same run at its own rail address, which the walk passes at least three times. Its readings must agree within 1 % and exceed 0.1 V over 100 kOhm, and at every rail address exactly the addressed channel must conduct, otherwise the run fails. A band is a run of consecutive points of one ramp at which two or more channels conduct. The log names the bit, the levels of the other two bits, the direction, the points and the channels of every ramp's band and of the widest, and ``ramps.csv`` in the run's folder gives the same for every ramp. The row address_band holds band_mv at 0 at every corner.

The bench runs two dc sweeps along the same walk. The coarse pass steps each ramp in 50 mV steps, 60 a ramp at 3.0 V and 1441 points in all, and locates every coarse interval across which the set of conducting channels changes. The fine pass walks every ramp again from its starting rail, in 50 mV steps up to one coarse step before each located interval, in 5 mV steps across that interval and one coarse step either side, and in 50 mV steps on to the next rail. Each trigger therefore reaches every level from the same side as in the coarse pass and stays on the branch it follows there, and no point jumps inside a hysteresis window. Both passes are read and checked alike, and the bands are taken from the fine pass. With one change in each of the 24 ramps the fine pass holds 2089 points.

Each edge of a band lies between two points and is read half way between them, so a band reads within the larger step at its two edges of its true width, and for a band whose edges fall in the fine parts that is 5 mV. A band narrower than the fine step can hold no point and read 0. A band that appears only in a coarse part of the fine pass, which the coarse pass did not locate, is read at the coarse step. Every ramp's step at its changes is given in the log and in ``ramps.csv`` (``step_mv``), and the log names each change that was read at the coarse step. The bench prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - meaning
   * - band_mv
     - widest band over the 24 ramps of the fine pass, 0 when there is none
   * - step_mv
     - fine step, 5 mV
   * - coarse_step_mv
     - coarse step, 50 mV
   * - band_step_mv
     - largest step at the changes of any ramp, 5 mV when every change was read in fine steps

The block is bistable inside each trigger's hysteresis, and the sign-off's HSPICE mode would solve each dc point afresh, so it could land on either branch or on the unstable solution between them. The deck therefore runs in ngspice's Spectre mode, as the ron decks do (section "On-resistance"), in which each point starts from the last and follows its branch. Where a trigger's branch ends, Newton cannot reach the far branch from the last point, and ngspice's gmin and source stepping solve that point afresh. Past the end of a branch only the far branch is left, so the fresh solve finds it. A fresh solve inside a hysteresis window, after a failure of Newton there, could land between the branches, where two channels conduct, so it could only widen a band and fail the row. The deck allows 150 Newton iterations a point before a fresh solve. The deck reads a copy of the extracted netlist without its 2060 capacitors, which carry no current at dc and made each Newton iteration under ``.option klu`` three to four times dearer, and sets ``rshunt=1e12`` (1 pS from every node to ground), without which Newton under KLU did not reach one point at tt -40 C.

An earlier version turned the fresh solves off (``optran 1 0 0 0 0 0``) so that a point Newton could not reach voided the run. On the extraction with the triggers its coarse pass then failed at every corner run, and no setting of the solver and its iterations crossed every threshold. The attempts on the ff -40 C deck, each run alone from its own copy on commit 7c65b10, are below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - solver and iterations (``itl2``)
     - CPU
     - last point reached
   * - KLU, 100
     - 1.9 s
     - state 32, a0 rising at 1.60 V
   * - KLU, 200, first ramp alone
     - 3.0 s
     - passed
   * - KLU, 400
     - 24.4 s
     - state 506 of 1440
   * - KLU, 1000
     - 37.0 s
     - state 679
   * - KLU, ``rshunt=1e11``, 400
     - 41.8 s
     - state 680
   * - KLU, ``abstol=1e-9``, ``vntol=1e-5``, 200
     - 24.5 s
     - state 632
   * - default solver, 100, 150 and 200
     - 9.1 to 10.6 s
     - state 152, a1 rising at 1.60 V
   * - default solver, 400
     - 61.2 s
     - passed, all 1441 points

With the fresh solves allowed, the same deck on commit c766003 took 78.1 s of CPU at ff -40 C with ngspice's 50 iterations a point, 63.9 s with 80, 61.1 s with 150 and 123.7 s with 150 and the default solver in place of KLU. With 300 iterations and a coarse step of 100 mV it took 80.3 s. ``signoff sim signoff/amux8.toml band`` on commit 6ac8577 read no band at any of the 15 corners, every change of every ramp in 5 mV steps, and each run took 39 to 87 s of CPU by the bench's own figure with eight runs side by side. The allowance of the plan is 30 s a run, which the bench misses (``signoff/pending``). Most of the cost lies in the 48 crossings of a trigger's threshold, each solved afresh, since before the triggers a single pass of 1441 points took 11 to 26 s alone on one core.

The fault ``no_schmitt`` puts a plain ``inv33`` in place of each trigger. Both literals of a bit then still come from one inverter, which narrows the band to a few millivolts (Design review, case A2), so the bench needs its fine pass to see it. With the fault applied to a copy of commit a9a4f82 and the bench of commit 7c65b10, ``make schematic layout`` and ``signoff extract signoff/amux8.toml amux8``, ``signoff sim signoff/amux8.toml band`` read the bands below, and the row address_band failed at every corner. The fault's block has no hysteresis, so no point was solved afresh. The CPU is the bench's own figure with up to eight runs side by side.

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 20 12

   * - corner
     - band_mv
     - widest band
     - points
     - CPU
   * - tt 27 C
     - 10
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.415 to 1.420 V
     - 65.0 s
   * - tt -40 C
     - 5
     - a1 rising, a0 at 0 V and a2 at 0 V
     - 1.390 to 1.390 V
     - 64.2 s
   * - tt 125 C
     - 15
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.465 to 1.475 V
     - 66.0 s
   * - ss -40 C
     - 5
     - a0 rising, a1 at 0 V and a2 at 0 V
     - 1.390 to 1.390 V
     - 55.2 s
   * - ss 27 C
     - 5
     - a1 rising, a0 at 0 V and a2 at 0 V
     - 1.420 to 1.420 V
     - 62.8 s
   * - ss 125 C
     - 15
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.465 to 1.475 V
     - 58.3 s
   * - ff -40 C
     - 10
     - a1 rising, a0 at 0 V and a2 at 0 V
     - 1.385 to 1.390 V
     - 63.5 s
   * - ff 27 C
     - 10
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.415 to 1.420 V
     - 65.6 s
   * - ff 125 C
     - 15
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.465 to 1.475 V
     - 57.8 s
   * - sf -40 C
     - 5
     - a1 rising, a0 at 0 V and a2 at 0 V
     - 1.280 to 1.280 V
     - 52.7 s
   * - sf 27 C
     - 10
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.305 to 1.310 V
     - 57.0 s
   * - sf 125 C
     - 20
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.350 to 1.365 V
     - 54.7 s
   * - fs -40 C
     - 5
     - a1 rising, a0 at 0 V and a2 at 0 V
     - 1.500 to 1.500 V
     - 49.0 s
   * - fs 27 C
     - 10
     - a2 falling, a0 at 3 V and a1 at 3 V
     - 1.525 to 1.530 V
     - 53.3 s
   * - fs 125 C
     - 15
     - a2 rising, a0 at 0 V and a1 at 0 V
     - 1.575 to 1.585 V
     - 54.4 s

Before the triggers, on commit 0762101, a single pass at 50 mV read 100 to 250 mV (``signoff sim signoff/amux8.toml band``).

``tests/test_band.py`` runs the bench on behavioural stand-ins of amux8, decoders of B-sources whose literals switch at set levels, so that a band of known width appears for one bit and one combination of the others. The band must read within one fine step of the stand-in's at three places in the range and name its bit and channels, a band of 10 mV must read within one fine step between two coarse points, across one and within one coarse step of either rail, and a band of half the fine step between two fine points reads 0. A band one coarse step wide must read one step, and of two bands of 100 and 300 mV on two bits, in both orders, the wider must be read. The located intervals are checked for a new channel turning on before the old one turns off and after it, and the fine pass for a stand-in whose literal turns on 10 mV before or after the other. Two stand-ins whose true literal of a2 rises at 1.62 V and falls lower while the complement falls between them must read a band of 230 mV and of 10 mV falling and none rising, which the fine pass sees only by walking down from the upper rail. A missing netlist, a deck that ngspice rejects, an ngspice that exits with an error or writes nothing, a point without a solution, garbled, short or non-finite data in either pass, address levels other than those set, two channels at a rail address and a channel that does not conduct when addressed each fail the run.

On the extraction at ff -40 C the test compares the bench with a plain dc sweep of a2 from 0 to 3 V in 10 mV steps from its own source, a0 and a1 low and en high, in its own deck with the capacitors and the default solver, in Spectre mode, and with the same criterion. The two bands of a2 with a0 and a1 low must agree with the dense sweep within 15 mV. In the run of the test on commit c766003 both read no band.

Time per run and sign-off figures
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The time per run is the time from the first to the last file of each run's folder, in the whole sign-off of ``.ci/run`` on commit c8f637d with the wider switch fingers, with nothing else running on the 8 cores, so that eight runs shared the machine at a time. The figures in brackets are those of the CI of commit 372c6a2 before the change. The 600 ron_mc runs took 5304 s in all, against 7335 s before, and every one of them kept inside its allowance of 13 s. The injection runs are longer by the 4 ns added to each level's period, and cheaper on the smaller extraction. On a busier machine the same benches took longer. Run alone on one core while other work used the rest, on commit e98179b, the ron_mc decks of ss -40 C, tt 27 C and ff 125 C took 12.5 to 15.9 s of CPU in ngspice and the leakage decks 11 to 18 s, and in the sign-off of ``.ci/run`` on commit 21d24a4, with a release sign-off and a bench being written on three of the cores, the injection runs took 128.6 to 149.3 s. The switching decks of ff -40 C, ss 125 C and tt 27 C on commit 513faca took 36.9, 34.5 and 35.3 s of CPU, each run alone on one core, against an allowance of 60 s, and the deck of ff -40 C took 37.3 s with the enable transient's steps limited to 1 ns, as on commit 925c8b1.

The sign-off in the CI of commit c8f637d read the figures below, beside those of the CI of commit 372c6a2, which had the switch of nfet 1 x 14/0.5 um and pfet 47 x 5/0.5 um. Each margin is taken against the limit at the worst corner, and the last column gives the best corner after the change.

.. list-table::
   :header-rows: 1
   :widths: 16 14 26 26 18

   * - row
     - limit
     - before
     - after
     - best after
   * - ron_peak
     - 1000 Ohm
     - 467.0 Ohm (53 % under), ss 125 C
     - 223.6 Ohm (78 % under), ss -40 C
     - 144.6 Ohm at ff -40 C
   * - ron_lowvdd
     - 1500 Ohm
     - 1089.1 Ohm (27 % under), ss -40 C
     - 1121.6 Ohm (25 % under), ss -40 C
     - 188.0 Ohm at ff 125 C
   * - ron_yield_lowvdd
     - 38 of 40 samples within 1500 Ohm
     - 40 of 40 at every corner, largest peak 1142.8 Ohm (24 % under), ss -40 C
     - 40 of 40 at every corner, largest peak 1144.5 Ohm (24 % under), ss -40 C
     - largest peak 188.4 Ohm at ff 125 C
   * - noise_100k
     - 5 nV per root hertz
     - 2.111 (58 % under), ss -40 C
     - 1.676 (66 % under), ss -40 C
     - 1.249 at ff -40 C
   * - off_isolation
     - 40 dB
     - 52.086 dB (12.1 dB over), fs 125 C
     - 46.137 dB (6.1 dB over), fs 125 C
     - 46.145 dB at sf -40 C
   * - leakage_125c
     - 10 nA
     - 8.100 nA (19 % under), sf 125 C
     - 7.744 nA (23 % under), sf 125 C
     - 2.486 nA at ss 125 C
   * - charge_injection
     - 0.5 pC
     - 0.2378 pC (52 % under), ff 125 C, from ``signoff sim`` on commit b4ccc45
     - 0.2183 pC (56 % under), fs 125 C
     - 0.2057 pC at ss -40 C
   * - break_before_make
     - 1 ns
     - 6.839 ns (5.8 ns over), ff -40 C
     - 6.214 ns (5.2 ns over), ff -40 C
     - 13.284 ns at ss 125 C
   * - decode
     - 0
     - 0 at every corner
     - 0 at every corner
     - 0
   * - ron_flatness (stretch)
     - 20 %
     - 684.8 %, missed, ss -40 C
     - 311.0 %, missed, ss -40 C
     - 159.7 % at ff 125 C
   * - area (stretch)
     - 20000 um2
     - 17009 um2
     - 22480 um2, missed
     - one figure

At ss -40 C and 2.7 V the peak lies at 1.375 V on every channel, and it falls by about 4.8 Ohm from channel 0 to each next channel down to 1088.3 Ohm on channel 7, because channel 0 is farthest from the out pin along the output bus, which is now 346 um long. The sizer predicted 1154 Ohm there with its 50 Ohm wiring allowance. Before the change the peak lay at 1.365 V and fell by 2.9 Ohm a channel, from 1089.1 to 1069.0 Ohm. The flatness row misses because the least on-resistance, with the input at a rail, is 20 to 62 Ohm over the channels and corners at 3.0 V, against a peak of 111 to 224 Ohm. Off-isolation fell by 6 dB with the larger switch and holds 6.1 dB above its limit. Which part of the layout adds the coupling from an off input to out was not broken down. The charge_injection figures hold for an input driven from a low-impedance source, as the bench drives in0. From a 1 kOhm source the charge left on 10 pF exceeds the 0.5 pC limit, so that case fails.

The fault ``nfet_half_lowvdd`` plants ``tests/faults/nfet_half.patch``, which halves the switch nfet in ``sizes.toml``, remakes schematic and layout and must fail ron_lowvdd. In the sign-offs of commits 20f47ba, e98179b and b4ccc45 it was caught at ss -40 C, where the halved switch read 1845.2 Ohm at 2.7 V against 1500, while the other 14 corners read 895 to 1342 Ohm. The fault ``no_break_delay`` plants ``tests/faults/no_break_delay.patch``, which takes the b input of every channel's ``nor2`` from selb\ *k* in place of delb\ *k* in the schematic and in the layout, so that each channel turns on as fast as it turns off, and must fail break_before_make. In a run of the faults alone on commit 975b33c (``signoff run signoff/amux8.toml --only faults``, stopped once this fault had run), break_before_make read -0.56 to -1.05 ns at all 15 corners, the least at fs 125 C, and the fault's build and 15 runs took 14 minutes on one core while ``make switching-full`` ran on the others. ``ring_removed`` draws channel 3's nfet without its ring and must fail ``make check-rings``. ``off_switch_short`` joins in3 to out with met1 across channel 3's nfet and must fail lvs on amux8.
