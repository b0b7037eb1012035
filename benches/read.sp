ameread read: 8 bytes in fast mode, then 4 in low-power mode, from standby
.include build/bench/read.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/read.ctl
tran 0.2n $&tstop 0 1n
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl
.endc
.end
