ameread access: all-'1' bytes in fast mode, 16 rows on every bit line
.include build/bench/access.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/access.ctl
tran 0.2n $&tstop 0 1n
.include benches/lib/cost.ctl
set timing
.include benches/lib/reads.ctl
.endc
.end
