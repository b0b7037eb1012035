* read path stand-in, no transistors
.subckt reads_stub in_a in_b in_c in_cs in_ms in_pa0 in_pa1 in_pa2 in_pa3 in_pb0 in_pb1 in_pb2 in_pb3 in_len in_csel
ra in_a a 1
rb in_b b 1
rc in_c c 1
rcs in_cs cs 1
rms in_ms ms 1
rpa0 in_pa0 pa0 1
rpa1 in_pa1 pa1 1
rpa2 in_pa2 pa2 1
rpa3 in_pa3 pa3 1
rpb0 in_pb0 pb0 1
rpb1 in_pb1 pb1 1
rpb2 in_pb2 pb2 1
rpb3 in_pb3 pb3 1
xpath in_len in_csel reads_stub_path
.ends

.subckt reads_stub_path in_len in_csel
rlen in_len len 1
rcsel in_csel csel 1
.ends

* a case drives the in_ nets and the top-level lines; a line it leaves undriven rests at 0 v
xdut in_a in_b in_c in_cs in_ms in_pa0 in_pa1 in_pa2 in_pa3 in_pb0 in_pb1 in_pb2 in_pb3 in_len in_csel reads_stub
rin_a in_a 0 1meg
rin_b in_b 0 1meg
rin_c in_c 0 1meg
rin_cs in_cs 0 1meg
rin_ms in_ms 0 1meg
rin_pa0 in_pa0 0 1meg
rin_pa1 in_pa1 0 1meg
rin_pa2 in_pa2 0 1meg
rin_pa3 in_pa3 0 1meg
rin_pb0 in_pb0 0 1meg
rin_pb1 in_pb1 0 1meg
rin_pb2 in_pb2 0 1meg
rin_pb3 in_pb3 0 1meg
rin_len in_len 0 1meg
rin_csel in_csel 0 1meg

* supplies
vvcc vcc 0 1.2
vvcg vcgsrc 0 0.6

* word lines, control gates, outputs and expected data
rwl0 wl0 0 1meg
rwl1 wl1 0 1meg
rwl2 wl2 0 1meg
rwl3 wl3 0 1meg
rwl4 wl4 0 1meg
rwl5 wl5 0 1meg
rwl6 wl6 0 1meg
rwl7 wl7 0 1meg
rwl8 wl8 0 1meg
rwl9 wl9 0 1meg
rwl10 wl10 0 1meg
rwl11 wl11 0 1meg
rwl12 wl12 0 1meg
rwl13 wl13 0 1meg
rwl14 wl14 0 1meg
rwl15 wl15 0 1meg
rcg0 cg0 0 1meg
rcg1 cg1 0 1meg
rcg2 cg2 0 1meg
rcg3 cg3 0 1meg
rcg4 cg4 0 1meg
rcg5 cg5 0 1meg
rcg6 cg6 0 1meg
rcg7 cg7 0 1meg
rcg8 cg8 0 1meg
rcg9 cg9 0 1meg
rcg10 cg10 0 1meg
rcg11 cg11 0 1meg
rcg12 cg12 0 1meg
rcg13 cg13 0 1meg
rcg14 cg14 0 1meg
rcg15 cg15 0 1meg
rdout0 dout0 0 1meg
rdout1 dout1 0 1meg
rdout2 dout2 0 1meg
rdout3 dout3 0 1meg
rdout4 dout4 0 1meg
rdout5 dout5 0 1meg
rdout6 dout6 0 1meg
rdout7 dout7 0 1meg
rexp0 exp0 0 1meg
rexp1 exp1 0 1meg
rexp2 exp2 0 1meg
rexp3 exp3 0 1meg
rexp4 exp4 0 1meg
rexp5 exp5 0 1meg
rexp6 exp6 0 1meg
rexp7 exp7 0 1meg

* bit-line ports, fed by current sources of the case
vblp0 bl0 0 0
vblp1 bl1 0 0
vblp2 bl2 0 0
vblp3 bl3 0 0
vblp4 bl4 0 0
vblp5 bl5 0 0
vblp6 bl6 0 0
vblp7 bl7 0 0
vblp8 bl8 0 0
vblp9 bl9 0 0
vblp10 bl10 0 0
vblp11 bl11 0 0
vblp12 bl12 0 0
vblp13 bl13 0 0
vblp14 bl14 0 0
vblp15 bl15 0 0
