ladder tap voltages and current

* supplies and ladder ends from 50 ohm
vdda vdda 0 {vdd}
vgnd vss 0 0
vladp vladp_s 0 dc 1.15
vladn vladn_s 0 dc 0.65
rladp vladp_s vladp 50
rladn vladn_s vladn 50

xdut vladp vladn t3 t5 t7 t9 t11 t13 vss ladder

.control
save v(vladp) v(vladn) v(t3) v(t5) v(t7) v(t9) v(t11) v(t13) i(vladp)
tran 10p 20n
let worst_pin = 0
let worst_nominal = 0
foreach k 3 5 7 9 11 13
  meas tran vt find v(t$k) at=19n
  meas tran vp find v(vladp) at=19n
  meas tran vn find v(vladn) at=19n
  let error_pin = 1000*(vt - vn - $k/16*(vp - vn))
  let error_nominal = 1000*(vt - 0.65 - $k/32)
  echo "tap_error_t$k = $&error_nominal"
  if abs(error_pin) > abs(worst_pin)
    let worst_pin = error_pin
  end
  if abs(error_nominal) > abs(worst_nominal)
    let worst_nominal = error_nominal
  end
end
echo "tap_error_pin_mv = $&worst_pin"
echo "tap_error_nominal_mv = $&worst_nominal"
meas tran i_ladder avg i(vladp) from=10n to=19n
let current_ua = -1e6*i_ladder
echo "current_ua = $&current_ua"
.endc

.end
