delay line and sampling clock tree with estimated comparator loads, code stepped each period
.csparam vddd={vddd}

vdd vddd 0 {vddd}
* the analog supply feeds nothing here; it is set so that the corner states both supplies
vdda vdda 0 {vdd}
.param clk_high=49.9n clk_low=50.1n
vclk clk_src 0 pulse({vddd} 0 {clk_high} 200p 200p {clk_low-300p} {clk_high+clk_low})
rclk clk_src clk 50

* clk falls at k*100 ns + 150 ns with code k, which settles 80 ns earlier. The fall at 50 ns follows the
* operating point rather than a period, and phi1e came 17 ps later there, so it is left out.
vc0 c0_src 0 pulse(0 {vddd} 170n 200p 200p 99.8n 200n)
rc0 c0_src c0 50
vc1 c1_src 0 pulse(0 {vddd} 270n 200p 200p 199.8n 400n)
rc1 c1_src c1 50
vc2 c2_src 0 pulse(0 {vddd} 470n 200p 200p 399.8n 800n)
rc2 c2_src c2 50
vc3 c3_src 0 pulse(0 {vddd} 870n 200p 200p 799.8n 1600n)
rc3 c3_src c3 50
vc4 c4_src 0 pulse(0 {vddd} 1670n 200p 200p 1599.8n 3200n)
rc4 c4_src c4 50
vc5 c5_src 0 pulse(0 {vddd} 3270n 200p 200p 3199.8n 6400n)
rc5 c5_src c5 50

xclk clk dl_in dl_out phi1e phi1 phi2 smp0 smp1 smp2 smp3 smp4 smp5 sub_tap sub_lat
+ oor_smp oor_tap oor_lat oor_clk vddd 0 clock_gen
xdl dl_in dl_out c0 c1 c2 c3 c4 c5 vddd 0 delay_line

* estimated loads until the comparators, mdac and decoder are in
xcs0 smp0 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1
xcs1 smp1 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1
xcs2 smp2 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1
xcs3 smp3 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1
xcs4 smp4 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1
xcs5 smp5 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1
xctap sub_tap 0 sky130_fd_pr__cap_mim_m3_1 W=6.52 L=6.52 MF=1
xclat sub_lat 0 sky130_fd_pr__cap_mim_m3_1 W=6.52 L=6.52 MF=1
xcp1e phi1e 0 sky130_fd_pr__cap_mim_m3_1 W=6.52 L=6.52 MF=1
xcp1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=3.69 L=3.69 MF=1
xcp2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=8.48 L=8.48 MF=1
xcos oor_smp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xcot oor_tap 0 sky130_fd_pr__cap_mim_m3_1 W=3.69 L=3.69 MF=1
xcol oor_lat 0 sky130_fd_pr__cap_mim_m3_1 W=3.69 L=3.69 MF=1
xcoc oor_clk 0 sky130_fd_pr__cap_mim_m3_1 W=2.05 L=2.05 MF=1

* fine steps from each clk fall to the tap move at code 63 at the slow corner, because step control alone
* leaves up to 1 ps of noise on a 16 ps step
.param pace_centre=1.5n pace_width=1.8n pace_from=10n
.include $ROOT/benches/pace.inc

