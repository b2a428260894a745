# seiche-vcom
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := $(wildcard cells/*.spice)
PLOTS := build/plots

BLOCKS := vcom_bias vcom_adaptive_bias vcom_input vcom_summing vcom_output
LAYOUT_DIR ?= build/layout
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

NETLIST := build/vcom_buffer.spice
LEAVES := $(BLOCKS:%=cells/%.spice)

.PHONY: all main test signoff crossings plots layout picture clean
all: main

# Magic batch runs of the layout scripts; generated cells, .mag and GDS land in LAYOUT_DIR
layout: $(LAYOUT_DIR)/vcom_buffer.gds
$(LAYOUT_DIR)/vcom_buffer.gds: $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@! grep "^Error" $(LAYOUT_DIR)/$*.log
	test -s $@

# whole schematic in one file, the leaves first, for LVS and the benches
$(NETLIST): $(LEAVES) cells/vcom_buffer.spice
	mkdir -p build
	{ echo "* vcom_buffer with its blocks, written by make from cells/"; cat $^; } > $@

# function bench at tt
main: $(NETLIST)
	signoff sim signoff/vcom.toml function --corner tt

# own tests, then the whole sign-off
test: layout $(NETLIST)
	tclsh tests/run.tcl

signoff: layout $(NETLIST)
	signoff run signoff/vcom.toml

# crossings of the specification's ranges, outside CI
crossings: layout $(NETLIST)
	signoff run crossings/vcom_crossings.toml

# datasheet curves, committed as PNG; needs gnuplot
plots: doc/adaptive_tails.png

doc/adaptive_tails.png doc/output_quiescent.png: $(PLOTS)/curves_lp.dat benches/plots/curves.gp
	cd $(PLOTS) && gnuplot ../../benches/plots/curves.gp

$(PLOTS)/curves_lp.dat: benches/plots/curves.sp $(CELLS)
	mkdir -p $(PLOTS)
	cp $(KIT)/libs.tech/ngspice/.spiceinit $(PLOTS)/
	cd $(PLOTS) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b ../../benches/plots/curves.sp > curves.log 2>&1
	grep -q "^Index\|ntail" $(PLOTS)/curves_lp.dat

# layout picture for the documents
picture: doc/layout.png
doc/layout.png: $(LAYOUT_DIR)/vcom_buffer.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ -rd lyp=$(KIT)/libs.tech/klayout/tech/sg13g2.lyp

clean:
	rm -rf build spec
