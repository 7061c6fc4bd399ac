PYTHON ?= python3
CONFIG := signoff/vco.toml
QUAD := signoff/vco_quad.toml
ANALOG := signoff/vco_core.toml signoff/vco_varactor.toml signoff/vco_bank.toml signoff/vco_tail.toml signoff/vco_buffer.toml
CROSSINGS := ss_hot_bcs ff_hot_low tt_wcs tt_bcs
SCRIPTS := $(filter-out %_extract.py layout/merge_fingers.py,$(wildcard layout/*.py))
MERGED := vco_core vco_bank vco_tail vco_buffer
# The kit's PCell library writes and deletes fixed file names in the temporary folder, so two
# KLayout runs at once (another checkout's make layout) break each other without a folder of
# their own.
KLAYOUT := mkdir -p $(CURDIR)/build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: sim test pytest layout extract plots signoff pending crossings mismatch quad-sweep divider-checks quad-model-check curves noise-curves datasheet-runs datasheet-plots

# osc bench at tt: frequency, swing, power and output swing, on the drawn and extracted leaves
sim: layout extract
	signoff sim $(CONFIG) osc --corner tt --samples 0

test: pytest layout extract signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# GDS of the drawn leaves from their scripts, and the varactor's own extracted netlist
layout:
	@mkdir -p build/gds build/extracted
	@for script in $(SCRIPTS); do $(KLAYOUT) -r $$script || exit 1; done
	$(PYTHON) layout/vco_varactor_extract.py

# Magic's extraction of the core, the bank, the tail and the buffer, matched by signoff, with the parallel fingers merged
extract:
	@for cell in $(MERGED); do \
	  signoff extract design/extract.toml $$cell && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# PNG views of the drawn cells in doc/, from the GDS of make layout
plots:
	$(KLAYOUT) -r doc/plot_layouts.py

# signoff exits 1 on FAIL and 2 on ERROR; OPEN (only pending rows failing) exits 0.
# The configurations run side by side, each in its own folder. The two models configurations hold
# nearly all of the work, and each ends on a long chain of runs (the pair's model, and the
# single VCO's divider and its fault), so both get every core and list their longest benches
# first; the analog ones take a core each.
CORES := $(shell nproc)
signoff:
	@mkdir -p build
	@pids=""; for config in $(CONFIG) $(QUAD) $(ANALOG); do \
	  name=$$(basename $$config .toml); cores=1; \
	  if [ $$config = $(CONFIG) ] || [ $$config = $(QUAD) ]; then cores=$(CORES); fi; \
	  signoff run $$config -j $$cores --out build/signoff/$$name > build/signoff-$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIG) $(QUAD) $(ANALOG); do cat build/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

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

# Fixed-seed mismatch outside CI: 30 samples of the short benches at tt, 10 of tune at ss_hot,
# and 30 samples of the quadrature pair's quad_osc at tt.
# A missed row is printed and the next bench still runs; the target fails at the end.
mismatch:
	@status=0; \
	for bench in osc startup push core_ac; do \
	  signoff sim design/mismatch.toml $$bench --corner tt --out build/mismatch/$$bench || status=1; \
	done; \
	signoff sim design/mismatch.toml tune --corner ss_hot --out build/mismatch/tune || status=1; \
	signoff sim design/quad_mismatch.toml quad_osc --corner tt --out build/mismatch/quad_osc || status=1; \
	exit $$status

# The quadrature pair's full eight-code sweep outside CI: three vtune levels of every code at the
# two corners of the band's edges, each corner's quad_tune_curve.csv under build/quad-sweep/CORNER.
# Both corners run even when the first misses a row, and the target fails at the end.
QUAD_SWEEP_CORNERS := ss_hot ss_cold_bcs
quad-sweep:
	@status=0; \
	for corner in $(QUAD_SWEEP_CORNERS); do \
	  TUNE_LEVELS=3 signoff sim design/quad_sweep.toml quad_tune --corner $$corner --out build/quad-sweep/$$corner || status=1; \
	done; \
	exit $$status

# The divider bench's kicks against half their size and the other sign, and 16 phases on a
# 2 ps step against 32 phases on 1 ps, at tt
# A run that misses a row (divider_core_benefit is pending) still writes its record, so every
# run goes on and the comparison runs; the target fails at the end.
CHECKS := build/divider-checks
divider-checks:
	@status=0; \
	signoff sim $(CONFIG) divider --corner tt --out $(CHECKS)/base || status=1; \
	DIVIDER_KICK_PCT=0.5 signoff sim $(CONFIG) divider --corner tt --out $(CHECKS)/half || status=1; \
	DIVIDER_KICK_SIGN=-1 signoff sim $(CONFIG) divider --corner tt --out $(CHECKS)/negative || status=1; \
	DIVIDER_KICK_SIGN=-1 DIVIDER_KICK_PCT=0.5 signoff sim $(CONFIG) divider --corner tt --out $(CHECKS)/negative_half || status=1; \
	DIVIDER_PHASES=32 DIVIDER_STEP_PS=1 signoff sim $(CONFIG) divider --corner tt --out $(CHECKS)/fine || status=1; \
	$(PYTHON) -m vco24.divider_check $(CHECKS)/base/spec/divider/tt \
	  $(foreach run,half negative negative_half fine,$(CHECKS)/$(run)/spec/divider/tt) || status=1; \
	exit $$status

# The pair's model with core B kicked in place of core A, at ff_cold, outside CI, and the two
# records compared node by node
QUAD_MODEL := build/quad-model
quad-model-check:
	@status=0; \
	signoff sim $(QUAD) quad_model --corner ff_cold --out $(QUAD_MODEL)/a > $(QUAD_MODEL)-a.log 2>&1 & a=$$!; \
	QUAD_KICK_SIDE=b signoff sim $(QUAD) quad_model --corner ff_cold --out $(QUAD_MODEL)/b > $(QUAD_MODEL)-b.log 2>&1 & b=$$!; \
	wait $$a || status=1; wait $$b || status=1; cat $(QUAD_MODEL)-a.log $(QUAD_MODEL)-b.log; \
	$(PYTHON) -m vco24.quad_model --compare $(foreach side,a b,$(QUAD_MODEL)/$(side)/spec/quad_model/ff_cold/quad_model.json) || status=1; \
	exit $$status

# Tuning curves outside CI: seven vtune levels of every code at the band's middle and both ends
# (ss_hot lowest, ff_cold highest), each corner's tune_curve.csv under build/curves/CORNER
CURVE_CORNERS := tt ss_hot ff_cold
curves:
	@for corner in $(CURVE_CORNERS); do \
	  TUNE_LEVELS=7 signoff sim $(CONFIG) tune --corner $$corner --out build/curves/$$corner || exit 1; \
	done

# Phase noise from 10 kHz to 10 MHz outside CI, at tt and at ff_cold, the worst corner at 1 MHz
NOISE_CORNERS := tt ff_cold
noise-curves:
	@for corner in $(NOISE_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/noise/$$corner || exit 1; \
	done

# The runs behind the datasheet's plots, outside CI: tuning and phase-noise curves, a start-up
# run and a divider run at tt, and the quadrature pair at tt
datasheet-runs: curves noise-curves
	signoff sim $(CONFIG) startup --corner tt --samples 0 --out build/startup
	signoff sim $(CONFIG) divider --corner tt --out build/divider
	signoff sim $(QUAD) quad_osc --corner tt --samples 0 --out build/quad

# Datasheet PNGs in doc/ from the runs of make datasheet-runs. Needs matplotlib
# (doc/requirements.txt), so set PYTHON to an environment that has it.
DATASHEET = $(PYTHON) doc/plot_datasheet.py
datasheet-plots:
	@test -n "$(RUN)" || { echo "datasheet-plots: name the run, e.g. RUN=R3" >&2; exit 1; }
	$(DATASHEET) tuning --run $(RUN) --source extracted $(addprefix build/curves/,$(CURVE_CORNERS))
	$(DATASHEET) startup --run $(RUN) --source extracted build/startup
	$(DATASHEET) isf --run $(RUN) --source schematic build/divider
	$(DATASHEET) noise --run $(RUN) --source model $(foreach corner,$(NOISE_CORNERS),build/noise/$(corner)/spec/model/$(corner)/model.json)
	$(DATASHEET) quadrature --run $(RUN) --source extracted build/quad
