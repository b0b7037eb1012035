PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BENCHES := read access current_fast current_lp standby checkerboard read_lp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views benches check test clean

all: views
	signoff sim signoff/ameread.toml read --corner tt

views: seq benches

benches: $(BENCHES:%=build/bench/%.sp)

build/bench/%.sp build/bench/%.ctl: scripts/benchgen.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* $@

check: check-reads

test: views check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

include mk/seq.mk
include mk/reads.mk
