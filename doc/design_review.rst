Design review
=============

The plan of ``switch_sizer`` and ``amux8`` was given, with the requirements alone, to reviewers who had no part in it and who worked concrete failing cases. Each case below is stated in the project's terms, with its severity, the fix taken into the plan or the reason for none, and the test or run that covers it. A case whose cover is not built yet reads "open" with the issue or the step of the plan's order of work that adds it, and the part it waits for stands in ``signoff/pending``.

The cases R1 to R5 come from the design review of the first plan, whose figures are those reviewers' ngspice runs of a static gate at schematic level. The cases S1 to S3 come from a second review of the plan, found by reading the plan and the specification, and each was then run on the smallest circuit that shows it (see the probe runs below).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - With the 2.7 V on-resistance rows held at tt 27 C only, a gate of nfet 10/0.5 and pfet 40/0.5 would pass, although it reads 3132 Ohm at ss -40 C and 2.7 V against the 1500 Ohm limit. A gate of nfet 13/0.5 and pfet 250/0.5 meets 1267 Ohm there inside the leakage limit.
     - high
     - The rows ron_lowvdd and ron_yield_lowvdd hold at all 15 corners of the locked limits, and the sizer applies its 20 % margin on the 2.7 V peak at every corner.
     - signoff rows ron_lowvdd and ron_yield_lowvdd at every corner (open, step 4); the sizer's margin (open, issue 4)
   * - R2
     - Least-area sizing held at tt 27 C chooses nfet 11 to 13 um with pfet 32 to 34 um. Halving that nfet still reads 1265 to 1460 Ohm at tt 27 C and 2.7 V, so the two nfet faults would pass.
     - high
     - Follows from R1. The 2.7 V rows at every corner force a narrow nfet with a wide pfet, whose halved copy reads about 2.0 kOhm at ss -40 C. The sizer records the halved copy's predicted figures in ``sizes.toml`` and never chooses by them.
     - faults nfet_half_lowvdd and nfet_half_yield (open, step 4); the recorded prediction (open, issue 4)
   * - R3
     - A switching bench with a 300 Ohm and 35 pF load that reads break-before-make from the output voltage never sees a 2 ns break cross 80 % of the settled output, and shows a 2 ns overlap as it shows a 2 ns break.
     - high
     - bbm_ns is taken from the two channels' currents, with different input levels and a 100 Ohm load. An overlap gives a negative figure and a step with no crossing voids the run. The delay must leave 2 ns at ff -40 C, and a fault bypasses it.
     - switching bench at 15 corners and fault no_break_delay (open, step 5)
   * - R4
     - The ron bench at 10 mV steps over eight channels took 66 s a run, and the plan ran it about 137 times, over 150 CPU-minutes against 27 minutes of budget.
     - high
     - A 50 mV sweep refined at 5 mV around the peak, every supply of a Monte Carlo sample inside one ngspice process, stage times printed by ``.ci/run``, and a whole CI run timed on 2 cores before the whole amux8 lands. S1 makes each ron_mc run sweep eight channels, so its time must be taken again against this budget.
     - ``.ci/run`` prints the time of each stage; the 2-core run (open, step 4)
   * - R5
     - The kit's .noise of a fully-on ``nfet_g5v0d10v5`` (NaN at tt 27 C with the input at 0 V) would stand in ``signoff/pending`` for good and block every release, and a run-time rule that decides which misses are the kit's would excuse gamma = 2/3, whose 0.67 lies inside the kit's 0.1 to 0.8 band.
     - medium
     - A committed list of the .noise misses from one recorded run. ``make compare`` fails on any miss that is not listed and on a listed point that agrees. The Re(Z_out) and DC comparisons gate. Rows become out of reach only after analysis and three recorded attempts.
     - ``make compare`` and fault gamma_two_thirds against Re(Z_out) (open, issue 4)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - S1
     - The ron_mc bench sweeps only the far channel, which is the worst only for nominal devices. If each channel met 1500 Ohm in 97.5 % of samples, the bench would read about 39 of 40 and pass, while all eight channels pass together in 0.975^8 = 82 % of samples, about 33 of 40, so the yield row must fail. ``make mc`` would overstate the datasheet yield the same way.
     - high
     - In each sample, all eight channels are swept under the same mismatch draw. within_limit is 1 only when every channel's peak is within ron_limit, and the bench prints the largest peak. ``make mc`` does the same.
     - bench ron_mc and ``make mc`` (open, step 4 and step 6); probe run below
   * - S2
     - Break-before-make is measured with the old input at 2.0 V and the new at 1.0 V. With the old input at VDD its pfet conducts until its gate is about 1 V higher, and with the new input at 0 V its nfet starts about 1 V lower, so with rail inputs the break is about 1 ns shorter. A bench reading of 1.3 ns could pass the 1 ns row while the real break is 0.3 ns.
     - high
     - The switching bench also runs every combination of 0 and VDD on the old and new inputs and reports the least break over all. The break-before-make delay is sized for 2 ns at ff -40 C on that least break.
     - switching bench (open, step 5); probe run below
   * - S3
     - ``make compare`` checks only on-resistance and noise, at the 3.0 V corners, so leakage, off capacitance, injected charge, mismatch spread and the binding 2.7 V peak are never compared with a simulation. Leakage is not proportional to the nfet width: a per-um figure taken from a 13 um gate predicts too little for a 6.5 um one.
     - high
     - ``make compare`` also simulates the same gate's leakage, off capacitance, injected charge and mismatch spread, each against a stated tolerance, and compares the peak on-resistance at 2.7 V. The leakage model sums both devices' widths times their own per-um figures.
     - ``make compare`` (open, issue 4); probe run below

