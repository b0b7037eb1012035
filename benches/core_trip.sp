ameread core trip points, read state, inverter 0 swept
.option method=gear reltol=1e-4

* supplies and bias
vcc vcc 0 {vdd}
vtb tb 0 {vdd}
vhalf half 0 {vdd/2}
vvcg vcgsrc 0 {vcg}
rvcg vcgsrc vcg 1k

* inputs through kit buffers, read on with a b c low, fast mode first
vrd rd_in 0 {vdd}
vms ms_in 0 {vdd}
vlow low_in 0 0
xdrv_rd rd rd_in tb 0 sg13g2_buf_2
xdrv_ms ms ms_in tb 0 sg13g2_buf_2
xdrv_a a low_in tb 0 sg13g2_buf_2
xdrv_b b low_in tb 0 sg13g2_buf_2
xdrv_c c low_in tb 0 sg13g2_buf_2
xdrv_cs cs low_in tb 0 sg13g2_buf_2

* sn0 swept, the other sense nodes and every bit line at ground
vsn sn0 0 0
xcore a b c rd cs ms vcg sl0 sl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc 0 ameread_core

* every output loaded by the gate it drives in the read path
xload_so0 so0_b so0 vcc 0 sg13g2_inv_1
xload_so1 so1_b so1 vcc 0 sg13g2_inv_1
xload_so2 so2_b so2 vcc 0 sg13g2_inv_1
xload_so3 so3_b so3 vcc 0 sg13g2_inv_1
xload_so4 so4_b so4 vcc 0 sg13g2_inv_1
xload_so5 so5_b so5 vcc 0 sg13g2_inv_1
xload_so6 so6_b so6 vcc 0 sg13g2_inv_1
xload_so7 so7_b so7 vcc 0 sg13g2_inv_1

.control
save v(so0) v(half) v(xcore.pbias)

* fast mode
dc vsn 0 0.45 0.5m
let vhalf = v(half)[0]
meas dc sn_fast when v(so0)=$&vhalf fall=1
let pbias_fast = v(xcore.pbias)[0]

* low-power mode
alter vms dc=0
dc vsn 0 0.45 0.5m
let vhalf = v(half)[0]
meas dc sn_lp when v(so0)=$&vhalf fall=1
let pbias_lp = v(xcore.pbias)[0]

* figures
let vtrip_fast_mv = dc1.sn_fast*1000
let vtrip_lp_mv = sn_lp*1000
let vtrip_gap_mv = vtrip_lp_mv - vtrip_fast_mv
let pbias_fast_v = dc1.pbias_fast
let pbias_lp_v = pbias_lp
echo "vtrip_fast_mv = $&vtrip_fast_mv"
echo "vtrip_lp_mv = $&vtrip_lp_mv"
echo "vtrip_gap_mv = $&vtrip_gap_mv"
echo "pbias_fast_v = $&pbias_fast_v"
echo "pbias_lp_v = $&pbias_lp_v"
.endc
.end
