reads known answer: bit-line charge of two reads apart, then a read cut short as in standby
.include stub.sp

* phases: a falls 13, 153 and rises 30, 170; the third pulse of a is the cut read
va in_a 0 pwl(0 1.2 12.9n 1.2 13.1n 0 29.9n 0 30.1n 1.2 152.9n 1.2 153.1n 0 169.9n 0 170.1n 1.2 207.9n 1.2 208.1n 0 208.9n 0 209.1n 1.2)
vb in_b 0 pwl(0 1.2 8.9n 1.2 9.1n 0 31.9n 0 32.1n 1.2 148.9n 1.2 149.1n 0 172.4n 0 172.6n 1.2 204.9n 1.2 205.1n 0 210.9n 0 211.1n 1.2)
vc in_c 0 pwl(0 1.2 9.9n 1.2 10.1n 0 32.9n 0 33.1n 1.2 150.4n 1.2 150.6n 0 172.9n 0 173.1n 1.2 205.4n 1.2 205.6n 0 211.4n 0 211.6n 1.2)
vlen in_len 0 pwl(0 0 13.2n 0 13.4n 1.2 30.2n 1.2 30.4n 0 153.2n 0 153.4n 1.2 170.3n 1.2 170.5n 0 208.2n 0 208.4n 1.2 209.2n 1.2 209.4n 0)

* address: row 3 column 0, then row 12 column 1
vrowinfo rowinfo 0 pwl(0 3 135n 3 135.2n 12)
vcolinfo colinfo 0 pwl(0 0 135n 0 135.2n 1)
vpa3 in_pa3 0 pwl(0 0 1.9n 0 2.1n 1.2 35.9n 1.2 36.1n 0)
vpb0 in_pb0 0 pwl(0 0 1.9n 0 2.1n 1.2 35.9n 1.2 36.1n 0)
vpa0 in_pa0 0 pwl(0 0 138.9n 0 139.1n 1.2)
vpb3 in_pb3 0 pwl(0 0 138.9n 0 139.1n 1.2)
vcs in_cs 0 pwl(0 0 138.9n 0 139.1n 1.2)
vwl3 wl3 0 pwl(0 0 3.9n 0 4.1n 1.2 35.9n 1.2 36.1n 0)
vcg3 cg3 0 pwl(0 0 4.4n 0 4.6n 0.6 35.9n 0.6 36.1n 0)
vwl12 wl12 0 pwl(0 0 139.9n 0 140.1n 1.2)
vcg12 cg12 0 pwl(0 0 140.9n 0 141.1n 0.6)
vcsel in_csel 0 pwl(0 0 141.9n 0 142.1n 1.2)

* data: 0x5a, then 0x00
vexp1 exp1 0 pwl(0 0 29.4n 0 29.6n 1 169.4n 1 169.6n 0)
vexp3 exp3 0 pwl(0 0 29.4n 0 29.6n 1 169.4n 1 169.6n 0)
vexp4 exp4 0 pwl(0 0 29.4n 0 29.6n 1 169.4n 1 169.6n 0)
vexp6 exp6 0 pwl(0 0 29.4n 0 29.6n 1 169.4n 1 169.6n 0)
vdout1 dout1 0 pwl(0 0 16.9n 0 17.1n 1.2 155.9n 1.2 156.1n 0)
vdout3 dout3 0 pwl(0 0 16.9n 0 17.1n 1.2 155.9n 1.2 156.1n 0)
vdout4 dout4 0 pwl(0 0 16.9n 0 17.1n 1.2 155.9n 1.2 156.1n 0)
vdout6 dout6 0 pwl(0 0 16.9n 0 17.1n 1.2 155.9n 1.2 156.1n 0)

* port currents: 11 fC in read 1, 7.5 fC out in read 2, 2.5 fC between them count;
* 6 fC before the first read and 7.5 fC in the cut read do not
ibl0 0 bl0 pwl(0 0 15n 0 15.5n 2u 20.5n 2u 21n 0)
ibl9 0 bl9 pwl(0 0 160n 0 160.5n -3u 162.5n -3u 163n 0)
ibl14 0 bl14 pwl(0 0 90n 0 90.5n 1u 92.5n 1u 93n 0)
ibl3 0 bl3 pwl(0 0 5n 0 5.5n 4u 6.5n 4u 7n 0)
ibl5 0 bl5 pwl(0 0 185n 0 185.5n 5u 186.5n 5u 187n 0)

.control
set num_threads=1
tran 0.1n 220n
set nreads = 2
.include ../../../benches/lib/reads.ctl
.endc
.end
