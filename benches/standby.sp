ameread standby: read-path leakage with the clock stopped high, then low
.include build/bench/standby.sp
.include benches/lib/fixture.sp
.include cells/ameread_core.sp
.include cells/ameread_path.sp
.include cells/ameread.sp
.include build/seq/ameread_seq.sp
.option method=gear

.control
save v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.xpath.len) v(xdut.xpath.csel) v(vcc) v(vcgsrc) v(repg)
save v(xdut.cs) v(xdut.ms) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(exp0) v(exp1) v(exp2) v(exp3) v(exp4) v(exp5) v(exp6) v(exp7) v(rowinfo) v(colinfo)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
save v(cg0) v(cg1) v(cg2) v(cg3) v(cg4) v(cg5) v(cg6) v(cg7) v(cg8) v(cg9) v(cg10) v(cg11) v(cg12) v(cg13) v(cg14) v(cg15)
save i(vvcc) i(vvcg) i(vblp0) i(vblp1) i(vblp2) i(vblp3) i(vblp4) i(vblp5) i(vblp6) i(vblp7) i(vblp8) i(vblp9) i(vblp10) i(vblp11) i(vblp12) i(vblp13) i(vblp14) i(vblp15)
tran 0.2n 5494n
rusage time
set nreads = 2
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
