whole stage on a full-scale 47.3 MHz sine, twice with no ripple, the breakpoints moved by half a step
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* three settling conversions, then six of the sine case of benches/vdda_ripple.sp
vinp vinp_s 0 sin(0.9 0.25 47.3meg {3*per})
vinn vinn_s 0 sin(0.9 -0.25 47.3meg {3*per})

* breakpoints near each clk fall, filled in by the control section as in benches/vdda_ripple.sp
vwindow window 0 pwl(0 0 100n 0) r=0
rwindow window 0 1meg

.tran 0.5n {9*per+5n} 0 2n
.control
optran 0 0 0 10n 1u 0
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

* a corner every 50 ps from 0.9 to 1.9 ns after each fall of clk, then every corner 25 ps later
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
run
wrdata floor_first.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

let k = 0
while k < wcount
  let i = 2*k + 2
  let wpoints[i] = wpoints[i] + wstep/2
  let k = k + 1
end
alter @vwindow[pwl] = wpoints
tran 0.5n 905n 0 2n
wrdata floor_shifted.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
