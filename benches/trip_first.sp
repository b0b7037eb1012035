ameread trip point of the first read after rd rises or the mode changes
.include cells/ameread_core.sp
.option method=gear reltol=1e-4

* supplies and bias
vcc vcc 0 {vdd}
vhalf half 0 {vdd/2}
vvcg vcgsrc 0 {vcg}
rvcg vcgsrc vcg 1k

* rd and mode change at 5 ns, b falls 36 ns later and a 1 ns after b
vrdon rdon 0 {vdd}
vrdstep rdstep 0 pwl(0 0 5n 0 5.2n {vdd})
vmsf msf 0 {vdd}
vmsl msl 0 0
vmsup msup 0 pwl(0 0 5n 0 5.2n {vdd})
vmsdown msdown 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
va a 0 pwl(0 {vdd} 42n {vdd} 42.2n 0)
vb b 0 pwl(0 {vdd} 41n {vdd} 41.2n 0)
vc c 0 pwl(0 {vdd} 41n {vdd} 41.2n 0)

* sense node ramp through the read
vsn sn0 0 pwl(0 0 42n 0 72n 0.4)

* cores, one for each case
xcore_first a b c rdstep 0 msf vcg sl0_first sl1_first 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0_first so1_first so2_first so3_first so4_first so5_first so6_first so7_first len_first lenb_first csel_first cselb_first vcc 0 ameread_core
xlatch_first so0_first len_first lenb_first dout_first vcc 0 ameread_latch
cdout_first dout_first 0 10f

xcore_fast a b c rdon 0 msf vcg sl0_fast sl1_fast 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0_fast so1_fast so2_fast so3_fast so4_fast so5_fast so6_fast so7_fast len_fast lenb_fast csel_fast cselb_fast vcc 0 ameread_core
xlatch_fast so0_fast len_fast lenb_fast dout_fast vcc 0 ameread_latch
cdout_fast dout_fast 0 10f

xcore_tofast a b c rdon 0 msup vcg sl0_tofast sl1_tofast 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0_tofast so1_tofast so2_tofast so3_tofast so4_tofast so5_tofast so6_tofast so7_tofast len_tofast lenb_tofast csel_tofast cselb_tofast vcc 0 ameread_core
xlatch_tofast so0_tofast len_tofast lenb_tofast dout_tofast vcc 0 ameread_latch
cdout_tofast dout_tofast 0 10f

xcore_tolp a b c rdon 0 msdown vcg sl0_tolp sl1_tolp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0_tolp so1_tolp so2_tolp so3_tolp so4_tolp so5_tolp so6_tolp so7_tolp len_tolp lenb_tolp csel_tolp cselb_tolp vcc 0 ameread_core
xlatch_tolp so0_tolp len_tolp lenb_tolp dout_tolp vcc 0 ameread_latch
cdout_tolp dout_tolp 0 10f

xcore_lp a b c rdon 0 msl vcg sl0_lp sl1_lp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0_lp so1_lp so2_lp so3_lp so4_lp so5_lp so6_lp so7_lp len_lp lenb_lp csel_lp cselb_lp vcc 0 ameread_core
xlatch_lp so0_lp len_lp lenb_lp dout_lp vcc 0 ameread_latch
cdout_lp dout_lp 0 10f

xcore_firstlp a b c rdstep 0 msl vcg sl0_firstlp sl1_firstlp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sn0 0 0 0 0 0 0 0 so0_firstlp so1_firstlp so2_firstlp so3_firstlp so4_firstlp so5_firstlp so6_firstlp so7_firstlp len_firstlp lenb_firstlp csel_firstlp cselb_firstlp vcc 0 ameread_core
xlatch_firstlp so0_firstlp len_firstlp lenb_firstlp dout_firstlp vcc 0 ameread_latch
cdout_firstlp dout_firstlp 0 10f

.control
save v(sn0) v(half) v(so0_first) v(so0_fast) v(so0_tofast) v(so0_tolp) v(so0_lp) v(so0_firstlp)
+ v(xcore_first.pbias) v(xcore_fast.pbias) v(xcore_tofast.pbias) v(xcore_tolp.pbias) v(xcore_lp.pbias) v(xcore_firstlp.pbias)
tran 50p 200n
let vhalf = v(half)[0]
let pbias_error_first = v(xcore_first.pbias) - v(xcore_fast.pbias)
let pbias_error_tofast = v(xcore_tofast.pbias) - v(xcore_fast.pbias)
let pbias_error_tolp = v(xcore_tolp.pbias) - v(xcore_lp.pbias)
let pbias_error_firstlp = v(xcore_firstlp.pbias) - v(xcore_lp.pbias)

