ameread standby: read-path leakage with the clock stopped high, then low
.include build/bench/standby.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/standby.ctl
* the rests hold still for 2.5 us, so the step may grow to 20 ns there
tran 0.2n $&tstop 0 20n
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl

* leakage after 2 us at rest, clock stopped high from 133.75 ns and low from 2894.4 ns
meas tran ihigh avg i(vvcc) from=2140n to=2640n
meas tran ilow avg i(vvcc) from=4900n to=5400n
meas tran ivcghigh avg i(vvcg) from=2140n to=2640n
let i_high_na = abs(ihigh)*1e9
let i_low_na = abs(ilow)*1e9
let i_leak_na = i_high_na
if i_low_na > i_leak_na
  let i_leak_na = i_low_na
end
let i_vcg_na = abs(ivcghigh)*1e9
echo "i_clock_high_na = $&i_high_na"
echo "i_clock_low_na = $&i_low_na"
echo "i_leak_na = $&i_leak_na"
echo "i_vcg_na = $&i_vcg_na"
.endc
.end
