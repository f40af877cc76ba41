SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/caycol.toml

.PHONY: read shutter light stress vpix-ripple ota plots test unit logic signoff pending

read:
	$(SIGNOFF) sim $(CONFIG) read --corner tt

shutter:
	$(SIGNOFF) sim $(CONFIG) shutter --corner tt

light:
	$(SIGNOFF) sim $(CONFIG) light --corner tt

stress:
	$(SIGNOFF) sim $(CONFIG) stress --corner ff_cold

vpix-ripple:
	$(SIGNOFF) sim $(CONFIG) vpix_ripple --corner tt

# the OTA's figures at every corner, for doc/ota_design.md
ota:
	$(PYTHON) scripts/ota_variants.py
	for corner in tt ss_hot ss_cold ff_cold ss_hot_bcs; do $(SIGNOFF) sim $(CONFIG) ota --corner $$corner || exit 1; done

# doc/read_tt.png is generated here from the read bench's waveforms
plots: read
	$(PYTHON) scripts/plot_read.py build/signoff/caycol.sim.read/spec/read/tt/waveforms.dat doc/read_tt.png

# signoff exits 0 only on SIGNOFF PASS or SIGNOFF OPEN; the open items are printed either way
test: unit logic
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

logic:
	bash tests/logic/run.sh

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending
