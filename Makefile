PYTHON ?= python3
CONFIG := signoff/vco.toml
ANALOG := signoff/vco_core.toml signoff/vco_varactor.toml signoff/vco_bank.toml
CROSSINGS := ss_hot_bcs ff_hot_low tt_wcs tt_bcs
SCRIPTS := $(filter-out %_extract.py,$(wildcard layout/*.py))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: sim test pytest layout signoff pending crossings mismatch

# osc bench at tt: frequency, swing, power and output swing
sim:
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# GDS of the drawn leaves from their scripts, and the varactor's own extracted netlist
layout:
	@mkdir -p build/gds build/extracted
	@for script in $(SCRIPTS); do $(KLAYOUT) -r $$script || exit 1; done
	$(PYTHON) layout/vco_varactor_extract.py

# signoff exits 1 on FAIL and 2 on ERROR; OPEN (only pending rows failing) exits 0
signoff:
	@mkdir -p build
	@status=0; for config in $(CONFIG) $(ANALOG); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 || status=1; \
	  cat build/signoff-$$name.log; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

# The crossings that the ranges allow, run once outside CI before the corners are closed
crossings:
	@for corner in $(CROSSINGS); do \
	  for bench in core_ac startup osc push tune; do \
	    signoff sim design/crossings.toml $$bench --corner $$corner --samples 0 | head -1; \
	  done; \
	done

# Fixed-seed mismatch outside CI: 30 samples of the short benches at tt, 10 of tune at ss_hot
mismatch:
	@for bench in osc startup push core_ac; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 30 || true; \
	done
	signoff sim $(CONFIG) tune --corner ss_hot --samples 10 || true
