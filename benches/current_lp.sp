ameread current_lp: two warm-up reads, then ten all-'1' reads at 3.39 MHz
.include build/bench/current_lp.sp
.include benches/lib/circuit.sp

.control
.include benches/lib/saves.ctl
.include benches/lib/threshold.ctl
.include build/bench/current_lp.ctl
tran 0.2n $&tstop 0 1n
.include benches/lib/cost.ctl
.include benches/lib/reads.ctl

* average over the ten reads after the warm-up
meas tran twarm when v(xdut.a)=$&half rise=2
meas tran tlast when v(xdut.a)=$&half rise=12
meas tran ivcc avg i(vvcc) from=$&twarm to=$&tlast
meas tran ivcg avg i(vvcg) from=$&twarm to=$&tlast
let i_avg_ua = abs(ivcc)*1e6
let i_vcg_ua = abs(ivcg)*1e6
let q_read_fc = abs(ivcc)*(tlast - twarm)/10*1e15
echo "i_avg_ua = $&i_avg_ua"
echo "i_vcg_ua = $&i_vcg_ua"
echo "q_vcc_read_fc = $&q_read_fc"
.endc
.end
