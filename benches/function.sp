whole stage on a full-scale staircase
.param code=32 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* 24 levels from -Vref to +Vref, each applied at a rising edge of clk with a 200 ps edge
vinp vinp_s 0 pwl(
+ 0 0.650000 100n 0.650000 100.2n 0.671739 200n 0.671739 200.2n 0.693478 300n 0.693478
+ 300.2n 0.715217 400n 0.715217 400.2n 0.736957 500n 0.736957 500.2n 0.758696 600n 0.758696
+ 600.2n 0.780435 700n 0.780435 700.2n 0.802174 800n 0.802174 800.2n 0.823913 900n 0.823913
+ 900.2n 0.845652 1000n 0.845652 1000.2n 0.867391 1100n 0.867391 1100.2n 0.889130 1200n 0.889130
+ 1200.2n 0.910870 1300n 0.910870 1300.2n 0.932609 1400n 0.932609 1400.2n 0.954348 1500n 0.954348
+ 1500.2n 0.976087 1600n 0.976087 1600.2n 0.997826 1700n 0.997826 1700.2n 1.019565 1800n 1.019565
+ 1800.2n 1.041304 1900n 1.041304 1900.2n 1.063043 2000n 1.063043 2000.2n 1.084783 2100n 1.084783
+ 2100.2n 1.106522 2200n 1.106522 2200.2n 1.128261 2300n 1.128261 2300.2n 1.150000 )
vinn vinn_s 0 pwl(
+ 0 1.150000 100n 1.150000 100.2n 1.128261 200n 1.128261 200.2n 1.106522 300n 1.106522
+ 300.2n 1.084783 400n 1.084783 400.2n 1.063043 500n 1.063043 500.2n 1.041304 600n 1.041304
+ 600.2n 1.019565 700n 1.019565 700.2n 0.997826 800n 0.997826 800.2n 0.976087 900n 0.976087
+ 900.2n 0.954348 1000n 0.954348 1000.2n 0.932609 1100n 0.932609 1100.2n 0.910870 1200n 0.910870
+ 1200.2n 0.889130 1300n 0.889130 1300.2n 0.867391 1400n 0.867391 1400.2n 0.845652 1500n 0.845652
+ 1500.2n 0.823913 1600n 0.823913 1600.2n 0.802174 1700n 0.802174 1700.2n 0.780435 1800n 0.780435
+ 1800.2n 0.758696 1900n 0.758696 1900.2n 0.736957 2000n 0.736957 2000.2n 0.715217 2100n 0.715217
+ 2100.2n 0.693478 2200n 0.693478 2200.2n 0.671739 2300n 0.671739 2300.2n 0.650000 )

.tran 20p 2.46u
.control
save v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
+ v(oor_hi) v(oor_lo) v(xdut.phi1e) i(vdda) i(vddd) i(vrefp_s) i(vrefn_s) i(vladp_s) i(vladn_s) i(vcm_s) i(vcmi_s)
run
wrdata function.txt v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
+ v(oor_hi) v(oor_lo) v(xdut.phi1e) i(vdda) i(vddd) i(vrefp_s) i(vrefn_s) i(vladp_s) i(vladn_s) i(vcm_s) i(vcmi_s)
echo "simulated = 1"
.endc
.end
