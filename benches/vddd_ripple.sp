whole stage at code 63 under 50 mVpp at 1.3 MHz on the digital supply, against the same run without it
.param code=63 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s vddd_ripple {vddd}
vripple vddd_ripple 0 sin(0 0 1.3meg)

vinp vinp_s 0 0.91
vinn vinn_s 0 0.89

* breakpoints near each clk fall, where the sampling edges lie, because with the 0.2 ns print step alone
* the edges were timed only to some 100 ps
.include $ROOT/benches/breakpoints.inc

* nine samples span more than one ripple period
.tran 0.2n 930n
.control
save v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
run
wrdata edges_without.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
alter @vripple[sin] = [ 0 25m 1.3meg ]
tran 0.2n 930n
wrdata edges_with.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
echo "simulated = 1"
.endc
.end
