PYTHON ?= python3
CONFIG := signoff/vco.toml
CROSSINGS := ss_hot_bcs ff_hot_low tt_wcs tt_bcs

.PHONY: sim test pytest signoff pending crossings

# osc bench at tt: frequency, swing, power and output swing
sim:
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on FAIL and 2 on ERROR; OPEN (only pending rows failing) exits 0
signoff:
	@mkdir -p build
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; cat build/signoff.log; exit $$status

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
