# lepcurve-reference

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK

CELLS := ptat ctat outleg startup mux filter buffer lshift outleg_trim
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lepcurve.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function vref tc line psrr noise loadstep idd startup stability supply_step powerdown
CORNERS := tt ss_cold ff_hot
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VDD ?= 3.3
comma := ,
space := $(empty) $(empty)

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CELLS := ptat ctat outleg startup

# what a simulation of the whole circuit reads: the cells' netlists, and the
# core's layout with its schematic for the extraction
WHOLE := netlists build/layout/core.gds build/core/core.spice

.PHONY: all netlists typ sweep test pytest signoff pending model-check-ss sizing rules review crossings layout lvs layout-png model-check ctrl-tb datasheet flow trim-review clean

all: netlists

netlists: $(NETLISTS) build/core/core.spice build/derived/ctat_open.spice

# xschem needs a home folder of its own when runs start together
build/xschem/%.spice: cells/%.sch xschemrc
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile xschemrc \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or empty"; exit 1; }

typ: $(WHOLE)
	signoff sim $(CONFIG) function --corner tt

sweep: $(WHOLE)
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $$corner --at vdd=$(VDD) || exit 1; \
	done; done

sizing:
	$(PYTHON) scripts/sizing.py

# LU.b and wide-line spacing of the drawn core, beside the kit's DRC deck
rules: build/layout/core.gds
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/core.gds core

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(WHOLE)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# pytest and the model check run beside the sign-off with make -j3, which
# keeps them off the sign-off's time in CI
test: pytest rules signoff model-check-ss
	$(MAKE) pending

model-check-ss:
	$(MAKE) model-check CORNER=ss

# design-review runs too long for CI, recorded in doc/design_review.rst
review: $(WHOLE) build/derived/without_m7_extracted.spice build/derived/tc_without_m7.sp
	@mkdir -p build/review
	for range in 0 1; do \
		signoff sim $(CONFIG) tc --corner tt --at full_range=$$range; \
		signoff sim $(CONFIG) tc_without_m7 --corner tt --at full_range=$$range; \
	done 2>&1 | tee build/review/dr2.log
	for corner in tt ss_cold; do \
		signoff sim $(CONFIG) ramp_slow --corner $$corner --at full_range=1; \
		signoff sim $(CONFIG) dip --corner $$corner --at full_range=1; \
	done 2>&1 | tee build/review/dr4.log
	signoff sim $(CONFIG) stability --corner ff_hot --at vdd=1.7 2>&1 | tee build/review/dr6.log
	for range in 0 1; do \
		signoff sim $(CONFIG) stress --corner ff_hot --at full_range=$$range; \
	done 2>&1 | tee build/review/dr8.log
	signoff sim $(CONFIG) lshift_slow --corner tt,ss_cold,ff_hot,ss_cold_hv,ff_rwcs_lv 2>&1 | tee build/review/p4.log

# the staged trimmed core: every coarse transition of both level codes and the TC codes'
# slopes at tt and ss_cold, and one transition over 40 seeds at tt, each code from its own
# ramp, outside CI (doc/design_review.rst, "Review of the trim plan")
trim-review: build/core/core.spice build/xschem/outleg_trim.spice
	@mkdir -p build/review
	signoff sim review/trim.toml trim_codes --corner tt,ss_cold --samples 0 -j 2 --out build/review/trim 2>&1 | tee build/review/trim.log
	signoff sim review/trim.toml trim_tc --corner tt,ss_cold --samples 0 -j 2 --out build/review/trim_tc 2>&1 | tee -a build/review/trim.log
	signoff sim review/trim.toml trim_transition --corner tt --samples 40 -j 2 --out build/review/trim_mismatch 2>&1 | tee -a build/review/trim.log

cells/outleg_trim.sch: cells/outleg_trim_sch.py
	$(PYTHON) $< $@

# each block's shortest bench once at the crossings, outside CI (doc/crossings.rst)
CROSSINGS := ss_cold_hv,ff_rwcs_lv,ff_hot_lv,ss_hot_lv,ff_cold_hv,ss_rbcs_lv,ss_rbcs_hv,ff_rwcs_hv,ff_rwcs_cold_hv
CROSSING_BENCHES := function vref tc line psrr idd startup stability loadstep ctat_loop ptat headroom \
	supply_step supply_swing powerdown modes lshift
