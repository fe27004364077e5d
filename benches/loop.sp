Quillo op-amp loop gain, amplify and reset phases, with the MDAC and the next stage around it
.param ph2=1 adm=0 idm=0 acm=0 icm=0 ars=0 irs=0 vsw=0.9

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references and input common mode from 50 ohm
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
vcm0 cm 0 0.9
rcm cm vcm 50
vci ci 0 0.5
rci ci vcmi 50
vip ip 0 0.9
rip ip vinp 50
vin in 0 0.9
rin in vinn 50

* clocks held at the levels of the phase, from 50 ohm
vp1 c1 0 {(1-ph2)*vddd}
rp1 c1 phi1 50
vp1e c1e 0 {(1-ph2)*vddd}
rp1e c1e phi1e 50
vp2 c2 0 {ph2*vddd}
rp2 c2 phi2 50
vdm cdm 0 {ph2*vddd}
rdm cdm dm 50
vgp gatep 0 {(1-ph2)*(0.9+0.93*vdd)}
vgn gaten 0 {(1-ph2)*(0.9+0.93*vdd)}

xb pbias vdda 0 bias
xop topp topn ap an vcm phi1 phi2 pbias vdda 0 opamp
xm vinp vinn gatep gaten topp topn fp fn vrefp vcm vrefn vcmi phi1e phi2 0 0 0 dm dm dm 0 0 0 vdda 0 mdac

* next stage switch and 0.5 pF, out-of-range comparator bottom plates; low-Vt as in stage.inc, so the
* switch stays on at mid-rail at slow
xlsp ap c2 lp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xlsn an c2 ln 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
xlcp lp 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xlcn ln 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xocp ap 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1
xocn an 0 sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 MF=1 m=1

* differential loop broken between the op-amp outputs and the MDAC, Middlebrook's method
vzp fp ap dc 0 ac {adm}
vzn fn an dc 0 ac {-adm}
izp 0 fp dc 0 ac {idm}
izn 0 fn dc 0 ac {-idm}

* common-mode loop broken across the op-amp's series resistor Rcm. a replica of it turns the
* injected voltage into the equivalent pair of currents, so no cell is changed. the replica and
* the node names follow the op-amp schematic and must change with it.
vcz cz 0 dc 0 ac {acm}
xrep vrepn cz 0 sky130_fd_pr__res_high_po W=2 L=1.85 mult=1 m=1
vrep vrepn 0 0
fcm xop.cmfb xop.cmg vrep 1
icm 0 xop.cmg dc 0 ac {icm}

* reset loop broken across the reset switches in the same way, with a replica biased at their operating point
vrs rs 0 {vsw}
vrd rd 0 dc {vsw} ac {ars}
vrb c1b 0 {ph2*vdd}
xrswn rd c1 rs 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
xrswp rd c1b rs vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.012083 nrs=0.012083 sa=0 sb=0 sd=0 mult=1 m=1
frp ap xop.gp vrs 1
frn an xop.gn vrs -1
irp 0 xop.gp dc 0 ac {irs}
irn 0 xop.gn dc 0 ac {-irs}

* dc paths for the nodes that only capacitors hold, open in the sweep. the gates get vcm as
* common mode and unity differential feedback, in the amplify phase only, and a servo on the
* common-mode gate stands in for the charge that the switched-capacitor feedback holds.
bgp hgp 0 v = v(vcm) + (v(ap)-v(an))/2
bgn hgn 0 v = v(vcm) - (v(ap)-v(an))/2
lgp hgp mgp 1e12
lgn hgn mgn 1e12
rgp mgp xop.gp {1 + (1-ph2)*1e15}
rgn mgn xop.gn {1 + (1-ph2)*1e15}
ltp topp vcmi 1e9
ltn topn vcmi 1e9
bsrv srv 0 v = max(0, min(v(vdda), v(pbias) + 10*((v(ap)+v(an))/2 - v(vcm))))
lsrv srv xop.cmg 1e9

* keeps the operating point off the state with the outputs at ground
.nodeset v(ap)=0.9 v(an)=0.9 v(xop.gp)=0.9 v(xop.gn)=0.9 v(xop.xp)=0.7 v(xop.xn)=0.7 v(xop.tail)=0.3 v(pbias)=0.6 v(xop.cmg)=0.6

.control
save v(ap) v(an) v(fp) v(fn) v(xop.gp) v(xop.gn) v(xop.cmfb) v(xop.cmg) i(vzp) i(vzn) i(vrep) i(vrs)

* amplify phase
alterparam acm=1
reset
ac dec 20 100 10g
alterparam acm=0
alterparam icm=1
reset
ac dec 20 100 10g
alterparam icm=0
alterparam adm=1
reset
ac dec 20 100 10g
alterparam adm=0
alterparam idm=1
reset
ac dec 20 100 10g

* reset phase
alterparam idm=0
alterparam ph2=0
reset
op
let ocm_op = (v(ap)+v(an))/2
set ocm_val = $&ocm_op
alterparam vsw = $ocm_val
alterparam ars=1
reset
ac dec 20 100 10g
alterparam ars=0
alterparam irs=1
reset
ac dec 20 100 10g

* loop gains from both injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
let rcm_val = 1/real(ac1.i(vrep)[0])
let tv = (1 - ac1.v(xop.cmg))/ac1.v(xop.cmg)
let iy = (ac2.v(xop.cmg) - ac2.v(xop.cmfb))/rcm_val
let ti = iy/(1 - iy)
let tcm = (tv*ti - 1)/(tv + ti + 2)

let vx = ac3.v(fp) - ac3.v(fn)
let tv = -(ac3.v(ap) - ac3.v(an))/vx
let iy = ac4.i(vzp) - ac4.i(vzn)
let ti = iy/(2 - iy)
let tdm = (tv*ti - 1)/(tv + ti + 2)
let gain = (ac3.v(ap) - ac3.v(an))/(ac3.v(xop.gp) - ac3.v(xop.gn))

let vx = ac5.v(xop.gp) - ac5.v(xop.gn)
let tv = (2 - vx)/vx
let iy = ac5.i(vrs)*((ac6.v(xop.gp) - ac6.v(ap)) - (ac6.v(xop.gn) - ac6.v(an)))
let ti = iy/(2 - iy)
let trs = (tv*ti - 1)/(tv + ti + 2)

let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let trs_db = db(trs)
let trs_ph = 180/pi*cph(trs)
let gain_db = db(gain)

let fdm = 0
let fcm = 0
let frs = 0
let pdm = -180
let pcm = -180
let prs = -180
meas ac fdm when tdm_db=0
meas ac pdm find tdm_ph when tdm_db=0
meas ac fcm when tcm_db=0
meas ac pcm find tcm_ph when tcm_db=0
meas ac frs when trs_db=0
meas ac prs find trs_ph when trs_db=0

let dm_pm = 180 + pdm
let cm_pm = 180 + pcm
let rs_pm = 180 + prs
let dm_f = fdm/1e6
let cm_f = fcm/1e6
let rs_f = frs/1e6
let a0 = gain_db[0]
echo "dm_phase_margin_deg = $&dm_pm"
echo "cm_phase_margin_deg = $&cm_pm"
echo "reset_phase_margin_deg = $&rs_pm"
echo "dc_gain_db = $&a0"
echo "dm_unity_gain_mhz = $&dm_f"
echo "cm_unity_gain_mhz = $&cm_f"
echo "reset_unity_gain_mhz = $&rs_f"
echo "reset_output_cm_v = $ocm_val"
.endc
.end
