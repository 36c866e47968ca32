#----------------------------------------------------------------------
# Makefile  Jamsa builds, simulations and checks
#----------------------------------------------------------------------
SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIG  := signoff/jamsa.toml
VVP     := build/rtl/bist_seq.vvp
PYTHON  ?= $(PYTHON_EXE)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT  := build/layout/ota.gds
NAMED   := build/extracted/ota_named.spice

.PHONY: all rtl layout layout-rules layout-plot extract sim unit signoff pending test clean \
        selftest-mc crossings loop-grid qfg-drift datasheet logic reset flow

all: rtl layout

# sequencer for the d_cosim co-simulation, with the behavioural model of
# the kit's clock gate (the flow takes the cell from the kit's Liberty)
RTL_SIM := rtl/bist_seq.sv rtl/sim/sg13g2_lgcp_1.sv
rtl: $(VVP)

$(VVP): $(RTL_SIM)
	mkdir -p $(dir $@)
	iverilog -g2012 -s bist_seq -o $@ $(RTL_SIM)

# the sequencer in Icarus: around the stage model, and from reset
# (the configuration's command benches logic and reset)
logic:
	$(TCLSH) tests/logic/run.tcl logic

reset:
	$(TCLSH) tests/logic/run.tcl reset

# the sequencer through the kit's stock OpenROAD flow at the slow and fast
# corners into build/flow, worst slacks from OpenSTA (command bench flow)
flow:
	$(TCLSH) scripts/flow.tcl

# OTA core from the kit's device generators; Magic's resistors get their
# EXTBlock marker afterwards
layout: $(LAYOUT)

$(LAYOUT): layout/ota.tcl layout/resmark.py
	mkdir -p $(dir $@)
	cd $(dir $@) && OTA_GDS=$(notdir $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/ota.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/resmark.py $@

# Magic's extraction of the core with the schematic's transistor names, the
# netlist that both configurations simulate
extract: $(NAMED)

$(NAMED): $(LAYOUT) cells/ota.spice layout/extract.toml scripts/names.tcl
	$(SIGNOFF) extract layout/extract.toml ota
	$(TCLSH) scripts/names.tcl cells/ota.spice build/extracted/ota.spice $@

# own measures of LU.b and the wide-metal space rules on the drawn core
layout-rules: $(LAYOUT)
	$(PYTHON) layout/rules/measure.py $(LAYOUT) ota

# the datasheet's picture of the core
layout-plot: $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) doc/ota_layout.png

# stage at typical: gain and settling error
sim: rtl
	$(SIGNOFF) sim $(CONFIG) main --corner tt | grep -E "main tt|row main_tt"
	$(SIGNOFF) sim $(CONFIG) settle --corner tt | grep -E "row settling"

# measurement code
unit:
	$(TCLSH) tests/all.tcl

# every row at every corner, faults, lock
signoff: rtl extract
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# the pending list is printed whatever the verdict. The core's sign-off
# (DRC, LVS, three short runs: mostly one core at a time) runs on two cores
# beside the stage's, which keeps the rest busy; its log is printed after.
OTA_JOBS ?= 2
test: unit rtl layout-rules extract
	mkdir -p build
	status=0; \
	$(SIGNOFF) run signoff/ota.toml -j $(OTA_JOBS) > build/signoff-ota.log 2>&1 & ota=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$ota || status=$$?; \
	echo "---- signoff/ota.toml"; cat build/signoff-ota.log; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# recorded, not CI: the whole stage in self-test over 30 fixed mismatch seeds at tt
# (the rows with samples, selftest_mc_pass and selftest_mc_fail, at 30 in place of 5)
SIM_JOBS ?= 2
selftest-mc: rtl
	mkdir -p build
	status=0; $(SIGNOFF) sim $(CONFIG) selftest --corner tt --samples 30 -j $(SIM_JOBS) \
	    --out build/selftest-mc > build/selftest-mc.log 2>&1 || status=$$?; \
	cat build/selftest-mc.log; exit $$status

