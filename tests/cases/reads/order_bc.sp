reads known answer: B falls and rises before C in each of three reads, B pulses high once in read 3
.include stub.sp

* phases: a falls 13, 53, 93 and rises 30, 70, 110
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2 92.9n 1.2 93.1n 0 109.9n 0 110.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 48.9n 1.2 49.1n 0 71.4n 0 71.6n 1.2 88.9n 1.2 89.1n 0 90.9n 0 91.1n 1.2 91.3n 1.2 91.5n 0 112.1n 0 112.3n 1.2)
vc in_c 0 pwl(0 1.2 9.9n 1.2 10.1n 0 32.9n 0 33.1n 1.2 50.9n 1.2 51.1n 0 72.9n 0 73.1n 1.2 90.4n 1.2 90.6n 0 112.9n 0 113.1n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.3n 1.2 30.5n 0 53.2n 0 53.4n 1.2 70.2n 1.2 70.4n 0 93.2n 0 93.4n 1.2 110.3n 1.2 110.5n 0)

* address: row 2 column 0, then row 5 column 1 twice
vrowinfo rowinfo 0 pwl(0 2 29.4n 2 29.6n 5)
vcolinfo colinfo 0 pwl(0 0 29.4n 0 29.6n 1)
vpa2 in_pa2 0 pwl(0 0 1.9n 0 2.1n 1.2 35.4n 1.2 35.6n 0)
vpb0 in_pb0 0 pwl(0 0 1.9n 0 2.1n 1.2 35.4n 1.2 35.6n 0)
vpa1 in_pa1 0 pwl(0 0 35.5n 0 35.7n 1.2)
vpb1 in_pb1 0 pwl(0 0 35.5n 0 35.7n 1.2)
vcs in_cs 0 pwl(0 0 35.5n 0 35.7n 1.2)
vwl2 wl2 0 pwl(0 0 2.9n 0 3.1n 1.2 35.9n 1.2 36.1n 0)
vcg2 cg2 0 pwl(0 0 3.9n 0 4.1n 0.6 35.9n 0.6 36.1n 0)
vwl5 wl5 0 pwl(0 0 36.9n 0 37.1n 1.2)
vcg5 cg5 0 pwl(0 0 37.9n 0 38.1n 0.6)
vcsel in_csel 0 pwl(0 0 38.9n 0 39.1n 1.2)

* data: 0x96, then 0x3c twice
vexp1 exp1 0 pwl(0 0 29.4n 0 29.6n 1 69.4n 1 69.6n 0)
vexp2 exp2 0 pwl(0 0 29.4n 0 29.6n 1)
vexp3 exp3 0 pwl(0 0 69.4n 0 69.6n 1)
vexp4 exp4 0 pwl(0 0 29.4n 0 29.6n 1)
vexp5 exp5 0 pwl(0 0 69.4n 0 69.6n 1)
vexp7 exp7 0 pwl(0 0 29.4n 0 29.6n 1 69.4n 1 69.6n 0)
vdout1 dout1 0 pwl(0 0 15.9n 0 16.1n 1.2 55.9n 1.2 56.1n 0)
vdout2 dout2 0 pwl(0 0 15.9n 0 16.1n 1.2)
vdout3 dout3 0 pwl(0 0 55.9n 0 56.1n 1.2)
vdout4 dout4 0 pwl(0 0 15.9n 0 16.1n 1.2)
vdout5 dout5 0 pwl(0 0 55.9n 0 56.1n 1.2)
vdout7 dout7 0 pwl(0 0 15.9n 0 16.1n 1.2 55.9n 1.2 56.1n 0)

.control
set num_threads=1
tran 0.1n 120n
set nreads = 3
.include ../../../benches/lib/reads.ctl
.endc
.end
