# Start-up search through the kit's OpenROAD flow; the run stays in build/flow

.PHONY: flow
flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) flow/run_flow.py
