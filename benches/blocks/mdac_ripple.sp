Quillo MDAC held sample under 20 mVpp at 1 MHz on vdda, full-scale 47.3 MHz sine
.param ripple=0 shift=0 bp_start=51.1n
.csparam vddd={vddd}

* the ripple's crest falls on the first judged conversion, so the ten judged ones see it 36 degrees apart
vdda vdda 0 sin({vdd} {ripple} 1meg 1.5n)
vddd vddd 0 {vddd}

* references and common modes from 50 ohm, the feedback units' outputs held at vcm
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

* full-scale sine from 50 ohm with the stage's 1 pF across the pins
vip ip 0 sin(0.9 0.25 47.3meg)
rip ip vinp 50
vin in 0 sin(0.9 -0.25 47.3meg)
rin in vinn 50
xcin vinp vinn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* clocks on vddd, from 50 ohm with 200 ps edges through two inverters each, timed as the clock generator
* at code 32: a period starts at 50 ns, phi1e falls some 1.5 ns in, phi1 0.7 ns later, and phi2 is high
* from 3.5 ns to the period's middle
vc1e c1e_src 0 pulse({vddd} 0 51.2n 200p 200p 49.8n 100n)
rc1e c1e_src c1e_in 50
vc1 c1_src 0 pulse({vddd} 0 51.9n 200p 200p 48.9n 100n)
rc1 c1_src c1_in 50
vc2 c2_src 0 pulse(0 {vddd} 53.3n 200p 200p 46.6n 100n)
rc2 c2_src c2_in 50
xn1e1 c1e_b c1e_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp1e1 c1e_b c1e_in vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn1e2 phi1e c1e_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp1e2 phi1e c1e_b vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn11 c1_b c1_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp11 c1_b c1_in vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn12 phi1 c1_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp12 phi1 c1_b vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn21 c2_b c2_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp21 c2_b c2_in vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xn22 phi2 c2_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xp22 phi2 c2_b vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* the stage's wire estimates, and the op-amp's reset switches on phi1e and phi2 (estimate)
xwire_phi1e phi1e 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_phi2 phi2 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_phi1 phi1 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xres_phi1e phi1e 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* every unit to vcm in phi2, as the decoder's middle code
xbp vinp phi1 gatep vdda 0 bootstrap
xbn vinn phi1 gaten vdda 0 bootstrap
xm vinp vinn gatep gaten topp topn outp outn vrefp vcm vrefn vcmi phi1e phi2 0 0 0 phi2 phi2 phi2 0 0 0 vdda 0 mdac
* op-amp input, Cos in series with the gate, estimate
xtp topp 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xtn topn 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1

