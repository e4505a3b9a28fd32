# reuse-switch-sizer

The Python package `switch_sizer` sizes CMOS analog switches on sky130A from equations and proves them against ngspice. Its proving block is `amux8`, an 8:1 analog multiplexer for sensor inputs on a 3.3 V rail that may sag to 2.7 V, drawn from the sizes in `design/amux8/sizes.toml`, signed off and characterised after extraction.

The block and its cells are drawn by the project. Each channel is a transmission gate (`tgate`) of one `sky130_fd_pr__nfet_g5v0d10v5` and one `sky130_fd_pr__pfet_g5v0d10v5`, each device enclosed by a tap ring tied to its bulk rail, driven by a pair of `inv33` inverters. A decoder with enable built from the project's 3.3 V cells (`inv33`, `nand2`, `nand3`, `nor2`), fed by an inverting Schmitt trigger (`schmitt33`) on each address input, and a break-before-make stage in each channel (`break_delay` and `nor2`) select the channel. The block is described in the amux8 reference (`doc/amux8.rst`). The parts of the block and of the tool that are not built yet are listed in `signoff/pending`.

## Tools

The machine needs ngspice 45, xschem, Magic, netgen and KLayout, the sky130A kit in `$PDK_ROOT` (default `/opt/pdk`), Python 3.11, and the sign-off command `signoff`, which the project needs and does not provide. `signoff run signoff/amux8.toml` judges drc, lvs, pex, lef and every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Set-up

`make` and `make test` install the package with its test extra when it is missing and give xschem a settings folder (`$HOME/.xschem`), so on a fresh machine the two commands below are all that is needed.

## Main job

    make

This types out the schematics of every cell and of `amux8` from `sizes.toml` and netlists them with xschem into `build/schematic/`, draws the devices with Magic's generators, assembles, wires and rings each cell and then the whole block with KLayout into `build/layout/`, writes the LEF views into `build/lef/`, and runs `signoff run signoff/amux8.toml`. The targets `schematic`, `layout` and `signoff` run the steps one at a time.

    make check-rings

This runs `layout/check_rings.py` on `build/layout/amux8.gds`. It finds every switch device from the connectivity of the output, confirms that each sits in a closed tap ring with contacts and met1, of the right implant and well, tied to its rail, prints one line per ring and the count, and exits with an error unless all 16 rings pass.

    make check-enclosures

This runs `layout/check_enclosures.py` on the layout of every cell and of `amux8` in `build/layout/`. It checks that psdm and nsdm enclose the diffusion and tap under them by 0.125 um (psd.5a and nsd.5a), that the thick-oxide marker hvi encloses the diffusion and tap under it by 0.18 um (diff/tap.22), rules of the kit that the sign-off's drc does not report, and that every diffusion and tap lies under hvi and under one of the implants. It prints one line for each rule of each cell, with the count, the least enclosure and the first three places of any shortfall, and exits with an error on any shortfall or on a layout that cannot be judged.

    make break

This runs `switch-sizer break --corners all`, which steps the address of the `amux8` schematic between neighbouring and opposite channels at every corner, with the old and new inputs at 2.0 V and 1.0 V and at every combination of 0 and VDD, and prints the least break-before-make of each corner. It exits with an error when a corner reads less than the design target of 2 ns. The run is outside CI and takes about 18 minutes on six cores.

    make switching-full

This runs the sign-off's switching bench on the extracted block at every corner twice with `signoff sim`, once as CI runs it and once with `full=1`, which adds the other combinations of 0 and VDD and the pair of 2.0 V and 1.0 V on the old and new inputs to the CI pass, whose old input is at 0 V and new input at VDD. `python3 -m switch_sizer.switching compare` then prints both least breaks of each corner, writes them to `build/switching-full/compare.csv` and exits with an error unless they agree within 0.1 ns at every corner. The run is outside CI and must be repeated whenever the address path, the gate drivers or the switch change, since the CI bench leaves those level pairs out on an argument about them (amux8 reference, section "Benches").

