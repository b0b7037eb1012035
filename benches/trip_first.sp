ameread trip point of the first read after rd rises or the mode changes
.include cells/ameread_core.sp
.include cells/ameread_sense.sp
.option method=gear reltol=1e-4

* supplies and bias
vcc vcc 0 {vdd}
vhalf half 0 {vdd/2}
vvcg vcgsrc 0 {vcg}
rvcg vcgsrc vcg 1k

* rd rises at 5 ns and the mode changes at 9 ns. a read starts only after rd has been high, and ms
* equal to the mode pin, at two falling clock edges, so b and c fall at least two clock periods after
* rd: 147 ns in a fast first read and 590 ns in a low-power one. after a mode change they fall 176 ns
* after ms in a change to fast and 731 ns after it in a change to low power. the cases differ only in
* these sources, altered between the runs.
vrd rd 0 pwl(0 0 5n 0 5.2n {vdd})
vms ms 0 pwl(0 {vdd} 9n {vdd} 9.2n {vdd})
va a 0 pwl(0 {vdd} 153n {vdd} 153.2n 0)
vb b 0 pwl(0 {vdd} 152n {vdd} 152.2n 0)
vc c 0 pwl(0 {vdd} 152n {vdd} 152.2n 0)

* core with the trip reference, sense nodes and bit lines at ground
xcore a b c rd 0 ms vcg sl0 sl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc 0 ameread_core

* probe inverters
* each trip is read from a probe inverter whose pbias is held at the level that the core's pbias
* had as a fell through mid-rail, after b's fall has kicked it. a ramp on sn at a bit line's slope
* cannot show it, because so's delay puts the crossing 100 mV or more past the trip, where n4's
* current alone sets it whatever pbias is.
vsn sn 0 0
vfast fast 0 {vdd}
vlow low 0 0

vpb_settledfast pb_settledfast 0 0
xprobe_settledfast sn so_settledfast pb_settledfast vcc fast low vcc 0 ameread_sense
xlatch_settledfast so_settledfast vcc 0 dout_settledfast vcc 0 ameread_latch
cdout_settledfast dout_settledfast 0 10f

vpb_firstfast pb_firstfast 0 0
xprobe_firstfast sn so_firstfast pb_firstfast vcc fast low vcc 0 ameread_sense
xlatch_firstfast so_firstfast vcc 0 dout_firstfast vcc 0 ameread_latch
cdout_firstfast dout_firstfast 0 10f

vpb_tofast pb_tofast 0 0
xprobe_tofast sn so_tofast pb_tofast vcc fast low vcc 0 ameread_sense
xlatch_tofast so_tofast vcc 0 dout_tofast vcc 0 ameread_latch
cdout_tofast dout_tofast 0 10f

vpb_settledlp pb_settledlp 0 0
xprobe_settledlp sn so_settledlp pb_settledlp vcc low fast vcc 0 ameread_sense
xlatch_settledlp so_settledlp vcc 0 dout_settledlp vcc 0 ameread_latch
cdout_settledlp dout_settledlp 0 10f

vpb_firstlp pb_firstlp 0 0
xprobe_firstlp sn so_firstlp pb_firstlp vcc low fast vcc 0 ameread_sense
xlatch_firstlp so_firstlp vcc 0 dout_firstlp vcc 0 ameread_latch
cdout_firstlp dout_firstlp 0 10f

vpb_tolp pb_tolp 0 0
xprobe_tolp sn so_tolp pb_tolp vcc low fast vcc 0 ameread_sense
xlatch_tolp so_tolp vcc 0 dout_tolp vcc 0 ameread_latch
cdout_tolp dout_tolp 0 10f

.control
save v(xcore.pbias) v(half) v(a) v(so_settledfast) v(so_firstfast) v(so_tofast) v(so_settledlp) v(so_firstlp) v(so_tolp)

* first read after rd rises, fast mode
tran 0.1n 154n 0 2n
let level = v(half)[0]
set vhalf = "$&level"
let level = 2*v(half)[0]
set vfull = "$&level"
meas tran pb_first_fast find v(xcore.pbias) when v(a)=$vhalf fall=1
set pb_first_fast = "$&pb_first_fast"

* first read after rd rises, low-power mode
alter @vms[pwl] = [ 0 0 9n 0 9.2n 0 ]
alter @va[pwl] = [ 0 $vfull 596n $vfull 596.2n 0 ]
alter @vb[pwl] = [ 0 $vfull 595n $vfull 595.2n 0 ]
alter @vc[pwl] = [ 0 $vfull 595n $vfull 595.2n 0 ]
* pbias has settled long before b falls in low-power mode, so the step may grow to 10 ns
tran 0.1n 597n 0 10n
meas tran pb_first_lp find v(xcore.pbias) when v(a)=$vhalf fall=1
set pb_first_lp = "$&pb_first_lp"

