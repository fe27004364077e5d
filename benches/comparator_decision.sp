comparator decision at 1 mV past its own threshold, extracted layout

vdd vddd 0 {vdd}
vgnd vss 0 0

* input around the t7/t9 threshold, which the control block bisects; the differential moves from
* vfirst to vsecond while the comparator tracks before its second conversion
vfirst first 0 dc -0.0625
vsecond second 0 dc -0.0625
vswap swap 0 pwl(0 0 6n 0 6.2n 1)
binp inp_s 0 v = 0.9 + (v(first) + v(swap)*(v(second) - v(first)))/2
binn inn_s 0 v = 0.9 - (v(first) + v(swap)*(v(second) - v(first)))/2
rinp inp_s inp 50
rinn inn_s inn 50
vtapp tapp_s 0 dc 0.86875
vtapn tapn_s 0 dc 0.93125
rtapp tapp_s tapp 50
rtapn tapn_s tapn 50
ctapp tapp 0 4p
ctapn tapn 0 4p
vvcm vcm_s 0 dc 0.9
rvcm vcm_s vcm 50

* one conversion every 10 ns
vsmp smp_s 0 pulse({vdd} 0 0.8n 0.2n 0.2n 4.2n 10n)
vtap tap_s 0 pulse(0 {vdd} 1.7n 0.2n 0.2n 3.1n 10n)
vlat lat_s 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 2.9n 10n)
rsmp smp_s smp 50
rtap tap_s tap 50
rlat lat_s lat 50

cq q 0 20f
cqb qb 0 20f

xdut inp inn tapp tapn vcm smp tap lat q qb vddd vss comparator

.csparam half={vdd/2}

.control
save v(q) v(lat)
let ideal = 0.86875 - 0.93125
let lo = ideal - 0.03
let hi = ideal + 0.03
let step = 0
while step < 10
  let mid = (lo + hi)/2
  alter vfirst dc = mid
  alter vsecond dc = mid
  tran 5p 16n
  meas tran q2 find v(q) at=14.8n
  if q2 > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let threshold = (lo + hi)/2
let offset = (threshold - ideal)*1000
* no offset is printed when the bisection ends at either edge of its range
let found = 0
if lo > ideal - 0.0299
  if hi < ideal + 0.0299
    let found = 1
  end
end
if found > 0.5
  echo "offset_mv = $&offset"
end

* rising and falling decisions, 1 mV either side, in the second conversion; the first one decides
* 10 mV the other way, so that q must change
alter vfirst dc = threshold - 0.01
alter vsecond dc = threshold + 0.001
tran 2p 16n
let t_rise = 1
meas tran t_rise trig v(lat) val=$&half td=11n rise=1 targ v(q) val=$&half td=11n rise=1
let rise_ps = t_rise*1e12
set rise_ps = "$&rise_ps"
destroy all
alter vfirst dc = threshold + 0.01
alter vsecond dc = threshold - 0.001
tran 2p 16n
let t_fall = 1
meas tran t_fall trig v(lat) val=$&half td=11n rise=1 targ v(q) val=$&half td=11n fall=1
let decision_ps = t_fall*1e12
if $rise_ps > decision_ps
  let decision_ps = $rise_ps
end
echo "decision_1mv_ps = $&decision_ps"
.endc

.end
