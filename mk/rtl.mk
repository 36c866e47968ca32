#------------------------------------------------------------------------------
# rtl.mk  sequencer build for the ngspice co-simulation
#------------------------------------------------------------------------------
# Included from the Makefile. The selftest deck loads build/rtl/bist_seq.vvp
# through d_cosim and only reads it: build it here, before any corner runs.

IVERILOG ?= iverilog
RTL_DIR  := build/rtl
RTL_VVP  := $(RTL_DIR)/bist_seq.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

# written under a temporary name, then renamed: a reader never sees half a file
$(RTL_VVP): rtl/bist_seq.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@.tmp $<
	mv -f $@.tmp $@

$(RTL_DIR):
	mkdir -p $@
