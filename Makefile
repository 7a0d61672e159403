# Column readout channel: build, simulate and check

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all sim check test timing clean
all: rtl timing layout

include rtl/Makefile.inc
include layout/Makefile.inc

timing: benches/row_timing.inc
benches/row_timing.inc: scripts/row_timing.py
	$(PYTHON) scripts/row_timing.py $@

sim: all
	$(SIGNOFF) sim signoff/readout.toml chain --corner typ

test: all
	$(PYTHON) -m pytest -q tests

check: all test
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