* 5 ps breakpoints over the 800 ps around each fall of phi1e, where the MDAC samples
vb0 b0 0 pulse(0 1m {bp_start+0p+shift} 5p 5p 5p 100n)
rb0 b0 0 1meg
vb1 b1 0 pulse(0 1m {bp_start+20p+shift} 5p 5p 5p 100n)
rb1 b1 0 1meg
vb2 b2 0 pulse(0 1m {bp_start+40p+shift} 5p 5p 5p 100n)
rb2 b2 0 1meg
vb3 b3 0 pulse(0 1m {bp_start+60p+shift} 5p 5p 5p 100n)
rb3 b3 0 1meg
vb4 b4 0 pulse(0 1m {bp_start+80p+shift} 5p 5p 5p 100n)
rb4 b4 0 1meg
vb5 b5 0 pulse(0 1m {bp_start+100p+shift} 5p 5p 5p 100n)
rb5 b5 0 1meg
vb6 b6 0 pulse(0 1m {bp_start+120p+shift} 5p 5p 5p 100n)
rb6 b6 0 1meg
vb7 b7 0 pulse(0 1m {bp_start+140p+shift} 5p 5p 5p 100n)
rb7 b7 0 1meg
vb8 b8 0 pulse(0 1m {bp_start+160p+shift} 5p 5p 5p 100n)
rb8 b8 0 1meg
vb9 b9 0 pulse(0 1m {bp_start+180p+shift} 5p 5p 5p 100n)
rb9 b9 0 1meg
vb10 b10 0 pulse(0 1m {bp_start+200p+shift} 5p 5p 5p 100n)
rb10 b10 0 1meg
vb11 b11 0 pulse(0 1m {bp_start+220p+shift} 5p 5p 5p 100n)
rb11 b11 0 1meg
vb12 b12 0 pulse(0 1m {bp_start+240p+shift} 5p 5p 5p 100n)
rb12 b12 0 1meg
vb13 b13 0 pulse(0 1m {bp_start+260p+shift} 5p 5p 5p 100n)
rb13 b13 0 1meg
vb14 b14 0 pulse(0 1m {bp_start+280p+shift} 5p 5p 5p 100n)
rb14 b14 0 1meg
vb15 b15 0 pulse(0 1m {bp_start+300p+shift} 5p 5p 5p 100n)
rb15 b15 0 1meg
vb16 b16 0 pulse(0 1m {bp_start+320p+shift} 5p 5p 5p 100n)
rb16 b16 0 1meg
vb17 b17 0 pulse(0 1m {bp_start+340p+shift} 5p 5p 5p 100n)
rb17 b17 0 1meg
vb18 b18 0 pulse(0 1m {bp_start+360p+shift} 5p 5p 5p 100n)
rb18 b18 0 1meg
vb19 b19 0 pulse(0 1m {bp_start+380p+shift} 5p 5p 5p 100n)
rb19 b19 0 1meg
vb20 b20 0 pulse(0 1m {bp_start+400p+shift} 5p 5p 5p 100n)
rb20 b20 0 1meg
vb21 b21 0 pulse(0 1m {bp_start+420p+shift} 5p 5p 5p 100n)
rb21 b21 0 1meg
vb22 b22 0 pulse(0 1m {bp_start+440p+shift} 5p 5p 5p 100n)
rb22 b22 0 1meg
vb23 b23 0 pulse(0 1m {bp_start+460p+shift} 5p 5p 5p 100n)
rb23 b23 0 1meg
vb24 b24 0 pulse(0 1m {bp_start+480p+shift} 5p 5p 5p 100n)
rb24 b24 0 1meg
vb25 b25 0 pulse(0 1m {bp_start+500p+shift} 5p 5p 5p 100n)
rb25 b25 0 1meg
vb26 b26 0 pulse(0 1m {bp_start+520p+shift} 5p 5p 5p 100n)
rb26 b26 0 1meg
vb27 b27 0 pulse(0 1m {bp_start+540p+shift} 5p 5p 5p 100n)
rb27 b27 0 1meg
vb28 b28 0 pulse(0 1m {bp_start+560p+shift} 5p 5p 5p 100n)
rb28 b28 0 1meg
vb29 b29 0 pulse(0 1m {bp_start+580p+shift} 5p 5p 5p 100n)
rb29 b29 0 1meg
vb30 b30 0 pulse(0 1m {bp_start+600p+shift} 5p 5p 5p 100n)
rb30 b30 0 1meg
vb31 b31 0 pulse(0 1m {bp_start+620p+shift} 5p 5p 5p 100n)
rb31 b31 0 1meg
vb32 b32 0 pulse(0 1m {bp_start+640p+shift} 5p 5p 5p 100n)
rb32 b32 0 1meg
vb33 b33 0 pulse(0 1m {bp_start+660p+shift} 5p 5p 5p 100n)
rb33 b33 0 1meg
vb34 b34 0 pulse(0 1m {bp_start+680p+shift} 5p 5p 5p 100n)
rb34 b34 0 1meg
vb35 b35 0 pulse(0 1m {bp_start+700p+shift} 5p 5p 5p 100n)
rb35 b35 0 1meg
vb36 b36 0 pulse(0 1m {bp_start+720p+shift} 5p 5p 5p 100n)
rb36 b36 0 1meg
vb37 b37 0 pulse(0 1m {bp_start+740p+shift} 5p 5p 5p 100n)
rb37 b37 0 1meg
vb38 b38 0 pulse(0 1m {bp_start+760p+shift} 5p 5p 5p 100n)
rb38 b38 0 1meg
vb39 b39 0 pulse(0 1m {bp_start+780p+shift} 5p 5p 5p 100n)
rb39 b39 0 1meg

.control
save v(clk) v(phi1e) v(ip) v(in) v(topp) v(topn)
let vh = vddd/2

* undisturbed
tran 100p 1.2u
let held_diff = v(topp) - v(topn)
let source_diff = v(ip) - v(in)
let held = vector(10)
let source = vector(10)
let k = 0
repeat 10
  let tk = 250n + k*100n
  meas tran tsample when v(phi1e)=$&vh fall=1 from=$&tk
  meas tran xk find source_diff at=$&tsample
  let tread = tk + 40n
  meas tran hk find held_diff at=$&tread
  let held[k] = hk
  let source[k] = xk
  let k = k + 1
end
set plain = $curplot

* with the ripple
alterparam ripple = 10m
reset
tran 100p 1.2u
let held_diff = v(topp) - v(topn)
let source_diff = v(ip) - v(in)
let held = vector(10)
let source = vector(10)
let k = 0
repeat 10
  let tk = 250n + k*100n
  meas tran tsample when v(phi1e)=$&vh fall=1 from=$&tk
  meas tran xk find source_diff at=$&tsample
  let tread = tk + 40n
  meas tran hk find held_diff at=$&tread
  let held[k] = hk
  let source[k] = xk
  let k = k + 1
end
set rippled = $curplot

* undisturbed, with the breakpoints moved by 2 ps
alterparam ripple = 0
alterparam shift = 2p
reset
tran 100p 1.2u
let held_diff = v(topp) - v(topn)
let source_diff = v(ip) - v(in)
let held = vector(10)
let source = vector(10)
let k = 0
repeat 10
  let tk = 250n + k*100n
  meas tran tsample when v(phi1e)=$&vh fall=1 from=$&tk
  meas tran xk find source_diff at=$&tsample
  let tread = tk + 40n
  meas tran hk find held_diff at=$&tread
  let held[k] = hk
  let source[k] = xk
  let k = k + 1
end
set moved = $curplot

* input-referred by the slope of the held sample against the source at the fall of phi1e
let x = {$plain}.source
let h = {$plain}.held
let gain = (mean(x*h) - mean(x)*mean(h))/(mean(x*x) - mean(x)*mean(x))
let change = ({$rippled}.held - h)/gain
let shifted = ({$moved}.held - h)/gain
let ripple_mvpp = (vecmax(change) - vecmin(change))*1e3
let floor_mvpp = (vecmax(shifted) - vecmin(shifted))*1e3
echo "held_gain = $&gain"
echo "ripple_mvpp = $&ripple_mvpp"
echo "floor_mvpp = $&floor_mvpp"
.endc
.end
