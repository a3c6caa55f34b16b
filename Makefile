SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/pesca_cal.sv rtl/pesca_cal_cosim.sv

.PHONY: all rtl layout layout-core plots check signoff test sim clean

all: rtl layout

rtl: build/rtl/pesca_cal_cosim.vvp

build/rtl/pesca_cal_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: layout-core

layout-core: build/gds/pesca_osc_core.gds

# magic exits 0 after a script error, so the log is read and the GDS must be new
build/gds/pesca_osc_core.gds: layout/pesca_osc_core.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< </dev/null >build/gds/pesca_osc_core.log 2>&1
	! grep -i "error" build/gds/pesca_osc_core.log
	test -s $@

# Magic's own plot draws only contacts without a display, so KLayout draws the picture
plots: build/gds/pesca_osc_core.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/pesca_osc_core.png

check:
	tclsh tests/run.tcl

# every configuration runs to its verdict before the first failure is reported
signoff: all
	status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

test: all check
	status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

sim: all
	signoff sim signoff/pesca.toml trim --corner tt

clean:
	rm -rf build
