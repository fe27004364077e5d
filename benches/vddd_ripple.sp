whole stage at code 63 under 50 mVpp at 1.3 MHz on the digital supply, against the same run without it
.param code=63 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s vddd_ripple {vddd}
vripple vddd_ripple 0 sin(0 0 1.3meg)

vinp vinp_s 0 0.91
vinn vinn_s 0 0.89

* breakpoints near each clk fall, filled in by the control section
vwindow window 0 pwl(0 0 100n 0) r=0
rwindow window 0 1meg

* three conversions while the clock path's bias settles from the operating point, then five whose
* sampling edges (about 2 ns after the fall of clk at code 63) meet the ripple at 86.4, 133.2, 180,
* 226.8 and 273.6 degrees
.tran 0.5n 805n 0 2n
.control
optran 0 0 0 10n 1u 0
save v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)

* a corner every 50 ps from 0.4 to 2.4 ns after each fall of clk
let wstep = 50p
let wcount = 40
let wpoints = vector(2*wcount + 4)
let k = 0
while k < wcount
  let i = 2*k + 2
  let wpoints[i] = 50.4n + k*wstep
  let wpoints[i+1] = 1m*(k - 2*floor(k/2))
  let k = k + 1
end
let wpoints[2*wcount+2] = 100n
alter @vwindow[pwl] = wpoints

run
wrdata edges_without.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
alter @vripple[sin] = [ 0 25m 1.3meg 0 0 281.73 ]
tran 0.5n 805n 0 2n
wrdata edges_with.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)

* numerical floor: no ripple, every breakpoint moved by half a step
alter @vripple[sin] = [ 0 0 1.3meg ]
let k = 0
while k < wcount
  let i = 2*k + 2
  let wpoints[i] = wpoints[i] + wstep/2
  let k = k + 1
end
alter @vwindow[pwl] = wpoints
tran 0.5n 805n 0 2n
wrdata edges_shifted.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
echo "simulated = 1"
.endc
.end
