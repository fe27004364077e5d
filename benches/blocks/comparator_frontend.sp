comparator front-end time constant at three input levels

* supplies
vdd vddd 0 {vddd}
vgnd vss 0 0

* tracking: top plates on vcm, bottom plates on the inputs, latch in reset
vsmp smp_s 0 dc {vddd}
vtap tap_s 0 dc 0
vlat lat_s 0 dc 0
rsmp smp_s smp 50
rtap tap_s tap 50
rlat lat_s lat 50

* 10 mV step on inp from 50 ohm, inn held
vinp inp_dc 0 dc 0.9
vstep inp_s inp_dc pulse(0 0.01 1n 1p 1p 10n 20n)
vinn inn_s 0 dc 0.9
rinp inp_s inp 50
rinn inn_s inn 50

vtapp tapp 0 dc 0.74375
vtapn tapn 0 dc 1.05625
vvcm vcm_s 0 dc 0.9
rvcm vcm_s vcm 50

xdut inp inn tapp tapn vcm smp tap lat q qb vddd vss comparator

.control
save v(xdut.bp) v(xdut.tp)
let levels = vector(3)
compose levels values 0.65 0.9 1.15
let tau_min = 1e6
let tau_max = 0
let k = 0
while k < 3
  let level = levels[k]
  alter vinp dc = level
  tran 0.2p 1.5n 0.9n
  let vc = v(xdut.bp) - v(xdut.tp)
  meas tran vc_start find vc at=0.99n
  meas tran vc_end find vc at=1.45n
  let target = vc_start + 0.632*(vc_end - vc_start)
  meas tran t_cross when vc=$&target rise=1 td=1n
  let tau_ps = (t_cross - 1n)*1e12
  if k = 0
    echo "tau_0p65_ps = $&tau_ps"
  end
  if k = 1
    echo "tau_0p90_ps = $&tau_ps"
  end
  if k = 2
    echo "tau_1p15_ps = $&tau_ps"
  end
  if tau_ps > tau_max
    let tau_max = tau_ps
  end
  if tau_ps < tau_min
    let tau_min = tau_ps
  end
  destroy all
  let k = k + 1
end
let tau_spread = tau_max - tau_min
echo "tau_max_ps = $&tau_max"
echo "tau_spread_ps = $&tau_spread"
.endc

.end