## Device fit

    make fit

This runs `switch-sizer fit`, which fits the compact model of both 5 V devices to ngspice at each of the 15 corners of `signoff/amux8.limits.toml` and writes one table per corner into `tests/cases/fit/`. `make fit-check` fits again into `build/fit/tables`, fails if any value differs from the committed tables by more than 0.5 %, and draws the fit against ngspice at tt 27 C, ss -40 C and ff 125 C into `build/fit/`. The model and the columns are described in the Switch sizer reference, section "Device fit".

## Sizing

    make size

This runs `switch-sizer size`, which searches the sizes of the transmission gate (whole fingers of 5 to 30 um, 1 to 4 nfet fingers, 1 to 48 pfet fingers and the fitted lengths) against every row of `signoff/amux8.limits.toml` that the gate sets, at every corner, with the design margins of the architecture. It writes the gate of fewest device instances, and of least area among those, to `design/amux8/sizes.toml` with its predicted figures, its instance count, the corner that binds each row, and the figures of a copy with the nfet width halved, and plots the searched grid into `build/size/pareto.png`. When no size meets every row, it prints the closest candidate with the rows and corners that it fails and exits with an error. `make size-check` runs the sizer into `build/size/sizes.toml` and fails if the result differs from the committed file below its first line.

## Comparison with ngspice

    make compare

This runs `switch-sizer compare`, which simulates the static gate of `sizes.toml` at every corner and compares the model's on-resistance at 3.0 V and 2.7 V, noise, off capacitance, injected charge, leakage, mismatch spread and the flicker density and corner of a gate that carries DC current and of a saturated finger with ngspice. It writes `build/compare/compare.csv` and `doc/comparison.md` and exits with an error on any miss. Beside its physical noise density 4kT R_on, which it sizes by, the tool predicts the density that the kit's .noise prints, from the fit tables and the holistic noise parameters of the kit's cards, and `make compare` judges that figure against .noise too. The .noise points that miss 4kT R_on because of the kit's noise model are listed in `tests/cases/compare/noise_misses.csv`, those that miss the kit's density in `tests/cases/compare/kit_noise_misses.csv`, and the flicker points of the loaded gate that miss in `tests/cases/compare/flicker_misses.csv`. `switch-sizer compare --record` rewrites the three lists from one run. `python3 probes/noise_attempts.py --out build/noise-attempts`, outside CI, repeats the three recorded attempts at a valid .noise figure at every corner and rewrites `tests/cases/compare/noise_attempts.csv`. The models, the tolerances and the chosen gate are described in the Switch sizer reference, sections "Noise and switch model", "Sizing", "The kit's thermal noise", "Comparison with ngspice" and "Attempts at a valid .noise figure".

## Noise map of the kit

    make noise-map

This runs `probes/kit_noise_map.py`, which simulates one finger of each switch device of `sizes.toml` (nfet 30/1.0 um, pfet 17/0.5 um) alone, with drain and source at the same DC level, at every corner. The grid is |Vgs| from 0.6 to 3.6 V in 0.1 V steps and |Vsb| from 0 to 2.0 V in 0.5 V steps, with |Vgs| + |Vsb| at most 3.6 V, and each device and corner is one ngspice run. At each point an AC run at 100 kHz with the input source grounded gives Re(Z_out), and .noise with the output open gives the total and the device's .id, .rs and .rd terms. From the .id term and the lesser of the two resistor terms the probe solves theta and the conductance I of the kit's holistic thermal noise model (tnoimod = 1). It writes `build/noise-map/map.csv` and the plot `build/noise-map/ratio.png` of .noise over 4kT Re(Z_out), and rewrites `doc/kit_noise_map.png` and `tests/cases/compare/kit_noise_map_summary.csv`. A missing or unreadable value fails the run. The probe runs outside CI, with three ngspice processes at once.

