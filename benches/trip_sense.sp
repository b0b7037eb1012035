ameread trip point in force while a byte is sensed
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/ameread_core.sp
.include cells/ameread_mux.sp
.include cells/ameread_latch.sp
.include cells/ameread_path.sp
.include cells/ameread_sense.sp
* reltol of 2e-3 moved no figure by more than 0.5 mV against 1e-3 at ss_cold and
* cut the transients' iterations by 30%
.option method=gear klu noinit rshunt=1e15 vntol=1e-5 abstol=1e-11 reltol=1e-3

* supplies, VCG through 1 kohm
vvcc vcc 0 {vdd}
vtb tb 0 {vdd}
vhalf half 0 {vdd/2}
vvcg vcgsrc 0 {vcg}
rvcg vcgsrc vcg 1k
vvwin vwinref 0 {vwin}
rvwin vwinref 0 1meg

* phases at the sequencer's timing, fast mode first
* B and C fall at the falling clock edge and A 2.5 ns later, the middle of the
* gaps that the read bench measures (1.8 to 3.0 ns). A rises at the rising edge
* and B and C follow after the same gap. The control section moves these edges
* for low-power mode, where the slow phase line widens the gaps by 1.3 ns.
va_in a_in 0 pwl(0 {vdd} 12.5n {vdd} 12.7n 0 46.875n 0 47.075n {vdd} 86.25n {vdd} 86.45n 0)
vb_in b_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 49.375n 0 49.575n {vdd} 83.75n {vdd} 83.95n 0)
vc_in c_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 49.375n 0 49.575n {vdd} 83.75n {vdd} 83.95n 0)
vrd_in rd_in 0 {vdd}
vms_in ms_in 0 {vdd}
vcs_in cs_in 0 0
xdrv_a a a_in tb 0 sg13g2_buf_2
xdrv_b b b_in tb 0 sg13g2_buf_2
xdrv_c c c_in tb 0 sg13g2_buf_2
xdrv_rd rd rd_in tb 0 sg13g2_buf_2
xdrv_ms ms ms_in tb 0 sg13g2_buf_2
xdrv_cs cs cs_in tb 0 sg13g2_buf_2
cw_a a 0 10f
cw_b b 0 10f
cw_c c 0 10f
cw_cs cs 0 10f
cw_ms ms 0 10f

* core, muxes and latches of one byte
xcore a b c rd cs ms vcg sl0 sl1 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc 0 ameread_core
xmux0 bl0 bl1 csel cselb sn0 vcc 0 ameread_mux
xmux1 bl2 bl3 csel cselb sn1 vcc 0 ameread_mux
xmux2 bl4 bl5 csel cselb sn2 vcc 0 ameread_mux
xmux3 bl6 bl7 csel cselb sn3 vcc 0 ameread_mux
xmux4 bl8 bl9 csel cselb sn4 vcc 0 ameread_mux
xmux5 bl10 bl11 csel cselb sn5 vcc 0 ameread_mux
xmux6 bl12 bl13 csel cselb sn6 vcc 0 ameread_mux
xmux7 bl14 bl15 csel cselb sn7 vcc 0 ameread_mux
xlatch0 so0 len lenb dout0 vcc 0 ameread_latch
xlatch1 so1 len lenb dout1 vcc 0 ameread_latch
xlatch2 so2 len lenb dout2 vcc 0 ameread_latch
xlatch3 so3 len lenb dout3 vcc 0 ameread_latch
xlatch4 so4 len lenb dout4 vcc 0 ameread_latch
xlatch5 so5 len lenb dout5 vcc 0 ameread_latch
xlatch6 so6 len lenb dout6 vcc 0 ameread_latch
xlatch7 so7 len lenb dout7 vcc 0 ameread_latch
xwires len lenb csel cselb 0 0 0 0 0 0 0 0 vcg so0 so1 so2 so3 so4 so5 so6 so7 0 ameread_path_wires

* the latches close at the start on the last byte read, all ones
.nodeset v(xlatch0.hold)=0 v(xlatch1.hold)=0 v(xlatch2.hold)=0 v(xlatch3.hold)=0
.nodeset v(xlatch4.hold)=0 v(xlatch5.hold)=0 v(xlatch6.hold)=0 v(xlatch7.hold)=0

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

