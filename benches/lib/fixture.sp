* simulator options
* Newton stalls now and then where latches switch, down to a step of 1e-21 s
* ("timestep too small"), and scripts/wholerun.tcl repeats such a run at a
* smaller cap (Simulation cost, Stalled transients). rshunt ties every node to
* ground through 1e15 ohm (under 10 pA in all), vntol and abstol are 10 uV and
* 10 pA, far below the sense margins and the nA leakage that the benches judge,
* and the decks cap the step at 1 ns (standby at 20 ns in its long rests, and
* the checkerboard at 2 ns in its low-power parts).
.option method=gear klu noinit rshunt=1e15 vntol=1e-5 abstol=1e-11

* supplies, VCG through 1 kohm
vvcc vcc 0 {vdd}
vvddd vddd 0 {vdd}
vtb tb 0 {vdd}
vvcg vcgsrc 0 {vcg}
rvcg vcgsrc vcg 1k
vvwin vwinref 0 {vwin}
rvwin vwinref 0 1meg

* input drivers
xdrv_clk clk clk_in tb 0 sg13g2_buf_2
xdrv_rst rst_n rst_in tb 0 sg13g2_buf_2
xdrv_rd rd rd_in tb 0 sg13g2_buf_2
xdrv_row0 row0 row0_in tb 0 sg13g2_buf_2
xdrv_row1 row1 row1_in tb 0 sg13g2_buf_2
xdrv_row2 row2 row2_in tb 0 sg13g2_buf_2
xdrv_row3 row3 row3_in tb 0 sg13g2_buf_2
xdrv_col col col_in tb 0 sg13g2_buf_2
xdrv_mode mode mode_in tb 0 sg13g2_buf_2

xdut clk rst_n rd row0 row1 row2 row3 col mode vcg dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 sl0 sl1 blp0 blp1 blp2 blp3 blp4 blp5 blp6 blp7 blp8 blp9 blp10 blp11 blp12 blp13 blp14 blp15 vcc vddd 0 ameread

* bit-line ports, positive from the array into the path
vblp0 bl0 blp0 0
vblp1 bl1 blp1 0
vblp2 bl2 blp2 0
vblp3 bl3 blp3 0
vblp4 bl4 blp4 0
vblp5 bl5 blp5 0
vblp6 bl6 blp6 0
vblp7 bl7 blp7 0
vblp8 bl8 blp8 0
vblp9 bl9 blp9 0
vblp10 bl10 blp10 0
vblp11 bl11 blp11 0
vblp12 bl12 blp12 0
vblp13 bl13 blp13 0
vblp14 bl14 blp14 0
vblp15 bl15 blp15 0

xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 dv1 dv0 0 ameread_array

* each output drives a flop D input and 10 fF of wire
xload0 dout0 tb 0 dout_load
cload0 dout0 0 10f
xload1 dout1 tb 0 dout_load
cload1 dout1 0 10f
xload2 dout2 tb 0 dout_load
cload2 dout2 0 10f
xload3 dout3 tb 0 dout_load
cload3 dout3 0 10f
xload4 dout4 tb 0 dout_load
cload4 dout4 0 10f
xload5 dout5 tb 0 dout_load
cload5 dout5 0 10f
xload6 dout6 tb 0 dout_load
cload6 dout6 0 10f
xload7 dout7 tb 0 dout_load
cload7 dout7 0 10f

* native threshold of the floating-gate device, 100 nA x W/L at Vds = 0.1 V
* The control section sweeps vrepg before the transient and sets vvt0 to the
* threshold it finds, so the stored shifts are constants during the transient.
vrepd repd 0 0.1
vrepg repg 0 0
xrep repd repg 0 0 sg13_lv_nmos w=0.3u l=0.13u
vvt0 vt0 0 0

* stored shifts: erased at VCG - vwin, programmed at VCG + vwin
bdv1 dv1 0 v = v(vt0) - v(vcgsrc) + v(vwinref)
bdv0 dv0 0 v = v(vt0) - v(vcgsrc) - v(vwinref)

* D input of sg13g2_dfrbp_1 with its clock high and reset off, as the kit draws it
* D sees the gates of xp1 and xn0 and, through them, db with the drains of the
* open master gate. The master holds still while the clock is high, so its node
* is tied to ground. The whole flop added 270 devices that never switch, and in
* a stalled low-power read two of them were found flipped with D at rest.
.subckt dout_load d vdd vss
xp1 db d vdd vdd sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp0 db vdd vdd vdd sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn0 db d net10 vss sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn1 net10 vdd vss vss sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn4 db vss vss vss sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp4 db vdd vss vdd sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends
