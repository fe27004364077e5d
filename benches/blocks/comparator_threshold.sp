comparator threshold by bisection, decision time at 1 mV and kick at the inputs

* supplies
vdd vddd 0 {vddd}
vgnd vss 0 0

* input: bisected dc part plus a step that forces the opposite decision in cycles 1 and 3
vinp inp_dc 0 dc 0.9
vpre inp_s inp_dc pwl(0 -0.05 6n -0.05 6.2n 0 16n 0 16.2n 0.05 26n 0.05 26.2n 0)
vinn inn_s 0 dc 0.9
rinp inp_s inp 50
rinn inn_s inn 50

* taps from 50 ohm and the ladder's decoupling (the ladder bench covers their disturbance)
vtapp tapp_s 0 dc 0.74375
vtapn tapn_s 0 dc 1.05625
rtapp tapp_s tapp 50
rtapn tapn_s tapn 50
ctapp tapp 0 4p
ctapn tapn 0 4p
vvcm vcm_s 0 dc 0.9
rvcm vcm_s vcm 50

* clocks, 10 ns period with the sub-adc edges of one conversion
vsmp smp_s 0 pulse({vddd} 0 0.8n 0.2n 0.2n 4.2n 10n)
vtap tap_s 0 pulse(0 {vddd} 1.7n 0.2n 0.2n 3.1n 10n)
vlat lat_s 0 pulse(0 {vddd} 1.9n 0.2n 0.2n 2.9n 10n)
rsmp smp_s smp 50
rtap tap_s tap 50
rlat lat_s lat 50

* load on the outputs, decoder and pin
cq q 0 20f
cqb qb 0 20f

xdut inp inn tapp tapn vcm smp tap lat q qb vddd vss comparator

.csparam half={vddd/2}

.control
save v(q) v(lat) v(inp) v(inn) v(inp_s) v(inn_s)
let tapp_list = vector(3)
let tapn_list = vector(3)
compose tapp_list values 0.74375 0.86875 1.05625
compose tapn_list values 1.05625 0.93125 0.74375
let worst = 0
let hysteresis = 0
let pair = 0
while pair < 3
  let vtp = tapp_list[pair]
  let vtn = tapn_list[pair]
  alter vtapp dc = vtp
  alter vtapn dc = vtn
  let ideal = vtp - vtn
  let lo = ideal - 0.06
  let hi = ideal + 0.06
  let step = 0
  while step < 13
    let mid = (lo + hi)/2
    let vp = 0.9 + mid/2
    let vn = 0.9 - mid/2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 5p 36n
    meas tran q2 find v(q) at=14.8n
    meas tran q4 find v(q) at=34.8n
    if abs(q2 - q4) > half
      let hysteresis = hysteresis + 1
    end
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
  if pair = 0
    echo "offset_t3_t13_mv = $&offset"
  end
  if pair = 1
    echo "offset_t7_t9_mv = $&offset"
  end
  if pair = 2
    echo "offset_t13_t3_mv = $&offset"
  end
  if abs(offset) > abs(worst)
    let worst = offset
  end
  let pair = pair + 1
end
echo "offset_worst_mv = $&worst"
echo "hysteresis_steps = $&hysteresis"

* decision time and kick at 1 mV either side of the last threshold (taps t13, t3)
let t_rise = 1
let t_fall = 1
let vp = 0.9 + (threshold + 0.001)/2
let vn = 0.9 - (threshold + 0.001)/2
alter vinp dc = vp
alter vinn dc = vn
tran 2p 36n
meas tran t_rise trig v(lat) val=$&half rise=2 targ v(q) val=$&half rise=1 td=11n
let kick = (v(inp) - v(inn)) - (v(inp_s) - v(inn_s))
let kick_cm = (v(inp) + v(inn) - v(inp_s) - v(inn_s))/2
meas tran kick_hi max kick from=10.5n to=20n
meas tran kick_lo min kick from=10.5n to=20n
meas tran sample_hi max kick from=10.5n to=11.6n
meas tran sample_lo min kick from=10.5n to=11.6n
meas tran cm_hi max kick_cm from=10.5n to=20n
meas tran cm_lo min kick_cm from=10.5n to=20n
let kick_diff = 1000*kick_hi
if -kick_lo > kick_hi
  let kick_diff = -1000*kick_lo
end
let kick_sample = 1000*sample_hi
if -sample_lo > sample_hi
  let kick_sample = -1000*sample_lo
end
let kick_common = 1000*cm_hi
if -cm_lo > cm_hi
  let kick_common = -1000*cm_lo
end
echo "kick_diff_mv = $&kick_diff"
echo "kick_sample_mv = $&kick_sample"
echo "kick_common_mv = $&kick_common"
let rise_ps = t_rise*1e12
set rise_ps = "$&rise_ps"
destroy all

let vp = 0.9 + (threshold - 0.001)/2
let vn = 0.9 - (threshold - 0.001)/2
alter vinp dc = vp
alter vinn dc = vn
tran 2p 36n
meas tran t_fall trig v(lat) val=$&half rise=4 targ v(q) val=$&half fall=1 td=31n
let decision_ps = t_fall*1e12
if $rise_ps > decision_ps
  let decision_ps = $rise_ps
end
echo "decision_rise_ps = $rise_ps"
echo "decision_1mv_ps = $&decision_ps"
.endc

.end