* selected column 0, row 0, every cell erased
* The row's WL and CG are held at VCC and at the VCG net. The row drivers lie
* outside the core and settle more than 30 ns before A falls (read_gap_settle),
* and back-to-back reads of one row leave them still, so they carry no edge in
* the window. The 15 other rows' WL and CG are at ground, so their floating gates
* sit at the erased shift alone.
xcolumn0 bl0 vcc fgread dv1 sl0 0 cell_column
xcolumn1 bl2 vcc fgread dv1 sl0 0 cell_column
xcolumn2 bl4 vcc fgread dv1 sl0 0 cell_column
xcolumn3 bl6 vcc fgread dv1 sl0 0 cell_column
xcolumn4 bl8 vcc fgread dv1 sl0 0 cell_column
xcolumn5 bl10 vcc fgread dv1 sl0 0 cell_column
xcolumn6 bl12 vcc fgread dv1 sl0 0 cell_column
xcolumn7 bl14 vcc fgread dv1 sl0 0 cell_column
efgread fgread vcg dv1 0 1
cwsl0 sl0 0 5f

* column 1's lines stay clamped and keep only their wire
cwbl1 bl1 0 3.2f
cwbl3 bl3 0 3.2f
cwbl5 bl5 0 3.2f
cwbl7 bl7 0 3.2f
cwbl9 bl9 0 3.2f
cwbl11 bl11 0 3.2f
cwbl13 bl13 0 3.2f
cwbl15 bl15 0 3.2f
cwsl1 sl1 0 5f

* native threshold of the floating-gate device, 100 nA x W/L at Vds = 0.1 V
* The replica carries no mismatch, so that a sample moves each cell by its own
* devices and not every cell by one draw of the replica (70 mV at ss_cold).
vrepd repd 0 0.1
vrepg repg 0 0
xrep repd repg 0 0 sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
vvt0 vt0 0 0
bdv1 dv1 0 v = v(vt0) - v(vcgsrc) + v(vwinref)

* probe inverters
* Probes 1 to 4 read a fast trip in the first sweep and a low-power trip in the
* second. Probes 1 and 2 read both ends of one start's gap, so a gap compares one
* inverter's two modes as the core's own inverters do. Probe 5 stays in
* low-power mode for the late trip.
vsn_probe sn_probe 0 0
vfen_fast fen_fast 0 {vdd}
vfen_low fen_low 0 0
vpb_probe1 pb_probe1 0 0
xprobe1 sn_probe so_probe1 pb_probe1 vcc fen_fast fen_low vcc 0 ameread_sense
xlatch_probe1 so_probe1 vcc 0 dout_probe1 vcc 0 ameread_latch
cdout_probe1 dout_probe1 0 10f
vpb_probe2 pb_probe2 0 0
xprobe2 sn_probe so_probe2 pb_probe2 vcc fen_fast fen_low vcc 0 ameread_sense
xlatch_probe2 so_probe2 vcc 0 dout_probe2 vcc 0 ameread_latch
cdout_probe2 dout_probe2 0 10f
vpb_probe3 pb_probe3 0 0
xprobe3 sn_probe so_probe3 pb_probe3 vcc fen_fast fen_low vcc 0 ameread_sense
xlatch_probe3 so_probe3 vcc 0 dout_probe3 vcc 0 ameread_latch
cdout_probe3 dout_probe3 0 10f
vpb_probe4 pb_probe4 0 0
xprobe4 sn_probe so_probe4 pb_probe4 vcc fen_fast fen_low vcc 0 ameread_sense
xlatch_probe4 so_probe4 vcc 0 dout_probe4 vcc 0 ameread_latch
cdout_probe4 dout_probe4 0 10f
vpb_probe5 pb_probe5 0 0
xprobe5 sn_probe so_probe5 pb_probe5 vcc 0 vcc vcc 0 ameread_sense
xlatch_probe5 so_probe5 vcc 0 dout_probe5 vcc 0 ameread_latch
cdout_probe5 dout_probe5 0 10f

