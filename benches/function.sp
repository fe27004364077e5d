whole stage on a full-scale staircase
.param code=32 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* three conversions at mid-scale while the common-mode feedback settles from the operating point,
* then 24 levels from -Vref to +Vref, each applied at a rising edge of clk with a 200 ps edge
vinp vinp_s 0 pwl(
+ 0 0.900000 300n 0.900000 300.2n 0.650000 400n 0.650000 400.2n 0.671739 500n 0.671739
+ 500.2n 0.693478 600n 0.693478 600.2n 0.715217 700n 0.715217 700.2n 0.736957 800n 0.736957
+ 800.2n 0.758696 900n 0.758696 900.2n 0.780435 1000n 0.780435 1000.2n 0.802174 1100n 0.802174
+ 1100.2n 0.823913 1200n 0.823913 1200.2n 0.845652 1300n 0.845652 1300.2n 0.867391 1400n 0.867391
+ 1400.2n 0.889130 1500n 0.889130 1500.2n 0.910870 1600n 0.910870 1600.2n 0.932609 1700n 0.932609
+ 1700.2n 0.954348 1800n 0.954348 1800.2n 0.976087 1900n 0.976087 1900.2n 0.997826 2000n 0.997826
+ 2000.2n 1.019565 2100n 1.019565 2100.2n 1.041304 2200n 1.041304 2200.2n 1.063043 2300n 1.063043
+ 2300.2n 1.084783 2400n 1.084783 2400.2n 1.106522 2500n 1.106522 2500.2n 1.128261 2600n 1.128261
+ 2600.2n 1.150000 )
vinn vinn_s 0 pwl(
+ 0 0.900000 300n 0.900000 300.2n 1.150000 400n 1.150000 400.2n 1.128261 500n 1.128261
+ 500.2n 1.106522 600n 1.106522 600.2n 1.084783 700n 1.084783 700.2n 1.063043 800n 1.063043
+ 800.2n 1.041304 900n 1.041304 900.2n 1.019565 1000n 1.019565 1000.2n 0.997826 1100n 0.997826
+ 1100.2n 0.976087 1200n 0.976087 1200.2n 0.954348 1300n 0.954348 1300.2n 0.932609 1400n 0.932609
+ 1400.2n 0.910870 1500n 0.910870 1500.2n 0.889130 1600n 0.889130 1600.2n 0.867391 1700n 0.867391
+ 1700.2n 0.845652 1800n 0.845652 1800.2n 0.823913 1900n 0.823913 1900.2n 0.802174 2000n 0.802174
+ 2000.2n 0.780435 2100n 0.780435 2100.2n 0.758696 2200n 0.758696 2200.2n 0.736957 2300n 0.736957
+ 2300.2n 0.715217 2400n 0.715217 2400.2n 0.693478 2500n 0.693478 2500.2n 0.671739 2600n 0.671739
+ 2600.2n 0.650000 )

* gear, because trapezoidal steps rang 0.13 V below ground on phi1 and the device voltages are read at the edges
.option method=gear
* steps of up to 2 ns in the quiet amplify and track phases, as in the other whole-stage benches
.tran 0.5n 2.705u 0 2n
.control
optran 0 0 0 10n 1u 0
* terminals of the bootstrap and MDAC switches, for the device voltages
save v(vdda) v(vinp) v(vinn) v(xdut.phi1) v(xdut.gatep) v(xdut.gaten) v(xdut.xbootp.top)
+ v(xdut.xbootp.bottom) v(xdut.xbootp.pgate) v(xdut.xbootp.phib) v(xdut.xbootp.phid)
+ v(xdut.xbootp.hold) v(xdut.xbootp.release) v(xdut.xbootp.keep) v(xdut.xbootn.top) v(xdut.xbootn.bottom)
+ v(xdut.xbootn.pgate) v(xdut.xbootn.phib) v(xdut.xbootn.phid) v(xdut.xbootn.hold)
+ v(xdut.xbootn.release) v(xdut.xbootn.keep) v(xdut.xmdac.bp0) v(xdut.xmdac.bp1) v(xdut.xmdac.bp2) v(xdut.xmdac.bp3)
+ v(xdut.xmdac.bn0) v(xdut.xmdac.bn1) v(xdut.xmdac.bn2) v(xdut.xmdac.bn3) v(xdut.topp) v(xdut.topn)
+ v(xdut.phi1e) v(vcmi) v(xdut.phi2) v(xdut.xmdac.phi2b) v(voutp) v(voutn)
save v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
+ v(oor_hi) v(oor_lo) v(xdut.phi1e) i(vdda) i(vddd) i(vrefp_s) i(vrefn_s) i(vladp_s) i(vladn_s) i(vcm_s) i(vcmi_s)
run
wrdata function.txt v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
+ v(oor_hi) v(oor_lo) v(xdut.phi1e) i(vdda) i(vddd) i(vrefp_s) i(vrefn_s) i(vladp_s) i(vladn_s) i(vcm_s) i(vcmi_s)
set wr_singlescale
wrdata stress.txt v(vdda) v(vinp) v(vinn) v(xdut.phi1) v(xdut.gatep) v(xdut.gaten) v(xdut.xbootp.top)
+ v(xdut.xbootp.bottom) v(xdut.xbootp.pgate) v(xdut.xbootp.phib) v(xdut.xbootp.phid)
+ v(xdut.xbootp.hold) v(xdut.xbootp.release) v(xdut.xbootp.keep) v(xdut.xbootn.top) v(xdut.xbootn.bottom)
+ v(xdut.xbootn.pgate) v(xdut.xbootn.phib) v(xdut.xbootn.phid) v(xdut.xbootn.hold)
+ v(xdut.xbootn.release) v(xdut.xbootn.keep) v(xdut.xmdac.bp0) v(xdut.xmdac.bp1) v(xdut.xmdac.bp2) v(xdut.xmdac.bp3)
+ v(xdut.xmdac.bn0) v(xdut.xmdac.bn1) v(xdut.xmdac.bn2) v(xdut.xmdac.bn3) v(xdut.topp) v(xdut.topn)
+ v(xdut.phi1e) v(vcmi) v(xdut.phi2) v(xdut.xmdac.phi2b) v(voutp) v(voutn)
echo "simulated = 1"
.endc
.end
