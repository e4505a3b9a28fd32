Address bands
^^^^^^^^^^^^^

The address-band bench is the command ``python3 -m switch_sizer.band``, which writes one ngspice deck holding the sign-off's models and the extracted netlist, runs it in the run's folder and prints the figures. It finds the levels of an address bit, held between the logic levels, at which two or more channels conduct. With en high, every input is held at 0 V through its own ammeter and out 0.1 V above, so that the nfets carry the current, as in the decode bench. Each address bit is swept from 0 to VDD and back with the other two bits at each of their four combinations of 0 and VDD, 24 ramps in all. A new dc sweep would cost a fresh operating point, so one state source is stepped through a single dc sweep and three B-sources turn its value into the address levels. The ramps are taken along a closed walk over the eight rail addresses that holds each ramp once (an Euler circuit of the cube of addresses), so every ramp starts at the rail address where the last one ended and the address never jumps.

A channel conducts while its input current exceeds 10 % of its settled on current. The settled current of each channel is read in the same run at its own rail address, which the walk passes at least three times. Its readings must agree within 1 % and exceed 0.1 V over 100 kOhm, and at every rail address exactly the addressed channel must conduct, otherwise the run fails. A band is a run of consecutive points of one ramp at which two or more channels conduct, and its width is its number of points times the step. The bench prints band_mv, the widest band over the 24 ramps (0 when there is none), and step_mv. The log names the bit, the levels of the other two bits, the direction, the points and the channels of every ramp's band and of the widest, and ``ramps.csv`` in the run's folder gives the same for every ramp. The row address_band holds band_mv at 0 at every corner.

The step is 50 mV, 60 steps a ramp at 3.0 V and 1441 points in the run. A reading lies within one step of the true width, and every band wider than the step holds at least one point, but a band narrower than the step can fall between two points and read 0. The narrowest band of the design review was 64 mV (Design review, section "Review of the amux8 block", case A2).

Sweep settings
~~~~~~~~~~~~~~

Once the Schmitt triggers are in, the block is bistable inside each trigger's hysteresis, and the sign-off's HSPICE mode would solve each dc point afresh and could land on either branch or on the unstable solution between them. The deck therefore runs in ngspice's Spectre mode, as the ron decks do (section "On-resistance"), in which each point starts from the last and follows its branch. It also sets ``optran 1 0 0 0 0 0``, which turns off gmin stepping, source stepping and the transient operating point, so a point that Newton cannot reach from the last one voids the run instead of being solved afresh.

The deck reads a copy of the extracted netlist without its 2060 capacitors, which carry no current at dc. With them, each Newton iteration under ``.option klu`` cost three to four times as much, and the first operating point at ff -40 C failed plain Newton and gmin stepping and took 3371 iterations, against 40 without them. On one ff -40 C sweep at 100 mV steps the currents with and without the capacitors agreed within 3e-6. The deck also sets ``rshunt=1e12``, 1 pS from every node to ground. Without it, in the first ``signoff sim signoff/amux8.toml band``, on commit 23df6e9, Newton under KLU did not reach one point of the last ramp at tt -40 C from the one before, even with 1000 iterations. The same deck passed with ``rshunt=1e12``, with ``gmin=1e-11`` and with the default solver, which took about twice the CPU.

Cost
~~~~

The deck of ff -40 C took 6526 Newton iterations at about 1.7 ms each. About 2450 of them fall in the 24 transitions of the decoder and the channels' drivers, which cost about the same at any step, and the other points take 2.8 each, so the same deck took 4495 iterations with 100 mV steps and 10557 with 25 mV. Runs of the bench of commit 0762101 alone on one core, measured with ``/usr/bin/time`` one after the other, took 11.2 to 25.8 s of CPU (table below) against an allowance of 30 s. Run again straight after, the three fs corners took 12.4 to 16.9 s, so the load on the machine moved these figures by up to a half. With 40 mV steps (commit 206c9e7) the same runs took 15.3 to 26.4 s, and with 30 mV 21.2 to 23.4 s at three corners, which leaves too little for the triggers and for a slower machine.

Figures
~~~~~~~

