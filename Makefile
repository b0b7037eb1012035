PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BENCHES := read access current_fast current_lp standby read_lp_1 read_lp_2 checkerboard_1 checkerboard_2 checkerboard_3 checkerboard_4 checkerboard_5 checkerboard_6
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all views benches check check-parts test crossings trip-mismatch clean

all: views
	signoff sim signoff/ameread.toml read --corner tt

views: seq benches layout

benches: $(BENCHES:%=build/bench/%.sp)

build/bench/%.sp build/bench/%.ctl: scripts/benchgen.tcl
	@mkdir -p $(dir $@)
	tclsh $< $* $@

check: check-seq check-reads check-window check-parts

check-parts:
	tclsh tests/run_parts.tcl

test: views check
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# outside CI, two runs at a time
crossings: views
	signoff run crossings/ameread_crossings.toml --only spec -j 2 --out build/crossings

# outside CI, the trip bench with 200 samples at the hot corners, four runs at a time
trip-mismatch: views
	signoff sim signoff/ameread.toml trip --corner ff_hot,fs_hot --samples 200 -j 4 --out build/trip_mismatch

clean:
	rm -rf build

include mk/seq.mk
include mk/reads.mk
include mk/window.mk
include mk/layout.mk
