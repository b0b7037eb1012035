* native threshold of the replica
* One sweep of the replica's gate brackets the threshold, and linear interpolation
* over its 5 mV steps is within 0.1 mV of the exponential. The replica is the only
* element that moves, so each point converges in one or two iterations.
let irep = 100n*0.3/0.13
dc vrepg 0.1 0.7 5m
let irepd = -i(vrepd)
let points = length(irepd)
if irepd[0] ge irep
  echo "error: the replica conducts $&irep A below 0.1 V, the set-up is wrong"
  quit 1
end
if irepd[points-1] le irep
  echo "error: the replica does not reach $&irep A at 0.7 V, the set-up is wrong"
  quit 1
end
meas dc vt0 when irepd=$&irep
let vt0_v = vt0
echo "vt0_v = $&vt0_v"
alter vvt0 dc = $&vt0
destroy all
