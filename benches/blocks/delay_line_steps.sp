delay_line steps, code stepped every 10 ns
.csparam vddd={vddd}

vdd vddd 0 {vddd}
vin in 0 pulse({vddd} 0 5n 50p 50p 4.95n 10n)

* in falls at k*10 ns + 5 ns with code k, set while in is low
vc0 c0_src 0 pulse(0 {vddd} 8n 100p 100p 9.9n 20n)
rc0 c0_src c0 50
vc1 c1_src 0 pulse(0 {vddd} 18n 100p 100p 19.9n 40n)
rc1 c1_src c1 50
vc2 c2_src 0 pulse(0 {vddd} 38n 100p 100p 39.9n 80n)
rc2 c2_src c2 50
vc3 c3_src 0 pulse(0 {vddd} 78n 100p 100p 79.9n 160n)
rc3 c3_src c3 50
vc4 c4_src 0 pulse(0 {vddd} 158n 100p 100p 159.9n 320n)
rc4 c4_src c4 50
vc5 c5_src 0 pulse(0 {vddd} 318n 100p 100p 319.9n 640n)
rc5 c5_src c5 50

xdl in out c0 c1 c2 c3 c4 c5 vddd 0 delay_line

* tree input and 10 fF of wire
xcout out 0 sky130_fd_pr__cap_mim_m3_1 W=3.35 L=3.35 MF=1

* breakpoints every 50 ps from 0.3 to 2.9 ns after each fall of in, as in the delay bench
vg0 g0 0 pulse(0 1m 5.3n 50p 50p 50p 10n)
rg0 g0 0 1meg
vg1 g1 0 pulse(0 1m 5.5n 50p 50p 50p 10n)
rg1 g1 0 1meg
vg2 g2 0 pulse(0 1m 5.7n 50p 50p 50p 10n)
rg2 g2 0 1meg
vg3 g3 0 pulse(0 1m 5.9n 50p 50p 50p 10n)
rg3 g3 0 1meg
vg4 g4 0 pulse(0 1m 6.1n 50p 50p 50p 10n)
rg4 g4 0 1meg
vg5 g5 0 pulse(0 1m 6.3n 50p 50p 50p 10n)
rg5 g5 0 1meg
vg6 g6 0 pulse(0 1m 6.5n 50p 50p 50p 10n)
rg6 g6 0 1meg
vg7 g7 0 pulse(0 1m 6.7n 50p 50p 50p 10n)
rg7 g7 0 1meg
vg8 g8 0 pulse(0 1m 6.9n 50p 50p 50p 10n)
rg8 g8 0 1meg
vg9 g9 0 pulse(0 1m 7.1n 50p 50p 50p 10n)
rg9 g9 0 1meg
vg10 g10 0 pulse(0 1m 7.3n 50p 50p 50p 10n)
rg10 g10 0 1meg
vg11 g11 0 pulse(0 1m 7.5n 50p 50p 50p 10n)
rg11 g11 0 1meg
vg12 g12 0 pulse(0 1m 7.7n 50p 50p 50p 10n)
rg12 g12 0 1meg
.option reltol=1e-4 trtol=1

.control
save in out
tran 1n 645n
let vh = vddd/2
let delay = vector(64)
let missing = 0
let k = 0
while k < 64
  let a = k*10n + 4.9n
  let d = -1
  meas tran d trig v(in) val=$&vh fall=1 td=$&a targ v(out) val=$&vh fall=1 td=$&a
  if d <= 0 or d > 4n
    let missing = missing + 1
  end
  let delay[k] = d*1e12
  let k = k + 1
end

let step = vector(63)
let k = 0
while k < 63
  let step[k] = delay[k+1] - delay[k]
  let k = k + 1
end
let min_step_ps = vecmin(step)
let max_step_ps = vecmax(step)
let mean_step_ps = (delay[63] - delay[0])/63
if missing > 0
  let min_step_ps = -1
end

let k = 0
while k < 64
  let dk = delay[k]
  echo delay_$&k = $&dk
  let k = k + 1
end
echo min_step_ps = $&min_step_ps
echo max_step_ps = $&max_step_ps
echo mean_step_ps = $&mean_step_ps
echo missing_edges = $&missing
.endc
.end
