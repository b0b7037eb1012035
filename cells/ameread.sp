.subckt ameread clk rst_n rd row0 row1 row2 row3 col mode vcg dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 vcc vddd vss
xseq clk rst_n rd row0 row1 row2 row3 col mode a b c pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 cs ms vddd vss ameread_seq
xpath a b c rd cs ms pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vcg wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vcc vss ameread_path

* sequencer to path, about 100 um each
cw_a a vss 10f
cw_b b vss 10f
cw_c c vss 10f
cw_cs cs vss 10f
cw_ms ms vss 10f
.ends
