whole stage on a full-scale 47.3 MHz sine with the sub-ADC far from alignment, out-of-range outputs recorded
.param code=0 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}
vinp vinp_s 0 sin(0.9 0.25 47.3meg)
vinn vinn_s 0 sin(0.9 -0.25 47.3meg)

* three settling conversions and 14 more, and the last one's events are read 40 ns after its residue
.tran 0.5n 1.75u 0 2n
.control
optran 0 0 0 10n 1u 0
save v(vddd_s) v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn) v(oor_hi) v(oor_lo)
run
wrdata oor_early.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn) v(oor_hi) v(oor_lo)
meas tran vddd_level find v(vddd_s) at=1n
alter vc0 dc = $&vddd_level
alter vc1 dc = $&vddd_level
alter vc2 dc = $&vddd_level
alter vc3 dc = $&vddd_level
alter vc4 dc = $&vddd_level
alter vc5 dc = $&vddd_level
tran 0.5n 1.75u 0 2n
wrdata oor_late.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn) v(oor_hi) v(oor_lo)
echo "simulated = 1"
.endc
.end