Below threshold Re(Z_out) at 100 kHz is set by the device's capacitances rather than by its channel, so theta and I have no meaning there and the ratio falls towards zero.

`make noise-map` on commit 45a94c7 took 143 s of wall time on a shared 8-core machine. The ratio reaches 0.9 nowhere on the grid. Its greatest is 0.756 to 0.799 for the nfet and 0.837 to 0.845 for the pfet, at |Vgs| of 1.6 to 2.6 V with |Vsb| of 1.0 to 2.0 V. At Vsb = 0 the nfet's .noise turns NaN, where theta passes 1, from |Vgs| of 2.2 to 2.4 V at -40 C and 2.9 to 3.1 V at 27 C, and stays finite at 125 C, where the ratio falls to 0.276 to 0.365 at 3.6 V. Where its channel sets Re(Z_out), the pfet's theta stays between 0.355 and 0.370, and its .noise never turns NaN. At tt 27 C and |Vgs| of 1.0 V the nfet's ratio is 0.748, because 1/I is 1218 Ohm against 1/g_ds of 1385 Ohm and 1 - theta^2 is 0.851.

## Tests

    make test

The command first extracts the block with `signoff extract signoff/amux8.toml amux8`, since the bench tests simulate `build/extracted/amux8.spice`. It runs the tests in parallel with pytest-xdist, one worker for each core that the process may use (`make test TEST_WORKERS=N` sets another count), each worker on its own share of the cores and every simulation in its own run folder. The modules whose module-scoped fixtures simulate stay on one worker each, so that those runs are not repeated. The same command is run by `.ci/run`, which also installs the packages, checks `sizes.toml` against a fresh sizing, builds every schematic and layout, runs `make check-rings`, `make check-enclosures`, `make fit-check`, `make compare` and the whole sign-off, and prints `signoff/pending` and the time of each stage. The sign-off simulates the ron, ron_mc, noise, isolation, leakage, injection, switching, decode and address-band benches on the extracted block at every corner, ron_mc under 40 mismatch draws, the switching bench also with 1 us address ramps, and the Schmitt-trigger bench on the trigger cell at every corner and at 2.7, 3.0 and 3.6 V, and plants the faults of `signoff/amux8.toml` in copies of the project: two deliberate noise bugs that `make compare` must catch, a switch ring left out that `make check-rings` must catch, the thick-oxide marker drawn over each cell's bounding box alone and the implant of each switch ring drawn 0.1 um beyond its tap, each of which `make check-enclosures` must catch, a short from in3 to out that lvs must catch, the switch nfet drawn at half its width, which the row ron_lowvdd must catch, every channel's break-before-make delay bypassed, which the row break_before_make must catch, and a plain inverter in place of each address trigger, which the row address_band must catch. The same half-width nfet is planted for the row ron_yield_lowvdd only by `signoff run signoff/amux8.toml --release`, since its 600 runs on one core outlast the time-out of a fault.

A whole run of `.ci/run` on a clean clone of commit 21690bb, which added the Schmitt-trigger address inputs with their benches and the fault no_schmitt, with an empty HOME on this machine's 8 cores and nothing else running, passed with SIGNOFF PASS in 3621 s of wall time and 372.0 CPU-minutes (user 360.7, system 11.4): install 8 s, size-check 108 s, schematic 0 s, layout 9 s, rings 1 s, fit-check 60 s, compare 37 s, test 185 s and signoff 3213 s, of which the spec rows took 2341 s and the seven faults 872 s. The machine ran slower that day than in the earlier runs: the size check, whose work did not change, took 108 s against 59 to 70 s. The run of commit c8f637d, before the triggers and the new reading of the switching bench, took 1851 s and 167.8 CPU-minutes (user 159.1, system 8.6), with size-check 59 s, test 156 s and signoff 1544 s, of which the spec rows took 987 s and the six faults 556 s, the longest of them no_break_delay, whose build and 15 switching runs share one core for 9 min 11 s. The CI of commit bb4352a, before the switches were drawn in fewer, wider fingers, took 53 min 16 s and 283 CPU-minutes on another 8-core machine. The time of each bench's runs is given in the amux8 reference, section "Benches".