Probe runs of the second review
-------------------------------

The three cases were run on 2026-12-24 with ngspice 45 and the combined sky130A models, at schematic level, on static gates of the start sizes (nfet 12/0.5, pfet 280/0.5) unless noted. The decks of S1 and S2 and the script that runs them are in ``tests/cases/review/``, and the figures below are from one run of ``tests/cases/review/run.sh``.

S1 was run at ss -40 C and 2.7 V on 40 mismatch samples (``ss_mm``, seeds 1 to 40) of eight independent gates. The kit's mismatch of these devices moves the threshold only. The nominal peak is 1294 Ohm, and the per-channel peak has a mean of 1291 Ohm and a sigma of 31.7 Ohm. The worst of the eight channels averages 1339 Ohm against 1290 Ohm for channel 0 alone, and the largest peak seen is 1391 Ohm. All 40 samples meet 1500 Ohm on channel 0 and on all eight, because the limit lies about 6.6 sigma above the nominal peak. The case holds for the bench as planned, and it decides the count for a gate nearer the limit.

S2 was run at ff -40 C and 3.0 V on two gates sharing an output held by 100 Ohm to 1.5 V, with 1.5 ns gate edges and an ideal 2 ns stand-in for the delay, over every pair of old and new input levels in {0, 1, 2, 3} V. The planned pair (old 2.0 V, new 1.0 V) gives 2.87 ns of break, the longest of all. The least is 1.66 ns with the old input at 0 V and the new at 3.0 V, and the pair (3.0 V, 0 V) gives 1.76 ns. With rail inputs the break is thus about 1.2 ns shorter, as the case says, and the worst pair is the opposite of the one it names, so the bench must take every combination of 0 and VDD. The gate edges also push a current through the input sources of about a quarter of the old channel's settled current, which crossed no threshold here but can for an input near VDD/2, whose settled current is small.

S3 was run with the plan's probe of one static gate (``static_switch_window.sh``). At sf 125 C, nfet 13/0.5 with pfet 250/0.5 leaks 7.51 nA and nfet 6.5/0.5 with the same pfet leaks 5.08 nA. Halving the nfet removes 2.43 nA, so about 2.6 nA does not scale with the nfet width, and a per-um figure taken from the 13 um gate predicts 3.76 nA for the 6.5 um one, 26 % low.
