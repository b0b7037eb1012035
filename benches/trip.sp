ameread trip point sweep
.include cells/ameread_core.sp

* supplies and bias
vcc vcc 0 {vdd}
vhalf half 0 {vdd/2}
vvcg vcgsrc 0 {vcg}
rvcg vcgsrc vcg 1k

* read on with a b c low, fast mode first
vrd rd 0 {vdd}
vms ms 0 {vdd}
va a 0 0
vb b 0 0
vc c 0 0
vcs cs 0 0

* sn0 swept, the other sense nodes and every bit line at ground
vsn sn0 0 0
xcore a b c rd cs ms vcg sl0 sl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0 so1 so2 so3 so4 so5 so6 so7 len lenb csel cselb vcc 0 ameread_core
xlatch so0 len lenb dout0 vcc 0 ameread_latch
cdout dout0 0 10f

.control
save v(so0) v(half) v(vcc) v(xcore.pbias) v(xcore.xtref.tapf) v(xcore.xtref.tapl)

* fast mode
* 2 mV steps: interpolating the crossing lands within 30 uV of a 0.5 mV sweep
* every trip lies well inside the sweep; one outside it finds no crossing and voids the run
dc vsn 0.05 0.4 2m
let vhalf = v(half)[0]
let vsup = v(vcc)[0]
meas dc sn_fast when v(so0)=$&vhalf fall=1
let pbias_fast = v(xcore.pbias)[0]
let tap_fast = v(xcore.xtref.tapf)[0]

* low-power mode
alter vms dc=0
dc vsn 0.05 0.4 2m
let vhalf = v(half)[0]
meas dc sn_lp when v(so0)=$&vhalf fall=1
let pbias_lp = v(xcore.pbias)[0]
let tap_lp = v(xcore.xtref.tapl)[0]

* figures
let vtrip_fast_mv = dc1.sn_fast*1000
let vtrip_lp_mv = sn_lp*1000
let vtrip_gap_mv = vtrip_lp_mv - vtrip_fast_mv
let tap_fast_mv = dc1.tap_fast*1000
let tap_lp_mv = tap_lp*1000
let pbias_fast_v = dc1.pbias_fast
let pbias_lp_v = pbias_lp
echo "vtrip_fast_mv = $&vtrip_fast_mv"
echo "vtrip_lp_mv = $&vtrip_lp_mv"
echo "vtrip_gap_mv = $&vtrip_gap_mv"
echo "tap_fast_mv = $&tap_fast_mv"
echo "tap_lp_mv = $&tap_lp_mv"
echo "pbias_fast_v = $&pbias_fast_v"
echo "pbias_lp_v = $&pbias_lp_v"

* schedstat holds the cpu time of this process in ns
set sched = ( `cat /proc/$$/schedstat` )
let cpu_ns = $sched[1]
let cpu_s = cpu_ns/1e9
echo "cpu_s = $&cpu_s"
.endc
.end
