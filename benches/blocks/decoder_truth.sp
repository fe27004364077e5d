decoder truth table, gating by phi2 and capture of the out-of-range flags

* supplies
vdd vddd 0 {vddd}
vgnd vss 0 0

* thermometer bits and out-of-range results, changing 1 ns into each 10 ns cycle
vd0 d0_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n {vddd} 30.9n {vddd} 31.1n 0 40.9n 0 41.1n {vddd} 50.9n {vddd} 51.1n {vddd} 60.9n {vddd} 61.1n {vddd} 70.9n {vddd} 71.1n {vddd} 80.9n {vddd} 81.1n {vddd} 90.9n {vddd} 91.1n 0 100.9n 0 101.1n 0 110.9n 0 111.1n {vddd})
rd0 d0_s d0 50
vd1 d1_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n {vddd} 30.9n {vddd} 31.1n 0 40.9n 0 41.1n 0 50.9n 0 51.1n 0 60.9n 0 61.1n {vddd} 70.9n {vddd} 71.1n {vddd} 80.9n {vddd} 81.1n {vddd} 90.9n {vddd} 91.1n {vddd} 100.9n {vddd} 101.1n 0 110.9n 0 111.1n {vddd})
rd1 d1_s d1 50
vd2 d2_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n {vddd} 30.9n {vddd} 31.1n 0 40.9n 0 41.1n {vddd} 50.9n {vddd} 51.1n 0 60.9n 0 61.1n 0 70.9n 0 71.1n {vddd} 80.9n {vddd} 81.1n {vddd} 90.9n {vddd} 91.1n 0 100.9n 0 101.1n 0 110.9n 0 111.1n {vddd})
rd2 d2_s d2 50
vd3 d3_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n 0 30.9n 0 31.1n {vddd} 40.9n {vddd} 41.1n {vddd} 50.9n {vddd} 51.1n 0 60.9n 0 61.1n 0 70.9n 0 71.1n {vddd} 80.9n {vddd} 81.1n {vddd} 90.9n {vddd} 91.1n {vddd} 100.9n {vddd} 101.1n 0 110.9n 0 111.1n {vddd})
rd3 d3_s d3 50
vd4 d4_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n 0 30.9n 0 31.1n {vddd} 40.9n {vddd} 41.1n {vddd} 50.9n {vddd} 51.1n 0 60.9n 0 61.1n 0 70.9n 0 71.1n 0 80.9n 0 81.1n {vddd} 90.9n {vddd} 91.1n 0 100.9n 0 101.1n 0 110.9n 0 111.1n {vddd})
rd4 d4_s d4 50
vd5 d5_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n 0 30.9n 0 31.1n {vddd} 40.9n {vddd} 41.1n 0 50.9n 0 51.1n 0 60.9n 0 61.1n 0 70.9n 0 71.1n 0 80.9n 0 81.1n 0 90.9n 0 91.1n {vddd} 100.9n {vddd} 101.1n 0 110.9n 0 111.1n {vddd})
rd5 d5_s d5 50
voh oorh_s 0 pwl(0 0 10.9n 0 11.1n {vddd} 20.9n {vddd} 21.1n 0 30.9n 0 31.1n {vddd} 40.9n {vddd} 41.1n {vddd} 50.9n {vddd} 51.1n 0 60.9n 0 61.1n {vddd} 70.9n {vddd} 71.1n 0 80.9n 0 81.1n {vddd} 90.9n {vddd} 91.1n {vddd} 100.9n {vddd} 101.1n 0 110.9n 0 111.1n 0)
roh oorh_s oorh 50
vol oorl_s 0 pwl(0 0 10.9n 0 11.1n 0 20.9n 0 21.1n {vddd} 30.9n {vddd} 31.1n {vddd} 40.9n {vddd} 41.1n 0 50.9n 0 51.1n {vddd} 60.9n {vddd} 61.1n {vddd} 70.9n {vddd} 71.1n 0 80.9n 0 81.1n {vddd} 90.9n {vddd} 91.1n {vddd} 100.9n {vddd} 101.1n {vddd} 110.9n {vddd} 111.1n 0)
rol oorl_s oorl 50

