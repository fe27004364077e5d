clock_gen phi1e supply sensitivity
.csparam vddd={vddd}

* the analog supply feeds nothing here; it is set so that the corner states both supplies
vdda vdda 0 {vdd}

* one clk source at fixed levels, three copies at vddd - 50 mV, vddd, vddd + 50 mV, at code 63
vclk clk_src 0 pulse(1.8 0 49.9n 200p 200p 49.8n 100n)
vlo lo_src 0 0

.subckt copy clk_src lo_src vsup=1.8
vhi hi_src 0 {vsup}
rclk clk_src clk 50
rc5 hi_src c5 50
rc4 hi_src c4 50
rc3 hi_src c3 50
rc2 hi_src c2 50
rc1 hi_src c1 50
rc0 hi_src c0 50
vdd vddd 0 {vsup}
xclk clk dl_in dl_out phi1e phi1 phi2 smp0 smp1 smp2 smp3 smp4 smp5 sub_tap sub_lat
+ oor_smp oor_tap oor_lat oor_clk vddd 0 clock_gen
xdl dl_in dl_out c0 c1 c2 c3 c4 c5 vddd 0 delay_line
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
.ends

xlow clk_src lo_src copy vsup={vddd-0.05}
xmid clk_src lo_src copy vsup={vddd}
xhigh clk_src lo_src copy vsup={vddd+0.05}

.option reltol=1e-4 trtol=1

.control
save xlow.clk xlow.phi1e xlow.smp0 xmid.clk xmid.phi1e xmid.smp0 xhigh.clk xhigh.phi1e xhigh.smp0
tran 20p 160n
let a = 149n
let b = 155n
meas tran t_low when v(xlow.clk)=0.9 fall=1 from=$&a to=$&b
meas tran t_mid when v(xmid.clk)=0.9 fall=1 from=$&a to=$&b
meas tran t_high when v(xhigh.clk)=0.9 fall=1 from=$&a to=$&b
meas tran e_low when v(xlow.phi1e)=0.875 fall=1 from=$&a to=$&b
meas tran e_mid when v(xmid.phi1e)=0.9 fall=1 from=$&a to=$&b
meas tran e_high when v(xhigh.phi1e)=0.925 fall=1 from=$&a to=$&b
meas tran s_low when v(xlow.smp0)=0.875 fall=1 from=$&a to=$&b
meas tran s_mid when v(xmid.smp0)=0.9 fall=1 from=$&a to=$&b
meas tran s_high when v(xhigh.smp0)=0.925 fall=1 from=$&a to=$&b
let phi1e_delay_ps = (e_mid - t_mid)*1e12
let phi1e_sens_ps_per_mv = ((e_high - t_high) - (e_low - t_low))*1e12/100
let smp0_sens_ps_per_mv = ((s_high - t_high) - (s_low - t_low))*1e12/100
let phi1e_low_ps = (e_low - t_low)*1e12
let phi1e_high_ps = (e_high - t_high)*1e12
echo phi1e_delay_ps = $&phi1e_delay_ps
echo phi1e_low_ps = $&phi1e_low_ps
echo phi1e_high_ps = $&phi1e_high_ps
echo phi1e_sens_ps_per_mv = $&phi1e_sens_ps_per_mv
echo smp0_sens_ps_per_mv = $&smp0_sens_ps_per_mv
.endc
.end