``signoff sim signoff/amux8.toml band`` on commit 0762101 read the bands below, against 0, and the row fails at every corner because the block has no Schmitt triggers yet (``signoff/pending``). At 14 corners the widest band lies on a2 with a0 and a1 low, between channels 0 and 4, and at ss -40 C on a1 with a0 and a2 low, between channels 0 and 2, as wide as that of a2. Every combination of a1 and a0 reads the same band of a2 at each corner, a1 reads 100 to 150 mV and a0 50 mV, or 100 mV at sf 125 C. At fs -40 C every ramp of a0 read 0, so any band of a0 there is narrower than the step. Each band read the same rising and falling, except two ramps of a1 at tt 27 C, with a2 low, that read one step wider falling. The present block already depends a little on the direction there. Ramps of a1 with a0 and a2 low at tt 27 C in 10 mV steps, one of the whole extraction with the default solver and one as the bench runs it, both found two channels conducting from 1.31 to 1.41 V rising and from 1.30 to 1.41 V falling, and the bench's point at 1.30 V lies in that difference. The CPU in the sign-off's run is the bench's own figure with up to eight runs side by side, and alone is the run alone on one core.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 16 14 14

   * - corner
     - band_mv
     - widest band
     - points
     - CPU in the sign-off's run
     - CPU alone
   * - tt 27 C
     - 200
     - a2 rising, a0 and a1 at 0 V
     - 1.25 to 1.40 V
     - 14.9 s
     - 17.3 s
   * - tt -40 C
     - 150
     - a2 rising, a0 and a1 at 0 V
     - 1.25 to 1.35 V
     - 20.5 s
     - 18.2 s
   * - tt 125 C
     - 200
     - a2 rising, a0 and a1 at 0 V
     - 1.30 to 1.45 V
     - 22.4 s
     - 16.5 s
   * - ss -40 C
     - 100
     - a1 rising, a0 and a2 at 0 V
     - 1.30 to 1.35 V
     - 15.1 s
     - 15.4 s
   * - ss 27 C
     - 150
     - a2 rising, a0 and a1 at 0 V
     - 1.30 to 1.40 V
     - 14.1 s
     - 14.3 s
   * - ss 125 C
     - 200
     - a2 rising, a0 and a1 at 0 V
     - 1.30 to 1.45 V
     - 29.3 s
     - 15.5 s
   * - ff -40 C
     - 150
     - a2 rising, a0 and a1 at 0 V
     - 1.25 to 1.35 V
     - 13.0 s
     - 12.8 s
   * - ff 27 C
     - 200
     - a2 rising, a0 and a1 at 0 V
     - 1.25 to 1.40 V
     - 20.5 s
     - 12.8 s
   * - ff 125 C
     - 250
     - a2 rising, a0 and a1 at 0 V
     - 1.25 to 1.45 V
     - 14.5 s
     - 11.6 s
   * - sf -40 C
     - 150
     - a2 rising, a0 and a1 at 0 V
     - 1.15 to 1.25 V
     - 17.6 s
     - 11.2 s
   * - sf 27 C
     - 200
     - a2 rising, a0 and a1 at 0 V
     - 1.15 to 1.30 V
     - 20.7 s
     - 15.9 s
   * - sf 125 C
     - 250
     - a2 rising, a0 and a1 at 0 V
     - 1.15 to 1.35 V
     - 19.3 s
     - 19.5 s
   * - fs -40 C
     - 150
     - a2 rising, a0 and a1 at 0 V
     - 1.40 to 1.50 V
     - 18.0 s
     - 25.4 s
   * - fs 27 C
     - 150
     - a2 rising, a0 and a1 at 0 V
     - 1.40 to 1.50 V
     - 18.9 s
     - 25.8 s
   * - fs 125 C
     - 200
     - a2 rising, a0 and a1 at 0 V
     - 1.40 to 1.55 V
     - 17.9 s
     - 22.5 s

Tests
~~~~~

``tests/test_band.py`` runs the bench on behavioural stand-ins of amux8, decoders of B-sources whose literals switch at set levels, so that a band of known width appears for one bit and one combination of the others. The band must read within one step of the stand-in's at three places in the range and name its bit and channels, a band one step wide must read one step, and of two bands of 100 and 300 mV on two bits, in both orders, the wider must be read. A stand-in whose true literal of a2 rises at 1.62 V and falls at 1.18 V while its complement falls at 1.41 V must read a band of 230 mV falling and none rising. A missing netlist, a deck that ngspice rejects, an ngspice that exits with an error or writes nothing, a point without a solution, garbled, short or non-finite data, address levels other than those set, two channels at a rail address and a channel that does not conduct when addressed each fail the run.

On the extraction at ff -40 C the test compares the bench with a plain dc sweep of a2 from 0 to 3 V in 10 mV steps from its own source, a0 and a1 low and en high, in its own deck with the capacitors and the default solver, in Spectre mode, and with the same criterion. The two bands of a2 with a0 and a1 low must agree with the dense sweep within one step of the bench. In a run of the test on commit fad64a9 the bench read 150 mV (1.25 to 1.35 V) in both directions and the dense sweep 170 mV (1.23 to 1.39 V). The 27 tests took 49 s on one core, nearly all of it on the extraction.
