ameread checkerboard: one part's reads of the checkerboard in fast mode or of its inverse in low-power mode
* scripts/wholerun.tcl runs this deck once for each part, on that part's generated files
.include build/bench/checkerboard.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/checkerboard.ctl

* Low-power parts may take a 2 ns step: their DOUT edges move by about 1 ns of
* a decision some 60 ns after A falls. Fast parts keep the 1 ns step of the
* read bench, because a 5 ns step with reltol 2e-3 flipped a closed latch.
let step_cap = 2e-9
if lowpower_reads = 0
  let step_cap = 1e-9
end
tran 0.2n $&tstop 0 $&step_cap
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl
.endc
.end
