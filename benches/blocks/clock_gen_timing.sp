clock_gen edge timing at code 32
.csparam vddd={vddd}

vdd vddd 0 {vddd}
vclk clk_src 0 pulse({vddd} 0 49.9n 200p 200p 49.8n 100n)
rclk clk_src clk 50

* code 32
vhi hi_src 0 {vddd}
vlo lo_src 0 0
rc5 hi_src c5 50
rc4 lo_src c4 50
rc3 lo_src c3 50
rc2 lo_src c2 50
rc1 lo_src c1 50
rc0 lo_src c0 50

xclk clk dl_in dl_out phi1e phi1 phi2 smp0 smp1 smp2 smp3 smp4 smp5 sub_tap sub_lat
+ oor_smp oor_tap oor_lat oor_clk vddd 0 clock_gen
xdl dl_in dl_out c0 c1 c2 c3 c4 c5 vddd 0 delay_line

* estimated loads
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

.option reltol=1e-4 trtol=1

.control
save clk phi1e phi1 phi2 smp0 smp5 sub_tap sub_lat oor_smp oor_tap oor_lat oor_clk i(vdd)
tran 20p 305n
let vh = vddd/2

* falling edge at 150 ns, rising edge at 200 ns
meas tran tf when v(clk)=$&vh fall=2
meas tran tr when v(clk)=$&vh rise=2
let a = tf + 0.1n
let b = tf + 10n
let c = tr + 0.05n
let d = tr + 10n
meas tran phi1e_f when v(phi1e)=$&vh fall=1 from=$&a to=$&b
meas tran phi1_f when v(phi1)=$&vh fall=1 from=$&a to=$&b
meas tran smp0_f when v(smp0)=$&vh fall=1 from=$&a to=$&b
meas tran smp5_f when v(smp5)=$&vh fall=1 from=$&a to=$&b
meas tran sub_tap_r when v(sub_tap)=$&vh rise=1 from=$&a to=$&b
meas tran sub_lat_r when v(sub_lat)=$&vh rise=1 from=$&a to=$&b
meas tran phi2_r when v(phi2)=$&vh rise=1 from=$&a to=$&b
meas tran oor_smp_r when v(oor_smp)=$&vh rise=1 from=$&a to=$&b
let a0 = tf - 0.3n
meas tran oor_tap_f when v(oor_tap)=$&vh fall=1 from=$&a0 to=$&b
meas tran oor_lat_f when v(oor_lat)=$&vh fall=1 from=$&a0 to=$&b
meas tran oor_clk_f when v(oor_clk)=$&vh fall=1 from=$&a0 to=$&b
let c0 = tr - 0.3n
meas tran smp0_r when v(smp0)=$&vh rise=1 from=$&c0 to=$&d
meas tran sub_tap_f when v(sub_tap)=$&vh fall=1 from=$&c0 to=$&d
meas tran sub_lat_f when v(sub_lat)=$&vh fall=1 from=$&c0 to=$&d
meas tran oor_smp_f when v(oor_smp)=$&vh fall=1 from=$&c0 to=$&d
meas tran phi2_f when v(phi2)=$&vh fall=1 from=$&c0 to=$&d
meas tran phi1e_r when v(phi1e)=$&vh rise=1 from=$&c0 to=$&d
meas tran phi1_r when v(phi1)=$&vh rise=1 from=$&c0 to=$&d
meas tran oor_tap_r when v(oor_tap)=$&vh rise=1 from=$&c0 to=$&d
meas tran oor_lat_r when v(oor_lat)=$&vh rise=1 from=$&c0 to=$&d
meas tran oor_clk_r when v(oor_clk)=$&vh rise=1 from=$&c0 to=$&d
meas tran ivdd avg i(vdd) from=$&tf to=250n

* times from the clk edge that each follows, in ns
let phi1e_fall_ns = (phi1e_f - tf)*1e9
let phi1_fall_ns = (phi1_f - tf)*1e9
let smp0_fall_ns = (smp0_f - tf)*1e9
let smp5_fall_ns = (smp5_f - tf)*1e9
let sub_tap_rise_ns = (sub_tap_r - tf)*1e9
let sub_lat_rise_ns = (sub_lat_r - tf)*1e9
let phi2_rise_ns = (phi2_r - tf)*1e9
let oor_smp_rise_ns = (oor_smp_r - tf)*1e9
let oor_tap_fall_ns = (oor_tap_f - tf)*1e9
let oor_lat_fall_ns = (oor_lat_f - tf)*1e9
let oor_clk_fall_ns = (oor_clk_f - tf)*1e9
let smp0_rise_ns = (smp0_r - tr)*1e9
let sub_tap_fall_ns = (sub_tap_f - tr)*1e9
let sub_lat_fall_ns = (sub_lat_f - tr)*1e9
let oor_smp_fall_ns = (oor_smp_f - tr)*1e9
let phi2_fall_ns = (phi2_f - tr)*1e9
let phi1e_rise_ns = (phi1e_r - tr)*1e9
let phi1_rise_ns = (phi1_r - tr)*1e9
let oor_tap_rise_ns = (oor_tap_r - tr)*1e9
let oor_lat_rise_ns = (oor_lat_r - tr)*1e9
let oor_clk_rise_ns = (oor_clk_r - tr)*1e9
let smp_lead_ps = (phi1e_f - smp0_f)*1e12
let power_uw = -ivdd*vddd*1e6
echo phi1e_fall_ns = $&phi1e_fall_ns
echo phi1_fall_ns = $&phi1_fall_ns
echo smp0_fall_ns = $&smp0_fall_ns
echo smp5_fall_ns = $&smp5_fall_ns
echo smp_lead_ps = $&smp_lead_ps
echo sub_tap_rise_ns = $&sub_tap_rise_ns
echo sub_lat_rise_ns = $&sub_lat_rise_ns
echo phi2_rise_ns = $&phi2_rise_ns
echo oor_smp_rise_ns = $&oor_smp_rise_ns
echo oor_tap_fall_ns = $&oor_tap_fall_ns
echo oor_lat_fall_ns = $&oor_lat_fall_ns
echo oor_clk_fall_ns = $&oor_clk_fall_ns
echo smp0_rise_ns = $&smp0_rise_ns
echo sub_tap_fall_ns = $&sub_tap_fall_ns
echo sub_lat_fall_ns = $&sub_lat_fall_ns
echo oor_smp_fall_ns = $&oor_smp_fall_ns
echo phi2_fall_ns = $&phi2_fall_ns
echo phi1e_rise_ns = $&phi1e_rise_ns
echo phi1_rise_ns = $&phi1_rise_ns
echo oor_tap_rise_ns = $&oor_tap_rise_ns
echo oor_lat_rise_ns = $&oor_lat_rise_ns
echo oor_clk_rise_ns = $&oor_clk_rise_ns
echo power_uw = $&power_uw
.endc
.end
