#----------------------------------------------------------------------
# Makefile  Jamsa builds, simulations and checks
#----------------------------------------------------------------------
SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIG  := signoff/jamsa.toml
VVP     := build/rtl/bist_seq.vvp

.PHONY: all rtl sim unit signoff pending test clean qfg-drift

all: rtl

# sequencer for the d_cosim co-simulation
rtl: $(VVP)

$(VVP): rtl/bist_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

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

# QFG drift map (recorded, not CI): both islands started at five offsets
# from the preset, ten periods each, both input patterns, three corners;
# the net charge per period against the offset gives the fixed point and
# the time constant (scripts/qfg_drift.tcl). About 30 runs of 1.5 minutes.
QFG_OFFSETS := -0.02 -0.01 0 0.01 0.02
qfg-drift:
	rm -rf build/qfg-drift && mkdir -p build/qfg-drift
	for c in tt slow fast; do for p in alt one; do for d in $(QFG_OFFSETS); do \
	  $(SIGNOFF) sim $(CONFIG) drift_$$p --corner $$c --at dq=$$d \
	    --out build/qfg-drift/$$c-$$p-$$d > build/qfg-drift/$$c-$$p-$$d.txt || exit 1; \
	done; done; done
	$(TCLSH) scripts/qfg_drift.tcl build/qfg-drift | tee build/qfg-drift/map.txt

clean:
	rm -rf build
