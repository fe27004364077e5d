whole stage on a full-scale staircase
.param code=32 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* five conversions at mid-scale while the common-mode feedback settles from the operating point,
* then 24 levels from -Vref to +Vref, each applied at a rising edge of clk with a 200 ps edge
vinp vinp_s 0 pwl(
+ 0 0.900000 500n 0.900000 500.2n 0.650000 600n 0.650000 600.2n 0.671739 700n 0.671739
+ 700.2n 0.693478 800n 0.693478 800.2n 0.715217 900n 0.715217 900.2n 0.736957 1000n 0.736957
+ 1000.2n 0.758696 1100n 0.758696 1100.2n 0.780435 1200n 0.780435 1200.2n 0.802174 1300n 0.802174
+ 1300.2n 0.823913 1400n 0.823913 1400.2n 0.845652 1500n 0.845652 1500.2n 0.867391 1600n 0.867391
+ 1600.2n 0.889130 1700n 0.889130 1700.2n 0.910870 1800n 0.910870 1800.2n 0.932609 1900n 0.932609
+ 1900.2n 0.954348 2000n 0.954348 2000.2n 0.976087 2100n 0.976087 2100.2n 0.997826 2200n 0.997826
+ 2200.2n 1.019565 2300n 1.019565 2300.2n 1.041304 2400n 1.041304 2400.2n 1.063043 2500n 1.063043
+ 2500.2n 1.084783 2600n 1.084783 2600.2n 1.106522 2700n 1.106522 2700.2n 1.128261 2800n 1.128261
+ 2800.2n 1.150000 )
vinn vinn_s 0 pwl(
+ 0 0.900000 500n 0.900000 500.2n 1.150000 600n 1.150000 600.2n 1.128261 700n 1.128261
+ 700.2n 1.106522 800n 1.106522 800.2n 1.084783 900n 1.084783 900.2n 1.063043 1000n 1.063043
+ 1000.2n 1.041304 1100n 1.041304 1100.2n 1.019565 1200n 1.019565 1200.2n 0.997826 1300n 0.997826
+ 1300.2n 0.976087 1400n 0.976087 1400.2n 0.954348 1500n 0.954348 1500.2n 0.932609 1600n 0.932609
+ 1600.2n 0.910870 1700n 0.910870 1700.2n 0.889130 1800n 0.889130 1800.2n 0.867391 1900n 0.867391
+ 1900.2n 0.845652 2000n 0.845652 2000.2n 0.823913 2100n 0.823913 2100.2n 0.802174 2200n 0.802174
+ 2200.2n 0.780435 2300n 0.780435 2300.2n 0.758696 2400n 0.758696 2400.2n 0.736957 2500n 0.736957
+ 2500.2n 0.715217 2600n 0.715217 2600.2n 0.693478 2700n 0.693478 2700.2n 0.671739 2800n 0.671739
+ 2800.2n 0.650000 )

.tran 0.5n 2.905u
.control
save v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
+ v(oor_hi) v(oor_lo) v(xdut.phi1e) i(vdda) i(vddd) i(vrefp_s) i(vrefn_s) i(vladp_s) i(vladn_s) i(vcm_s) i(vcmi_s)
run
wrdata function.txt v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
+ v(oor_hi) v(oor_lo) v(xdut.phi1e) i(vdda) i(vddd) i(vrefp_s) i(vrefn_s) i(vladp_s) i(vladn_s) i(vcm_s) i(vcmi_s)
echo "simulated = 1"
.endc
.end