* trip seen in each read
meas tran t_first when v(so0_first)=$&vhalf fall=1
meas tran t_fast when v(so0_fast)=$&vhalf fall=1
meas tran t_tofast when v(so0_tofast)=$&vhalf fall=1
meas tran t_tolp when v(so0_tolp)=$&vhalf fall=1
meas tran t_lp when v(so0_lp)=$&vhalf fall=1
meas tran t_firstlp when v(so0_firstlp)=$&vhalf fall=1
meas tran sn_first find v(sn0) at=$&t_first
meas tran sn_fast find v(sn0) at=$&t_fast
meas tran sn_tofast find v(sn0) at=$&t_tofast
meas tran sn_tolp find v(sn0) at=$&t_tolp
meas tran sn_lp find v(sn0) at=$&t_lp
meas tran sn_firstlp find v(sn0) at=$&t_firstlp
meas tran pa_first find pbias_error_first at=42n
meas tran pa_tofast find pbias_error_tofast at=42n
meas tran pa_tolp find pbias_error_tolp at=42n
meas tran pa_firstlp find pbias_error_firstlp at=42n
meas tran pe_first find pbias_error_first at=$&t_first
meas tran pe_tofast find pbias_error_tofast at=$&t_tofast
meas tran pe_tolp find pbias_error_tolp at=$&t_tolp
meas tran pe_firstlp find pbias_error_firstlp at=$&t_firstlp

* figures
let vtrip_first_fast_mv = sn_first*1000
let vtrip_settled_fast_mv = sn_fast*1000
let vtrip_first_error_fast_mv = (sn_first - sn_fast)*1000
let pbias_first_error_fast_mv = pe_first*1000
let vtrip_first_lp_mv = sn_firstlp*1000
let vtrip_settled_lp_mv = sn_lp*1000
let vtrip_first_error_lp_mv = (sn_firstlp - sn_lp)*1000
let pbias_first_error_lp_mv = pe_firstlp*1000
let vtrip_tofast_mv = sn_tofast*1000
let vtrip_tofast_error_mv = (sn_tofast - sn_fast)*1000
let pbias_tofast_error_mv = pe_tofast*1000
let vtrip_tolp_mv = sn_tolp*1000
let vtrip_tolp_error_mv = (sn_tolp - sn_lp)*1000
let pbias_tolp_error_mv = pe_tolp*1000
let pbias_a_error_fast_mv = pa_first*1000
let pbias_a_error_lp_mv = pa_firstlp*1000
let pbias_a_tofast_error_mv = pa_tofast*1000
let pbias_a_tolp_error_mv = pa_tolp*1000
echo "pbias_a_error_fast_mv = $&pbias_a_error_fast_mv"
echo "pbias_a_error_lp_mv = $&pbias_a_error_lp_mv"
echo "pbias_a_tofast_error_mv = $&pbias_a_tofast_error_mv"
echo "pbias_a_tolp_error_mv = $&pbias_a_tolp_error_mv"
echo "vtrip_first_fast_mv = $&vtrip_first_fast_mv"
echo "vtrip_settled_fast_mv = $&vtrip_settled_fast_mv"
echo "vtrip_first_error_fast_mv = $&vtrip_first_error_fast_mv"
echo "pbias_first_error_fast_mv = $&pbias_first_error_fast_mv"
echo "vtrip_first_lp_mv = $&vtrip_first_lp_mv"
echo "vtrip_settled_lp_mv = $&vtrip_settled_lp_mv"
echo "vtrip_first_error_lp_mv = $&vtrip_first_error_lp_mv"
echo "pbias_first_error_lp_mv = $&pbias_first_error_lp_mv"
echo "vtrip_tofast_mv = $&vtrip_tofast_mv"
echo "vtrip_tofast_error_mv = $&vtrip_tofast_error_mv"
echo "pbias_tofast_error_mv = $&pbias_tofast_error_mv"
echo "vtrip_tolp_mv = $&vtrip_tolp_mv"
echo "vtrip_tolp_error_mv = $&vtrip_tolp_error_mv"
echo "pbias_tolp_error_mv = $&pbias_tolp_error_mv"

* schedstat holds the cpu time of this process in ns
set sched = ( `cat /proc/$$/schedstat` )
let cpu_ns = $sched[1]
let cpu_s = cpu_ns/1e9
echo "cpu_s = $&cpu_s"
.endc
.end
