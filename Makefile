#----------------------------------------------------------------------
# Makefile  Jamsa builds, simulations and checks
#----------------------------------------------------------------------
SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIG  := signoff/jamsa.toml
VVP     := build/rtl/bist_seq.vvp

.PHONY: all rtl sim unit signoff pending test clean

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

clean:
	rm -rf build
