ameread checkerboard: one part's reads of the checkerboard in fast mode or of its inverse in low-power mode
* scripts/wholerun.tcl runs this deck once for each part, on that part's generated files
.include build/bench/checkerboard.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/checkerboard.ctl

* The parts are judged on their bits alone. Fast parts run at a 5 ns cap and
* reltol 2e-3, which moves DOUT edges by under 0.2 ns. Low-power parts take
* 2 ns: at 4 and 5 ns Newton stalled at the latches' slow decisions in every
* low-power run tried at ss_cold, and 2 ns moves DOUT edges by about 1 ns.
let step_cap = 2e-9
if lowpower_reads = 0
  let step_cap = 5e-9
  option reltol=2e-3
end
tran 0.2n $&tstop 0 $&step_cap
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl
.endc
.end