The whole run must stay well below 240 CPU-minutes, so that a 2-core machine ends it inside the 120 minutes after which a run does not land, and the aim is 120 CPU-minutes, which ends within 60 minutes on 2 cores. The run of commit 21690bb, at 372.0 CPU-minutes and 60.4 minutes on 8 cores on the slower day, misses both, and a 2-core machine would not land it. At 167.8 CPU-minutes a 2-core machine needs about 85 minutes, so the locked rows cannot be held within 60 minutes there. What stands between the run and the aim is the 600 runs of ron_mc, 40 mismatch samples at each of 15 corners, which took 5304 s of the spec rows' 7683 s of run time in the CI of c8f637d (8.8 s a run at the median), against 944 s for injection, 610 s for switching, 380 s for ron, 332 s for decode and 113 s for noise, isolation and leakage together. ron_mc alone thus takes 88 of the 120 CPU-minutes, and each of its runs pays for loading the 394 device instances of the extraction and for two operating points of each channel.

    make cost

This runs `python3 -m switch_sizer.cost`, which simulates each bench of `signoff/amux8.toml` with `signoff sim` on the current `build/extracted/amux8.spice` at ss -40 C (the leakage bench at ss 125 C, since its rows hold only at 125 C), takes one run of each supply that the bench's rows ask for and the first of two mismatch samples, and repeats every such run alone on one core under `/usr/bin/time`, in the sign-off's environment, and checks that the repeat prints the same figures. It prints for each run the time and memory that ngspice needs to load the sign-off's models and the netlist, the CPU seconds (user and system), the peak memory and the wall time, together with the device instances, resistors and capacitors of the extraction, and writes them to `build/cost/cost.csv`. A missing extraction, a run that fails or cannot be measured, and a bench without a run fail the command. It runs outside CI on the first two cores that it may use (`taskset -c` chooses them), one for `signoff sim` and one for the measured runs. `.ci/run` prints below the stage times the CPU-minutes of the whole run, the user and system time of the script and of every process it has waited for, as a line `cpu  M min  (user U, system S)`.

## Files

| path | contents |
| --- | --- |
| `design/amux8/sizes.toml` | device sizes of every cell, rewritten by the sizer |
| `switch_sizer/` | the Python package, with the command `switch-sizer` |
| `tests/cases/fit/` | fit tables, one per corner, written by `make fit` |
| `tests/cases/compare/` | .noise points that miss, written by `switch-sizer compare --record`, the summary of `make noise-map` and the table of the attempts at a valid .noise figure |
| `tests/faults/` | deliberate test bugs, applied by the sign-off to copies only |
| `probes/` | probe scripts whose figures the documents quote |
| `xschem/` | schematics, symbols and the generator of the schematics and of the logic cells' symbols |
| `layout/` | Magic device script, KLayout scripts of the cells, of `amux8` and of the ring and enclosure checks, LEF script |
| `benches/` | ngspice decks of the project's own sign-off rows |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/amux8.rst` | reference of the block: pins, function, cells, floorplan, ring and enclosure checks and sign-off |
| `doc/switch_sizer.rst` | reference of the tool's model, tables, sizing and comparison |
| `doc/comparison.md` | the model against ngspice at every corner, written by `make compare` |
| `doc/kit_noise_map.png` | ratio of ngspice .noise to 4kT Re(Z_out) of one finger at Vds = 0, written by `make noise-map` |
| `doc/design_review.rst` | failing cases found in reviews of the plan, and what covers each |
| `tests/` | tests, their inputs (`cases/`) and planted faults (`faults/`) |
