comparator decisions far from threshold, sub-adc and out-of-range timing, and power at 10 MS/s

* supplies, the power instance has its own
vdd vddd 0 {vddd}
vddpw vddd_pw 0 {vddd}
vgnd vss 0 0

* taps and vcm
vt3 t3_s 0 dc 0.74375
vt13 t13_s 0 dc 1.05625
rt3 t3_s t3 500
rt13 t13_s t13 500
ct3 t3 0 4p
ct13 t13 0 4p
vvcm vcm_s 0 dc 0.9
rvcm vcm_s vcm 50

* sub-adc comparator 0 (threshold -5/8 vref), 10 ns cycles, inputs change while tracking
vsp sub_inp_s 0 pwl(0 1.15000 6.0n 1.15000 6.2n 0.65000 16.0n 0.65000 16.2n 0.77500 26.0n 0.77500 26.2n 0.71250 36.0n 0.71250 36.2n 1.15000 46.0n 1.15000 46.2n 0.65000)
vsn sub_inn_s 0 pwl(0 0.65000 6.0n 0.65000 6.2n 1.15000 16.0n 1.15000 16.2n 1.02500 26.0n 1.02500 26.2n 1.08750 36.0n 1.08750 36.2n 0.65000 46.0n 0.65000 46.2n 1.15000)
rsp sub_inp_s sub_inp 50
rsn sub_inn_s sub_inn 50
vsmp1 smp1_s 0 pulse({vddd} 0 0.8n 0.2n 0.2n 4.2n 10n)
vtap1 tap1_s 0 pulse(0 {vddd} 1.7n 0.2n 0.2n 3.1n 10n)
vlat1 lat1_s 0 pulse(0 {vddd} 1.9n 0.2n 0.2n 2.9n 10n)
rsmp1 smp1_s smp1 50
rtap1 tap1_s tap1 50
rlat1 lat1_s lat1 50
xsub sub_inp sub_inn t3 t13 vcm smp1 tap1 lat1 q1 qb1 vddd vss comparator
cq1 q1 0 20f
cqb1 qb1 0 20f

* out-of-range high comparator (threshold +5/8 vref), sampling at the rising edge of clk
vop oor_inp_s 0 pwl(0 1.15000 7.0n 1.15000 7.2n 0.65000 17.0n 0.65000 17.2n 1.07500 27.0n 1.07500 27.2n 1.03750 37.0n 1.03750 37.2n 1.15000 47.0n 1.15000 47.2n 0.65000)
von oor_inn_s 0 pwl(0 0.65000 7.0n 0.65000 7.2n 1.15000 17.0n 1.15000 17.2n 0.72500 27.0n 0.72500 27.2n 0.76250 37.0n 0.76250 37.2n 0.65000 47.0n 0.65000 47.2n 1.15000)
rop oor_inp_s oor_inp 50
ron oor_inn_s oor_inn 50
vsmp2 smp2_s 0 pulse({vddd} 0 -0.1n 0.2n 0.2n 5.4n 10n)
vtap2 tap2_s 0 pulse(0 {vddd} 0.4n 0.2n 0.2n 4.4n 10n)
vlat2 lat2_s 0 pulse(0 {vddd} 1.9n 0.2n 0.2n 2.9n 10n)
rsmp2 smp2_s smp2 50
rtap2 tap2_s tap2 50
rlat2 lat2_s lat2 50
xoor oor_inp oor_inn t13 t3 vcm smp2 tap2 lat2 q2 qb2 vddd vss comparator
cq2 q2 0 20f
cqb2 qb2 0 20f

* power instance: 100 ns period, decision toggles every conversion
vpp pw_inp_s 0 pulse(0.95 0.85 40n 0.2n 0.2n 100n 200n)
vpn pw_inn_s 0 pulse(0.85 0.95 40n 0.2n 0.2n 100n 200n)
rpp pw_inp_s pw_inp 50
rpn pw_inn_s pw_inn 50
vtp9 t9_s 0 dc 0.93125
vtp7 t7_s 0 dc 0.86875
rtp9 t9_s t9 500
rtp7 t7_s t7 500
ct9 t9 0 4p
ct7 t7 0 4p
vsmp3 smp3_s 0 pulse({vddd} 0 0.8n 0.2n 0.2n 49.4n 100n)
vtap3 tap3_s 0 pulse(0 {vddd} 1.7n 0.2n 0.2n 48.3n 100n)
vlat3 lat3_s 0 pulse(0 {vddd} 1.9n 0.2n 0.2n 48.1n 100n)
rsmp3 smp3_s smp3 50
rtap3 tap3_s tap3 50
rlat3 lat3_s lat3 50
xpw pw_inp pw_inn t9 t7 vcm smp3 tap3 lat3 q3 qb3 vddd_pw vss comparator
cq3 q3 0 20f
cqb3 qb3 0 20f

.csparam half={vddd/2}
.csparam supply={vddd}

.control
save v(q1) v(q2) i(vddpw)
tran 5p 200n
let errors = 0
let expect = vector(6)
compose expect values 1 0 1 0 1 0
let k = 0
while k < 6
  let t_check = k*10n + 4.8n
  meas tran q_sub find v(q1) at=$&t_check
  meas tran q_oor find v(q2) at=$&t_check
  let got_sub = 0
  if q_sub > half
    let got_sub = 1
  end
  let got_oor = 0
  if q_oor > half
    let got_oor = 1
  end
  if abs(got_sub - expect[k]) > 0.5
    let errors = errors + 1
  end
  if abs(got_oor - expect[k]) > 0.5
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* decisions 0.5 V from threshold, lat at 12 ns
meas tran t_sub when v(q1)=$&half fall=1 td=10n
meas tran t_oor when v(q2)=$&half fall=1 td=10n
let decision_sub_ps = (t_sub - 12n)*1e12
let decision_oor_ps = (t_oor - 12n)*1e12
echo "decision_far_sub_ps = $&decision_sub_ps"
echo "decision_far_oor_ps = $&decision_oor_ps"

meas tran i_avg avg i(vddpw) from=100n to=200n
let power_uw = -i_avg*supply*1e6
echo "power_uw = $&power_uw"
.endc

.end
