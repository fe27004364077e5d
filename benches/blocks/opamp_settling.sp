Quillo op-amp settling and power in the stage, 0.5 V differential residue step
.param vd=0.125

* supplies, the op-amp and its bias on their own meters
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vmo vdda vdda_o 0
vmb vdda vdda_b 0

* references and input from 50 ohm
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
vcm0 cm 0 0.9
rcm cm vcm 50
vci ci 0 0.5
rci ci vcmi 50
vip ip 0 {0.9+vd/2}
rip ip vinp 50
vin in 0 {0.9-vd/2}
rin in vinn 50

* clocks from 50 ohm, t = 0 at the falling edge of clk
vp1e c1e 0 pulse({vddd} 0 0.9n 0.2n 0.2n 49.9n 100n)
rp1e c1e phi1e 50
vp1 c1 0 pulse({vddd} 0 1.6n 0.2n 0.2n 49.2n 100n)
rp1 c1 phi1 50
vp2 c2 0 pulse(0 {vddd} 3.5n 0.2n 0.2n 46.8n 100n)
rp2 c2 phi2 50
vdm cdm 0 pulse(0 {vddd} 3.5n 0.2n 0.2n 46.8n 100n)
rdm cdm dm 50

xb pbias vdda_b 0 bias
xop topp topn outp outn vcm phi1 phi2 pbias vdda_o 0 opamp
xm vinp vinn gatep gaten topp topn outp outn vrefp vcm vrefn vcmi phi1e phi2 0 0 0 dm dm dm 0 0 0 vdda 0 mdac
xbp vinp phi1 gatep vdda 0 bootstrap
xbn vinn phi1 gaten vdda 0 bootstrap

* next stage switch and 0.5 pF, out-of-range comparator bottom plates
xlsp outp c2 lp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xlsn outn c2 ln 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xlcp lp 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xlcn ln 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xocp outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1
xocn outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1

.control
save v(outp) v(outn) i(vmo) i(vmb) v(vdda)
tran 10p 600n 400n

* settling in the last amplify phase, against its own end value
let od = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2
meas tran od_end find od at=550.3n
meas tran ocm_end find ocm at=550.3n
let err = abs(od - od_end)
let settle = 0
meas tran settle when err=0.5m fall=last from=503.5n to=550.3n
let settle_ns = (settle - 503.5n)/1n
let gain_error_pct = 100*(1 - od_end/(4*0.125))

* power of the op-amp and its bias over one period
meas tran iop avg i(vmo) from=500n to=600n
meas tran ibias avg i(vmb) from=500n to=600n
meas tran vsupply avg v(vdda) from=500n to=600n
let power_mw = (iop + ibias)*vsupply*1000

echo "settling_ns = $&settle_ns"
echo "residue_v = $&od_end"
echo "gain_error_pct = $&gain_error_pct"
echo "output_cm_v = $&ocm_end"
echo "power_mw = $&power_mw"
.endc
.end
