whole stage under 20 mVpp at 1 MHz on the analog supply, against the same run without it
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s vdda_ripple {vdd}
vripple vdda_ripple 0 sin(0 0 1meg)
vddd vddd_s 0 {vddd}

* after three settling conversions, dc inputs of five conversions each from 300 ns, then a full-scale
* 47.3 MHz sine from 1.8 us; conversions 100 ns apart see the 1 MHz ripple at phases 36 degrees apart
vinp vinp_dc 0 pwl(
+ 0 0.9 {3*per} 0.9 {3*per+200p} 0.7 {8*per} 0.7 {8*per+200p} 0.91
+ {13*per} 0.91 {13*per+200p} 1.1 {18*per} 1.1 {18*per+200p} 0.9 )
vinn vinn_dc 0 pwl(
+ 0 0.9 {3*per} 0.9 {3*per+200p} 1.1 {8*per} 1.1 {8*per+200p} 0.89
+ {13*per} 0.89 {13*per+200p} 0.7 {18*per} 0.7 {18*per+200p} 0.9 )
vsinp vinp_s vinp_dc sin(0 0.25 47.3meg {18*per})
vsinn vinn_s vinn_dc sin(0 -0.25 47.3meg {18*per})

* breakpoints near each clk fall, filled in by the control section, because the sine case's samples are
* taken there and a coarse step at the sampling instant moves the sample between the two runs
vwindow window 0 pwl(0 0 100n 0) r=0
rwindow window 0 1meg

.tran 0.5n {24*per+5n} 0 2n
.control
optran 0 0 0 10n 1u 0

* a corner every 50 ps from 0.9 to 1.9 ns after each fall of clk, around the MDAC's instant
let wstep = 50p
let wcount = 20
let wpoints = vector(2*wcount + 4)
let k = 0
while k < wcount
  let i = 2*k + 2
  let wpoints[i] = 50.9n + k*wstep
  let wpoints[i+1] = 1m*(k - 2*floor(k/2))
  let k = k + 1
end
let wpoints[2*wcount+2] = 100n
alter @vwindow[pwl] = wpoints

save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
run
wrdata ripple_without.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
alter @vripple[sin] = [ 0 10m 1meg ]
tran 0.5n 2405n 0 2n
wrdata ripple_with.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
