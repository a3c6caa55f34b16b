SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/pesca_cal.sv rtl/pesca_cal_cosim.sv
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout layout-core layout-bank joined plots check signoff test sim logic-bench crossings clean

all: rtl layout joined

include flow/flow.mk

rtl: build/rtl/pesca_cal_cosim.vvp

build/rtl/pesca_cal_cosim.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

layout: layout-core layout-bank

layout-core: build/gds/pesca_osc_core.gds

layout-bank: build/gds/pesca_cap_bank.gds

# magic exits 0 after a script error, so the log is read and the GDS must be new
build/gds/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< </dev/null >build/gds/$*.log 2>&1 || { cat build/gds/$*.log; exit 1; }
	! grep -i "error" build/gds/$*.log
	test -s $@

# Magic's extraction, with each transistor's parallel fingers joined for the transmitter's benches
joined: build/joined/pesca_osc_core.spice build/joined/pesca_cap_bank.spice

.PRECIOUS: build/extracted/%.spice
build/extracted/%.spice: build/gds/%.gds signoff/%.toml
	signoff extract signoff/$*.toml $*

# series gate resistance of the core's pairs, as computed in doc/gate_resistance.rst
GATES_pesca_osc_core := -gate "xmp1 pfet outp outn vdd 8.3" -gate "xmp2 pfet outn outp vdd 8.6" \
    -gate "xmn1 nfet outp gate1 tail 8.8" -gate "xmn2 nfet outn gate2 tail 9.1"

build/joined/%.spice: build/extracted/%.spice tools/join_fingers.tcl
	tclsh tools/join_fingers.tcl $(GATES_$*) $< $@

# pictures for the documents, not built in CI
# Magic's own plot draws only contacts without a display, so KLayout draws them.
plots: doc/pesca_osc_core.png doc/pesca_cap_bank.png doc/pesca_tuning.png doc/pesca_keying.png

doc/%.png: build/gds/%.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/plot.py

# run folders of the curves, signoff sim's by default (an empty MODEL_TT leaves out the model)
TUNING_TT ?= build/signoff/pesca.sim.tuning/spec/tuning/tt
TUNING_SLOW ?= build/signoff/pesca.sim.tuning/spec/tuning/slow
TUNING_FAST ?= build/signoff/pesca.sim.tuning/spec/tuning/fast
MODEL_TT ?= build/signoff/pesca.sim.calibration/spec/calibration/tt/model.params
KEYING_TT ?= build/signoff/pesca.sim.keying/spec/keying/tt

# KLayout's -zz has no font database and crashes on the first text, so the curves
# are drawn with -z on Qt's offscreen platform.
CURVES := QT_QPA_PLATFORM=offscreen klayout -z

doc/pesca_tuning.png: tools/plot_curves.py $(addsuffix /post.log,$(TUNING_TT) $(TUNING_SLOW) $(TUNING_FAST)) $(MODEL_TT)
	$(CURVES) -rd plot=tuning -rd tt=$(TUNING_TT) -rd slow=$(TUNING_SLOW) -rd fast=$(TUNING_FAST) \
	    -rd model_tt=$(MODEL_TT) -rd png=$@ -r tools/plot_curves.py

doc/pesca_keying.png: tools/plot_curves.py $(KEYING_TT)/keying.txt
	$(CURVES) -rd plot=keying -rd keying=$(KEYING_TT) -rd png=$@ -r tools/plot_curves.py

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

# the self-checking bench of the logic around the model, by default on the tt parameters
LOGIC_PARAMS ?= tests/cases/model_tt.params
logic-bench: build/tb/pesca_cal_tb.vvp
	vvp -n $< +params=$(LOGIC_PARAMS)

build/tb/pesca_cal_tb.vvp: rtl/pesca_cal.sv model/pesca_tx_model.sv tb/pesca_cal_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# tuning, keying, trim and idle at the crossing corners of tools/crossings.toml, not run by CI
CROSSING_CORNERS ?=
CROSSING_BENCHES ?=
crossings: all
	tclsh tools/crossings.tcl $(if $(CROSSING_CORNERS),-corners "$(CROSSING_CORNERS)") \
	    $(if $(CROSSING_BENCHES),-benches "$(CROSSING_BENCHES)")

clean:
	rm -rf build
