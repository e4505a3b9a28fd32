PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
SIZES := design/amux8/sizes.toml
CELLS := tgate inv33 nand2 nand3 nor2 break_delay schmitt33
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

export PDK_ROOT PDK
export OMP_NUM_THREADS := 1

.PHONY: all setup schematic layout lef check-rings check-enclosures fit fit-check size size-check break switching-full compare noise-map cost signoff test clean

all: setup signoff

# the package with its test extra, and a settings folder for xschem
setup:
	@$(PYTHON) -c "import importlib.metadata as meta; [meta.version(name) for name in \
		('switch_sizer', 'pytest', 'pytest-xdist', 'klayout', 'numpy', 'scipy', 'pandas', 'matplotlib')]" 2>/dev/null \
		|| $(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	@mkdir -p "$(HOME)/.xschem"

# schematics
SYMBOLS := $(CELLS:%=xschem/%.sym)
DRAWN := $(CELLS:%=xschem/%.sch) xschem/amux8.sch $(filter-out xschem/tgate.sym xschem/inv33.sym,$(SYMBOLS))

schematic: $(CELLS:%=build/schematic/%.spice) build/schematic/amux8.spice

$(DRAWN) &: xschem/draw.py $(SIZES)
	$(PYTHON) xschem/draw.py $(SIZES)

# xschem exits 0 even when its rc file fails or a symbol is missing, so the netlist is checked here.
build/schematic/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ \
		|| { echo "error: xschem wrote no usable subcircuit to $@" >&2; rm -f $@; exit 1; }

# layouts
layout: $(CELLS:%=build/layout/%.gds) build/layout/amux8.gds lef

build/layout/sizes.tcl: $(SIZES) switch_sizer/sizes.py
	@mkdir -p $(@D)
	$(PYTHON) -m switch_sizer.sizes --tcl $(SIZES) > $@

build/layout/devices/.done: layout/devices.tcl build/layout/sizes.tcl
	@mkdir -p $(@D)
	$(MAGIC) layout/devices.tcl < /dev/null
	@touch $@

build/layout/%.gds: layout/cells.py build/layout/devices/.done build/layout/sizes.tcl
	$(PYTHON) layout/cells.py $* $@

build/layout/amux8.gds: layout/amux8.py layout/cells.py $(CELLS:%=build/layout/%.gds)
	$(PYTHON) layout/amux8.py amux8 $@

lef: $(CELLS:%=build/lef/%.lef) build/lef/amux8.lef

build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	@mkdir -p $(@D)
	CELL=$* $(MAGIC) layout/lef.tcl < /dev/null
	@test -s $@

# every switch device in its own ring
check-rings: build/layout/amux8.gds
	$(PYTHON) layout/check_rings.py $< --expect 16

# implants and thick-oxide marker around every diffusion and tap, which the sign-off's drc leaves out
check-enclosures: $(CELLS:%=build/layout/%.gds) build/layout/amux8.gds
	$(PYTHON) layout/check_enclosures.py $^

# device fit
FIT := $(PYTHON) -m switch_sizer fit --limits signoff/amux8.limits.toml

fit:
	$(FIT) --out tests/cases/fit --runs build/fit/runs

fit-check:
	rm -rf build/fit
	$(FIT) --out build/fit/tables --runs build/fit/runs --plots build/fit --check tests/cases/fit

# sizing
SIZE := $(PYTHON) -m switch_sizer size --limits signoff/amux8.limits.toml --tables tests/cases/fit

size:
	$(SIZE) --out $(SIZES) --plots build/size

# the first line names the command, which differs between the two files
size-check:
	@mkdir -p build/size
	$(SIZE) --out build/size/sizes.toml
	tail -n +2 $(SIZES) > build/size/committed.body
	tail -n +2 build/size/sizes.toml > build/size/fresh.body
	@diff -u build/size/committed.body build/size/fresh.body \
		|| { echo "error: $(SIZES) differs from a fresh run of the sizer" >&2; exit 1; }

# break-before-make of the schematic at every corner, outside CI
break: build/schematic/amux8.spice
	$(PYTHON) -m switch_sizer break --corners all

# every step and level pair of the switching bench against its CI subset, outside CI
SWITCHING_FULL := build/switching-full

switching-full: layout
	signoff sim signoff/amux8.toml switching --out $(SWITCHING_FULL)/ci
	signoff sim signoff/amux8.toml switching --at full=1 --out $(SWITCHING_FULL)/full
	$(PYTHON) -m switch_sizer.switching compare $(SWITCHING_FULL)/ci $(SWITCHING_FULL)/full \
		--csv $(SWITCHING_FULL)/compare.csv

# model against ngspice
compare:
	$(PYTHON) -m switch_sizer compare --out build/compare --doc doc/comparison.md

# ngspice .noise against 4kT Re(Z_out) of one finger of each switch device at every corner, outside CI;
# writes the committed summary and plot
noise-map:
	PYTHONPATH=. $(PYTHON) probes/kit_noise_map.py --out build/noise-map --record

# rc extraction of the block, which the bench tests simulate
build/extracted/amux8.spice: build/layout/amux8.gds build/schematic/amux8.spice
	signoff extract signoff/amux8.toml amux8

# cpu, peak memory and load of one run of each bench, outside CI
cost: build/extracted/amux8.spice
	$(PYTHON) -m switch_sizer.cost

# sign-off
signoff: schematic layout
	signoff run signoff/amux8.toml

# one pytest-xdist worker per core that this process may use (nproc would give 1 under OMP_NUM_THREADS=1);
# loadgroup keeps the tests of a module with a simulating module-scoped fixture on one worker
TEST_WORKERS ?= $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

test: setup build/extracted/amux8.spice
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadgroup tests

clean:
	rm -rf build
