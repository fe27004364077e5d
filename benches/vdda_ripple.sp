whole stage under 20 mVpp at 1 MHz on the analog supply against the same run without it: a 47.3 MHz sine at its zero crossing, and dc inputs
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s vdda_ripple {vdd}
vripple vdda_ripple 0 sin(0 0 1meg 0 0 161.5)
vddd vddd_s 0 {vddd}
* 1 in a mismatch sample, whose run leaves out the floor's second pass
vmismatch mismatch 0 {MC_MM_SWITCH}
rmismatch mismatch 0 1meg

* The sine's runs: three settling conversions, then five on the sine of ripple_sine.inc. Conversions 100 ns
* apart meet the 1 MHz ripple 36 degrees apart, and its phase of 161.5 degrees puts the five samples at
* -72 to +72 degrees about a zero crossing. The stage's clock path still drifts by some 5 ps/us after its
* operating point, which the run without ripple takes out, so a 400 ns operating-point transient serves.
vinp vinp_dc 0 pwl(0 0.9 1 0.9)
vinn vinn_dc 0 pwl(0 0.9 1 0.9)
.include $ROOT/benches/ripple_sine.inc

.control
optran 0 0 0 20n 400n 0
alter @vpace_on[pwl] = [ 0 0 290n 0 291n 1 800n 1 801n 0 ]
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn) v(mismatch)
tran 0.5n 805n 0 2n
wrdata ripple_without.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

* numerical floor, at the corners: the run without ripple again, the tone moved by half its period
let sample = v(mismatch)
if sample[0] < 0.5
  alter vpace_shift dc = 50
  tran 0.5n 805n 0 2n
  wrdata ripple_shifted.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
  alter vpace_shift dc = 0
end

alter @vripple[sin] = [ 0 10m 1meg 0 0 161.5 ]
tran 0.5n 805n 0 2n
wrdata ripple_with.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

* The dc run, with ripple, at the default tolerances and without the tone, which dc residues do not need:
* five settling conversions from a 1 us operating-point transient, then -0.4 V, +0.02 V and +0.4 V for
* five conversions each. A dc case is read on its own, so any drift is counted as ripple. The ripple's
* phase of 89.5 degrees puts each case's five samples at -72 to +72 degrees about a zero crossing.
optran 0 0 0 10n 1u 0
alter @vsine_on[pwl] = [ 0 0 1 0 ]
alter @vpace_on[pwl] = [ 0 0 1 0 ]
alter @vinp[pwl] = [ 0 0.9 502n 0.9 502.2n 0.7 1002n 0.7 1002.2n 0.91 1502n 0.91 1502.2n 1.1 ]
alter @vinn[pwl] = [ 0 0.9 502n 0.9 502.2n 1.1 1002n 1.1 1002.2n 0.89 1502n 0.89 1502.2n 0.7 ]
alter @vripple[sin] = [ 0 10m 1meg 0 0 89.5 ]
option reltol=1e-3 trtol=7 chgtol=1e-14
tran 0.5n 2005n 0 2n
wrdata ripple_dc.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
