# Start-up search as a Verilator library for d_cosim, included by the top Makefile from the root

RTL_BUILD := build/rtl
COSIM_SO := $(RTL_BUILD)/cal_search_cosim.so
COSIM_CARD := $(RTL_BUILD)/cal_search_cosim.inc
COSIM_SOURCES := rtl/cal_search.sv rtl/cal_search_cosim.sv

.PHONY: rtl cosim-card
rtl: $(COSIM_SO) $(COSIM_CARD)

# vlnggen names its output after the first .v source on its command line and exits with 0 even
# when Verilator fails. We copy the wrapper to a .v name and check for the library afterwards.
$(COSIM_SO): $(COSIM_SOURCES) rtl/Makefile.inc
	rm -rf $@ $(RTL_BUILD)/cal_search_cosim_obj_dir
	mkdir -p $(RTL_BUILD)
	cp rtl/cal_search_cosim.sv $(RTL_BUILD)/cal_search_cosim.v
	cd $(RTL_BUILD) && ngspice -- vlnggen --top-module cal_search_cosim \
		$(abspath rtl/cal_search.sv) cal_search_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(RTL_BUILD)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

# d_cosim opens a relative path from the simulator's working directory, which differs between
# benches, so the model card holds the absolute path. The card is checked on every build and
# rewritten only when the clone has moved.
$(COSIM_CARD): cosim-card
	@mkdir -p $(RTL_BUILD)
	@printf '* d_cosim model of the start-up search, written by make rtl\n.model cal_search_cosim d_cosim simulation="%s" delay=1n\n' \
		'$(abspath $(COSIM_SO))' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; echo "wrote $@"; fi

# The search's logic bench and reset test outside sign-off, in build/logic. The logic bench asks the
# model for its gain table unless SEARCH_TABLE names one.
.PHONY: logic reset-test
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=$(abspath build/logic) sh benches/logic/run_logic.sh $(SEARCH_TABLE)

reset-test:
	@mkdir -p build/logic
	SIGNOFF_DIR=$(abspath build/logic) sh benches/logic/run_reset.sh
