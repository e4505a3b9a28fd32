# reuse-switch-sizer

The Python package `switch_sizer` sizes CMOS analog switches on sky130A from equations and proves them against ngspice. Its proving block is `amux8`, an 8:1 analog multiplexer for sensor inputs on a 3.3 V rail that may sag to 2.7 V, drawn from the sizes in `design/amux8/sizes.toml`, signed off and characterised after extraction.

The block's cells are drawn by the project. Each channel is a transmission gate (`tgate`) of one `sky130_fd_pr__nfet_g5v0d10v5` and one `sky130_fd_pr__pfet_g5v0d10v5`, each device enclosed by a tap ring tied to its bulk rail, and the gate drivers and decoder use the project's 3.3 V cells, of which the inverter (`inv33`) is drawn so far. The parts of the block and of the tool that are not built yet are listed in `signoff/pending`.

## Tools

The machine needs ngspice 45, xschem, Magic, netgen and KLayout, the sky130A kit in `$PDK_ROOT` (default `/opt/pdk`), Python 3.11, and the sign-off command `signoff`, which the project needs and does not provide. `signoff run signoff/amux8.toml` judges drc, lvs, pex, lef and every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Set-up

On a fresh machine, install the package with its test extra and give xschem a settings folder:

    python3 -m pip install -e '.[test]'
    mkdir -p "$HOME/.xschem"

## Main job

    make

This types out the schematics from `sizes.toml` and netlists them with xschem into `build/schematic/`, draws the devices with Magic's generators and assembles, wires and rings each cell with KLayout into `build/layout/`, writes the LEF views into `build/lef/`, and runs `signoff run signoff/amux8.toml`. The targets `schematic`, `layout` and `signoff` run the steps one at a time.

## Device fit

    make fit

This runs `switch-sizer fit`, which fits the compact model of both 5 V devices to ngspice at each of the 15 corners of `signoff/amux8.limits.toml` and writes one table per corner into `tests/cases/fit/`. `make fit-check` fits again into `build/fit/tables`, fails if any value differs from the committed tables by more than 0.5 %, and draws the fit against ngspice at tt 27 C, ss -40 C and ff 125 C into `build/fit/`. The model and the columns are described in the Switch sizer reference, section "Device fit".

## Tests

    make test

The same command is run by `.ci/run`, which also installs the packages, builds every schematic and layout, runs `make fit-check` and the whole sign-off, and prints `signoff/pending` and the time of each stage.

## Files

| path | contents |
| --- | --- |
| `design/amux8/sizes.toml` | device sizes of every cell, rewritten by the sizer |
| `switch_sizer/` | the Python package, with the command `switch-sizer` |
| `tests/cases/fit/` | fit tables, one per corner, written by `make fit` |
| `probes/` | probe scripts whose figures the documents quote |
| `xschem/` | schematics, symbols and the generator of the schematics |
| `layout/` | Magic device script, KLayout assembly script, LEF script |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/switch_sizer.rst` | reference of the tool's model and tables |
| `doc/design_review.rst` | failing cases found in reviews of the plan, and what covers each |
| `tests/` | tests, their inputs (`cases/`) and planted faults (`faults/`) |
