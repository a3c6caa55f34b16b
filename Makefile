SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/pesca_cal.sv rtl/pesca_cal_cosim.sv

.PHONY: all rtl check signoff test sim crossings clean

all: rtl

rtl: build/rtl/pesca_cal_cosim.vvp

build/rtl/pesca_cal_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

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

# tuning, keying, trim and idle at the crossing corners of tools/crossings.toml, not run by CI
CROSSING_CORNERS ?=
CROSSING_BENCHES ?=
crossings: all
	tclsh tools/crossings.tcl $(if $(CROSSING_CORNERS),-corners "$(CROSSING_CORNERS)") \
	    $(if $(CROSSING_BENCHES),-benches "$(CROSSING_BENCHES)")

clean:
	rm -rf build