* one bit line of the array, 16 rows, row 0 selected
* The 15 other rows are alike in every node, so they stand as one pair of kit
* devices with m=15, which changes no current or charge and shares one mismatch
* draw among cells that stay off.
.subckt cell_column bl wl fgread fgrest sl vss
xs0 bl wl m0 vss sg13_lv_nmos w=0.3u l=0.13u
xf0 m0 fgread sl vss sg13_lv_nmos w=0.3u l=0.13u
xsrest bl vss mrest vss sg13_lv_nmos w=0.3u l=0.13u m=15
xfrest mrest fgrest sl vss sg13_lv_nmos w=0.3u l=0.13u m=15
cw bl vss 3.2f
.ends

* D input of sg13g2_dfrbp_1 with its clock high and reset off, as the read path's fixture has it
.subckt dout_load d vdd vss
xp1 db d vdd vdd sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp0 db vdd vdd vdd sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn0 db d net10 vss sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn1 net10 vdd vss vss sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn4 db vss vss vss sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp4 db vdd vss vdd sg13_lv_pmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends

.control
save v(a) v(b) v(vcc) v(half) v(xcore.pbias) i(vrepd)
save v(so_probe1) v(so_probe2) v(so_probe3) v(so_probe4) v(so_probe5)
save v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
save v(sn0) v(sn1) v(sn2) v(sn3) v(sn4) v(sn5) v(sn6) v(sn7)
.include benches/lib/threshold.ctl
set pbias_node = xcore.pbias
unset late

* fast mode, a settled read and the next one, followed to its first output
tran 0.2n 104n 0 1n
let level = v(half)[0]
set vhalf = "$&level"
let level = v(vcc)[0]
set vfull = "$&level"

set window_name = fast_settled
let window_after = 5n
.include benches/lib/window.ctl
set pb_fast_rest = "$&pbias_rest"
set pb_fast_settled_high = "$&pbias_high"
set pb_fast_settled_low = "$&pbias_low"
let t_start = window_start*1e9
let t_stop = window_stop*1e9
set t_fast_settled_start = "$&t_start"
set t_fast_settled_stop = "$&t_stop"

set window_name = fast_second
let window_after = 80n
.include benches/lib/window.ctl
set pb_fast_second_high = "$&pbias_high"
set pb_fast_second_low = "$&pbias_low"
let t_start = window_start*1e9
let t_stop = window_stop*1e9
set t_fast_second_start = "$&t_start"
set t_fast_second_stop = "$&t_stop"

* low-power mode, the same two reads one 295 ns period apart
* the settled read is followed until A rises, the next one to its first output
alter vms_in dc = 0
alter @va_in[pwl] = [ 0 $vfull 13.8n $vfull 14n 0 157.5n 0 157.7n $vfull 308.8n $vfull 309n 0 ]
alter @vb_in[pwl] = [ 0 $vfull 10n $vfull 10.2n 0 161.3n 0 161.5n $vfull 305n $vfull 305.2n 0 ]
alter @vc_in[pwl] = [ 0 $vfull 10n $vfull 10.2n 0 161.3n 0 161.5n $vfull 305n $vfull 305.2n 0 ]
tran 0.2n 410n 0 2n
set late

set window_name = lp_settled
let window_after = 5n
.include benches/lib/window.ctl
set pb_lp_rest = "$&pbias_rest"
set pb_lp_settled_high = "$&pbias_high"
set pb_lp_settled_low = "$&pbias_low"
set pb_lp_settled_late = "$&pbias_late_low"
set sn_lp_settled_final = "$&sn_final"
set late_lp_settled = "$&late_outputs"
let t_start = window_start*1e9
let t_stop = window_stop*1e9
let t_last = (last_stop - a_fall)*1e9
set t_lp_settled_start = "$&t_start"
set t_lp_settled_stop = "$&t_stop"
set t_lp_settled_last = "$&t_last"

unset late
set window_name = lp_second
let window_after = 300n
.include benches/lib/window.ctl
set pb_lp_second_high = "$&pbias_high"
set pb_lp_second_low = "$&pbias_low"
let t_start = window_start*1e9
let t_stop = window_stop*1e9
set t_lp_second_start = "$&t_start"
set t_lp_second_stop = "$&t_stop"

