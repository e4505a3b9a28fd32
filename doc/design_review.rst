Design review
=============

The plan of ``switch_sizer`` and ``amux8`` was given, with the requirements alone, to reviewers who had no part in it and who worked concrete failing cases. Each case below is stated in the project's terms, with its severity, the fix taken into the plan or the reason for none, and the test or run that covers it. A case whose cover is not built yet reads "open" with the issue or the step of the plan's order of work that adds it, and the part it waits for stands in ``signoff/pending``.

The cases R1 to R5 come from the design review of the first plan, whose figures are those reviewers' ngspice runs of a static gate at schematic level. The cases S1 to S3 come from a second review of the plan, found by reading the plan and the specification, and each was then run on the smallest circuit that shows it (see the probe runs below). The cases I1 to I7 come from a review of the change to the injected-charge estimate that the sizing needed, and I8 from a later run on the extracted block. The cases A1 to A5 come from a review of the drawn amux8 at schematic level. The cases E1 to E12 come from a review of the switches redrawn in fewer, wider fingers. The cases P1 to P10 come from a review of the enclosures of the implants and of the thick-oxide marker and of their check.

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
     - signoff rows ron_lowvdd and ron_yield_lowvdd at every corner (open, step 4); the sizer applies the margin at all 15 corners (``switch-sizer size``, ``tests/test_sizing.py``), and ``make compare`` compares the 2.7 V peak at every corner
   * - R2
     - Least-area sizing held at tt 27 C chooses nfet 11 to 13 um with pfet 32 to 34 um. Halving that nfet still reads 1265 to 1460 Ohm at tt 27 C and 2.7 V, so the two nfet faults would pass.
     - high
     - Follows from R1. The 2.7 V rows at every corner force a narrow nfet with a wide pfet, whose halved copy reads about 2.0 kOhm at ss -40 C. The sizer records the halved copy's predicted figures in ``sizes.toml`` and never chooses by them.
     - faults nfet_half_lowvdd and nfet_half_yield (open, step 4); ``sizes.toml`` records the halved copy at 1855 Ohm at ss -40 C and 2.7 V (``make size``, ``tests/test_sizing.py``)
   * - R3
     - A switching bench with a 300 Ohm and 35 pF load that reads break-before-make from the output voltage never sees a 2 ns break cross 80 % of the settled output, and shows a 2 ns overlap as it shows a 2 ns break.
     - high
     - bbm_ns is taken from the two channels' currents, with different input levels and a 100 Ohm load. An overlap gives a negative figure and a step with no crossing voids the run. The delay must leave 2 ns at ff -40 C, and a fault bypasses it.
     - switching bench at 15 corners on the extracted block (least 6.84 ns at ff -40 C, ``make switching-full`` on commit 925c8b1; with the wider switch fingers 6.214 ns at ff -40 C and 13.284 ns at ss 125 C both with the first reading rule, CI of 0a787bd, and with the present one, ``make switching-full`` on commit b6d5be8), and fault no_break_delay, which read -0.56 to -1.05 ns at every corner; the delay is sized by ``switch-sizer break`` on the schematic of the whole block, which takes the break from the currents in the same way (least 4.52 ns at ff -40 C), and ``tests/test_bbm.py`` and ``tests/test_switching_bench.py`` read stand-ins of known timing
   * - R4
     - The ron bench at 10 mV steps over eight channels took 66 s a run, and the plan ran it about 137 times, over 150 CPU-minutes against 27 minutes of budget.
     - high
     - A 50 mV sweep refined at 5 mV around the peak, every supply of a Monte Carlo sample inside one ngspice process, stage times printed by ``.ci/run``, and a whole CI run timed on 2 cores before the whole amux8 lands. S1 makes each ron_mc run sweep eight channels, so its time must be taken again against this budget.
     - ``.ci/run`` prints the time of each stage; a whole run on two cores, of commit 7e873e9, took 1441 s (README, Tests); the ron and ron_mc benches still need their times taken (open, step 4)
   * - R5
     - The kit's .noise of a fully-on ``nfet_g5v0d10v5`` (NaN at tt 27 C with the input at 0 V) would stand in ``signoff/pending`` for good and block every release, and a run-time rule that decides which misses are the kit's would excuse gamma = 2/3, whose 0.67 lies inside the kit's 0.1 to 0.8 band.
     - medium
     - A committed list of the .noise misses from one recorded run. ``make compare`` fails on any miss that is not listed and on a listed point that agrees. The Re(Z_out) and DC comparisons gate. Rows become out of reach only after analysis and three recorded attempts.
     - ``make compare`` with the list ``tests/cases/compare/noise_misses.csv``; faults gamma_two_thirds and four_kt_over_r in signoff; ``tests/test_compare.py`` shows gamma = 2/3 failing against Re(Z_out)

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
     - ``switch-sizer break`` on the schematic (every combination of 0 and VDD and the plan's pair; least 4.52 ns at ff -40 C, both inputs at VDD) and ``tests/test_bbm.py``; the switching bench runs the pair at VDD in CI and every pair in ``make switching-full``, where the pair at VDD held the least at all 15 corners, 0.35 to 0.55 ns under the others (amux8 reference, section "Benches"); probe run below
   * - S3
     - ``make compare`` checks only on-resistance and noise, at the 3.0 V corners, so leakage, off capacitance, injected charge, mismatch spread and the binding 2.7 V peak are never compared with a simulation. Leakage is not proportional to the nfet width: a per-um figure taken from a 13 um gate predicts too little for a 6.5 um one.
     - high
     - ``make compare`` also simulates the same gate's leakage, off capacitance, injected charge and mismatch spread, each against a stated tolerance, and compares the peak on-resistance at 2.7 V. The leakage model sums both devices' widths times their own per-um figures.
     - ``make compare`` (leakage, off capacitance, injected charge, mismatch spread and the 2.7 V peak, each with a stated tolerance); ``tests/test_switch.py`` for the per-device leakage; probe run below

Probe runs of the second review
-------------------------------

The three cases were run on 2026-12-24 with ngspice 45 and the combined sky130A models, at schematic level, on static gates of the start sizes (nfet 12/0.5, pfet 280/0.5) unless noted. The decks of S1 and S2 and the script that runs them are in ``tests/cases/review/``, and the figures below are from one run of ``tests/cases/review/run.sh``.

S1 was run at ss -40 C and 2.7 V on 40 mismatch samples (``ss_mm``, seeds 1 to 40) of eight independent gates. The kit's mismatch of these devices moves the threshold only. The nominal peak is 1294 Ohm, and the per-channel peak has a mean of 1291 Ohm and a sigma of 31.7 Ohm. The worst of the eight channels averages 1339 Ohm against 1290 Ohm for channel 0 alone, and the largest peak seen is 1391 Ohm. All 40 samples meet 1500 Ohm on channel 0 and on all eight, because the limit lies about 6.6 sigma above the nominal peak. The case holds for the bench as planned, and it decides the count for a gate nearer the limit.

S2 was run at ff -40 C and 3.0 V on two gates sharing an output held by 100 Ohm to 1.5 V, with 1.5 ns gate edges and an ideal 2 ns stand-in for the delay, over every pair of old and new input levels in {0, 1, 2, 3} V. The planned pair (old 2.0 V, new 1.0 V) gives 2.87 ns of break, the longest of all. The least is 1.66 ns with the old input at 0 V and the new at 3.0 V, and the pair (3.0 V, 0 V) gives 1.76 ns. With rail inputs the break is thus about 1.2 ns shorter, as the case says, and the worst pair is the opposite of the one it names, so the bench must take every combination of 0 and VDD. The gate edges also push a current through the input sources of about a quarter of the old channel's settled current, which crossed no threshold here but can for an input near VDD/2, whose settled current is small.

S3 was run with the plan's probe of one static gate (``static_switch_window.sh``). At sf 125 C, nfet 13/0.5 with pfet 250/0.5 leaks 7.51 nA and nfet 6.5/0.5 with the same pfet leaks 5.08 nA. Halving the nfet removes 2.43 nA, so about 2.6 nA does not scale with the nfet width, and a per-um figure taken from the 13 um gate predicts 3.76 nA for the 6.5 um one, 26 % low.

Review of the injected-charge estimate
--------------------------------------

The first sizing with the abrupt-edge bound of injected charge (half of each channel's charge plus its overlap charge) found no gate that met both the 20 % margin at 2.7 V and the 30 % margin on charge. The plan was changed to estimate the charge at a 2 ns ramp of both gates, with the channels pulling the load back while they conduct, and the change was given with the requirements alone to a reviewer who had no part in it. The reviewer ran each case in ngspice on a static gate of nfet 14/0.5 um with pfet 32 x 10/0.5 um (ngspice 45, combined sky130A models, 3.0 V, 10 pF). The change as first proposed required the drivers to give edges no slower than 2 ns, compared only at inputs 0, VDD/2 and VDD with a 30 % tolerance, and grew the pfet grid to 48 fingers.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - I1
     - With slow edges the worst input level lies inside the range. With the 2 ns ramp it is at 2.25 to 2.5 V at every corner and reads 6 % to 17 % above the largest of 0, VDD/2 and VDD (0.330 pC at 2.25 V against 0.297 pC at VDD, fs 125 C).
     - high
     - The model takes the largest magnitude over 25 levels from 0 to VDD in the sizer and in ``make compare``, which also simulates the model's worst levels. The injection bench must sweep the input.
     - ``tests/test_sizing.py``; ``make compare``; the injection bench steps in0 over 25 levels from 0 to VDD and refines about the largest (amux8 reference, section "Benches")
   * - I2
     - "Edges no faster than 2 ns" has no defined measure and nothing checks it. A real inverter's edge at the pfet gate varies with the input level and spans 2.1 to 3.4 ns over the corners, yet such a driver injected less than the 2 ns ramp at every corner.
     - high
     - The edge requirement is dropped. ``make compare`` simulates the gate driven by the inv33 pair of ``sizes.toml`` at every corner, and the 2 ns estimate may fall short of it by 5 % at most. The drivers of the block are that pair. The injection row on the extracted block stays the final check.
     - ``make compare`` (on the committed gate the driven charge is up to 0.7 % over the estimate at ff and fs -40 C and under it at the other corners); every channel of ``amux8`` drives its switch with that pair, the pfet gate first (amux8 reference, section "Gate drivers")
   * - I3
     - Slow drivers cost break-before-make, most at the slow corners. With zero delay the break of a gate whose drivers were slowed read -2.22 ns at ff -40 C and -4.86 ns at ss 125 C.
     - high
     - The delay is sized with the real drivers on the least break over every rail combination at all 15 corners, not at ff -40 C alone.
     - ``switch-sizer break`` at all 15 corners on the schematic with the real drivers (least 4.52 ns at ff -40 C, 9.81 ns at ss 125 C); switching bench at 15 corners on the extracted block (least 6.84 ns at ff -40 C, 13.75 ns at ss 125 C) and fault no_break_delay
   * - I4
     - Only the pfet gate's edge matters for this gate. A 0.1 ns nfet-gate edge with a 2 ns pfet-gate edge raised the worst charge by at most 2 %.
     - medium
     - Not taken. The model ramps both gates, and the driven comparison covers the real nfet-gate edge.
     - ``make compare``
   * - I5
     - The premise overstated the problem. For nfet 14/0.5 um, 24 pfet fingers of 10 um met the 2.7 V margin with 0.430 pC at an abrupt edge, and the 48-finger grid added only gates that failed.
     - medium
     - The premise came from the sizer's first fast path, which summed each device's share of the charge and read 0.363 pC where the model gave 0.234 pC. The fast path now settles the charge of every pairing it needs. The 48-finger grid is kept because the chosen pfet of 47 x 5 um needs it.
     - ``tests/test_sizing.py`` (fast path against the model; pfet inside the grid)
   * - I6
     - ``make compare`` simulated the same ramps the estimate assumes, with a tolerance equal to the whole 30 % margin, so it proved neither the drivers nor the worst level.
     - medium
     - The injection tolerance is 15 %, taken at the worst level of each corner, and the driven comparison is added. Only the worst magnitude is compared, so small charges need no floor.
     - ``make compare``; ``tests/test_compare.py``
   * - I7
     - The requirement named no supply. At 3.6 V the worst charge was 0.363 pC at ff 125 C, over the 0.35 pC margin and under the 0.5 pC limit.
     - low
     - Every figure in ``sizes.toml`` names its supply (3.0 V). The datasheet gives the 3.6 V charge as a typical value.
     - ``sizes.toml``; datasheet (open, step 7)
   * - I8
     - From a 1 kOhm source more than 0.5 pC stays on 10 pF. The bench drives in0 from 0 Ohm.
     - medium
     - The reference names the ideal source; the specification names none.
     - amux8 reference, "Charge injection"

What held when checked: the reviewer reproduced the edge table at fs 125 C exactly, the fast-edge limit matched the abrupt figure, a skew of -1 to +1.5 ns between the two gates moved the worst charge by under 3 %, and the 2 ns ramp kept the 32-finger gate between 0.289 and 0.335 pC over the corners. The en-falling path against an address change was not run.

Review of the amux8 block
-------------------------

The drawn block was given, as its schematic netlist with the requirements and the plan, to a reviewer who had no part in it. The reviewer ran each case in ngspice on that netlist (ngspice 45, combined sky130A models), with the output held by 100 Ohm to VDD/2 unless stated. An edge of *t* ns below is a straight ramp from one rail to the other in *t* ns.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - A1
     - Slow address edges close the break and then overlap. At ff -40 C and 3.0 V, from channel 4 to channel 0 with the old input at 3.0 V and the new at 0 V, the break reads 4.01 ns with a 20 ns edge, 0.74 ns at 80 ns, -0.40 ns at 100 ns and -52.2 ns at 1000 ns, when 24.4 mA leaves the 3.0 V source against 11.8 mA settled. The other bits and ss 125 C fail the same way at 100 to 300 ns, and at 3.6 V the break is 0.90 ns with a 40 ns edge.
     - high
     - Each of a0, a1 and a2 enters through an inverting Schmitt trigger (``schmitt33``), and both polarities of a bit are taken from its output.
     - ``tests/test_address_edges.py`` on the schematic (3.418 ns with a 150 ns edge at ff -40 C, commit 27c57b0); the row break_before_make_ramps on the extracted block at 15 corners, 1 us ramps of each bit both ways (least 4.837 ns at ff -40 C, ``signoff sim`` on commit c42b47a)
   * - A2
     - The same cause at DC. An address bit held inside a band of 64 to 241 mV over the 15 corners at 3.0 V keeps two channels on, widest on a2. At ff -40 C the new channel turns on when a2 passes the nand3's switching point (1.23 V) and the old one turns off only when a2 passes the inverter's (1.40 V). The band is 285 mV at ff -40 C and 3.6 V.
     - high
     - The fix of A1. Taking both polarities from one inverter narrowed the band to 4 to 17 mV, and the Schmitt copy showed none at the six conditions run.
     - ``tests/test_address_edges.py`` on the schematic (no level of a2 at ff -40 C, swept up and down in 5 mV steps, commit 27c57b0); the row address_band on the extracted block at 15 corners (no band at any corner in 5 mV steps, ``signoff sim`` on commit 6ac8577; 5 to 20 mV with the fault no_schmitt)
   * - A3
     - The planned checks cannot see A1 or A2. The switching bench as written steps the address with sharp edges and read 4.52 ns at ff -40 C, and a static decode at the rails reads no error.
     - medium
     - The switching bench takes a 1 us ramp of each bit in both directions from channel 0 with ``ramps=1``, judged at every corner by the row break_before_make_ramps, and the band bench sweeps each bit in DC with the others at every combination of the rails, judged by the row address_band, which the fault ``no_schmitt`` must fail. The ramps run at the corners' 3.0 V, not at 3.6 V, to hold the sign-off's CPU.
     - rows break_before_make_ramps and address_band; fault no_schmitt
   * - A4
     - A skew or glitch of the address longer than the delay lets an unaddressed channel conduct. From channel 3 to 4 with a2 late by 8 ns, channel 0 reached its full current for 3.35 ns, and a 4.5 ns pulse on a0 at 3.6 V brought channel 1 to 0.79 of its settled current. A 2 ns glitch on the address holds the selected channel off for about 6 ns.
     - low
     - The behaviour follows from the design. The datasheet must give the largest address skew and glitch, from the least delay (about 4.5 ns at 3.0 V and 3.3 ns at 3.6 V, ff -40 C).
     - datasheet (open, step 7)
   * - A5
     - Near VDD/2 the 10 % current threshold is crossed by the charge that the gate edge pushes through the input source, before the new channel conducts. With inputs of 1.55 V and 1.45 V at ff -40 C the break reads 3.88 ns, against 4.52 ns at the bench levels. At the rail levels the break is 4.52 ns (VDD and VDD), 4.84 ns (0 and VDD) and 5.42 ns at 2.0 V and 1.0 V, so rail inputs shorten it by about 0.9 ns, not 1.2 ns as the plan says.
     - low
     - The bench levels stay as planned, since the error makes the figure shorter.
     - switching bench; at first the bench took the new channel's last rise above a tenth, because in ``make switching-full`` on commit 975b33c the address edge's displacement current into a new input at 1.0 V passed a tenth 0.11 ns after the step from channel 7 to 0 at ss 27 C and the first rise read an overlap of 0.87 ns. That reading hid overlaps (case D1 of the plan's review), and the bench now takes the first rise and reads such a current as conduction unless it gives its charge back (section "Review of the break reading rule")

What held when checked: with 0.2 ns edges the least break over 26 steps was 4.52 ns at ff -40 C and 10.25 ns at ss 125 C at 3.0 V, 3.32 ns at ff -40 C and 3.6 V and 5.50 ns at ff -40 C and 2.7 V, and no step missed a crossing. An address that changes back before the delay has run out, en falling with an a0 step and a 0.3 ns pulse on en left no overlap. With the real drivers and en falling, the injected charge was at most 0.252 pC at 3.0 V (ff 125 C, input 2.5 V) and 0.304 pC at 3.6 V. Leakage at 125 C was at most 7.89 nA at 3.0 V and 9.33 nA at 3.6 V, without the junctions that extraction adds. The peak on-resistance was at most 437 Ohm at 3.0 V and 1209 Ohm at 2.7 V, the noise at most 2.13 nV per root hertz, the off-isolation at least 94.5 dB, and a static decode found no error at any corner.

Third review
------------

After the tool and the whole amux8 were built, the cost of simulating the block as extracted with wire resistance was measured, and the changed plan (budget, bench forms, Schmitt-trigger address inputs, the sizer's command-line spec, the noise study, Monte Carlo on dask.distributed) was given with the requirements to one reviewer who had no part in it. The reviewer ran two cases in ngspice on the extracted netlist and at schematic level, and read the sign-off command's fault runner. The cases C1 and C2 are the measurements that started the change.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - C1
     - The benches as first planned cost about 15 CPU-hours per CI run on the rc extraction of 16011 resistors: 80 ms a dc point, 69 s an 80 ns transient with the default solver, 8 to 12 s to load, a 25-level injection sweep, every switching step at every level pair, and 1200 ron_mc runs.
     - high
     - Cost rules and a CPU allowance for each bench. Transient decks set ``.option klu``. One run per corner holds every case of a bench. The layout is made to extract to fewer resistors.
     - the layout now extracts to 7650 resistors (amux8 reference, section "Extraction cost"); the ron and ron_mc decks leave ngspice's HSPICE mode, in which every dc point was an operating point from scratch, and the CPU per run of each bench is given in the amux8 reference, section "Benches"; in the CI of commit 372c6a2 the leakage and injection runs kept inside their allowances of 15 s and 100 s and some ron_mc runs took up to 17.9 s against 13 s (``signoff/pending``); the switching bench keeps its 20 steps in one chained transient with gear integration and takes 34 to 37 s of CPU a run against 60 s
   * - C2
     - The first rewrite of the budget allowed 100 minutes of CI, which breaks the requirement that CI ends within 60 minutes.
     - high
     - The budget is 60 minutes on 8 cores, and the README states that a 2-core machine cannot hold the locked rows in that time.
     - a whole ``.ci/run`` of commit b4ccc45 took 2840 s on 8 cores with other work on three of them (README, Tests)
   * - B1
     - signoff plants each fault on one core (8 cores among 8 faults) and simulates its row whole under a 60-minute time-out. nfet_half_yield then needs 600 ron_mc runs on one core, about 2 hours, and would fail CI on every landing as a time-out.
     - high
     - Faults are budgeted on one core each. nfet_half_yield is planted only with ``--release`` and stands in a 'tool:' row, and in every CI the same patch is caught by the Monte Carlo driver at ss_m40 and 2.7 V.
     - nfet_half_lowvdd is planted in CI; nfet_half_yield has ``release = true``, and its release run is recorded in its row of ``signoff/pending``; its CI stand-in comes with the Monte Carlo driver (open)
   * - B2
     - A whole CI of 94 minutes on 8 cores takes over 6 hours on 2 cores.
     - high
     - Same as C2.
     - README, Tests
   * - B3
     - One ron_mc sample at ss -40 C and 2.7 V with a 100 mV coarse sweep and nine 5 mV points per channel took 64 CPU-seconds, because every new address or sweep start costs an operating point of 2 to 3 s. Its 20 mV window around the coarse maximum at 1.40 V missed channel 7's peak at 1.365 V and read 1019 Ohm against 1044 Ohm (2.4 % low).
     - high
     - One state source steps every address and level in one dc sweep, and each window is centred on the sizer's predicted peak level and spans at least half the coarse step on each side of the coarse maximum.
     - the ron_mc bench centres each channel's coarse window on the model's peak level and refines over 25 mV on each side of the coarse maximum; ``tests/test_ron.py`` compares every channel's peak under one ss -40 C draw with a 5 mV sweep from 0 to VDD of the same draw, within 0.5 %; the single state source was tried twice and dropped, and each channel pays two operating points (amux8 reference, section "Benches")
   * - B4
     - The least break of the committed schematic is on the step from channel 4 to 5, because a0's true literal decodes before its complement releases. Schmitt triggers that give the complement first reverse that order, so a CI subset argued on today's block would miss the new least break.
     - medium
     - The CI switching bench may drop level combinations but never an address step, and ``make switching-full`` runs whenever the address path changes.
     - switching bench and ``make switching-full``, which must be run again whenever the address path, the gate drivers or the switch change; on commit 925c8b1 the CI subset and every step and level pair agreed exactly at all 15 corners (amux8 reference, section "Benches")
   * - B5
     - At sf 125 C the committed gate leaks 7.33, 8.02, 8.73 and 9.47 nA at 2.7, 3.0, 3.3 and 3.6 V, so a gate accepted at the 15 % margin at 3.0 V reaches the 10 nA limit at 3.6 V. A single worst-case supply on the command line judges leakage and charge at the low end of a sagging rail, where both are least, and a supply above the fitted grid is used without notice.
     - medium
     - The sizer's command line takes the least and the greatest supply, judges on-resistance at the least and leakage and charge at the greatest, and refuses a supply or input range outside the fitted grid.
     - ``switch-sizer size`` (open, step 8)

Review of the wider switch fingers
----------------------------------

The switches were redrawn in fewer, wider fingers to cut the cost of simulating the extracted block (Design review of the plan, case D2), with a fitted width of 30 um beside 5 and 14 um and a sizer that takes the gate of fewest device instances. The plan, the sizes before and after and the cost figures of the change were given to one reviewer who had no part in it. The reviewer ran single gates in ngspice 45 at schematic level with the combined sky130A models, each finger an instance of its own, and had no extracted netlist. The switch gates were driven by two ``inv33`` in series, as the reviewer assumed the drivers to be wired.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - E1
     - From the given figures alone, a ron_mc run 29 % cheaper leaves the whole CI at about 236 CPU-minutes, over the 180 allowed, since the CI of bb4352a took 283 CPU-minutes with 161 of them in ron_mc. One deck run alone also read 10.6 s where the CI's runs took 16.1 s.
     - high
     - A whole CI run on a clean clone of the new sizes is measured, and ``.ci/run`` prints its CPU-minutes beside the stage times.
     - ``.ci/run`` on a clean clone of commit c8f637d took 167.8 CPU-minutes and 1851 s on 8 cores, in which the 600 ron_mc runs took 5304 s at a median of 8.8 s (README, Tests); the aim of 120 CPU-minutes is not met
   * - E2
     - On one channel with the bench's load at ff -40 C and 3.0 V, the nfet gate load rose from 23 to 368 fF and the pfet gate load from 317 to 564 fF on the same ``inv33`` drivers. The old channel's last fall below a tenth came 2.08 ns after its select edge with its input at 0 V (1.03 ns before), so the least break falls by about 0.8 ns and the worst old input moves from VDD to 0 V, against the argument by which the CI bench leaves out level pairs.
     - high
     - ``make switching-full`` was run on the new block. The CI pass now takes the old input at 0 V and the new at VDD, and the argument for the pairs it leaves out was written again.
     - ``make switching-full``: the former CI pass at VDD and VDD read 0.10 to 0.44 ns above the least of every step and level at 11 corners, and on commit 672cea9 the new CI pass equals the least of every step and level at 14 corners and lies 0.051 ns above it at ff 125 C; the least break is 6.21 ns at ff -40 C against 6.84 ns before (amux8 reference, section "Benches")
   * - E3
     - With the ``inv33`` drivers at sf 125 C and 3.0 V the pfet gate rises in 1.97 ns and the nfet gate falls in 2.45 ns and settles 3.8 ns after the select edge. The worst charge is 0.266 pC with the drivers against 0.335 pC for the sizer's 2 ns ramp, but at an input of 0 V the drivers give -0.26 pC against -0.15 pC, 70 % more. The gate sits 0.6 % above its injection margin.
     - medium
     - None in this change. The worst level is what the row and ``make compare`` judge, and the drivers inject 31 % less than the estimate there at every corner. A check level by level needs a driver model in the sizer.
     - ``make compare`` (injection_driver, worst level); open
   * - E4
     - The halved nfet (4 x 15/1 um) peaks at 1573 Ohm at ss -40 C and 2.7 V at schematic level, about 1590 Ohm with wiring, only 6 % over 1500 Ohm, while the sizer predicts 1666 Ohm. An nfet at 54 % of its width passes the row.
     - medium
     - None to the sizer, which never chooses by the fault. The fault is planted in CI and its figure is recorded.
     - fault nfet_half_lowvdd in the CI of commit c8f637d read 1604.9 Ohm at ss -40 C and 2.7 V against 1500 Ohm, 7 % over, and was caught at that corner alone; the sizer predicts 1666 Ohm
   * - E5
     - The kit's models are binned. At the peak the pfet conducts 12 % less per um at 20 um than at 14 um and the same from 20 to 30 um, so the 1/W blend between 14 and 30 um reads the peak 1.3 % low for the chosen 17 um finger and up to 2.9 % low at 20 um. For the nfet at L = 1 um the blend between 5 and 14 um reads up to 9.8 % low at 7 um.
     - medium
     - None in this change. ``make compare`` holds the chosen gate within 10 % at every corner. Fits at the kit's bin edges come with the fits that cover narrow fingers (issue 19).
     - ``make compare``; open
   * - E6
     - The given figures do not separate instances from resistors as the cost, since both fell by 29 % with the deck time. The instance-first rule took 2.7 times the gate area and gate capacitance for 19 instances less a channel.
     - medium
     - None. ``make cost`` gives the instances, resistors and CPU of each bench before and after, and the amux8 reference gives both.
     - ``make cost`` (amux8 reference, section "Extraction cost")
   * - E7
     - The block grew from 17009 to 22480 um2 and from an aspect of 2.8 to 5.3, over the 20000 um2 of the stretch row area.
     - low
     - None in this change. The stretch row stands unmet in ``signoff/pending``.
     - stretch row area; open
   * - E8
     - At sf 125 C and 3.0 V the output's leakage per off channel rose from 4.76 to 6.95 nA, so the 41 nA of the plan becomes about 60 nA, and isolation through the devices with their drivers fell from 94.5 to 83.3 dB.
     - low
     - The amux8 reference gives the new figures of the sign-off. The datasheet is not built yet.
     - leakage and isolation benches; datasheet (open, step 10)
   * - E9
     - One instance with nf= reads the peak 1 % lower than separate finger instances, with means of 1069 and 1079 Ohm in 100 mismatch samples.
     - low
     - None. ``make compare`` draws every finger as an instance of its own.
     - ``make compare``
   * - E10
     - From 3.0 to 3.6 V an L = 0.5 um gate leaks 18 % more at sf 125 C and the L = 1 um gate 2.7 % more, while the leakage fit is taken at 3.0 V.
     - low
     - Same as case B5.
     - ``switch-sizer size`` (open, step 8)
   * - E11
     - The sizer's grid grew 6.8 times and the size check in CI was not timed.
     - low
     - The stage times of ``.ci/run`` give it.
     - size-check took 59 s in the CI of commit c8f637d, against 10 s before the grid grew
   * - E12
     - The kit marks the pfet's matching coefficient as estimated, and the pfet's share of the conductance at the peak rose from 27 to 54 %.
     - low
     - The datasheet states it.
     - datasheet (open, step 10)

What held when checked: at ss -40 C and 2.7 V the new gate peaked at 1079 Ohm without wiring against the sizer's 1104 Ohm, and at 3.0 V at 179 Ohm against 180 Ohm. In 100 mismatch samples the sigma of the peak was 12.4 Ohm against the sizer's 12.9 Ohm. At sf 125 C the gate leaked 8.28 nA at 3.0 V and 8.50 nA at 3.6 V, where the old gate leaked 9.61 nA. With the drivers the injected charge stayed at or below 0.266 pC over the 13 corners whose runs finished. In 200 mismatch samples of the halved gate the least peak was 1510 Ohm, so no sample passes. At ss 125 C and 2.7 V t_on fell from 7.9 to 6.8 ns and t_off rose from 2.1 to 3.1 ns.

Review of the break reading rule
--------------------------------

The switching bench first read the old channel off at its first fall below a tenth and the new one on at its last rise, which hid a second turn-on of the old channel and an early turn-on of the new one (Design review of the plan, case D1). Its replacement took the old channel's last fall and the new channel's first rise and judged each other pulse above a tenth by the charge it kept over 1 ns either side of it, setting aside a pulse that gave back three quarters of its charge or kept at most 0.05 ns of the settled current. That rule and the plan's definition of the switching row were given to one reviewer who had no part in them. The reviewer ran 12 decks of the bench on behavioural stand-ins, each channel a current source whose conduction and coupled current followed pwl sources, so that the true reading was known by construction. The times below are after the address edge, and a charge is given in ns of the settled current. Every case was run except the 1 us ramp of F8 and the direction of the error in F11, which were reasoned.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - F1
     - The old current was read only up to 27.8 ns, 5 ns before the new channel's reading. A second turn-on of the old channel from 29.0 to 31.1 ns read a break of 2.10 ns where the channels overlapped for 25 ns.
     - high
     - Every channel is read up to the new channel's reading, 12.2 ns before the end of the period and 0.2 ns before the inputs of the next step move. The last 12.2 ns of a period are still not read, because a moving input drives current through every off switch.
     - ``test_old_channel_conducting_late_in_the_period_reads_overlap``
   * - F2
     - Pulses that kept all their charge but less than 0.05 ns of it were set aside: the old channel at 15 % for 0.25 ns read 2.10 ns against a true overlap of 2.77 ns, and the new channel at 20 % for 0.15 ns read 2.10 ns against 0.93 ns.
     - high
     - The bound on the kept charge is dropped. A pulse that keeps its charge conducts at any size, as the plan asks.
     - ``test_short_conduction_that_keeps_its_charge_reads_overlap``
   * - F3
     - The 1 ns spans took charge from lobes that belonged to other events. A real second turn-on 0.6 ns after the old channel's own turn-off lobe read 0.37 ns against an overlap of 0.88 ns, and one followed 0.15 ns later by a coupled pair read 2.10 ns against an overlap of 1.80 ns.
     - high
     - A pulse is judged only with the lobes of either sign that adjoin it with less than 0.2 ns inside the band of plus and minus a tenth between them, and never with a lobe before the previous pulse.
     - ``test_conduction_apart_from_a_coupled_pair_is_read`` (a coupled pair 0.3 ns after a real pulse)
   * - F4
     - A coupled pulse whose return lobe came more than 1 ns later read as conduction: a gate glitch 1.3 ns wide on a new input read -0.095 ns, and a return 2.3 ns later read -1.65 ns, where the true break was 2.10 ns.
     - medium
     - None. Such a pulse still reads as conduction, now beyond 0.2 ns, and shortens the break or voids the run. It can never hide an overlap.
     - ``test_glitch_returning_its_charge_late_reads_break``, an expected failure listed in ``signoff/pending`` (return 0.5 ns later, -1.80 ns against 3.0 ns)
   * - F5
     - A coupled pulse that ran into the new channel's turn-on read the turn-on early: -0.24 ns against a true break of 0.30 ns.
     - medium
     - None, for the same reason as F4.
     - ``test_coupled_pulse_running_into_the_turn_on_reads_break``, an expected failure listed in ``signoff/pending`` (2.61 ns against 3.0 ns)
   * - F6
     - A slow fall with a ripple of 0.03 of the settled current and 0.3 ns period was set aside pulse by pulse, each keeping 0.009 to 0.036 ns, so the off time read at the first dip. The step read 2.056 ns, a pass, against a true 0.99 ns.
     - high
     - Fixed with F2: each ripple that keeps its charge conducts, so the old channel is off at its last fall.
     - ``test_chatter_on_a_slow_fall_is_off_at_its_last_fall``
   * - F7
     - Plain readings voided the run: conduction that kept between 0.05 and 0.1 ns, real glitches whose lobes gave back half the charge, a coupled lobe of -0.5 inside the old channel's last nanosecond of conduction, and a current held at a tenth with a ripple, which passed 40 pulses.
     - medium
     - With F2 and F3 the first and the third read. A group that gives back between a quarter and three quarters of its charge still voids the run, since a reading would need the gate drive, which the extracted netlist names after layout coordinates. A ripple about a tenth joins into one group when its dips last less than 0.2 ns.
     - ``test_pulse_is_judged_by_the_charge_it_keeps``
   * - F8
     - An address step whose currents creep over 20 ns failed the settling check and voided the run, where the true reading was an overlap of 1.0 ns. A 1 us ramp puts the switching far outside a 45 ns period, and the walk holds no ramp step.
     - medium
     - With ``ramps=1`` the bench takes six ramp steps of 1 us with a period of 1045 ns each and reads them by the same rule in a window of 1032.8 ns. A creep that outlasts its settling span still voids the step.
     - ``test_ramps_read_the_break_where_the_bit_crosses_the_threshold``; row break_before_make_ramps
   * - F9
     - The bound of 0.05 ns was a share of each step's settled current, so the same coupled edge read differently at each level pair: with 20 aF the full run's least break was 1.84 ns against 2.10 ns in CI.
     - medium
     - Fixed with F2.
     - ``make switching-full`` against CI at 15 corners
   * - F10
     - A channel whose settled current read exactly 0 A passed the settling check, and the deck divided by zero and went on with stale vectors.
     - low
     - A reading of 0.1 nA or less voids the step.
     - ``test_channel_carrying_no_current_at_all_voids_the_run``
   * - F11
     - Crossings are interpolated between time points up to 5 ns apart. An exponential decay from no pwl corner was sampled 1.3 ns apart at its crossing and read off 0.14 ns late.
     - low
     - None. The deck's least step is compared with the same step run alone with 20 ps time steps, within 0.1 ns.
     - ``test_least_break_matches_the_step_alone``; the stand-in case stands in ``signoff/pending`` (``plan:miss:switching_slow_gate_stand_in``)
   * - F12
     - Channels other than the old and the new were not read. Channel 7 at its full current for 1.1 ns inside the break of the step from 1 to 0, or while channel 1 still conducted, read 2.10 ns.
     - medium
     - Every channel is read in every step against the current it would carry at its input's level, and the break is the least time between the conduction of any two channels.
     - ``test_third_channel_conducting_sets_the_break``

What held when checked: the rule read 2.10 ns on all 20 steps of an undisturbed stand-in, set aside a coupled pair whose lobes came 1.0 ns apart, read a creep that fitted inside the window as an overlap of 1.20 ns, and read the same breaks with channel conductances from 0.1 nS to 1 uS. At 10 mS the output moved towards the new input during an overlap, which the plan's definition allows.

Review of the enclosures
------------------------

A stricter checker reported 15 rules that the sign-off's drc does not show: psdm flush with the ends of each logic cell's p-tap (psd.5a), and hvi 0 to 0.125 um from the p-tap and from the switch rings (diff/tap.22). The change moves the p-tap 0.18 um in from the cell's bottom and sides, draws hvi at least 0.18 um beyond every diffusion and tap, and adds ``make check-enclosures``. The change, the filed items and the rules were given as a plan to one reviewer who had no part in them. The reviewer built cut-down layouts with klayout.db and ran them through copies of the kit's two KLayout decks with their front-end rules on, and through a model of the check written from the plan, since the check itself was not shown. Whether the drawn cells hold the layouts of P2 to P4 was reasoned, not run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - P1
     - With the p-tap moved to 0.18 to 0.35 um and psdm left at its old top of 0.42 um, psdm encloses the tap by 0.070 um above it, in the kit's deck and in the model of the check.
     - high
     - None needed. A logic cell's psdm is drawn to 0.125 um above the p-tap's top, so it moved with the tap to 0.475 um.
     - ``make check-enclosures`` in CI (psd.5a)
   * - P2
     - An n+ diffusion 0.27 um above the old p-tap stands 0.215 um from the moved one, under difftap.3, which the check does not measure.
     - high
     - None needed. Every logic cell's nfets are placed from the p-tap's top, so they moved with it.
     - a run of the kit's ``sky130A.lydrc`` with its front-end rules on, on the eight layouts of commit f96ae22: no difftap.3 item
   * - P3
     - A switch placed by its grown bounding box against a logic cell leaves gaps of 0.055 um in psdm and the n-well, under their spacing rules, and the check passes.
     - medium
     - None. No cell abuts the switch, and the block leaves 2 um between the switch and the logic of its row.
     - none
   * - P4
     - A logic cell with a diffusion 0.125 um from its side grows its marker 0.055 um past the row template, so cells placed side by side open their rails, implants, well and marker, and the check passes.
     - medium
     - ``layout/cells.py`` stops with an error when a logic cell's marker or any shape would pass its row template.
     - ``test_row_cell_keeps_its_marker_inside_the_template``
   * - P5
     - A switch whose nsdm lies on 93/20 has no implant over its n+ ring. The check read nsd.5a as not applicable and passed.
     - medium
     - Every layout must carry psdm, nsdm and hvi, or the check cannot run, and the line cover reports diffusion or tap under neither implant.
     - ``test_check_that_cannot_run_fails``, ``test_tap_outside_a_layer_fails_cover``
   * - P6
     - A tap 0.10 um outside hvi and a tap far from it pass, because the check measures only what lies under hvi.
     - medium
     - The line cover reports every piece of diffusion or tap outside hvi.
     - ``test_tap_outside_a_layer_fails_cover``
   * - P7
     - A check that takes its limits as database units passes every planned test, and at a database unit of 0.0005 um reads an enclosure of 0.070 um as no shortfall.
     - medium
     - The limits are given in um and converted by each layout's database unit.
     - ``test_limit_is_taken_in_the_layout_units``
   * - P8
     - Exit status 1 means a shortfall, and Python also exits 1 on an uncaught crash, such as a missing klayout module.
     - medium
     - Every exception inside the check exits 2. A failed import still exits 1 but prints no verdict, so the CI stage fails and a fault, which must print its rule's line, is not caught.
     - ``test_check_that_cannot_run_fails``
   * - P9
     - The one planted fault drew the p-tap to the cell's sides and the marker over the bounding box, so a check whose hvi rule did nothing still failed on psd.5a.
     - low
     - Two faults, each judged by its own line: ``marker_on_bounds`` (diff/tap.22 in ``tgate``) and ``ring_implant_short`` (psd.5a in ``tgate``). A p-tap drawn to the sides now stops the generator (P4).
     - the faults of ``signoff/amux8.toml``
   * - P10
     - A legal butted tap reads psd.5a and nsd.5a at 0.000 um. For a tap the periphery rules name the first rule psd.5b or nsd.5b, and the marker's rule hvdifftap.22.
     - low
     - None. No cell butts a tap, and the check reports such an edge rather than pass it. The lines keep the names under which the items were filed.
     - none

What held when checked: a logic cell with psdm to 0.475 um and a row of two such cells with their p-taps 0.36 um apart gave no item in either deck. A switch with the grown marker had 0.18 um of enclosure and no hvi.1 or hvi.2 item. Measuring only the part of a diffusion or tap under a layer catches one that straddles the layer's edge, at 0.000 um, for a tap across the edge of hvi and for a tap half outside psdm, which the kit's deck does not report. The kit's deck does not report psdm that ends flush with a tap either, so it cannot stand in for the check.
