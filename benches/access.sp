ameread access: all-'1' bytes in fast mode, 16 rows on every bit line
.include build/bench/access.sp
.include benches/lib/fixture.sp
.include cells/ameread_core.sp
.include cells/ameread_path.sp
.include cells/ameread.sp
.include build/seq/ameread_seq.sp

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
