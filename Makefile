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

.PHONY: all rtl layout layout-rules layout-plot sim unit signoff pending test clean

all: rtl layout

# sequencer for the d_cosim co-simulation
rtl: $(VVP)

$(VVP): rtl/bist_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# OTA core from the kit's device generators; Magic's resistors get their
# EXTBlock marker afterwards
layout: $(LAYOUT)

$(LAYOUT): layout/ota.tcl layout/resmark.py
	mkdir -p $(dir $@)
	cd $(dir $@) && OTA_GDS=$(notdir $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/ota.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	$(PYTHON) layout/resmark.py $@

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
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# the pending list is printed whatever the verdict
test: unit rtl
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
