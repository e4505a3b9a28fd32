Schmitt trigger
~~~~~~~~~~~~~~~

``schmitt33`` (ports a y vdd vss) is an inverting Schmitt trigger for the address inputs a0, a1 and a2. The input drives a stack of two nfets from y to vss and a stack of two pfets from y to vdd. The inner node of the nfet stack (nx) is held up by a feedback nfet to vdd and the inner node of the pfet stack (px) is held down by a feedback pfet to vss, both gated by y. Every device is a unit of 3/0.5 um, one ``nfet_g5v0d10v5`` size and one ``pfet_g5v0d10v5`` size, so the cell has one nfet and one pfet entry in ``sizes.toml`` like the other logic cells. The ratios are made of units in parallel. The nfet at vss is two units and the pfet at vdd three, and the devices at the output and the two feedback devices are one unit each, nine devices in all.

The rising threshold is set by the nfet side, where the rail nfet must pull nx to a threshold below the input against the feedback nfet, and the falling threshold by the pfet side in the same way. With one unit for every device the falling threshold fell to 0.284 VDD at sf -40 C and 2.7 V and the rising threshold rose to 0.674 VDD at fs -40 C and 2.7 V. The extra rail units pull each threshold towards the middle at the cost of hysteresis. The load taken for sizing is one ``inv33`` and 100 fF, for the decoder's bus of up to eight gates and its wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - cell
     - ports
     - function
   * - ``schmitt33``
     - a y vdd vss
     - inverting Schmitt trigger of an address input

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
