# seiche-vcom
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := $(wildcard cells/*.spice)
PLOTS := build/plots

BLOCKS := vcom_bias vcom_adaptive_bias vcom_input vcom_summing vcom_discharge vcom_output
LAYOUT_DIR ?= build/layout
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

NETLIST := build/vcom_buffer.spice
LEAVES := $(BLOCKS:%=cells/%.spice)

.PHONY: all main test signoff crossings plots plot-curves plot-psrr plot-phase-margin plot-quiescent plot-settling plot-reference plot-wake plot-discharge pole-budget layout lef picture clean
all: main

# Magic batch runs of the layout scripts; generated cells, .mag and GDS land in LAYOUT_DIR
layout: $(LAYOUT_DIR)/vcom_buffer.gds
$(LAYOUT_DIR)/vcom_buffer.gds: $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)
$(LAYOUT_DIR)/vcom_output.gds: $(LAYOUT_DIR)/vcom_discharge.gds

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@! grep "^Error" $(LAYOUT_DIR)/$*.log
	test -s $@

# LEF abstract of the drawn buffer
lef: $(LAYOUT_DIR)/vcom_buffer.lef
$(LAYOUT_DIR)/vcom_buffer.lef: $(LAYOUT_DIR)/vcom_buffer.gds layout/vcom_buffer_lef.tcl
	rm -f $@
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/vcom_buffer_lef.tcl > vcom_buffer_lef.log 2>&1 < /dev/null
	@! grep "^Error" $(LAYOUT_DIR)/vcom_buffer_lef.log
	test -s $@

# own measurement of LU.b, the wide-metal spacing rules and the guard rings on VOUT on the drawn buffer
.PHONY: rules
rules: layout
	RULES_LAYOUT=$(LAYOUT_DIR)/vcom_buffer.mag RULES_RING_NET=VOUT $(MAGIC) scripts/layout_rules.tcl < /dev/null

# whole schematic in one file, the leaves first, for LVS and the benches
$(NETLIST): $(LEAVES) cells/vcom_buffer.spice
	mkdir -p build
	{ echo "* vcom_buffer with its blocks, written by make from cells/"; cat $^; } > $@

# function bench at tt
main: layout $(NETLIST)
	signoff sim signoff/vcom.toml function --corner tt

# own tests, then the whole sign-off
test: layout lef $(NETLIST)
	tclsh tests/run.tcl

signoff: layout $(NETLIST)
	signoff run signoff/vcom.toml

# crossings of the specification's ranges, outside CI
crossings: layout $(NETLIST)
	signoff run crossings/vcom_crossings.toml

# Datasheet figures that no row judges, outside CI: each bench of datasheet/vcom_datasheet.toml at each
# corner, with every printed figure gathered in build/datasheet.log
.PHONY: datasheet
datasheet: layout $(NETLIST)
	tclsh scripts/datasheet.tcl

# datasheet curves, committed as PNG; needs gnuplot. Each run is one ngspice, so use -j2 at most.
plots: plot-curves plot-psrr plot-phase-margin plot-quiescent plot-settling plot-reference plot-wake plot-discharge
plot-curves: doc/adaptive_tails.png
plot-psrr: doc/psrr.png
plot-phase-margin: doc/phase_margin.png
plot-quiescent: doc/quiescent_current.png
plot-settling: doc/settling.png
plot-reference: doc/reference.png
plot-wake: doc/wake.png
plot-discharge: doc/discharge.png

# the model bench at tt leaves the transistors' and the model's steps in its run folder
MODEL_RUN := build/signoff/vcom.sim.model/spec/model/tt
doc/settling.png: benches/plots/settling.gp benches/model/model.tcl benches/model/fit.tcl model/vcom_buffer.sv $(LAYOUT_DIR)/vcom_buffer.gds $(NETLIST)
	signoff sim signoff/vcom.toml model --corner tt
	cd $(MODEL_RUN) && gnuplot $(CURDIR)/benches/plots/settling.gp
	cp $(MODEL_RUN)/settling.png $@

# settle and iq benches on the extracted buffer with the reference current swept. The sweep runs
# past the references at which settle_lp, settle_fast and iq_lp are missed, so signoff sim's exit
# status is left aside and every corner and reference must have printed its figure instead. The
# iq bench refuses runs below 0.4 uA, which have not settled by its 150 us.
REFERENCE := build/plots/reference
SETTLE_REFERENCES := 0.3u 0.35u 0.4u 0.45u 0.5u 0.55u 0.6u 0.65u 0.7u
IQ_REFERENCES := 0.4u 0.45u 0.5u 0.55u 0.6u 0.65u 0.7u
comma := ,
doc/reference.png: benches/plots/reference.gp benches/settle.sp benches/iq.sp $(LAYOUT_DIR)/vcom_buffer.gds $(NETLIST)
	-signoff sim signoff/vcom.toml settle --corner $(subst $(eval) ,$(comma),$(PLOT_CORNERS)) \
		--at iref=$(subst $(eval) ,$(comma),$(SETTLE_REFERENCES)) -j 2 --out $(REFERENCE)/settle
	test $$(grep -c "^settle_\(lp\|fast\),.* iref=" $(REFERENCE)/settle/spec/values.csv) -eq $$((2 * $(words $(PLOT_CORNERS)) * $(words $(SETTLE_REFERENCES))))
	-signoff sim signoff/vcom.toml iq --samples 0 --corner tt,ss_3v0_85c,ss_3v0_m20c \
		--at iref=$(subst $(eval) ,$(comma),$(IQ_REFERENCES)) -j 2 --out $(REFERENCE)/iq
	test $$(grep -c "^iq_\(lp\|fast\),.* iref=" $(REFERENCE)/iq/spec/values.csv) -eq $$((2 * 3 * $(words $(IQ_REFERENCES))))
	cp $(REFERENCE)/settle/spec/values.csv $(REFERENCE)/settle.csv
	cp $(REFERENCE)/iq/spec/values.csv $(REFERENCE)/iq.csv
	cd $(REFERENCE) && gnuplot $(CURDIR)/benches/plots/reference.gp
	cp $(REFERENCE)/reference.png $@

# The model bench's wake-up and discharge runs, in a run folder of their own. signoff sim exits 1
# whenever a model row misses at tt, pending or not, so the plots ask only that the bench printed its
# last figure.
MODEL_RUN_TT := build/sim/plot-model/spec/model/tt
$(MODEL_RUN_TT)/command.log: benches/model/wake.sp benches/model/discharge.sp benches/model/model.tcl benches/model/fit.tcl model/vcom_buffer.sv model/vcom_buffer_run.sv $(LAYOUT_DIR)/vcom_buffer.gds $(NETLIST)
	signoff sim signoff/vcom.toml model --corner tt -j 1 --out build/sim/plot-model \
		|| grep -q "^discharge_error_pct = " $@

doc/wake.png: benches/plots/wake.gp $(MODEL_RUN_TT)/command.log
	cd $(MODEL_RUN_TT) && gnuplot $(CURDIR)/benches/plots/wake.gp
	cp $(MODEL_RUN_TT)/wake.png $@

doc/discharge.png: benches/plots/discharge.gp $(MODEL_RUN_TT)/command.log
	cd $(MODEL_RUN_TT) && gnuplot $(CURDIR)/benches/plots/discharge.gp
	cp $(MODEL_RUN_TT)/discharge.png $@

doc/adaptive_tails.png doc/output_quiescent.png: $(PLOTS)/curves_lp.dat benches/plots/curves.gp
	cd $(PLOTS) && gnuplot ../../benches/plots/curves.gp

$(PLOTS)/curves_lp.dat: benches/plots/curves.sp $(CELLS)
	mkdir -p $(PLOTS)
	cp $(KIT)/libs.tech/ngspice/.spiceinit $(PLOTS)/
	cd $(PLOTS) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b ../../benches/plots/curves.sp > curves.log 2>&1
	grep -q "^Index\|ntail" $(PLOTS)/curves_lp.dat

# corners of signoff/vcom.limits.toml: MOS process, passives, VDD, temperature
corner_tt := tt typ 3.3 27
corner_ss_3v0_85c := ss wcs 3.0 85
corner_ss_3v0_m20c := ss wcs 3.0 -20
corner_ff_3v6_m20c := ff bcs 3.6 -20
PLOT_CORNERS := tt ss_3v0_85c ss_3v0_m20c ff_3v6_m20c
PLOT_SAMPLES := $(addprefix tt_sample_,$(shell seq 1 20))

# A run folder is named after its corner, or CORNER_sample_SEED for a mismatch sample.
# The header is the first part of each deck run there, so its first line is the title.
define plot_header
* $(1) corner$(if $(2), with mismatch seed $(2)), schematic
.lib cornerMOShv.lib mos_$(word 1,$(corner_$(1)))$(if $(2),_mismatch)
.lib cornerRES.lib res_$(word 2,$(corner_$(1)))$(if $(2),_mismatch)
.lib cornerCAP.lib cap_$(word 2,$(corner_$(1)))$(if $(2),_mismatch)
.temp $(word 4,$(corner_$(1)))
.param vdd=$(word 3,$(corner_$(1)))
.option method=gear reltol=1e-4 rshunt=1e12$(if $(2), seed=$(2))
.include ../../vcom_buffer.spice
endef
run_corner = $(firstword $(subst _sample_, ,$(1)))
run_seed = $(word 2,$(subst _sample_, ,$(1)))

.PRECIOUS: $(PLOTS)/%/.spiceinit $(PLOTS)/%/header.sp $(PLOTS)/%/psrr.dat $(PLOTS)/%/phase_margin.dat $(PLOTS)/%/quiescent.dat $(PLOTS)/%/pole_budget.dat

$(PLOTS)/%/.spiceinit:
	mkdir -p $(@D)
	cp $(KIT)/libs.tech/ngspice/.spiceinit $@

$(PLOTS)/%/header.sp: $(PLOTS)/%/.spiceinit $(NETLIST) Makefile
	$(if $(corner_$(call run_corner,$*)),,$(error no corner $(call run_corner,$*) for $@))
	$(file >$@,$(call plot_header,$(call run_corner,$*),$(call run_seed,$*)))

# header and bench deck joined, run in the folder; the deck quits with 1 when a check fails
define plot_run
rm -f $@
cat $(@D)/header.sp $< > $(@D)/$(basename $(<F)).sp
cd $(@D) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b $(basename $(<F)).sp > $(basename $(<F)).log 2>&1 \
	|| { grep -v "^$$" $(basename $(<F)).log | tail -5; exit 1; }
test -s $@
@sed -n 's/^[a-z_]* = /$* &/p' $(@D)/$(basename $(<F)).log
endef

$(PLOTS)/%/psrr.dat: benches/plots/psrr.sp $(PLOTS)/%/header.sp
	$(plot_run)

$(PLOTS)/%/phase_margin.dat: benches/plots/phase_margin.sp $(PLOTS)/%/header.sp
	$(plot_run)

$(PLOTS)/%/quiescent.dat: benches/plots/quiescent.sp $(PLOTS)/%/header.sp
	$(plot_run)

$(PLOTS)/%/pole_budget.dat: benches/plots/pole_budget.sp $(PLOTS)/%/header.sp
	$(plot_run)

doc/psrr.png: $(PLOTS)/tt/psrr.dat benches/plots/psrr.gp
	cd $(PLOTS) && gnuplot ../../benches/plots/psrr.gp

doc/phase_margin.png: $(PLOTS)/tt/phase_margin.dat $(PLOTS)/ss_3v0_m20c/phase_margin.dat benches/plots/phase_margin.gp
	cd $(PLOTS) && gnuplot ../../benches/plots/phase_margin.gp

# one row per corner or sample, checked for two positive currents
$(PLOTS)/quiescent_current.dat: $(PLOT_CORNERS:%=$(PLOTS)/%/quiescent.dat)
$(PLOTS)/quiescent_samples.dat: $(PLOT_SAMPLES:%=$(PLOTS)/%/quiescent.dat)
$(PLOTS)/quiescent_current.dat $(PLOTS)/quiescent_samples.dat:
	{ echo "run lp_ua fast_ua"; for run in $(^:$(PLOTS)/%/quiescent.dat=%); do echo "$$run $$(cat $(PLOTS)/$$run/quiescent.dat)"; done; } > $@.tmp
	awk 'NR > 1 && !(NF == 3 && $$2 > 0 && $$3 > 0) { print FILENAME ": bad row " NR; bad = 1 } END { exit bad || NR != $(words $^) + 1 }' $@.tmp
	mv $@.tmp $@

doc/quiescent_current.png: $(PLOTS)/quiescent_current.dat $(PLOTS)/quiescent_samples.dat benches/plots/quiescent.gp
	cd $(PLOTS) && gnuplot ../../benches/plots/quiescent.gp

# Internal poles against the loop crossover, outside CI, at the corner with the highest crossover at
# 100 pF. The table is printed on every call.
pole-budget: build/pole_budget.txt
	@cat $<

build/pole_budget.txt: $(PLOTS)/ss_3v0_m20c/pole_budget.dat scripts/pole_budget.tcl
	tclsh scripts/pole_budget.tcl $< > $@.tmp
	mv $@.tmp $@

# layout picture for the documents
picture: doc/layout.png
doc/layout.png: $(LAYOUT_DIR)/vcom_buffer.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ -rd lyp=$(KIT)/libs.tech/klayout/tech/sg13g2.lyp

clean:
	rm -rf build spec
