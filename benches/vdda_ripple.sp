whole stage under 20 mVpp at 1 MHz on the analog supply, against the same run without it
.param code=32 clk_high=50n clk_low=50n per=100n ripple=0
.include $ROOT/benches/stage.inc

vdda vdda_s 0 sin({vdd} {ripple/2} 1meg)
vddd vddd_s 0 {vddd}

* dc inputs of ten conversions each from 100 ns, then a full-scale 47.3 MHz sine from 3.1 us
vinp vinp_dc 0 pwl(
+ 0 0.9 {1*per} 0.9 {1*per+200p} 0.7 {11*per} 0.7 {11*per+200p} 0.91
+ {21*per} 0.91 {21*per+200p} 1.1 {31*per} 1.1 {31*per+200p} 0.9 )
vinn vinn_dc 0 pwl(
+ 0 0.9 {1*per} 0.9 {1*per+200p} 1.1 {11*per} 1.1 {11*per+200p} 0.89
+ {21*per} 0.89 {21*per+200p} 0.7 {31*per} 0.7 {31*per+200p} 0.9 )
vsinp vinp_s vinp_dc sin(0 0.25 47.3meg {31*per})
vsinn vinn_s vinn_dc sin(0 -0.25 47.3meg {31*per})

.tran 20p {41*per+5n}
.control
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
run
wrdata ripple_without.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
alterparam ripple=20m
reset
run
wrdata ripple_with.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
