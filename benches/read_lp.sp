ameread read_lp: 8 bytes in low-power mode
.include build/bench/read_lp.sp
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
tran 0.2n 2450n
rusage time
set nreads = 8
.include benches/lib/reads.ctl
.endc
.end
