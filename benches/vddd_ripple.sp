whole stage at code 63 under 50 mVpp at 1.3 MHz on the digital supply, against the same run without it
.param code=63 clk_high=50n clk_low=50n ripple=0
.include $ROOT/benches/stage.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 sin({vddd} {ripple/2} 1.3meg)

vinp vinp_s 0 0.91
vinn vinn_s 0 0.89

* nine samples span more than one ripple period
.tran 20p 930n
.control
save v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
run
wrdata edges_without.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
alterparam ripple=50m
reset
run
wrdata edges_with.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
echo "simulated = 1"
.endc
.end
