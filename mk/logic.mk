# Search logic: d_cosim library, Icarus benches and smoke deck

COSIM_DIR  := build/cosim
COSIM_SO   := $(COSIM_DIR)/zvs_search_cosim.so
COSIM_WORK := $(COSIM_DIR)/vlnggen
LOGIC_RTL  := rtl/zvs_search.sv
COSIM_TOP  := cosim/zvs_search_cosim.sv
LOGIC_TB   := rtl/tb_zvs_search.sv
LOGIC_RESET_TB := rtl/tb_zvs_reset.sv
LOGIC_MODEL := model/reclatch_model.sv
LOGIC_CASES := tests/cases

# signoff's command bench runs in its own folder
LOGIC_DIR  := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)

# The compiler runs without inherited flags, and the sources are given by
# relative paths so that the project's location stays out of the library.
# vlnggen names its output after the first *.v argument, so with .sv sources
# it writes ".so", which is renamed here. It exits 0 even when it fails.
COSIM_ENV := env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL \
             -u CXXFLAGS -u CPPFLAGS -u CFLAGS -u LDFLAGS -u OBJCACHE
VLNGGEN_ARGS := --top-module zvs_search_cosim -j 2 --x-assign 0 --x-initial 0

.PHONY: cosim clean-cosim logic-bench logic-selfcheck cosim-smoke

cosim: $(COSIM_SO)

$(COSIM_SO): $(LOGIC_RTL) $(COSIM_TOP) mk/logic.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(COSIM_ENV) ngspice -b vlnggen -- $(VLNGGEN_ARGS) \
	    ../../../$(LOGIC_RTL) ../../../$(COSIM_TOP) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; \
	    echo "vlnggen produced no library"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# Both benches run and print their figures. A failed check still exits 0,
# since the row judges the count, but a compile error, a crash or a missing
# figure line does not.
logic-bench:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb_zvs_search.vvp $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb_zvs_reset.vvp $(LOGIC_RTL) $(LOGIC_RESET_TB)
	vvp -n $(LOGIC_DIR)/tb_zvs_search.vvp +cases=$(LOGIC_CASES) > $(LOGIC_DIR)/tb_zvs_search.log 2>&1 \
	    || { cat $(LOGIC_DIR)/tb_zvs_search.log; exit 1; }
	vvp -n $(LOGIC_DIR)/tb_zvs_reset.vvp > $(LOGIC_DIR)/tb_zvs_reset.log 2>&1 \
	    || { cat $(LOGIC_DIR)/tb_zvs_reset.log; exit 1; }
	cat $(LOGIC_DIR)/tb_zvs_search.log $(LOGIC_DIR)/tb_zvs_reset.log
	@grep -Eq '^failures = [0-9]+$$' $(LOGIC_DIR)/tb_zvs_search.log || { echo "logic bench: no failures line"; exit 1; }
	@grep -Eq '^cases = [0-9]+$$' $(LOGIC_DIR)/tb_zvs_search.log || { echo "logic bench: no cases line"; exit 1; }
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(LOGIC_DIR)/tb_zvs_reset.log || { echo "reset test: no unknown_outputs line"; exit 1; }

# the same, failing on any failed check or unknown output
logic-selfcheck: logic-bench
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/tb_zvs_search.log
	@grep -q '^unknown_outputs = 0$$' $(LOGIC_DIR)/tb_zvs_reset.log

# smoke deck, in its own folder
cosim-smoke: $(COSIM_SO)
	mkdir -p $(COSIM_DIR)/smoke
	cd $(COSIM_DIR)/smoke && ROOT=$(abspath .) ngspice -b $(abspath cosim/smoke.sp) \
	    > smoke.log 2>&1 || { cat smoke.log; exit 1; }
	@grep -E '^smoke:|rror' $(COSIM_DIR)/smoke/smoke.log
	@grep -q '^smoke: PASS' $(COSIM_DIR)/smoke/smoke.log

clean-cosim:
	rm -rf $(COSIM_DIR)
