reads known answer: lines already at their level when a read starts
* in read 1 c and the column select are low from time 0, and read 3 changes no line,
* so both reads settle at their window's start; the column select falls only in read 4
.include stub.sp

* phases: a falls 13, 53, 75, 113 and rises 30, 70, 90, 130
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2 74.9n 1.2 75.1n 0 89.9n 0 90.1n 1.2 112.9n 1.2 113.1n 0 129.9n 0 130.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 48.9n 1.2 49.1n 0 71.1n 0 71.3n 1.2 72.4n 1.2 72.6n 0 91.9n 0 92.1n 1.2 108.9n 1.2 109.1n 0 131.9n 0 132.1n 1.2)
vc in_c 0 pwl(0 0 32.9n 0 33.1n 1.2 49.9n 1.2 50.1n 0 71.5n 0 71.7n 1.2 72.9n 1.2 73.1n 0 92.9n 0 93.1n 1.2 109.9n 1.2 110.1n 0 132.9n 0 133.1n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.2n 1.2 30.4n 0 53.2n 0 53.4n 1.2 70.2n 1.2 70.4n 0 75.2n 0 75.4n 1.2 90.2n 1.2 90.4n 0 113.2n 0 113.4n 1.2 130.2n 1.2 130.4n 0)

* address: row 0 in every read, columns 0, 1, 1, 0
vrowinfo rowinfo 0 0
vcolinfo colinfo 0 pwl(0 0 29.4n 0 29.6n 1 89.4n 1 89.6n 0)
vpa0 in_pa0 0 pwl(0 0 1.9n 0 2.1n 1.2)
vpb0 in_pb0 0 pwl(0 0 1.9n 0 2.1n 1.2)
vcs in_cs 0 pwl(0 0 35.4n 0 35.6n 1.2 95.4n 1.2 95.6n 0)
vwl0 wl0 0 pwl(0 0 2.9n 0 3.1n 1.2)
vcg0 cg0 0 pwl(0 0 3.9n 0 4.1n 0.6)
vcsel in_csel 0 pwl(0 0 35.9n 0 36.1n 1.2 95.9n 1.2 96.1n 0)

* data: 0x10 in every read
vexp4 exp4 0 1
vdout4 dout4 0 1.2

.control
set num_threads=1
tran 0.1n 140n
set nreads = 4
.include ../../../benches/lib/reads.ctl
.endc
.end
