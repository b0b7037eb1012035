reads must fail: the row of read 2 reads 2.5
.include stub.sp

* phases: a falls 13, 53 and rises 30, 70
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 48.9n 1.2 49.1n 0 71.9n 0 72.1n 1.2)
vc in_c 0 pwl(0 1.2 9.9n 1.2 10.1n 0 32.9n 0 33.1n 1.2 49.9n 1.2 50.1n 0 72.9n 0 73.1n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.2n 1.2 30.4n 0 53.2n 0 53.4n 1.2 70.2n 1.2 70.4n 0)

* address: row 1 column 0, then a row between 2 and 3
vrowinfo rowinfo 0 pwl(0 1 29.4n 1 29.6n 2.5)
vcolinfo colinfo 0 0
vpa1 in_pa1 0 pwl(0 0 1.9n 0 2.1n 1.2)
vpb0 in_pb0 0 pwl(0 0 1.9n 0 2.1n 1.2)
vwl1 wl1 0 pwl(0 0 2.9n 0 3.1n 1.2)
vcg1 cg1 0 pwl(0 0 3.9n 0 4.1n 0.6)

* data: 0x20 twice
vexp5 exp5 0 pwl(0 0 29.4n 0 29.6n 1)
vdout5 dout5 0 pwl(0 0 15.9n 0 16.1n 1.2)

.control
set num_threads=1
tran 0.1n 80n
set nreads = 2
.include ../../../benches/lib/reads.ctl
.endc
.end
