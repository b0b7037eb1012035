reads known answer: in the second read B falls after A, B rises before LEN falls and the column select settles after A falls
.include stub.sp

* phases: a falls 13, 53 and rises 30, 70
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 53.5n 1.2 53.7n 0 70n 0 70.2n 1.2)
vc in_c 0 pwl(0 1.2 9.9n 1.2 10.1n 0 32.9n 0 33.1n 1.2 50.9n 1.2 51.1n 0 71.9n 0 72.1n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.2n 1.2 30.4n 0 53.2n 0 53.4n 1.2 70.4n 1.2 70.6n 0)

* address: row 4 column 0, then row 4 column 1
vrowinfo rowinfo 0 4
vcolinfo colinfo 0 pwl(0 0 29.4n 0 29.6n 1)
vpa0 in_pa0 0 pwl(0 0 1.9n 0 2.1n 1.2)
vpb1 in_pb1 0 pwl(0 0 1.9n 0 2.1n 1.2)
vcs in_cs 0 pwl(0 0 35.5n 0 35.7n 1.2)
vwl4 wl4 0 pwl(0 0 2.9n 0 3.1n 1.2)
vcg4 cg4 0 pwl(0 0 3.9n 0 4.1n 0.6)
vcsel in_csel 0 pwl(0 0 53.9n 0 54.1n 1.2)

* data: 0x81, then 0x18
vexp0 exp0 0 pwl(0 0 29.4n 0 29.6n 1 69.4n 1 69.6n 0)
vexp7 exp7 0 pwl(0 0 29.4n 0 29.6n 1 69.4n 1 69.6n 0)
vexp3 exp3 0 pwl(0 0 69.4n 0 69.6n 1)
vexp4 exp4 0 pwl(0 0 69.4n 0 69.6n 1)
vdout0 dout0 0 pwl(0 0 15.9n 0 16.1n 1.2 55.9n 1.2 56.1n 0)
vdout7 dout7 0 pwl(0 0 15.9n 0 16.1n 1.2 55.9n 1.2 56.1n 0)
vdout3 dout3 0 pwl(0 0 55.9n 0 56.1n 1.2)
vdout4 dout4 0 pwl(0 0 55.9n 0 56.1n 1.2)

.control
set num_threads=1
tran 0.1n 80n
set nreads = 2
.include ../../../benches/lib/reads.ctl
.endc
.end
