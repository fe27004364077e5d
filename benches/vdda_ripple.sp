whole stage under 20 mVpp at 1 MHz on the analog supply: a 47.3 MHz sine at its zero crossing against the same run without ripple, and dc inputs
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s vdda_ripple {vdd}
vripple vdda_ripple 0 sin(0 0 1meg 0 0 161.5)
vddd vddd_s 0 {vddd}
* 1 in a mismatch sample, whose run leaves out the floor's second pass
vmismatch mismatch 0 {MC_MM_SWITCH}
rmismatch mismatch 0 1meg

* The sine's runs: three settling conversions, then five on the sine below. Conversions 100 ns
* apart meet the 1 MHz ripple 36 degrees apart, and its phase of 161.5 degrees puts the five samples at
* -72 to +72 degrees about a zero crossing. The stage's clock path still drifts by some 5 ps/us after its
* operating point, which the run without ripple takes out, so a 400 ns operating-point transient serves.
vinp vinp_dc 0 pwl(0 0.9 1 0.9)
vinn vinn_dc 0 pwl(0 0.9 1 0.9)
* full-scale 47.3 MHz sine on vinp_dc and vinn_dc for conversions 3 to 7
* The sine restarts 2 ns into every period, after the next stage has taken the residue, so that each
* conversion samples it at its rising zero crossing, where the slope of 74 mV/ns a side turns any movement
* of the MDAC's instant into residue. sine_at was the MDAC's instant at tt, 1.37 ns after the clk pin's fall
* at 50.1 ns, before the long-channel bias mirrors moved it about 0.12 ns earlier; at every corner and
* mismatch sample it lies within 0.2 ns of sine_at, where the slope is within 0.2 % of its peak.
vsine_on sine_on 0 pwl(0 0 {3*per+2n} 0 {3*per+2.2n} 1 {8*per+2n} 1 {8*per+2.2n} 0)
* the times are parameters of their own, because a braced expression in a B source is pasted in bare
.param sine_at=51.47n sine_restart=2n
bsinp vinp_s vinp_dc v = 0.25*sin(2.971947e8*(time - per*floor((time - sine_restart)/per) - sine_at))*v(sine_on)
bsinn vinn_s vinn_dc v = -0.25*sin(2.971947e8*(time - per*floor((time - sine_restart)/per) - sine_at))*v(sine_on)
* a breakpoint at each restart, and its pair in the quiet end of the amplify phase
vrestart restart 0 pulse(0 1m {sine_restart} 10p 10p 90n {per})
rrestart restart 0 1meg

* fine steps for the sine's conversions alone, whose samples move with the MDAC's and the comparators'
* edges; the control block switches the tone on from 290 ns to 800 ns
.param pace_centre=1.0n pace_width=1.2n pace_from={3*per-10n}
.include $ROOT/benches/pace.inc

* at slow two runs that differ only in their time points read 0.06 mV apart at the default relative
* tolerance of 1e-3, 0.023 mV at 5e-4 and 0.002 mV at 2e-4
.option reltol=2e-4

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

* The dc run, with ripple and without the tone: five settling conversions from a 1 us operating-point
* transient, then -0.4 V, +0.02 V and +0.4 V for five conversions each. A dc case is read on its own, so any
* drift is counted as ripple. The ripple's phase of 89.5 degrees puts each case's five samples at -72 to +72
* degrees about a zero crossing. A dc residue needs the sine's reltol=2e-4 but not its trtol=1, because no
* edge moves it; at reltol=1e-3 single conversions under ripple stood up to 0.2 mV off (doc/failures.md).
optran 0 0 0 10n 1u 0
alter @vsine_on[pwl] = [ 0 0 1 0 ]
alter @vpace_on[pwl] = [ 0 0 1 0 ]
alter @vinp[pwl] = [ 0 0.9 502n 0.9 502.2n 0.7 1002n 0.7 1002.2n 0.91 1502n 0.91 1502.2n 1.1 ]
alter @vinn[pwl] = [ 0 0.9 502n 0.9 502.2n 1.1 1002n 1.1 1002.2n 0.89 1502n 0.89 1502.2n 0.7 ]
alter @vripple[sin] = [ 0 10m 1meg 0 0 89.5 ]
option reltol=2e-4 trtol=7 chgtol=1e-14
tran 0.5n 2005n 0 2n
wrdata ripple_dc.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
