whole stage on a full-scale 47.3 MHz sine, twice with no ripple, the time points moved by half a pacing period
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* the first nine conversions of benches/vdda_ripple.sp: three settling, then six of the sine
vinp vinp_dc 0 0.9
vinn vinn_dc 0 0.9
.include $ROOT/benches/ripple_sine.inc

.control
optran 0 0 0 10n 1u 0
alter @vpace_on[pwl] = [ 0 0 290n 0 291n 1 900n 1 901n 0 ]
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

tran 0.5n 905n 0 2n
wrdata floor_first.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

alter vpace_shift dc = 50
tran 0.5n 905n 0 2n
wrdata floor_shifted.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
