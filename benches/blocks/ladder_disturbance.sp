ladder taps under the bottom plates of eight comparators at 10 MS/s

* supplies
vdda vdda 0 {vdd}
vdd vddd 0 {vddd}
vgnd vss 0 0

* ladder ends, input, residue and vcm from 50 ohm
vladp vladp_s 0 dc 1.15
vladn vladn_s 0 dc 0.65
rladp vladp_s vladp 50
rladn vladn_s vladn 50
vinp vinp_s 0 dc 1.05
vinn vinn_s 0 dc 0.75
rinp vinp_s vinp 50
rinn vinn_s vinn 50
voutp voutp_s 0 dc 1.0
voutn voutn_s 0 dc 0.8
routp voutp_s voutp 50
routn voutn_s voutn 50
vvcm vcm_s 0 dc 0.9
rvcm vcm_s vcm 50

* sub-adc clocks: sample at 0.9 ns, plates to taps at 1.8 ns, latch at 2.0 ns
vsmp smp_s 0 pulse({vddd} 0 0.8n 0.2n 0.2n 49.4n 100n)
vtap tap_s 0 pulse(0 {vddd} 1.7n 0.2n 0.2n 48.1n 100n)
vlat lat_s 0 pulse(0 {vddd} 1.9n 0.2n 0.2n 47.9n 100n)
rsmp smp_s smp 50
rtap tap_s tap 50
rlat lat_s lat 50

* out-of-range clocks: sample at the rising edge of clk, taps 0.5 ns later, latch at 2 ns
vosmp osmp_s 0 pulse({vddd} 0 49.9n 0.2n 0.2n 53.5n 100n)
votap otap_s 0 pulse(0 {vddd} 50.4n 0.2n 0.2n 49.4n 100n)
volat olat_s 0 pulse(0 {vddd} 51.9n 0.2n 0.2n 47.9n 100n)
rosmp osmp_s osmp 50
rotap otap_s otap 50
rolat olat_s olat 50

xladder vladp vladn t3 t5 t7 t9 t11 t13 vss ladder

xc0 vinp vinn t3 t13 vcm smp tap lat d0 db0 vddd vss comparator
xc1 vinp vinn t5 t11 vcm smp tap lat d1 db1 vddd vss comparator
xc2 vinp vinn t7 t9 vcm smp tap lat d2 db2 vddd vss comparator
xc3 vinp vinn t9 t7 vcm smp tap lat d3 db3 vddd vss comparator
xc4 vinp vinn t11 t5 vcm smp tap lat d4 db4 vddd vss comparator
xc5 vinp vinn t13 t3 vcm smp tap lat d5 db5 vddd vss comparator
xhi voutp voutn t13 t3 vcm osmp otap olat oorh oorhb vddd vss comparator
xlo voutn voutp t13 t3 vcm osmp otap olat oorl oorlb vddd vss comparator

.csparam half={vddd/2}

.control
save v(vladp) v(vladn) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(oorh) v(oorl)
tran 10p 200n

* errors against the taps the pins define, at the sub-adc and out-of-range latch instants
let worst_sub = 0
let worst_step = 0
foreach k 3 5 7 9 11 13
  meas tran vp find v(vladp) at=102.1n
  meas tran vn find v(vladn) at=102.1n
  meas tran vt find v(t$k) at=102.1n
  meas tran vt_before find v(t$k) at=101.6n
  let error_sub = 1000*(vt - vn - $k/16*(vp - vn))
  let step = 1000*(vt - vt_before)
  echo "sub_error_t$k = $&error_sub"
  if abs(error_sub) > abs(worst_sub)
    let worst_sub = error_sub
  end
  if abs(step) > abs(worst_step)
    let worst_step = step
  end
end
echo "tap_error_sub_mv = $&worst_sub"
echo "landing_step_mv = $&worst_step"

* threshold errors, tapp - tapn of each comparator against the pins
let worst_pair = 0
foreach k 3 5 7
  let m = 16 - $k
  meas tran va find v(t$k) at=102.1n
  meas tran vb find v(t13) at=102.1n
  if $k = 5
    meas tran vb find v(t11) at=102.1n
  end
  if $k = 7
    meas tran vb find v(t9) at=102.1n
  end
  meas tran vp find v(vladp) at=102.1n
  meas tran vn find v(vladn) at=102.1n
  let pair = 1000*(va - vb - (2*$k - 16)/16*(vp - vn))
  echo "pair_error_t$k = $&pair"
  if abs(pair) > abs(worst_pair)
    let worst_pair = pair
  end
end
echo "threshold_error_sub_mv = $&worst_pair"
meas tran va find v(t13) at=152.1n
meas tran vb find v(t3) at=152.1n
meas tran vp find v(vladp) at=152.1n
meas tran vn find v(vladn) at=152.1n
let pair_oor = 1000*(va - vb - 10/16*(vp - vn))
echo "threshold_error_oor_mv = $&pair_oor"
meas tran va find v(t13) at=152.1n
meas tran vn find v(vladn) at=152.1n
meas tran vp find v(vladp) at=152.1n
let error_oor = 1000*(va - vn - 13/16*(vp - vn))
echo "tap_error_oor_t13 = $&error_oor"

* thermometer code for 0.3 V at the input, no out-of-range event for 0.2 V of residue
let errors = 0
foreach k 0 1 2 3 4
  meas tran dk find v(d$k) at=140n
  if dk < half
    let errors = errors + 1
  end
end
meas tran dk find v(d5) at=140n
if dk > half
  let errors = errors + 1
end
meas tran hk find v(oorh) at=190n
meas tran lk find v(oorl) at=190n
if hk > half
  let errors = errors + 1
end
if lk > half
  let errors = errors + 1
end
echo "errors = $&errors"
.endc

.end
