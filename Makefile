# ---------------------------------------------------------------------------
# Makefile  bilby-sense build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
comma  := ,
SEED   ?= 1
TEMP   ?= 27
CORNER ?= tt

.PHONY: all netlists test step trim sizing signoff check clean crossings montecarlo

all: netlists

# generated netlists, each beside its generator
netlists: spice/csa_network.spice benches/headroom.sp

spice/csa_network.spice: spice/gen_network.py
	$(PYTHON) spice/gen_network.py $@

benches/headroom.sp: benches/gen_headroom.py
	$(PYTHON) benches/gen_headroom.py $@

# tests of the project's own measurements
test: netlists
	$(PYTHON) -m pytest -q

# main job: the whole circuit's step response at one corner
step: netlists
	signoff sim signoff/csa.toml step --corner $(CORNER)

# trim search of one mismatch sample, run by hand
trim: netlists
	$(PYTHON) trim/search.py --seed $(SEED) --temp $(TEMP)

# sizing sheet against ngspice
sizing: netlists
	$(PYTHON) sizing/sheet.py --corner $(CORNER)

signoff: netlists
	signoff run signoff/csa.toml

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

# each block's shortest bench at the six crossings of records/crossings.toml
crossings: netlists
	@start=$$(date +%s); status=0; commit=$$($(PYTHON) records/crossings.py --commit-only); \
	signoff sim records/crossings.toml $(subst $(comma), ,$(SHORTEST)) --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/records/crossings || status=$$?; \
	$(PYTHON) records/crossings.py --benches $(SHORTEST) --values build/records/crossings/spec/values.csv \
	  --commit "$$commit" --date "$$(date -u '+%Y-%m-%d %H:%M UTC')" --seconds $$(( $$(date +%s) - start )) \
	  --jobs $(JOBS) --status $$status --out doc/records/crossings.md

# trim search over SAMPLES fixed-seed mismatch samples at tt, compared with CI's first 20
# matplotlib draws the histogram alone; the tests need only numpy.
montecarlo: netlists $(CI_RUN)/spec/values.csv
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
$(CI_RUN)/spec/values.csv: $(wildcard spice/*.spice benches/*.sp benches/*.inc trim/*.py signoff/*.toml) | netlists
	signoff run signoff/csa.toml --only spec -j $(JOBS) --out $(CI_RUN) || \
	  echo "montecarlo: signoff run exited with status $$?; its trim samples are still compared"
