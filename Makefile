# Column readout channel: build, simulate and check

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all sim check test timing clean
all: rtl timing layout

include rtl/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc

timing: benches/row_timing.inc
benches/row_timing.inc: scripts/row_timing.py
	$(PYTHON) scripts/row_timing.py $@

sim: all
	$(SIGNOFF) sim signoff/readout.toml chain --corner typ

test: all
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so the short ones fill the cores the long ones leave idle; each log is
# printed whole once all have ended
check: all test
	@mkdir -p build/check; status=0; pids=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status ) & \
		pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# records kept outside CI, written to doc/
.PHONY: mismatch
mismatch: all
	$(PYTHON) scripts/mismatch_record.py

# The model's records at the locked corners, which the search bench reads, and the datasheet's plots. Both
# are generated and committed with their generators. The model's bench runs python3 from the virtual
# environment that .ci/run makes.
.PHONY: model-params plots
model-params: all
	for corner in typ slow fast; do \
		PATH="$(abspath build/venv/bin):$$PATH" $(SIGNOFF) sim signoff/readout.toml model --corner $$corner || exit 1; \
		cp build/signoff/readout.sim.model/spec/model/$$corner/model.json model/params/$$corner.json || exit 1; \
	done

plots:
	$(PYTHON) scripts/datasheet_plots.py

# the crossings of the specification's ranges, outside CI; the report stays under build/signoff/crossings
.PHONY: crossings
crossings: all
	$(SIGNOFF) run crossings/crossings.toml --only spec -v