# recorded, not CI: each block's shortest bench at the five crossing conditions
# of benches/crossings.toml; a log for each run, its figure lines and rows in a .txt
CROSS_CONFIG  := benches/crossings.toml
CROSS_CORNERS := ss_cold ff_hot_1v08 ss_hot_1v32 ss_bcs ff_wcs
# ota: ota_ac; CMFB: cmloop; bias: startup; switches, clocks, stage: main;
# comparator and sequencer: selftest
CROSS_BENCHES := ota_ac cmloop startup main selftest
# SIM_JOBS runs at a time, each in its own folder
crossings: rtl
	rm -rf build/crossings && mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo $$b $$c; done; done | xargs -P $(SIM_JOBS) -n 2 sh -c \
	  '$(SIGNOFF) sim $(CROSS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
	      --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; \
	   echo "$$0 $$1 exit $$?" > build/crossings/$$0.$$1.txt; \
	   grep -E "^$$0 $$1:|^row " build/crossings/$$0.$$1.log >> build/crossings/$$0.$$1.txt; true'
	cat build/crossings/*.txt

# recorded, not CI: the hold loop and the common-mode loop at every crossing of
# the supply (1.08, 1.32 V) and temperature (-20, 85 C) ends with tt, ss and ff
# devices, each with its corner's passives (benches/crossings.toml), and at the
# three sign-off corners; the bench's figure line for each in a .txt
GRID_CORNERS := tt_1v08_cold tt_1v08_hot tt_1v32_cold tt_1v32_hot \
                ss_1v08_hot ss_1v32_cold ss_1v32_hot \
                ff_1v08_cold ff_1v08_hot ff_1v32_cold tt slow fast
loop-grid:
	rm -rf build/loop-grid && mkdir -p build/loop-grid
	for b in loop cmloop; do for c in $(GRID_CORNERS); do \
	  echo $$b $$c; done; done | xargs -P $(SIM_JOBS) -n 2 sh -c \
	  '$(SIGNOFF) sim $(CROSS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
	      --out build/loop-grid/$$0.$$1 > build/loop-grid/$$0.$$1.log 2>&1; \
	   echo "$$0 $$1 exit $$?" > build/loop-grid/$$0.$$1.txt; \
	   grep -E "^$$0 $$1:" build/loop-grid/$$0.$$1.log >> build/loop-grid/$$0.$$1.txt; true'
	cat build/loop-grid/*.txt

# QFG drift map (recorded, not CI): both islands started at five offsets
# from the preset, ten periods each, both input patterns, three corners;
# the net charge per period against the offset gives the fixed point and
# the time constant (scripts/qfg_drift.tcl). About 30 runs of 1.5 minutes, SIM_JOBS at a time.
QFG_OFFSETS := -0.02 -0.01 0 0.01 0.02
qfg-drift:
	rm -rf build/qfg-drift && mkdir -p build/qfg-drift
	for c in tt slow fast; do for p in alt one; do for d in $(QFG_OFFSETS); do \
	  echo $$c $$p $$d; done; done; done | xargs -P $(SIM_JOBS) -n 3 sh -c \
	  '$(SIGNOFF) sim benches/drift.toml drift_$$1 --corner $$0 --at dq=$$2 \
	    --out build/qfg-drift/$$0-$$1-$$2 > build/qfg-drift/$$0-$$1-$$2.txt'
	$(TCLSH) scripts/qfg_drift.tcl build/qfg-drift > build/qfg-drift/map.txt
	cat build/qfg-drift/map.txt

# the datasheet's tables and plots from the last sign-off run and the QFG
# drift map, both made before (make test, make qfg-drift); not CI. The plot
# script's matplotlib goes into a venv of its own. RUN_COMMIT=C names the
# commit the runs must match; by default the newest commit that does.
SIGNOFF_OUT ?= build/signoff
DRIFT_OUT   ?= build/qfg-drift
RUN_COMMIT  ?=
PLOTENV     := build/plotenv
PLOTPY      := $(PLOTENV)/bin/python
SHEET_DIR   := build/datasheet
SHEET_PLOTS := settle.png ota_bode.png noise.png psr.png qfg_drift.png

$(PLOTPY):
	python3 -m venv $(PLOTENV)
	$(PLOTPY) -m pip install -q matplotlib==3.10.9

datasheet: $(PLOTPY)
	rm -rf $(SHEET_DIR) && mkdir -p $(SHEET_DIR)
	$(PLOTPY) scripts/datasheet_plots.py $(SIGNOFF_OUT) $(DRIFT_OUT) $(SHEET_DIR)
	cp doc/datasheet.md doc/ota_layout.png $(SHEET_DIR)/
	$(TCLSH) scripts/datasheet.tcl -signoff $(SIGNOFF_OUT) -drift $(DRIFT_OUT) \
	    $(if $(RUN_COMMIT),-commit $(RUN_COMMIT)) $(SHEET_DIR)/datasheet.md
	cp $(SHEET_DIR)/datasheet.md $(addprefix $(SHEET_DIR)/,$(SHEET_PLOTS)) doc/

clean:
	rm -rf build
