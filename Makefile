SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/caycol.toml
CORE_CONFIG := signoff/core.toml

.PHONY: read shutter light stress powerup vpix-ripple ota crossings FORCE model flow trim-yield plots test unit logic signoff pending

# every channel bench runs the drawn core, whose GDS and schematic `make layout` writes
read: layout
	$(SIGNOFF) sim $(CONFIG) read --corner tt

shutter: layout
	$(SIGNOFF) sim $(CONFIG) shutter --corner tt

light: layout
	$(SIGNOFF) sim $(CONFIG) light --corner tt

# ratings, tdn headroom and image lag (stress), junction bias and the second row after power-up
# (powerup), one run a corner in its own folder, so `make -j5 stress` runs the corners at once
LOCK_CORNERS := tt ss_hot ss_cold ff_cold ss_hot_bcs
STRESS_LOGS := $(foreach corner,$(LOCK_CORNERS),build/stress/$(corner).log)
POWERUP_LOGS := $(foreach corner,$(LOCK_CORNERS),build/powerup/$(corner).log)

# A missed row leaves the other corners running; a run that judged nothing stops the target.
stress: $(STRESS_LOGS)
	@for log in $^; do grep "^row " $$log || { tail -5 $$log; exit 1; }; done

powerup: $(POWERUP_LOGS)
	@for log in $^; do grep "^row " $$log || { tail -5 $$log; exit 1; }; done

build/stress/%.log: FORCE layout
	mkdir -p build/stress
	-$(SIGNOFF) sim $(CONFIG) stress --corner $* -j 1 --out build/stress/$* > $@ 2>&1

build/powerup/%.log: FORCE layout
	mkdir -p build/powerup
	-$(SIGNOFF) sim $(CONFIG) powerup --corner $* -j 1 --out build/powerup/$* > $@ 2>&1

vpix-ripple: layout
	$(SIGNOFF) sim $(CONFIG) vpix_ripple --corner tt

# each block's shortest bench at the crossings that the lock leaves out; every figure, failures
# too, lands in build/crossings/summary.txt for doc/crossings.md. Runs are independent, so
# `make -j4 crossings` runs four at once.
CROSSINGS := ff_hot_low ss_cold_high ss_cold_bcs ff_cold_wcs tt_hot_high ff_cold_vclk_low ff_hot_high
CROSSING_BENCHES := read stab trim noise stress
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	: > build/crossings/summary.txt
	for log in $(CROSSING_LOGS); do \
	  name=$$(basename $$log .log); bench=$${name%%.*}; \
	  grep -E "^$$bench |^row " $$log >> build/crossings/summary.txt \
	    || echo "$$name: no figures, see $$log" >> build/crossings/summary.txt; \
	done
	cat build/crossings/summary.txt

build/crossings/%.log: FORCE layout
	mkdir -p build/crossings
	-$(SIGNOFF) sim benches/crossings.toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) -j 1 \
	  --out build/crossings/$* > $@ 2>&1

FORCE:

# the OTA's figures at every corner, for doc/ota_design.md
ota: layout
	$(PYTHON) scripts/ota_variants.py
	for corner in tt ss_hot ss_cold ff_cold ss_hot_bcs; do $(SIGNOFF) sim $(CONFIG) ota --corner $$corner || exit 1; done

# MODEL FITS AND DATASHEET CURVES
# each run is one bench at one corner in its own folder, so `make -j5 model` runs the corners at once
CORNERS := tt ss_hot ss_cold ff_cold ss_hot_bcs
MODEL_LOGS := $(foreach corner,$(CORNERS),build/model/$(corner).log)
STAB_LOGS := $(foreach corner,$(CORNERS),build/plots/stab_$(corner).log)
NOISE_LOGS := build/plots/noise_tt.log build/plots/noise_ss_hot_bcs.log

model: $(MODEL_LOGS)
	grep -h "^model " $(MODEL_LOGS)

