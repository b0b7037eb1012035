NGSPICE ?= ngspice
TCLSH ?= tclsh

READS_BUILD := build/tests/reads

.PHONY: check-reads
check-reads:
	mkdir -p $(READS_BUILD)
	NGSPICE=$(NGSPICE) $(TCLSH) tests/run_reads.tcl $(READS_BUILD)
