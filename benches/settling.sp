whole stage on its worst residue steps, with the normal and a four-times-longer amplify phase
.param code=32 clk_high=50n stretch=1
.param clk_low={3.5n+stretch*46.5n} per={clk_high+clk_low}
.include $ROOT/benches/stage.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* full-scale residues of alternating sign, then the inner segments; the first conversion is a dummy
vinp vinp_s 0 pwl(
+ 0 0.9000 {1*per} 0.9000 {1*per+200p} 0.6550 {2*per} 0.6550
+ {2*per+200p} 1.1450 {3*per} 1.1450 {3*per+200p} 0.6550 {4*per} 0.6550
+ {4*per+200p} 1.1450 {5*per} 1.1450 {5*per+200p} 0.9275 {6*per} 0.9275
+ {6*per+200p} 0.8725 {7*per} 0.8725 {7*per+200p} 1.0500 )
vinn vinn_s 0 pwl(
+ 0 0.9000 {1*per} 0.9000 {1*per+200p} 1.1450 {2*per} 1.1450
+ {2*per+200p} 0.6550 {3*per} 0.6550 {3*per+200p} 1.1450 {4*per} 1.1450
+ {4*per+200p} 0.6550 {5*per} 0.6550 {5*per+200p} 0.8725 {6*per} 0.8725
+ {6*per+200p} 0.9275 {7*per} 0.9275 {7*per+200p} 0.7500 )

.tran 20p {8*per+5n}
.control
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
run
wrdata settling_normal.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
alterparam stretch=4
reset
run
wrdata settling_long.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
