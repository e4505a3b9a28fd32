Address bands
^^^^^^^^^^^^^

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

Sweep settings
~~~~~~~~~~~~~~

Once the Schmitt triggers are in, the block is bistable inside each trigger's hysteresis, and the sign-off's HSPICE mode would solve each dc point afresh and could land on either branch or on the unstable solution between them. The deck therefore runs in ngspice's Spectre mode, as the ron decks do (section "On-resistance"), in which each point starts from the last and follows its branch. It also sets ``optran 1 0 0 0 0 0``, which turns off gmin stepping, source stepping and the transient operating point, so a point that Newton cannot reach from the last one voids the run instead of being solved afresh.

The deck reads a copy of the extracted netlist without its 2060 capacitors, which carry no current at dc. With them, each Newton iteration under ``.option klu`` cost three to four times as much, and the first operating point at ff -40 C failed plain Newton and gmin stepping and took 3371 iterations, against 40 without them. On one ff -40 C sweep at 100 mV steps the currents with and without the capacitors agreed within 3e-6. The deck also sets ``rshunt=1e12``, 1 pS from every node to ground. Without it, in the first ``signoff sim signoff/amux8.toml band``, on commit 23df6e9, Newton under KLU did not reach one point of the last ramp at tt -40 C from the one before, even with 1000 iterations. The same deck passed with ``rshunt=1e12``, with ``gmin=1e-11`` and with the default solver, which took about twice the CPU.

Trigger crossings
~~~~~~~~~~~~~~~~~

On the extraction with the Schmitt triggers, Newton does not reach the point past a trigger's threshold from the last point within its default 50 iterations, so the coarse pass of the bench of commit 7c65b10 fails at every corner run (figures below) and the fine pass is never reached. Past the threshold the trigger's branch ends and the solution must swing to the other branch from a point near the end of the old one. The fresh solves that would cross it are turned off on purpose, and they stay off. In the ff -40 C deck, run alone from its own copy, the coarse pass failed at these points:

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

The same deck stepped in 5 mV steps across the first threshold failed past 1.61 V with the default solver and 100 iterations. A smaller step leaves the point past the threshold closer to the end of the old branch, where Newton converges more slowly, so the fine pass meets this harder than the coarse one. No setting was found that crosses every threshold within the allowance of 30 s.

Cost
~~~~

Before the triggers, the deck of ff -40 C took 6526 Newton iterations at about 1.7 ms each. About 2450 of them fall in the 24 transitions of the decoder and the channels' drivers, which cost about the same at any step, and the other points take 2.8 each, so the same deck took 4495 iterations with 100 mV steps and 10557 with 25 mV. The single pass of commit 0762101 took 11.2 to 25.8 s of CPU alone on one core. The two passes cost two operating points of 2 to 3 s and the 648 points of the fine parts, so the bench now costs about twice as much. On the extraction with the fault ``no_schmitt`` the bench of commit 7c65b10 took the CPU below alone on one core, measured with ``/usr/bin/time`` on ``signoff sim signoff/amux8.toml band --corner CORNER`` one after the other, against an allowance of 30 s.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - corner
     - band_mv
     - CPU of the bench
     - CPU of the command
   * - ff -40 C
     - 10
     - 33.4 s
     - 50.5 s
   * - tt 27 C
     - 10
     - 37.8 s
     - 55.7 s
   * - ss -40 C
     - 5
     - 27.2 s
     - 44.8 s

The bench's own figure counts Python and both ngspice runs, and the command adds the work of ``signoff``. Two of the three corners are over the allowance, so the bench does not yet meet its budget.

Figures
~~~~~~~

``signoff sim signoff/amux8.toml band --corner CORNER`` on commit 7c65b10, on its own extraction with the triggers, failed at the three corners below. The CPU is that of the whole command under ``/usr/bin/time`` while the fault's sign-off run below shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 15 45 20

   * - corner
     - last point of the coarse pass
     - CPU
   * - ff -40 C
     - state 32, a0 rising at 1.60 V
     - 26.8 s
   * - tt 27 C
     - state 29, a0 rising at 1.45 V
     - 29.0 s
   * - ss -40 C
     - state 45, a0 rising at 2.25 V
     - 26.3 s

With the fault ``no_schmitt`` (``tests/faults/no_schmitt.patch`` applied to a copy of commit a9a4f82 with the bench of commit 7c65b10, ``make schematic layout`` and ``signoff extract signoff/amux8.toml amux8``), ``signoff sim signoff/amux8.toml band`` read the bands below, and the row address_band fails at every corner. Every change of every ramp was read in 5 mV steps. The CPU is the bench's own figure with up to eight runs side by side.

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

Before the triggers, on commit 0762101, the single pass at 50 mV read 100 to 250 mV (``signoff sim signoff/amux8.toml band``).

Tests
~~~~~

``tests/test_band.py`` runs the bench on behavioural stand-ins of amux8, decoders of B-sources whose literals switch at set levels, so that a band of known width appears for one bit and one combination of the others. The band must read within one fine step of the stand-in's at three places in the range and name its bit and channels, a band of 10 mV must read within one fine step between two coarse points, across one and within one coarse step of either rail, and a band of half the fine step between two fine points reads 0. A band one coarse step wide must read one step, and of two bands of 100 and 300 mV on two bits, in both orders, the wider must be read. The located intervals are checked for a new channel turning on before the old one turns off and after it, and the fine pass for a stand-in whose literal turns on 10 mV before or after the other. Two stand-ins whose true literal of a2 rises at 1.62 V and falls lower while the complement falls between them must read a band of 230 mV and of 10 mV falling and none rising, which the fine pass sees only by walking down from the upper rail. A missing netlist, a deck that ngspice rejects, an ngspice that exits with an error or writes nothing, a point without a solution, garbled, short or non-finite data in either pass, address levels other than those set, two channels at a rail address and a channel that does not conduct when addressed each fail the run.

On the extraction at ff -40 C the test compares the bench with a plain dc sweep of a2 from 0 to 3 V in 10 mV steps from its own source, a0 and a1 low and en high, in its own deck with the capacitors and the default solver, in Spectre mode, and with the same criterion. The two bands of a2 with a0 and a1 low must agree with the dense sweep within 15 mV. In the run of the test on commit 7c65b10 the bench failed in its coarse pass, as in the figures above, so the test fails until the bench crosses the triggers' thresholds.
