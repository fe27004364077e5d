Quillo start-up of the bias reference and the op-amp after supply ramps of 100 ns and 10 us
.param tramp=100n v0=0 vd=0.1

* supplies ramp from 0 V, the bias on its own meter
vdda vdda 0 pwl(0 {v0*vdd} {tramp} {vdd})
vddd vddd 0 pwl(0 {v0*vddd} {tramp} {vddd})
vmb vdda vdda_b 0

* references and input follow the supply, from 50 ohm
brp rp 0 v = 1.15*v(vdda)/{vdd}
rrp rp vrefp 50
brn rn 0 v = 0.65*v(vdda)/{vdd}
rrn rn vrefn 50
bcm cm 0 v = 0.9*v(vdda)/{vdd}
rcm cm vcm 50
bci ci 0 v = 0.5*v(vdda)/{vdd}
rci ci vcmi 50
bip ip 0 v = (0.9+vd/2)*v(vdda)/{vdd}
rip ip vinp 50
bin in 0 v = (0.9-vd/2)*v(vdda)/{vdd}
rin in vinn 50

* clocks at vddd level from 50 ohm with 200 ps edges, t = 0 at the falling edge of clk
vu1e u1e 0 pulse(1 0 0.9n 0.2n 0.2n 49.9n 100n)
vu1 u1 0 pulse(1 0 1.6n 0.2n 0.2n 49.2n 100n)
vu2 u2 0 pulse(0 1 3.5n 0.2n 0.2n 46.8n 100n)
bp1e c1e 0 v = v(vddd)*v(u1e)
rp1e c1e phi1e 50
bp1 c1 0 v = v(vddd)*v(u1)
rp1 c1 phi1 50
bp2 c2 0 v = v(vddd)*v(u2)
rp2 c2 phi2 50
bdm cdm 0 v = v(vddd)*v(u2)
rdm cdm dm 50

xb pbias vdda_b 0 bias
xop topp topn outp outn vcm phi1e phi2 pbias vdda 0 opamp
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

* nodes held only by capacitors made ngspice take some 30 iterations a step at fast, so that the run
* outlasted an hour; 1 Tohm from every node to ground mends it and draws at most 2 pA
.option rshunt=1e12

.control
save i(vmb) v(outp) v(outn)

* working point of the reference at the full supply
alterparam v0=1
reset
op
let ib_op = i(vmb)*1e6
set ib_ref = $&ib_op

* 100 ns ramp, checked 2 us after it
alterparam v0=0
alterparam tramp=100n
reset
tran 0.5n 2.2u uic
let ocm = (v(outp) + v(outn))/2
meas tran ib_fast avg i(vmb) from=2.0u to=2.1u
meas tran ocm_fast find ocm at=2.099u
let ib_fast = ib_fast*1e6
set ib_fast = $&ib_fast
set ocm_fast = $&ocm_fast

* 10 us ramp, checked 2 us after it
alterparam tramp=10u
reset
tran 0.5n 12.2u uic
let ocm = (v(outp) + v(outn))/2
meas tran ib_slow avg i(vmb) from=12.0u to=12.1u
meas tran ocm_slow find ocm at=12.099u
let ib_slow = ib_slow*1e6
set ib_slow = $&ib_slow
set ocm_slow = $&ocm_slow

* blocks off their working point by more than 5 %
let failures = 0
if abs($ib_fast - $ib_ref) > 0.05*$ib_ref
  let failures = failures + 1
end
if abs($ocm_fast - 0.9) > 0.05*0.9
  let failures = failures + 1
end
if abs($ib_slow - $ib_ref) > 0.05*$ib_ref
  let failures = failures + 1
end
if abs($ocm_slow - 0.9) > 0.05*0.9
  let failures = failures + 1
end

echo "failures = $&failures"
echo "bias_reference_ua = $ib_ref"
echo "bias_current_100ns_ua = $ib_fast"
echo "opamp_cm_100ns_v = $ocm_fast"
echo "bias_current_10us_ua = $ib_slow"
echo "opamp_cm_10us_v = $ocm_slow"
.endc
.end
