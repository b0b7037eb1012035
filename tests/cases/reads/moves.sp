reads known answer: CS steps while A is low in read 1, PA2 pulses while A is low in read 2
* ms and the column select change while a is high, which is no move
.include stub.sp

* phases: a falls 13, 53 and rises 30, 70
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 48.9n 1.2 49.1n 0 72.9n 0 73.1n 1.2)
vc in_c 0 pwl(0 1.2 9.9n 1.2 10.1n 0 32.9n 0 33.1n 1.2 50.1n 1.2 50.3n 0 72.4n 0 72.6n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.2n 1.2 30.4n 0 53.2n 0 53.4n 1.2 70.2n 1.2 70.4n 0)

* address: row 6 column 0, then row 6 column 1
vrowinfo rowinfo 0 6
vcolinfo colinfo 0 pwl(0 0 29.4n 0 29.6n 1)
vpa2 in_pa2 0 pwl(0 0 1.9n 0 2.1n 1.2 59.9n 1.2 60.1n 0 60.9n 0 61.1n 1.2)
vpb1 in_pb1 0 pwl(0 0 1.9n 0 2.1n 1.2)
vcs in_cs 0 pwl(0 0 19.9n 0 20.1n 1.2)
vms in_ms 0 pwl(0 0 39.9n 0 40.1n 1.2)
vwl6 wl6 0 pwl(0 0 2.9n 0 3.1n 1.2)
vcg6 cg6 0 pwl(0 0 3.9n 0 4.1n 0.6)
vcsel in_csel 0 pwl(0 0 35.9n 0 36.1n 1.2)

* data: 0x02, then 0x40
vexp1 exp1 0 pwl(0 0 29.4n 0 29.6n 1 69.4n 1 69.6n 0)
vexp6 exp6 0 pwl(0 0 69.4n 0 69.6n 1)
vdout1 dout1 0 pwl(0 0 15.9n 0 16.1n 1.2 55.9n 1.2 56.1n 0)
vdout6 dout6 0 pwl(0 0 55.9n 0 56.1n 1.2)

.control
set num_threads=1
tran 0.1n 80n
set nreads = 2
.include ../../../benches/lib/reads.ctl
.endc
.end