* first read after a change to fast mode
alter @vrd[pwl] = [ 0 $vfull 5n $vfull 5.2n $vfull ]
alter @vms[pwl] = [ 0 0 9n 0 9.2n $vfull ]
alter @va[pwl] = [ 0 $vfull 186n $vfull 186.2n 0 ]
alter @vb[pwl] = [ 0 $vfull 185n $vfull 185.2n 0 ]
alter @vc[pwl] = [ 0 $vfull 185n $vfull 185.2n 0 ]
tran 0.1n 187n 0 2n
meas tran pb_tofast find v(xcore.pbias) when v(a)=$vhalf fall=1
set pb_tofast = "$&pb_tofast"
let pb_start = v(xcore.pbias)[0]
set pb_settled_lp = "$&pb_start"

* first read after a change to low-power mode
alter @vms[pwl] = [ 0 $vfull 9n $vfull 9.2n 0 ]
alter @va[pwl] = [ 0 $vfull 741n $vfull 741.2n 0 ]
alter @vb[pwl] = [ 0 $vfull 740n $vfull 740.2n 0 ]
alter @vc[pwl] = [ 0 $vfull 740n $vfull 740.2n 0 ]
tran 0.1n 742n 0 10n
meas tran pb_tolp find v(xcore.pbias) when v(a)=$vhalf fall=1
set pb_tolp = "$&pb_tolp"
let pb_start = v(xcore.pbias)[0]
set pb_settled_fast = "$&pb_start"

* trips of the probes
alter vpb_settledfast dc = $pb_settled_fast
alter vpb_firstfast dc = $pb_first_fast
alter vpb_tofast dc = $pb_tofast
alter vpb_settledlp dc = $pb_settled_lp
alter vpb_firstlp dc = $pb_first_lp
alter vpb_tolp dc = $pb_tolp
* every trip lies well inside the sweep; one outside it finds no crossing and voids the run
dc vsn 0.05 0.4 2m
meas dc trip_settled_fast when v(so_settledfast)=$vhalf fall=1
meas dc trip_first_fast when v(so_firstfast)=$vhalf fall=1
meas dc trip_tofast when v(so_tofast)=$vhalf fall=1
meas dc trip_settled_lp when v(so_settledlp)=$vhalf fall=1
meas dc trip_first_lp when v(so_firstlp)=$vhalf fall=1
meas dc trip_tolp when v(so_tolp)=$vhalf fall=1

* figures
let vtrip_first_fast_mv = trip_first_fast*1000
let vtrip_first_lp_mv = trip_first_lp*1000
let vtrip_tofast_mv = trip_tofast*1000
let vtrip_tolp_mv = trip_tolp*1000
let vtrip_first_gap_mv = vtrip_first_lp_mv - vtrip_first_fast_mv
let vtrip_change_gap_mv = vtrip_tolp_mv - vtrip_tofast_mv
let vtrip_settled_fast_mv = trip_settled_fast*1000
let vtrip_settled_lp_mv = trip_settled_lp*1000
let pbias_first_fast_error_mv = ($pb_first_fast - $pb_settled_fast)*1000
let pbias_first_lp_error_mv = ($pb_first_lp - $pb_settled_lp)*1000
let pbias_tofast_error_mv = ($pb_tofast - $pb_settled_fast)*1000
let pbias_tolp_error_mv = ($pb_tolp - $pb_settled_lp)*1000
echo "vtrip_first_fast_mv = $&vtrip_first_fast_mv"
echo "vtrip_first_lp_mv = $&vtrip_first_lp_mv"
echo "vtrip_tofast_mv = $&vtrip_tofast_mv"
echo "vtrip_tolp_mv = $&vtrip_tolp_mv"
echo "vtrip_first_gap_mv = $&vtrip_first_gap_mv"
echo "vtrip_change_gap_mv = $&vtrip_change_gap_mv"
echo "vtrip_settled_fast_mv = $&vtrip_settled_fast_mv"
echo "vtrip_settled_lp_mv = $&vtrip_settled_lp_mv"
echo "pbias_first_fast_error_mv = $&pbias_first_fast_error_mv"
echo "pbias_first_lp_error_mv = $&pbias_first_lp_error_mv"
echo "pbias_tofast_error_mv = $&pbias_tofast_error_mv"
echo "pbias_tolp_error_mv = $&pbias_tolp_error_mv"

* schedstat holds the cpu time of this process in ns
set sched = ( `cat /proc/$$/schedstat` )
let cpu_ns = $sched[1]
let cpu_s = cpu_ns/1e9
echo "cpu_s = $&cpu_s"
.endc
.end