.control
save clk smp0 smp5 phi1e phi1 sub_tap
* the second pass moves the time points by half a period of the pacing tone, for the numerical floor
let pass = 0
while pass < 2
  if pass > 0
    alter vpace_shift dc = 50
  end
  tran 1n 6455n
  let vh = vddd/2
  let delay0 = vector(64)
  let delay5 = vector(64)
  let mdac = vector(64)
  let margin = vector(64)
  let missing = 0

  * one measure per clk fall, taken as a trig/targ difference because absolute times near 6 us come back rounded to 1 ps
  let k = 0
  while k < 64
    let a = k*100n + 149.5n
    let d0 = -1
    let d5 = -1
    meas tran d0 trig v(clk) val=$&vh fall=1 td=$&a targ v(smp0) val=$&vh fall=1 td=$&a
    meas tran d5 trig v(clk) val=$&vh fall=1 td=$&a targ v(smp5) val=$&vh fall=1 td=$&a
    if d0 <= 0 or d0 > 5n or d5 <= 0 or d5 > 5n
      let missing = missing + 1
    end
    let dp = -1
    let dt = -1
    meas tran dp trig v(clk) val=$&vh fall=1 td=$&a targ v(phi1) val=$&vh fall=1 td=$&a
    meas tran dt trig v(clk) val=$&vh fall=1 td=$&a targ v(sub_tap) val=$&vh rise=1 td=$&a
    if dp <= 0 or dp > 10n or dt <= 0 or dt > 10n
      let missing = missing + 1
    end
    let latest = d0
    if d5 > latest
      let latest = d5
    end
    if dp > latest
      let latest = dp
    end
    let margin[k] = (dt - latest)*1e12
    let delay0[k] = d0*1e12
    let delay5[k] = d5*1e12
    let de = -1
    meas tran de trig v(clk) val=$&vh fall=1 td=$&a targ v(phi1e) val=$&vh fall=1 td=$&a
    if de <= 0 or de > 5n
      let missing = missing + 1
    end
    let mdac[k] = de*1e12
    let k = k + 1
  end

  * adjacent-code steps and the skew between the two ends of the tree
  let step = vector(63)
  let step5 = vector(63)
  let skew = vector(64)
  let k = 0
  while k < 64
    let skew[k] = abs(delay5[k] - delay0[k])
    if k < 63
      let step[k] = delay0[k+1] - delay0[k]
      let step5[k] = delay5[k+1] - delay5[k]
    end
    let k = k + 1
  end
  let min_step_ps = vecmin(step)
  let max_step_ps = vecmax(step)
  let range_ps = delay0[63] - delay0[0]
  let mean_step_ps = range_ps/63
  let delay_code0_ps = delay0[0]
  let delay_code32_ps = delay0[32]
  let delay_code63_ps = delay0[63]
  let phi1e_delay_ps = mdac[32]
  let mdac_spread_ps = vecmax(mdac) - vecmin(mdac)
  let smp_skew_ps = vecmax(skew)
  let smp5_min_step_ps = vecmin(step5)
  let tap_margin_ps = vecmin(margin)

  * a missing edge must fail the monotonic row and the tap row
  if missing > 0
    let min_step_ps = -1
    let tap_margin_ps = -1
    let mdac_spread_ps = 1e6
  end

  if pass = 0
    echo min_step_ps = $&min_step_ps
    echo max_step_ps = $&max_step_ps
    echo range_ps = $&range_ps
    echo mean_step_ps = $&mean_step_ps
    echo delay_code0_ps = $&delay_code0_ps
    echo delay_code32_ps = $&delay_code32_ps
    echo delay_code63_ps = $&delay_code63_ps
    echo phi1e_delay_ps = $&phi1e_delay_ps
    echo mdac_spread_ps = $&mdac_spread_ps
    echo smp_skew_ps = $&smp_skew_ps
    echo smp5_min_step_ps = $&smp5_min_step_ps
    echo tap_margin_ps = $&tap_margin_ps
    echo missing_edges = $&missing
    set first_min = "$&min_step_ps"
    set first_max = "$&max_step_ps"
    set first_range = "$&range_ps"
    set first_spread = "$&mdac_spread_ps"
  else
    let floor_ps = abs(min_step_ps - $first_min)
    let max_floor_ps = abs(max_step_ps - $first_max)
    if max_floor_ps > floor_ps
      let floor_ps = max_floor_ps
    end
    let range_floor_ps = abs(range_ps - $first_range)
    let mdac_spread_floor_ps = abs(mdac_spread_ps - $first_spread)
    if missing > 0
      let floor_ps = 1e6
      let range_floor_ps = 1e6
      let mdac_spread_floor_ps = 1e6
    end
    echo step_floor_ps = $&floor_ps
    echo range_floor_ps = $&range_floor_ps
    echo mdac_spread_floor_ps = $&mdac_spread_floor_ps
  end
  let pass = pass + 1
end
.endc
.end
