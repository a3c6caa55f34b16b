SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/pesca_cal.sv rtl/pesca_cal_cosim.sv
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout plots check signoff test sim clean

all: rtl layout

rtl: build/rtl/pesca_cal_cosim.vvp

build/rtl/pesca_cal_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

layout: build/gds/pesca_cap_bank.gds

build/gds/pesca_cap_bank.gds: layout/pesca_cap_bank.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< </dev/null >build/gds/pesca_cap_bank.log 2>&1 || { cat build/gds/pesca_cap_bank.log; exit 1; }
	test -s $@

# a picture of the drawn bank for the documents, not built in CI
plots: doc/pesca_cap_bank.png

doc/pesca_cap_bank.png: build/gds/pesca_cap_bank.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/plot.py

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
