PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
TCLSH ?= tclsh

SEQ_BUILD := build/seq
SEQ_KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: seq
seq: $(SEQ_BUILD)/ameread_seq.sp

$(SEQ_BUILD)/ameread_seq_raw.sp $(SEQ_BUILD)/ameread_seq_syn.v &: rtl/ameread_seq.sv scripts/seq_synth.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) SEQ_BUILD=$(SEQ_BUILD) \
		$(YOSYS) -q -l $(SEQ_BUILD)/synth.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/ameread_seq.sp: $(SEQ_BUILD)/ameread_seq_raw.sp $(SEQ_BUILD)/ameread_seq_syn.v scripts/seq_spice.tcl
	$(TCLSH) scripts/seq_spice.tcl $(SEQ_BUILD)/ameread_seq_raw.sp \
		$(SEQ_BUILD)/ameread_seq_syn.v $(SEQ_KIT_SPICE) $@

# the sequencer's read order and start rules, with timed stand-ins for the kit cells
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: check-seq
check-seq: rtl/ameread_seq.sv tests/cases/seq_tb.sv
	mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -o $(SEQ_BUILD)/seq_tb tests/cases/seq_tb.sv rtl/ameread_seq.sv
	$(VVP) -n $(SEQ_BUILD)/seq_tb | tee $(SEQ_BUILD)/seq_tb.log
	grep -qx PASS $(SEQ_BUILD)/seq_tb.log
