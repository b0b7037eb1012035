reads known answer: C falls and rises before B in each of two reads
* len pulses low once in read 1, and the word line pulses low once before a falls in read 2
.include stub.sp

* phases: a falls 13, 53 and rises 30, 70
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 52.9n 1.2 53.1n 0 69.9n 0 70.1n 1.2)
vb in_b 0 pwl(0 1.2 10.4n 1.2 10.6n 0 32.9n 0 33.1n 1.2 51.1n 1.2 51.3n 0 73.4n 0 73.6n 1.2)
vc in_c 0 pwl(0 1.2 7.9n 1.2 8.1n 0 31.8n 0 32n 1.2 47.9n 1.2 48.1n 0 72.5n 0 72.7n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 19.9n 1.2 20.1n 0 20.3n 0 20.5n 1.2 30.1n 1.2 30.3n 0 53.2n 0 53.4n 1.2 70.3n 1.2 70.5n 0)

* address: row 9 column 1, then row 9 column 0
vrowinfo rowinfo 0 9
vcolinfo colinfo 0 pwl(0 1 29.4n 1 29.6n 0)
vpa1 in_pa1 0 pwl(0 0 1.9n 0 2.1n 1.2)
vpb2 in_pb2 0 pwl(0 0 1.9n 0 2.1n 1.2)
vcs in_cs 0 pwl(0 0 1.9n 0 2.1n 1.2 35.4n 1.2 35.6n 0)
vwl9 wl9 0 pwl(0 0 3.4n 0 3.6n 1.2 45.9n 1.2 46.1n 0 46.3n 0 46.5n 1.2)
vcg9 cg9 0 pwl(0 0 4.4n 0 4.6n 0.6)
vcsel in_csel 0 pwl(0 0 4.9n 0 5.1n 1.2 35.9n 1.2 36.1n 0)

* data: 0x01, then 0x80
vexp0 exp0 0 pwl(0 0 29.4n 0 29.6n 1 69.4n 1 69.6n 0)
vexp7 exp7 0 pwl(0 0 69.4n 0 69.6n 1)
vdout0 dout0 0 pwl(0 0 15.9n 0 16.1n 1.2 55.9n 1.2 56.1n 0)
vdout7 dout7 0 pwl(0 0 55.9n 0 56.1n 1.2)

.control
set num_threads=1
tran 0.1n 80n
set nreads = 2
.include ../../../benches/lib/reads.ctl
.endc
.end
