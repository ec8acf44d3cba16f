# ---------------------------------------------------------------------------
# Makefile  bilby-sense build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
comma  := ,
SEED   ?= 1
TEMP   ?= 27
CORNER ?= tt

.PHONY: all netlists layout model test step trim sizing signoff check clean crossings montecarlo extraction model-records \
        datasheet

all: netlists layout model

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

# picture of the drawn core for the README; KLayout's Python module draws it
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

doc/csa_core_layout.png: build/layout/csa_core.gds doc/layout_png.py
	$(KLAYOUT_PYTHON) doc/layout_png.py $< $@

# Verilog-A model of the whole amplifier, compiled by OpenVAF for ngspice's OSDI
model: build/model/csa.osdi

build/model/csa.osdi: model/csa.va
	mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || (echo "model: OpenVAF wrote no $@" >&2; false)

# tests of the project's own measurements
test: netlists model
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

signoff: netlists layout model
	for config in signoff/csa.toml signoff/csa_core.toml signoff/csa_schematic.toml; do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build .pytest_cache

# ---------------------------------------------------------------------------
# records of long runs, outside CI
# ---------------------------------------------------------------------------

JOBS      ?= 3
SAMPLES   ?= 200
CROSSINGS  = ss_cold_lv_lowrc,ss_hot_lv,ff_cold_hv,ff_hot_lv_highrc,sf_cold_lv,tt_cold_lowrc
SHORTEST   = startup,headroom,loop,gain,psrr,network,dac,step
CI_RUN    ?= build/records/ci_spec

# each block's shortest bench at the six crossings of records/crossings.toml, without mismatch samples,
# whose rows the crossings do not judge
crossings: netlists layout
	@start=$$(date +%s); status=0; commit=$$($(PYTHON) records/crossings.py --commit-only); \
	signoff sim records/crossings.toml $(subst $(comma), ,$(SHORTEST)) --corner $(CROSSINGS) --schematic \
	  --samples 0 -j $(JOBS) --out build/records/crossings || status=$$?; \
	$(PYTHON) records/crossings.py --benches $(SHORTEST) --values build/records/crossings/spec/values.csv \
	  --commit "$$commit" --date "$$(date -u '+%Y-%m-%d %H:%M UTC')" --seconds $$(( $$(date +%s) - start )) \
	  --jobs $(JOBS) --status $$status --out doc/records/crossings.md

# trim search over SAMPLES fixed-seed mismatch samples at tt, compared with CI's first 20
# matplotlib draws the histogram alone; the tests need only numpy.
montecarlo: netlists layout $(CI_RUN)/spec/values.csv
	@start=$$(date +%s); status=0; commit=$$($(PYTHON) records/crossings.py --commit-only); \
	signoff sim signoff/csa.toml trim --corner tt --samples $(SAMPLES) -j $(JOBS) \
	  --out build/records/montecarlo_$(SAMPLES) || status=$$?; \
	$(PYTHON) records/montecarlo.py --run build/records/montecarlo_$(SAMPLES) --samples $(SAMPLES) \
	  --against $(CI_RUN) \
	  --commit "$$commit" --date "$$(date -u '+%Y-%m-%d %H:%M UTC')" --seconds $$(( $$(date +%s) - start )) \
	  --jobs $(JOBS) --status $$status --out doc/records/montecarlo.md --table doc/records/montecarlo.csv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) records/histogram.py doc/records/montecarlo.csv doc/offset_histogram.png

# CI's own spec run, whose 20 trim samples the longer run must repeat
$(CI_RUN)/spec/values.csv: $(wildcard spice/*.spice benches/*.sp benches/*.inc trim/*.py signoff/*.toml layout/*.tcl) | netlists layout
	signoff run signoff/csa.toml --only spec -j $(JOBS) --out $(CI_RUN) || \
	  echo "montecarlo: signoff run exited with status $$?; its trim samples are still compared"

# each row's worst figure on the schematic beside the same with the extracted core
BENCHES = gain network loop ac psrr noise supply step startup dac trim openloop shutdown wakeup

# the core's own extraction, with the schematic's net names, gives the record its fold couplings
extraction: netlists layout $(CI_RUN)/spec/values.csv
	@commit=$$($(PYTHON) records/crossings.py --commit-only); \
	signoff run signoff/csa_core.toml --only lvs,pex || \
	  echo "extraction: signoff run signoff/csa_core.toml --only lvs,pex exited with status $$?"; \
	signoff sim signoff/csa.toml $(BENCHES) model model_time --schematic -j $(JOBS) --out build/records/schematic || \
	  echo "extraction: signoff sim exited with status $$?; its figures are still compared"; \
	$(PYTHON) records/extraction.py --schematic build/records/schematic --extracted $(CI_RUN) \
	  --schematic-command "signoff sim signoff/csa.toml $(BENCHES) model model_time --schematic" \
	  --extracted-command "signoff run signoff/csa.toml --only spec" --commit "$$commit" \
	  --date "$$(date -u '+%Y-%m-%d %H:%M UTC')" --out doc/records/extraction.md

# records by the Verilog-A model at the five corners, its parameters fitted by the bench `model_time`: linearity
# over -25..+25 mV, the output spectrum with a 1 MHz supply ripple, and the trim calibration over 1000 offsets
# drawn from doc/records/montecarlo.csv. NETLIST=schematic fits the model to the schematic core.
NETLIST ?= extracted
MODEL_SIM  = $(if $(filter schematic,$(NETLIST)),--schematic --samples 0,)
MODEL_FROM = $(if $(filter schematic,$(NETLIST)),schematic of every cell,extracted core in the schematic bias and network)

model-records: netlists layout model
	@commit=$$($(PYTHON) records/crossings.py --commit-only); status=0; \
	signoff sim signoff/csa.toml model_time $(MODEL_SIM) -j $(JOBS) --out build/records/model || status=$$?; \
	$(PYTHON) model/records.py --run build/records/model/spec --samples 1000 --out doc/records/model.md \
	  --describe "signoff sim signoff/csa.toml model_time $(MODEL_SIM) -j $(JOBS) on commit $$commit, $$(date -u '+%Y-%m-%d %H:%M UTC'), $(MODEL_FROM), exit status $$status"

# the datasheet's figures and typical curves: every bench and the model with the extracted core at the five corners,
# the closed loop on the schematic beside it, and doc/plots.py's PNGs from their curve files (matplotlib draws them
# alone)
DATASHEET ?= build/datasheet
PLOTS     ?= doc

datasheet: netlists layout model
	@commit=$$($(PYTHON) records/crossings.py --commit-only); status=0; \
	signoff sim signoff/csa.toml $(BENCHES) model model_time -j $(JOBS) --out $(DATASHEET)/extracted || status=$$?; \
	signoff sim signoff/csa.toml ac --schematic -j $(JOBS) --out $(DATASHEET)/schematic || status=$$?; \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib && \
	$(PYTHON) doc/plots.py --extracted $(DATASHEET)/extracted --schematic $(DATASHEET)/schematic \
	  --commit "$$commit" --out $(PLOTS) || exit 1; \
	if [ $$status -ne 0 ]; then echo "datasheet: signoff sim exited with status $$status" >&2; exit 1; fi
