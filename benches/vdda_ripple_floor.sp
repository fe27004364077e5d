whole stage on a full-scale 47.3 MHz sine, twice with no ripple, the time points moved by half a pacing period
.param code=32 clk_high=50n clk_low=50n per=100n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* three settling conversions, then six of the sine case of benches/vdda_ripple.sp
vinp vinp_s 0 sin(0.9 0.25 47.3meg {3*per})
vinn vinn_s 0 sin(0.9 -0.25 47.3meg {3*per})

* fine steps in the sine conversions alone, as in benches/vdda_ripple.sp
.param pace_centre=1.0n pace_width=1.2n pace_from={3*per-10n}
.include $ROOT/benches/pace.inc

.tran 0.5n {9*per+5n} 0 2n
.control
optran 0 0 0 10n 1u 0
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

run
wrdata floor_first.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

alter vpace_shift dc = 50
tran 0.5n 905n 0 2n
wrdata floor_shifted.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
