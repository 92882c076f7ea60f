DWA_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
DWA_BUILD ?= $(DWA_ROOT)/build/dwa
DWA_RTL   := $(DWA_ROOT)/rtl/flats_dwa.sv
DWA_TB    := $(DWA_ROOT)/tests/dwa
DWA_TBS   := tb_flats_dwa tb_flats_dwa_reset tb_flats_dwa_recovery
DWA_VERILATED := tb_flats_dwa tb_flats_dwa_recovery
DWA_MODEL     := $(DWA_ROOT)/model/flats_model_pkg.sv $(DWA_ROOT)/model/flats_model.sv

.PHONY: dwa dwa-sim dwa-bench dwa-cosim dwa-cosim-demo

# LOGIC BENCHES, RESET TEST AND FLOW
dwa: dwa-bench flow

# TESTBENCHES
dwa-sim: $(DWA_TBS:%=$(DWA_BUILD)/icarus/%.vvp) $(DWA_VERILATED:%=$(DWA_BUILD)/verilator/%/bench) \
  $(DWA_BUILD)/verilator/tb_flats_dwa_model/bench

$(DWA_BUILD)/icarus/%.vvp: $(DWA_TB)/%.sv $(DWA_TB)/dwa_reference.svh $(DWA_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -I $(DWA_TB) -s $* -o $@ $(DWA_RTL) $<

$(DWA_BUILD)/verilator/%/bench: $(DWA_TB)/%.sv $(DWA_TB)/dwa_reference.svh $(DWA_RTL)
	@mkdir -p $(@D)
	verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY -Wno-INITIALDLY \
	  -I$(DWA_TB) --top-module $* -Mdir $(@D) -o bench $(DWA_RTL) $< > $(@D)/build.log

# The logic inside the real-number loop
$(DWA_BUILD)/verilator/tb_flats_dwa_model/bench: $(DWA_TB)/tb_flats_dwa_model.sv $(DWA_TB)/dwa_reference.svh $(DWA_RTL) $(DWA_MODEL)
	@mkdir -p $(@D)
	verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY -Wno-INITIALDLY \
	  -I$(DWA_TB) --top-module tb_flats_dwa_model -Mdir $(@D) -o bench \
	  $(DWA_ROOT)/model/flats_model_pkg.sv $(DWA_RTL) $(DWA_ROOT)/model/flats_model.sv $< > $(@D)/build.log

# Prints failures and unknown_outputs for the dwa bench
dwa-bench: dwa-sim
	@bash $(DWA_ROOT)/benches/dwa_bench.sh $(DWA_ROOT) $(DWA_BUILD)

# D_COSIM LIBRARY
# vlnggen names its library after the first .v file, so the wrapper is linked in as one. The library
# is replaced by a rename, so a deck that has it loaded keeps its own copy.
dwa-cosim: $(DWA_BUILD)/flats_dwa_cosim.so

$(DWA_BUILD)/flats_dwa_cosim.so: $(DWA_RTL) $(DWA_ROOT)/rtl/flats_dwa_cosim.sv
	rm -rf $(DWA_BUILD)/cosim
	mkdir -p $(DWA_BUILD)/cosim
	ln -s $(DWA_ROOT)/rtl/flats_dwa_cosim.sv $(DWA_BUILD)/cosim/flats_dwa_cosim.v
	cd $(DWA_BUILD)/cosim && ngspice vlnggen -- --top-module flats_dwa_cosim -Wall \
	  $(DWA_RTL) flats_dwa_cosim.v < /dev/null > vlnggen.log 2>&1
	test -f $(DWA_BUILD)/cosim/flats_dwa_cosim.so || { tail -n 30 $(DWA_BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(DWA_BUILD)/cosim/flats_dwa_cosim.so $@.new
	mv $@.new $@

# Same substitution as signoff makes, so the deck runs from any folder
dwa-cosim-demo: $(DWA_BUILD)/flats_dwa_cosim.so $(DWA_ROOT)/spice/flats_dwa_bridges.spice
	sed -e 's|$$ROOT|$(DWA_ROOT)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' \
	  $(DWA_ROOT)/benches/dwa_cosim_demo.sp > $(DWA_BUILD)/dwa_cosim_demo.sp
	cd $(DWA_BUILD) && ngspice -b dwa_cosim_demo.sp > dwa_cosim_demo.log 2>&1 || { tail -n 30 dwa_cosim_demo.log; exit 1; }
	@grep -E '^(cycle|cosim_mismatches|sel_delay_ns|d_delay_ns|rst_sync_delay_ns) ' $(DWA_BUILD)/dwa_cosim_demo.log
