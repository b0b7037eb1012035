NGSPICE ?= ngspice
TCLSH ?= tclsh

WINDOW_BUILD := build/tests/window

.PHONY: check-window
check-window:
	mkdir -p $(WINDOW_BUILD)
	NGSPICE=$(NGSPICE) $(TCLSH) tests/run_window.tcl $(WINDOW_BUILD)
