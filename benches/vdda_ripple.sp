whole stage under 20 mVpp at 1 MHz on the analog supply, against the same run without it
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s vdda_ripple {vdd}
vripple vdda_ripple 0 sin(0 0 1meg)
vddd vddd_s 0 {vddd}

* after three settling conversions, a full-scale 47.3 MHz sine from 300 ns for six conversions, then dc
* inputs of five conversions each from 900 ns; conversions 100 ns apart see the 1 MHz ripple at phases
* 36 degrees apart
vinp vinp_dc 0 pwl(
+ 0 0.9 {9*per} 0.9 {9*per+200p} 0.7 {14*per} 0.7 {14*per+200p} 0.91
+ {19*per} 0.91 {19*per+200p} 1.1 )
vinn vinn_dc 0 pwl(
+ 0 0.9 {9*per} 0.9 {9*per+200p} 1.1 {14*per} 1.1 {14*per+200p} 0.89
+ {19*per} 0.89 {19*per+200p} 0.7 )
.include $ROOT/benches/ripple_sine.inc

.control
optran 0 0 0 10n 1u 0
* the tone stops with the sine, at 9 periods
alter @vpace_on[pwl] = [ 0 0 290n 0 291n 1 900n 1 901n 0 ]
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

* the reference run stops after the sine, because the dc cases need none
tran 0.5n 905n 0 2n
wrdata ripple_without.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
alter @vripple[sin] = [ 0 10m 1meg ]
tran 0.5n 2405n 0 2n
wrdata ripple_with.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
