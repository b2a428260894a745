# seiche-vcom
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := $(wildcard cells/*.spice)
PLOTS := build/plots

.PHONY: all main test signoff plots clean
all: main

# function bench at tt
main:
	signoff sim signoff/vcom.toml function --corner tt

# own tests, then the whole sign-off
test:
	tclsh tests/run.tcl

signoff:
	signoff run signoff/vcom.toml

# datasheet curves, committed as PNG; needs gnuplot
plots: doc/adaptive_tails.png

doc/adaptive_tails.png doc/output_quiescent.png: $(PLOTS)/curves_lp.dat benches/plots/curves.gp
	cd $(PLOTS) && gnuplot ../../benches/plots/curves.gp

$(PLOTS)/curves_lp.dat: benches/plots/curves.sp $(CELLS)
	mkdir -p $(PLOTS)
	cp $(KIT)/libs.tech/ngspice/.spiceinit $(PLOTS)/
	cd $(PLOTS) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b ../../benches/plots/curves.sp > curves.log 2>&1
	grep -q "^Index\|ntail" $(PLOTS)/curves_lp.dat

clean:
	rm -rf build spec
