reads known answer: access time of all-'1' bytes, worst bit in the second read
.include stub.sp

* phases: a falls 13, 53 and rises 30, 70
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 48.9n 1.2 49.1n 0 71.9n 0 72.1n 1.2)
vc in_c 0 pwl(0 1.2 9.9n 1.2 10.1n 0 32.9n 0 33.1n 1.2 49.9n 1.2 50.1n 0 72.9n 0 73.1n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.2n 1.2 30.4n 0 53.2n 0 53.4n 1.2 70.2n 1.2 70.4n 0)

* address: row 0 column 0, then row 15 column 1
vrowinfo rowinfo 0 pwl(0 0 29.4n 0 29.6n 15)
vcolinfo colinfo 0 pwl(0 0 29.4n 0 29.6n 1)
vpa0 in_pa0 0 pwl(0 0 1.9n 0 2.1n 1.2 35.4n 1.2 35.6n 0)
vpb0 in_pb0 0 pwl(0 0 1.9n 0 2.1n 1.2 35.4n 1.2 35.6n 0)
vpa3 in_pa3 0 pwl(0 0 35.5n 0 35.7n 1.2)
vpb3 in_pb3 0 pwl(0 0 35.5n 0 35.7n 1.2)
vcs in_cs 0 pwl(0 0 35.5n 0 35.7n 1.2)
vwl0 wl0 0 pwl(0 0 2.9n 0 3.1n 1.2 35.9n 1.2 36.1n 0)
vcg0 cg0 0 pwl(0 0 4.9n 0 5.1n 0.6 35.9n 0.6 36.1n 0)
vwl15 wl15 0 pwl(0 0 36.9n 0 37.1n 1.2)
vcg15 cg15 0 pwl(0 0 37.9n 0 38.1n 0.6)
vcsel in_csel 0 pwl(0 0 39.9n 0 40.1n 1.2)

* data: 0xff twice; every output drops when the latch opens, bit 0 glitches once in the second read
vexp0 exp0 0 1
vexp1 exp1 0 1
vexp2 exp2 0 1
vexp3 exp3 0 1
vexp4 exp4 0 1
vexp5 exp5 0 1
vexp6 exp6 0 1
vexp7 exp7 0 1
vdout0 dout0 0 pwl(0 0 14.9n 0 15.1n 1.2 53.3n 1.2 53.5n 0 53.9n 0 54.1n 1.2 54.5n 1.2 54.7n 0 57n 0 57.2n 1.2)
vdout1 dout1 0 pwl(0 0 15.15n 0 15.35n 1.2 53.3n 1.2 53.5n 0 56.7n 0 56.9n 1.2)
vdout2 dout2 0 pwl(0 0 15.4n 0 15.6n 1.2 53.3n 1.2 53.5n 0 56.4n 0 56.6n 1.2)
vdout3 dout3 0 pwl(0 0 15.65n 0 15.85n 1.2 53.3n 1.2 53.5n 0 56.1n 0 56.3n 1.2)
vdout4 dout4 0 pwl(0 0 15.9n 0 16.1n 1.2 53.3n 1.2 53.5n 0 55.8n 0 56n 1.2)
vdout5 dout5 0 pwl(0 0 16.15n 0 16.35n 1.2 53.3n 1.2 53.5n 0 55.5n 0 55.7n 1.2)
vdout6 dout6 0 pwl(0 0 16.4n 0 16.6n 1.2 53.3n 1.2 53.5n 0 55.2n 0 55.4n 1.2)
vdout7 dout7 0 pwl(0 0 16.65n 0 16.85n 1.2 53.3n 1.2 53.5n 0 54.9n 0 55.1n 1.2)

.control
set num_threads=1
tran 0.1n 80n
set timing
set nreads = 2
.include ../../../benches/lib/reads.ctl
.endc
.end
