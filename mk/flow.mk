FLOW_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PYTHON       ?= python3
FLOW_BUILD   ?= $(FLOW_ROOT)/build/flow
FLOW_CONFIG  := $(FLOW_ROOT)/flow/config.mk
FLOW_INPUTS  := $(FLOW_ROOT)/rtl/flats_dwa.sv $(FLOW_CONFIG) $(FLOW_ROOT)/flow/constraint.sdc $(FLOW_ROOT)/mk/flow.mk
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/flats_dwa/base
FLOW_REPORTS := $(FLOW_BUILD)/reports/sky130hd/flats_dwa/base
FLOW_LOGS    := $(FLOW_BUILD)/logs/sky130hd/flats_dwa/base
FLOW_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_LIBS    := $(FLOW_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(FLOW_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
FLOW_BRIDGES := $(FLOW_ROOT)/tools/bridge_delays.py

# Liberty corners of the routed delays, one for each analog corner, as the bridge tool lists them
FLOW_DELAY_CORNERS := $(shell $(PYTHON) $(FLOW_BRIDGES) --corners)
FLOW_DELAY_LIBS    := $(FLOW_DELAY_CORNERS:%=$(FLOW_LIB_DIR)/sky130_fd_sc_hd__%.lib)

.PHONY: flow flow-bridges flow-force

# Prints the sign-off figures and the routed delays
flow: $(FLOW_BUILD)/figures.txt
	@cat $<

# INPUT STAMP
# Rewritten only when an input, the kit's Liberty or a tool changes, so the layout is rebuilt
# exactly then. Timestamps alone would miss an edit of the configuration.
$(FLOW_BUILD)/inputs.sha256: flow-force
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME is not set to the flow's folder" >&2; exit 1; }
	@mkdir -p $(@D)
	@{ sha256sum $(FLOW_INPUTS) $(FLOW_LIBS) $(FLOW_HOME)/Makefile $(FLOW_HOME)/scripts/*.tcl \
	     $(FLOW_HOME)/platforms/sky130hd/*.mk $(FLOW_HOME)/platforms/sky130hd/*.tcl && \
	   openroad -version && yosys -V; } > $@.new
	@cmp -s $@.new $@ && rm $@.new || mv $@.new $@

# LAYOUT
# The tie cell gets a site of padding on each side at every legalisation, because conb_1 beside
# some cells breaks the npc.2 rule. The flow sources this hook at run time.
$(FLOW_BUILD)/flow.done: $(FLOW_BUILD)/inputs.sha256
	rm -rf $(FLOW_BUILD)/logs $(FLOW_BUILD)/objects $(FLOW_BUILD)/reports $(FLOW_BUILD)/results $@
	printf 'set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1\n' \
	  > $(FLOW_BUILD)/conb_padding.tcl
	cd $(FLOW_BUILD) && $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(FLOW_BUILD) \
	  NUM_CORES=2 finish > $(FLOW_BUILD)/orfs.log 2>&1 || { tail -n 40 $(FLOW_BUILD)/orfs.log; exit 1; }
	touch $@

# FIGURES
$(FLOW_BUILD)/figures.txt: $(FLOW_BUILD)/flow.done $(FLOW_ROOT)/flow/report.tcl $(FLOW_BRIDGES) $(FLOW_DELAY_LIBS)
	@test -n "$(FLOW_DELAY_CORNERS)" || { echo "$(FLOW_BRIDGES) lists no Liberty corner" >&2; exit 1; }
	rm -f $@
	cd $(FLOW_BUILD) && FLOW_RESULTS=$(FLOW_RESULTS) FLOW_REPORTS=$(FLOW_REPORTS) FLOW_LOGS=$(FLOW_LOGS) \
	  FLOW_SDC=$(FLOW_ROOT)/flow/constraint.sdc FLOW_LIBS="$(FLOW_LIBS)" FLOW_DELAY_LIBS="$(FLOW_DELAY_LIBS)" \
	  openroad -no_init -no_splash -threads 2 -exit $(FLOW_ROOT)/flow/report.tcl > report.log 2>&1 \
	  || { tail -n 30 report.log; exit 1; }
	grep -E '^[a-z0-9_]+ = ' $(FLOW_BUILD)/report.log > $@.new
	mv $@.new $@

# BRIDGE DELAYS FOR THE WHOLE-MODULATOR DECKS
# The include is committed, and the flow bench fails when a new layout would change it.
flow-bridges: $(FLOW_BUILD)/flats_dwa_bridges.spice
	cp $< $(FLOW_ROOT)/spice/flats_dwa_bridges.spice

$(FLOW_BUILD)/flats_dwa_bridges.spice: $(FLOW_BUILD)/figures.txt $(FLOW_BRIDGES)
	$(PYTHON) $(FLOW_BRIDGES) $< $@