build/model/%.log: layout
	mkdir -p build/model
	$(SIGNOFF) sim $(CONFIG) model --corner $* -j 1 --out build/model/$* > $@ 2>&1 || { tail -5 $@; exit 1; }

build/plots/%.log: layout
	mkdir -p build/plots
	bench=$*; $(SIGNOFF) sim $(CONFIG) $${bench%%_*} --corner $${bench#*_} -j 1 --out build/plots/$* > $@ 2>&1 \
		|| { tail -5 $@; exit 1; }

# the 20 mismatch samples take three threads
build/plots/offset_tt.log: layout
	mkdir -p build/plots
	$(SIGNOFF) sim $(CONFIG) offset --corner tt -j 3 --out build/plots/offset_tt > $@ 2>&1 || { tail -5 $@; exit 1; }

# trim_engine through the kit's OpenROAD flow, with the flow bench's figures
flow:
	mkdir -p build/flow/bench
	SIGNOFF_DIR=build/flow/bench $(PYTHON) scripts/flow_bench.py

# production trim on the model at every corner's fit, over parts drawn with the offset bench's raw
# sigma and three times it
trim-yield: $(MODEL_LOGS) build/plots/offset_tt.log
	$(PYTHON) scripts/trim_yield.py --samples build/plots/offset_tt/spec/offset/tt_sample_* \
		--params $(foreach corner,$(CORNERS),$(corner)=build/model/$(corner)/spec/model/$(corner)/model.params) \
		--out build/trim_yield > build/trim_yield.txt; status=$$?; cat build/trim_yield.txt; exit $$status

# doc/read_tt.png from the read bench's waveforms, and the other curves of doc/datasheet.md
plots: read $(MODEL_LOGS) $(STAB_LOGS) $(NOISE_LOGS) build/plots/offset_tt.log
	$(PYTHON) scripts/plot_read.py build/signoff/caycol.sim.read/spec/read/tt/waveforms.dat doc/read_tt.png
	$(PYTHON) scripts/plot_datasheet.py loop-gain doc/loop_gain.png \
		$(foreach corner,$(CORNERS),build/plots/stab_$(corner)/spec/stab/$(corner))
	$(PYTHON) scripts/plot_datasheet.py noise doc/noise_spectrum.png \
		build/plots/noise_tt/spec/noise/tt build/plots/noise_ss_hot_bcs/spec/noise/ss_hot_bcs
	$(PYTHON) scripts/plot_datasheet.py offset doc/offset_trim.png build/plots/offset_tt/spec/offset/tt_sample_*
	$(PYTHON) scripts/plot_datasheet.py trim-transfer doc/trim_transfer.png \
		$(foreach corner,$(CORNERS),build/model/$(corner)/spec/model/$(corner)/model.params)

# signoff exits 0 only on SIGNOFF PASS or SIGNOFF OPEN; the open items are printed either way
test: unit logic rules
	@status=0; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

logic:
	bash tests/logic/run.sh

signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# build/layout/core.gds from layout/core.tcl, with the EXTBlock that Magic leaves off the rppd
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

# The core's schematic for LVS and for the channel is its three files in one.
.PHONY: layout layout-png
layout:
	mkdir -p build/layout && rm -f build/layout/*.mag
	cat circuits/core.spice circuits/ota.spice circuits/trim_dac.spice > build/layout/core_lvs.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	$(PYTHON_KLAYOUT) layout/finish_gds.py build/layout/core_raw.gds build/layout/core.gds

layout-png: layout
	$(PYTHON_KLAYOUT) scripts/plot_layout.py build/layout/core.gds doc/core_layout.png

# LU.b and the wide-metal spacing measured on the drawn core; both print before either fails
.PHONY: rules
rules: layout
	@status=0; \
	$(PYTHON_KLAYOUT) scripts/layout_rules.py lub build/layout/core.gds || status=1; \
	$(PYTHON_KLAYOUT) scripts/layout_rules.py wide-metal build/layout/core.gds || status=1; \
	exit $$status