* clocks: phi2 high from 3.5 to 8 ns, oor_clk rises at 2.8 ns
vphi2 phi2_s 0 pulse(0 {vddd} 3.4n 0.2n 0.2n 4.3n 10n)
rphi2 phi2_s phi2 50
cphi2 phi2 0 100f
voc oor_clk_s 0 pulse(0 {vddd} 2.7n 0.2n 0.2n 4.1n 10n)
roc oor_clk_s oor_clk 50

xdut d0 d1 d2 d3 d4 d5 oorh oorl phi2 oor_clk dp0 dp1 dp2 dm0 dm1 dm2 dn0 dn1 dn2 oor_hi oor_lo vddd vss decoder

* mdac switch drivers and pins
cdp0 dp0 0 15f
cdp1 dp1 0 15f
cdp2 dp2 0 15f
cdm0 dm0 0 15f
cdm1 dm1 0 15f
cdm2 dm2 0 15f
cdn0 dn0 0 15f
cdn1 dn1 0 15f
cdn2 dn2 0 15f
coor_hi oor_hi 0 15f
coor_lo oor_lo 0 15f

.csparam half={vddd/2}

.control
save v(dp0) v(dp1) v(dp2) v(dm0) v(dm1) v(dm2) v(dn0) v(dn1) v(dn2) v(oor_hi) v(oor_lo) v(phi2) v(oor_clk)
tran 5p 120n
let errors = 0
let expected = vector(132)
compose expected values 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 0 0 1 0 0 1 0 0 1 0 0 1 0 1 0 0 1 0 0 1 0 0 0 1 0 0 0 1 0 0 1 0 1 0 0 1 0 0 0 1 0 0 1 0 1 0 1 0 0 1 0 0 0 1 1 1 1 0 0 0 1 0 0 1 0 0 0 1 0 0 1 0 0 0 1 0 1 1 0 1 0 0 1 0 0 1 0 0 0 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 0
let k = 0
while k < 12
  let t_on = k*10n + 7.5n
  let t_off = k*10n + 9.8n
  let t_early = k*10n + 3.0n
  let j = 0
  foreach out dp0 dm0 dn0 dp1 dm1 dn1 dp2 dm2 dn2
    meas tran v_on find v($out) at=$&t_on
    meas tran v_off find v($out) at=$&t_off
    meas tran v_early find v($out) at=$&t_early
    let got = 0
    if v_on > half
      let got = 1
    end
    if abs(got - expected[k*11 + j]) > 0.5
      let errors = errors + 1
    end
    if v_off > half
      let errors = errors + 1
    end
    if v_early > half
      let errors = errors + 1
    end
    let j = j + 1
  end
  foreach out oor_hi oor_lo
    meas tran v_held find v($out) at=$&t_off
    let got = 0
    if v_held > half
      let got = 1
    end
    if abs(got - expected[k*11 + j]) > 0.5
      let errors = errors + 1
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* delays from the phi2 and oor_clk edges, and overlap between the three controls of a unit
meas tran t_dn_on trig v(phi2) val=$&half rise=1 targ v(dn0) val=$&half rise=1
meas tran t_dp_on trig v(phi2) val=$&half rise=2 targ v(dp0) val=$&half rise=1
meas tran t_dm_on trig v(phi2) val=$&half rise=3 targ v(dm0) val=$&half rise=1
meas tran t_dp_off trig v(phi2) val=$&half fall=2 targ v(dp0) val=$&half fall=1
meas tran t_hi trig v(oor_clk) val=$&half rise=5 targ v(oor_hi) val=$&half rise=1
let phi2_delay_ps = 1e12*t_dn_on
if t_dp_on > t_dn_on
  let phi2_delay_ps = 1e12*t_dp_on
end
if t_dm_on*1e12 > phi2_delay_ps
  let phi2_delay_ps = 1e12*t_dm_on
end
echo "phi2_to_output_ps = $&phi2_delay_ps"
let off_ps = 1e12*t_dp_off
echo "phi2_fall_to_off_ps = $&off_ps"
let capture_ps = 1e12*t_hi
echo "oor_clk_to_flag_ps = $&capture_ps"
let overlap = v(dp0)*v(dm0) + v(dp0)*v(dn0) + v(dm0)*v(dn0) + v(dp1)*v(dm1) + v(dp1)*v(dn1) + v(dm1)*v(dn1) + v(dp2)*v(dm2) + v(dp2)*v(dn2) + v(dm2)*v(dn2)
meas tran overlap_max max overlap
echo "overlap_v2 = $&overlap_max"
.endc

.end
