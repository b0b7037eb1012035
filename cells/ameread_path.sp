.subckt ameread_path a b c rd cs ms pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vcg wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vcc vss
xcore a b c rd cs ms vcg sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc vss ameread_core

* column mux, bit i of byte c on bit line 2i+c
xmux0 bl0 bl1 csel cselb sn0 vcc vss ameread_mux
xmux1 bl2 bl3 csel cselb sn1 vcc vss ameread_mux
xmux2 bl4 bl5 csel cselb sn2 vcc vss ameread_mux
xmux3 bl6 bl7 csel cselb sn3 vcc vss ameread_mux
xmux4 bl8 bl9 csel cselb sn4 vcc vss ameread_mux
xmux5 bl10 bl11 csel cselb sn5 vcc vss ameread_mux
xmux6 bl12 bl13 csel cselb sn6 vcc vss ameread_mux
xmux7 bl14 bl15 csel cselb sn7 vcc vss ameread_mux

* data latches
xlatch0 so0 len lenb dout0 vcc vss ameread_latch
xlatch1 so1 len lenb dout1 vcc vss ameread_latch
xlatch2 so2 len lenb dout2 vcc vss ameread_latch
xlatch3 so3 len lenb dout3 vcc vss ameread_latch
xlatch4 so4 len lenb dout4 vcc vss ameread_latch
xlatch5 so5 len lenb dout5 vcc vss ameread_latch
xlatch6 so6 len lenb dout6 vcc vss ameread_latch
xlatch7 so7 len lenb dout7 vcc vss ameread_latch

* row drivers, row = 4 pb + pa
xwldrv0 pa0 pb0 vcg wl0 cg0 vcc vss ameread_wldrv
xwldrv1 pa1 pb0 vcg wl1 cg1 vcc vss ameread_wldrv
xwldrv2 pa2 pb0 vcg wl2 cg2 vcc vss ameread_wldrv
xwldrv3 pa3 pb0 vcg wl3 cg3 vcc vss ameread_wldrv
xwldrv4 pa0 pb1 vcg wl4 cg4 vcc vss ameread_wldrv
xwldrv5 pa1 pb1 vcg wl5 cg5 vcc vss ameread_wldrv
xwldrv6 pa2 pb1 vcg wl6 cg6 vcc vss ameread_wldrv
xwldrv7 pa3 pb1 vcg wl7 cg7 vcc vss ameread_wldrv
xwldrv8 pa0 pb2 vcg wl8 cg8 vcc vss ameread_wldrv
xwldrv9 pa1 pb2 vcg wl9 cg9 vcc vss ameread_wldrv
xwldrv10 pa2 pb2 vcg wl10 cg10 vcc vss ameread_wldrv
xwldrv11 pa3 pb2 vcg wl11 cg11 vcc vss ameread_wldrv
xwldrv12 pa0 pb3 vcg wl12 cg12 vcc vss ameread_wldrv
xwldrv13 pa1 pb3 vcg wl13 cg13 vcc vss ameread_wldrv
xwldrv14 pa2 pb3 vcg wl14 cg14 vcc vss ameread_wldrv
xwldrv15 pa3 pb3 vcg wl15 cg15 vcc vss ameread_wldrv

xwires len lenb csel cselb pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vcg so0 so1 so2 so3 so4 so5 so6 so7 vss ameread_path_wires
.ends

.subckt ameread_path_wires len lenb csel cselb pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vcg so0 so1 so2 so3 so4 so5 so6 so7 vss
* latch and mux selects span the byte, about 80 um at 0.1 fF/um
cw_len len vss 8f
cw_lenb lenb vss 8f
cw_csel csel vss 8f
cw_cselb cselb vss 8f
* predecode lines, four drivers each over 40 um
cw_pa0 pa0 vss 4f
cw_pa1 pa1 vss 4f
cw_pa2 pa2 vss 4f
cw_pa3 pa3 vss 4f
cw_pb0 pb0 vss 4f
cw_pb1 pb1 vss 4f
cw_pb2 pb2 vss 4f
cw_pb3 pb3 vss 4f
* vcg to sixteen drivers and the trip reference
cw_vcg vcg vss 12f
* inverter to latch
cw_so0 so0 vss 1f
cw_so1 so1 vss 1f
cw_so2 so2 vss 1f
cw_so3 so3 vss 1f
cw_so4 so4 vss 1f
cw_so5 so5 vss 1f
cw_so6 so6 vss 1f
cw_so7 so7 vss 1f
.ends
