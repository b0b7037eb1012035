ameread read_lp: 8 bytes in low-power mode
.include build/bench/read_lp.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/read_lp.ctl
tran 0.2n $&tstop 0 1n
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl
.endc
.end