crossings: $(WHOLE)
	@mkdir -p build/review
	for bench in $(CROSSING_BENCHES); do \
		signoff sim review/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/review/crossings.$$bench; \
	done 2>&1 | tee build/review/crossings.log

# the core's layout: Magic draws it with the kit's generators, then the rhigh
# layers that Magic leaves out (nSD, EXTBlock) are added to the GDS
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl scripts/rhigh_layers.py
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1 || true
	@grep -q '^core.tcl: done' build/layout/magic.log || { grep -E 'SHORT|core.tcl|rror' build/layout/magic.log | head -20; echo "layout/core.tcl failed, see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) scripts/rhigh_layers.py build/layout/core_magic.gds $@

# the core's schematic for LVS and simulation: the four leaf netlists and the core
build/core/core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/core.spice
	@mkdir -p build/core
	{ echo "* generated by make from build/xschem/{$(subst $(space),$(comma),$(CORE_CELLS))}.spice and spice/core.spice"; \
	  for cell in $(CORE_CELLS); do cat build/xschem/$$cell.spice; echo; done; \
	  cat spice/core.spice; } > $@

# signoff's match of the layout against the schematic, which prints its verdict,
# then Magic's extraction for the simulations. The match comes first because
# the extraction stops on a mismatch before a verdict is printed.
lvs: build/layout/core.gds build/core/core.spice
	signoff run signoff/core.toml --only lvs
	$(MAKE) --no-print-directory build/extracted/core.spice

build/extracted/core.spice: build/layout/core.gds build/core/core.spice
	signoff extract signoff/core.toml core

layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds $@

# lepcurve_model's testbench in Icarus and Verilator, with the coefficients that
# the model bench fits at one corner (CORNER=ss is the locked ss_cold corner)
CORNER ?= tt
MODEL_CORNER := $(or $(if $(filter ss,$(CORNER)),ss_cold),$(if $(filter ff,$(CORNER)),ff_hot),$(CORNER))
MODEL_RUN := build/model/$(MODEL_CORNER)
MODEL_SOURCES := model/lepcurve_model.sv model/lepcurve_model_tb.sv

model-check: $(WHOLE)
	@rm -rf $(MODEL_RUN)
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out $(MODEL_RUN)/fit
	cp $(MODEL_RUN)/fit/spec/model/$(MODEL_CORNER)/lepcurve_coefficients.svh $(MODEL_RUN)/
	iverilog -g2012 -I $(MODEL_RUN) -o $(MODEL_RUN)/icarus.vvp $(MODEL_SOURCES)
	vvp -n $(MODEL_RUN)/icarus.vvp | tee $(MODEL_RUN)/icarus.log
	@grep -q '^lepcurve_model_tb: PASS' $(MODEL_RUN)/icarus.log
	verilator --binary --timing -Wall -I$(MODEL_RUN) --Mdir $(MODEL_RUN)/verilator \
		--top-module lepcurve_model_tb -o lepcurve_model_tb $(MODEL_SOURCES) >$(MODEL_RUN)/verilator_build.log
	$(MODEL_RUN)/verilator/lepcurve_model_tb | tee $(MODEL_RUN)/verilator.log
	@grep -q '^lepcurve_model_tb: PASS' $(MODEL_RUN)/verilator.log

# lepcurve_ctrl through the stock OpenROAD flow, with its figures
flow:
	bash flow/run.sh build/flow

# lepcurve_ctrl's testbench with the model, in Icarus as the ctrl_tb bench runs
# it, then in Verilator
CTRL_RUN := build/ctrl_tb
CTRL_SOURCES := model/lepcurve_model.sv rtl/lepcurve_ctrl.sv rtl/lepcurve_ctrl_tb.sv

ctrl-tb:
	@rm -rf $(CTRL_RUN)
	SIGNOFF_DIR=$(CTRL_RUN) bash rtl/ctrl_tb.sh
	@grep -q '^lepcurve_ctrl_tb: PASS$$' $(CTRL_RUN)/ctrl_tb.log
	verilator --binary --timing -Wall --Mdir $(CTRL_RUN)/verilator --top-module lepcurve_ctrl_tb \
		-o lepcurve_ctrl_tb $(CTRL_SOURCES) >$(CTRL_RUN)/verilator_build.log
	$(CTRL_RUN)/verilator/lepcurve_ctrl_tb | tee $(CTRL_RUN)/verilator.log
	@grep -q '^lepcurve_ctrl_tb: PASS$$' $(CTRL_RUN)/verilator.log

clean:
	rm -rf build

# ctat with its copy loop opened at the replica's gate, for the loop-gain bench
build/derived/ctat_open.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/core.spice
	@mkdir -p build/derived
	{ echo "* generated by make from the core's leaf netlists and spice/core.spice: copy loop opened at M0r's gate"; \
	  cat build/xschem/ptat.spice build/xschem/outleg.spice build/xschem/startup.spice; \
	  sed -e 's/^\.subckt ctat VDD VSS pbias pcas pbias_c vg_tap pd_h pd_n$$/.subckt ctat_open VDD VSS pbias pcas pbias_c vg_tap pd_h pd_n vr2 vfb/' \
	      -e 's/^XM0r nd vr2 /XM0r nd vfb /' build/xschem/ctat.spice; \
	  sed -e 's/^\.subckt core VDD VSS pbias_c tap_full tap_half pd_h pd_n$$/.subckt core_open VDD VSS pbias_c tap_full tap_half pd_h pd_n vr2 vfb/' \
	      -e 's/ vg_tap pd_h pd_n ctat$$/ vg_tap pd_h pd_n vr2 vfb ctat_open/' -e 's/^\.ends core/.ends/' spice/core.spice; } > $@
	@grep -q '^XM0r nd vfb ' $@ && grep -q 'vr2 vfb ctat_open$$' $@ || { echo "opening the ctat loop failed"; exit 1; }

# the extracted core with M7 removed, for the design review and the datasheet
build/derived/without_m7_extracted.spice: build/extracted/core.spice scripts/extracted_without_m7.py spice/lepcurve.spice
	@mkdir -p build/derived
	$(PYTHON) scripts/extracted_without_m7.py build/extracted/core.spice $@.tmp
	sed -e 's/^\.subckt lepcurve /.subckt lepcurve_without_m7 /' -e 's/ core$$/ core_without_m7/' -e 's/^\.ends lepcurve/.ends/' \
		spice/lepcurve.spice >> $@.tmp
	@grep -q ' core_without_m7$$' $@.tmp || { echo "lepcurve_without_m7 does not use core_without_m7"; exit 1; }
	mv $@.tmp $@

# tc.sp with lepcurve_without_m7 as its top cell, for the design review and the datasheet
build/derived/tc_without_m7.sp: benches/tc.sp
	@mkdir -p build/derived
	{ echo "* generated by make from benches/tc.sp, with the extracted core that lacks M7"; \
	  sed -e '1d' -e 's|^\.include spice/lepcurve\.spice$$|.include build/derived/without_m7_extracted.spice|' \
	      -e 's/^\(Xdut .*\) lepcurve$$/\1 lepcurve_without_m7/' $<; } > $@.tmp
	@grep -q '^\.include build/derived/without_m7_extracted\.spice$$' $@.tmp && grep -q '^Xdut .* lepcurve_without_m7$$' $@.tmp \
		&& ! grep -q -e ' lepcurve$$' -e '^\.include spice/lepcurve\.spice' $@.tmp \
		|| { rm -f $@.tmp; echo "benches/tc.sp: lepcurve or its include not swapped for lepcurve_without_m7"; exit 1; }
	mv $@.tmp $@

# datasheet: the whole run's values, single-bench runs at tt, and the plots
SHEET := scripts/datasheet
SHEET_VALUES ?= build/signoff/lepcurve/spec/values.csv
SHEET_RUNS := build/sim-datasheet
SHEET_PLOTS := doc/vref_temperature.png doc/vref_supply.png doc/psrr.png doc/startup.png doc/phase_margin.png doc/load_step.png
LOADSTEP_DATA ?= loadstep.data
TT_BOTH := --corner tt --at vdd=3.3 --at full_range=0,1

sheet_tc := tc $(TT_BOTH)
sheet_tc_without_m7 := tc_without_m7 $(TT_BOTH)
sheet_line := line $(TT_BOTH)
sheet_psrr := psrr $(TT_BOTH)
sheet_startup := startup $(TT_BOTH)
sheet_stability := stability $(TT_BOTH) --at cload=2p,5p,10p,15p,20p
sheet_loadstep := loadstep $(TT_BOTH)

sheet_deck_tc := benches/tc.sp
sheet_deck_tc_without_m7 := build/derived/tc_without_m7.sp build/derived/without_m7_extracted.spice
sheet_deck_line := benches/line.sp
sheet_deck_psrr := benches/psrr.sp
sheet_deck_startup := benches/startup.sp
sheet_deck_stability := benches/stability.sp
sheet_deck_loadstep := benches/loadstep.sp

datasheet: doc/datasheet.rst

doc/datasheet.rst: $(SHEET_VALUES) $(SHEET_PLOTS) doc/core_layout.png $(CONFIG) \
		$(addprefix $(SHEET)/,generate.py values.py figures.toml datasheet.rst.in)
	$(PYTHON) $(SHEET)/generate.py $(SHEET_VALUES) $(CONFIG) $(SHEET_RUNS) $@

# the sheet with what is missing marked as such, for a look while rows are built
.PHONY: datasheet-draft
datasheet-draft: $(SHEET_VALUES)
	@mkdir -p build/datasheet
	$(PYTHON) $(SHEET)/generate.py --draft $(SHEET_VALUES) $(CONFIG) $(SHEET_RUNS) build/datasheet/datasheet.rst

$(SHEET_VALUES):
	@echo "$@ is missing: a whole signoff run $(CONFIG) writes it (make signoff)"; exit 1

# One bench at tt per folder, both ranges one after the other. The command
# file is written last, so a folder without it holds no finished run.
.SECONDEXPANSION:
$(SHEET_RUNS)/%/command: $$(sheet_deck_$$*) $(NETLISTS) build/core/core.spice build/layout/core.gds $(CONFIG)
	@rm -f $@
	signoff sim $(CONFIG) $(sheet_$*) -j 1 --out $(SHEET_RUNS)/$*
	echo "signoff sim $(CONFIG) $(sheet_$*)" > $@

PLOT_DEPS := $(SHEET)/plotting.py $(SHEET)/wrdata.py $(SHEET)/values.py

# matplotlib for the plots, installed into $(PYTHON_EXE) when that lacks it
.PHONY: plot-python
plot-python:
	@$(PYTHON_EXE) -c 'import matplotlib' 2>/dev/null || { echo "installing matplotlib into $(PYTHON_EXE)"; \
		$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check matplotlib; }

doc/vref_temperature.png: $(SHEET_RUNS)/tc/command $(SHEET_RUNS)/tc_without_m7/command $(SHEET)/plot_temperature.py $(PLOT_DEPS) | plot-python
	$(PYTHON_EXE) $(SHEET)/plot_temperature.py $(SHEET_RUNS)/tc $(SHEET_RUNS)/tc_without_m7 $@

doc/vref_supply.png: $(SHEET_RUNS)/line/command $(SHEET)/plot_supply.py $(PLOT_DEPS) | plot-python
	$(PYTHON_EXE) $(SHEET)/plot_supply.py $(SHEET_RUNS)/line $@

doc/psrr.png: $(SHEET_RUNS)/psrr/command $(SHEET)/plot_psrr.py $(PLOT_DEPS) | plot-python
	$(PYTHON_EXE) $(SHEET)/plot_psrr.py $(SHEET_RUNS)/psrr $@

doc/startup.png: $(SHEET_RUNS)/startup/command $(SHEET)/plot_startup.py $(PLOT_DEPS) | plot-python
	$(PYTHON_EXE) $(SHEET)/plot_startup.py $(SHEET_RUNS)/startup $@

doc/phase_margin.png: $(SHEET_RUNS)/stability/command $(SHEET)/plot_phase_margin.py $(PLOT_DEPS) | plot-python
	$(PYTHON_EXE) $(SHEET)/plot_phase_margin.py $(SHEET_RUNS)/stability $@

doc/load_step.png: $(SHEET_RUNS)/loadstep/command $(SHEET)/plot_load_step.py $(PLOT_DEPS) | plot-python
	$(PYTHON_EXE) $(SHEET)/plot_load_step.py $(SHEET_RUNS)/loadstep $(LOADSTEP_DATA) $@
