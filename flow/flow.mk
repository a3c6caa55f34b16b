FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/pesca_cal/base
FLOW_SOURCES := rtl/pesca_cal.sv flow/config.mk flow/pesca_cal.sdc flow/flow.mk

# Yosys's abc hangs under a long TMPDIR, hence /tmp.
FLOW_MAKE = cd $(FLOW_WORK) && env -u MAKEFLAGS -u MAKELEVEL TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) \
    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk

.PHONY: flow flow-settings

flow: $(FLOW_RESULTS)/6_final.odb

# Every run starts from an empty folder, so no stage of an older run is taken
# up. The final database is written before the last report, so a failed run
# removes it, or the next make would take the run as finished.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) finish >flow.log 2>&1 || { tail -n 40 $(FLOW_WORK)/flow.log; rm -f $@; exit 1; }
	test -s $@

# the flow's folders and views, for benches/flow.tcl
flow-settings:
	@mkdir -p $(FLOW_WORK)
	@echo "WORK: $(FLOW_WORK)"
	@$(FLOW_MAKE) -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-RCX_RULES \
	    print-SLOW_LIB_FILES print-FAST_LIB_FILES