* trips of the probes
* 5 mV steps put each trip within 0.3 mV of a 0.5 mV sweep at tt, at a fifth of its cost
* every trip lies well inside the sweep; one outside it finds no crossing and voids the run
alter vpb_probe1 dc = $pb_fast_settled_low
alter vpb_probe2 dc = $pb_fast_second_low
alter vpb_probe3 dc = $pb_fast_settled_high
alter vpb_probe4 dc = $pb_fast_second_high
alter vpb_probe5 dc = $pb_lp_settled_late
dc vsn_probe 0.02 0.4 5m
meas dc trip1 when v(so_probe1)=$vhalf fall=1
meas dc trip2 when v(so_probe2)=$vhalf fall=1
meas dc trip3 when v(so_probe3)=$vhalf fall=1
meas dc trip4 when v(so_probe4)=$vhalf fall=1
meas dc trip5 when v(so_probe5)=$vhalf fall=1
set trip_fast_settled_high = "$&trip1"
set trip_fast_second_high = "$&trip2"
set trip_fast_settled_low = "$&trip3"
set trip_fast_second_low = "$&trip4"
set trip_lp_settled_late = "$&trip5"

alter vfen_fast dc = 0
alter vfen_low dc = $vfull
alter vpb_probe1 dc = $pb_lp_settled_high
alter vpb_probe2 dc = $pb_lp_second_high
alter vpb_probe3 dc = $pb_lp_settled_low
alter vpb_probe4 dc = $pb_lp_second_low
dc vsn_probe 0.02 0.4 5m
meas dc trip1 when v(so_probe1)=$vhalf fall=1
meas dc trip2 when v(so_probe2)=$vhalf fall=1
meas dc trip3 when v(so_probe3)=$vhalf fall=1
meas dc trip4 when v(so_probe4)=$vhalf fall=1
set trip_lp_settled_low = "$&trip1"
set trip_lp_second_low = "$&trip2"
set trip_lp_settled_high = "$&trip3"
set trip_lp_second_high = "$&trip4"

* figures
let vtrip_fast_settled_low_mv = $trip_fast_settled_low*1000
let vtrip_fast_settled_high_mv = $trip_fast_settled_high*1000
let vtrip_fast_second_low_mv = $trip_fast_second_low*1000
let vtrip_fast_second_high_mv = $trip_fast_second_high*1000
let vtrip_lp_settled_low_mv = $trip_lp_settled_low*1000
let vtrip_lp_settled_high_mv = $trip_lp_settled_high*1000
let vtrip_lp_second_low_mv = $trip_lp_second_low*1000
let vtrip_lp_second_high_mv = $trip_lp_second_high*1000
let vtrip_gap_settled_mv = vtrip_lp_settled_low_mv - vtrip_fast_settled_high_mv
let vtrip_gap_second_mv = vtrip_lp_second_low_mv - vtrip_fast_second_high_mv
let vtrip_lp_settled_late_mv = $trip_lp_settled_late*1000
let margin_lp_settled_late_mv = $sn_lp_settled_final*1000 - vtrip_lp_settled_late_mv
let pbias_rise_fast_settled_mv = ($pb_fast_settled_high - $pb_fast_rest)*1000
let pbias_fall_fast_settled_mv = ($pb_fast_rest - $pb_fast_settled_low)*1000
let pbias_rise_fast_second_mv = ($pb_fast_second_high - $pb_fast_rest)*1000
let pbias_fall_fast_second_mv = ($pb_fast_rest - $pb_fast_second_low)*1000
let pbias_rise_lp_settled_mv = ($pb_lp_settled_high - $pb_lp_rest)*1000
let pbias_fall_lp_settled_mv = ($pb_lp_rest - $pb_lp_settled_low)*1000
let pbias_rise_lp_second_mv = ($pb_lp_second_high - $pb_lp_rest)*1000
let pbias_fall_lp_second_mv = ($pb_lp_rest - $pb_lp_second_low)*1000
let pbias_quiet_mv = 0
foreach excursion pbias_rise_fast_settled_mv pbias_fall_fast_settled_mv pbias_rise_fast_second_mv pbias_fall_fast_second_mv pbias_rise_lp_settled_mv pbias_fall_lp_settled_mv pbias_rise_lp_second_mv pbias_fall_lp_second_mv
  if $excursion > pbias_quiet_mv
    let pbias_quiet_mv = $excursion
  end
