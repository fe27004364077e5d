Quillo MDAC tracking: bootstrap overdrive, switch resistance and input network time constant
.param ovd=1.6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references, common modes and MDAC outputs from 50 ohm
vrp rp 0 1.15
rrp rp vrefp 50
vrn rn 0 0.65
rrn rn vrefn 50
vcm0 cm 0 0.9
rcm cm vcm 50
vci ci 0 0.5
rci ci vcmi 50
rop cm outp 50
ron cm outn 50

* input steps through the range while phi2 is high
vip ip 0 pwl(0 0.9 120n 0.9 120.2n 0.65 220n 0.65 220.2n 0.9 320n 0.9 320.2n 1.15)
rip ip vinp 50
vin in 0 pwl(0 0.9 120n 0.9 120.2n 1.15 220n 1.15 220.2n 0.9 320n 0.9 320.2n 0.65)
rin in vinn 50

* clocks from 50 ohm, t = 0 at the falling edge of clk
vp1e c1e 0 pulse({vddd} 0 0.9n 0.2n 0.2n 49.9n 100n)
rp1e c1e phi1e 50
vp1 c1 0 pulse({vddd} 0 1.6n 0.2n 0.2n 49.2n 100n)
rp1 c1 phi1 50
vp2 c2 0 pulse(0 {vddd} 3.5n 0.2n 0.2n 46.8n 100n)
rp2 c2 phi2 50
rdm c2 dm 50

xbp vinp phi1 gatep vdda 0 bootstrap
xbn vinn phi1 gaten vdda 0 bootstrap
xm vinp vinn gatep gaten topp topn outp outn vrefp vcm vrefn vcmi phi1e phi2 0 0 0 dm dm dm 0 0 0 vdda 0 mdac
* op-amp input, Cos in series with the gate, estimate
xtp topp 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xtn topn 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1

* the same network held in phi1 for the small-signal time constant
vap ap 0 dc 0.9 ac 0.5
rap ap ainp 50
van an 0 dc 0.9 ac -0.5
ran an ainn 50
vag agate 0 {0.9+ovd}
xa ainp ainn agate agate atopp atopn cm cm vrefp vcm vrefn vcmi c1e 0 0 0 0 0 0 0 0 0 0 vdda 0 mdac
xatp atopp 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xatn atopn 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1

* one bottom-plate switch with its gate at the measured overdrive
vsw sws 0 0.9
vds swd sws 10m
bsg swg 0 v = v(sws) + ovd
xsw swd swg sws 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vdda) v(gatep) v(gaten) v(vinp) v(vinn) i(vds) v(xa.bp0) v(xa.bn0) v(atopp) v(atopn)
tran 20p 400n

* overdrive at the end of tracking, inputs 0.65, 0.9 and 1.15 V
let odp = v(gatep) - v(vinp)
let odn = v(gaten) - v(vinn)
meas tran od1 find odp at=199n
meas tran od2 find odp at=299n
meas tran od3 find odp at=399n
meas tran od4 find odn at=199n
meas tran od5 find odn at=299n
meas tran od6 find odn at=399n
let ods = vector(6)
let ods[0] = od1
let ods[1] = od2
let ods[2] = od3
let ods[3] = od4
let ods[4] = od5
let ods[5] = od6
let od_min = vecmin(ods)
let od_ratio = od_min/v(vdda)[0]
set od_min = $&od_min
set od_ratio = $&od_ratio
alterparam ovd = $od_min
reset

* switch resistance over the input range
dc vsw 0.65 1.15 0.01
let ron = abs(10m/i(vds))
let ron_max = vecmax(ron)
let tau_unit = ron_max*250f/1p
set ron_max = $&ron_max
set tau_unit = $&tau_unit

* input network with the 50 ohm source, 47.3 MHz
ac lin 1 47.3meg 47.3meg
let vc = (v(xa.bp0) - v(atopp)) - (v(xa.bn0) - v(atopn))
let tau_net = -cph(vc)/(2*pi*47.3meg)/1p
let loss_db = db(vc)

echo "boot_overdrive_min_v = $od_min"
echo "boot_overdrive_ratio = $od_ratio"
echo "switch_ron_max_ohm = $ron_max"
echo "unit_tau_ps = $tau_unit"
echo "network_tau_ps = $&tau_net"
echo "network_loss_db = $&loss_db"
.endc
.end
