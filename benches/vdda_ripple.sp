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

* fine steps for the sine case, whose samples move with the MDAC's and the comparators' edges
.param pace_centre=1.0n pace_width=1.2n pace_from={18*per-10n}
.include $ROOT/benches/pace.inc

.tran 0.5n {24*per+5n} 0 2n
.control
optran 0 0 0 10n 1u 0

save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
run
wrdata ripple_without.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
alter @vripple[sin] = [ 0 10m 1meg ]
tran 0.5n 2405n 0 2n
wrdata ripple_with.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