end
echo "vtrip_fast_settled_low_mv = $&vtrip_fast_settled_low_mv"
echo "vtrip_fast_settled_high_mv = $&vtrip_fast_settled_high_mv"
echo "vtrip_fast_second_low_mv = $&vtrip_fast_second_low_mv"
echo "vtrip_fast_second_high_mv = $&vtrip_fast_second_high_mv"
echo "vtrip_lp_settled_low_mv = $&vtrip_lp_settled_low_mv"
echo "vtrip_lp_settled_high_mv = $&vtrip_lp_settled_high_mv"
echo "vtrip_lp_second_low_mv = $&vtrip_lp_second_low_mv"
echo "vtrip_lp_second_high_mv = $&vtrip_lp_second_high_mv"
echo "vtrip_gap_settled_mv = $&vtrip_gap_settled_mv"
echo "vtrip_gap_second_mv = $&vtrip_gap_second_mv"
echo "vtrip_lp_settled_late_mv = $&vtrip_lp_settled_late_mv"
echo "margin_lp_settled_late_mv = $&margin_lp_settled_late_mv"
echo "pbias_rise_fast_settled_mv = $&pbias_rise_fast_settled_mv"
echo "pbias_fall_fast_settled_mv = $&pbias_fall_fast_settled_mv"
echo "pbias_rise_fast_second_mv = $&pbias_rise_fast_second_mv"
echo "pbias_fall_fast_second_mv = $&pbias_fall_fast_second_mv"
echo "pbias_rise_lp_settled_mv = $&pbias_rise_lp_settled_mv"
echo "pbias_fall_lp_settled_mv = $&pbias_fall_lp_settled_mv"
echo "pbias_rise_lp_second_mv = $&pbias_rise_lp_second_mv"
echo "pbias_fall_lp_second_mv = $&pbias_fall_lp_second_mv"
echo "pbias_quiet_mv = $&pbias_quiet_mv"

* pbias levels and windows
echo "pbias_fast_rest_v = $pb_fast_rest"
echo "pbias_fast_settled_high_v = $pb_fast_settled_high"
echo "pbias_fast_settled_low_v = $pb_fast_settled_low"
echo "pbias_fast_second_high_v = $pb_fast_second_high"
echo "pbias_fast_second_low_v = $pb_fast_second_low"
echo "pbias_lp_rest_v = $pb_lp_rest"
echo "pbias_lp_settled_high_v = $pb_lp_settled_high"
echo "pbias_lp_settled_low_v = $pb_lp_settled_low"
echo "pbias_lp_settled_late_v = $pb_lp_settled_late"
echo "pbias_lp_second_high_v = $pb_lp_second_high"
echo "pbias_lp_second_low_v = $pb_lp_second_low"
echo "sn_lp_settled_final_v = $sn_lp_settled_final"
echo "window_fast_settled_start_ns = $t_fast_settled_start"
echo "window_fast_settled_stop_ns = $t_fast_settled_stop"
echo "window_fast_second_start_ns = $t_fast_second_start"
echo "window_fast_second_stop_ns = $t_fast_second_stop"
echo "window_lp_settled_start_ns = $t_lp_settled_start"
echo "window_lp_settled_stop_ns = $t_lp_settled_stop"
echo "window_lp_second_start_ns = $t_lp_second_start"
echo "window_lp_second_stop_ns = $t_lp_second_stop"
echo "last_lp_settled_ns = $t_lp_settled_last"
echo "late_outputs_lp_settled = $late_lp_settled"

* schedstat holds the cpu time of this process in ns
set sched = ( `cat /proc/$$/schedstat` )
let cpu_ns = $sched[1]
let cpu_s = cpu_ns/1e9
echo "cpu_s = $&cpu_s"
.endc
.end
