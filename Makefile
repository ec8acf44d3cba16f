# ---------------------------------------------------------------------------
# Makefile  bilby-sense build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
SEED   ?= 1
TEMP   ?= 27
CORNER ?= tt

.PHONY: all netlists layout test step trim sizing signoff check clean

all: netlists layout

# generated netlists, each beside its generator
netlists: spice/csa_network.spice benches/headroom.sp

spice/csa_network.spice: spice/gen_network.py
	$(PYTHON) spice/gen_network.py $@

benches/headroom.sp: benches/gen_headroom.py
	$(PYTHON) benches/gen_headroom.py $@

# drawn core: Magic writes the GDS, never committed
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.tcl layout/csa_opamp.tcl layout/csa_trimdac.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/csa_core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	@test -s $@ || (echo "layout: Magic wrote no $@; see build/layout.log" >&2; tail -20 build/layout.log; false)

# tests of the project's own measurements
test: netlists
	$(PYTHON) -m pytest -q

# main job: the whole circuit's step response at one corner
step: netlists layout
	signoff sim signoff/csa.toml step --corner $(CORNER)

# trim search of one mismatch sample, run by hand
trim: netlists
	$(PYTHON) trim/search.py --seed $(SEED) --temp $(TEMP)

# sizing sheet against ngspice
sizing: netlists
	$(PYTHON) sizing/sheet.py --corner $(CORNER)

signoff: netlists layout
	for config in signoff/csa.toml signoff/csa_core.toml signoff/csa_schematic.toml; do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build .pytest_cache
