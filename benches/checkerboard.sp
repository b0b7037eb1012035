ameread checkerboard: one part's reads of the checkerboard in fast mode or of its inverse in low-power mode
* scripts/wholerun.tcl runs this deck once for each part, on that part's generated files
.include build/bench/checkerboard.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/checkerboard.ctl
tran 0.2n $&tstop 0 1n
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl
.endc
.end
