whole stage at code 63 under 50 mVpp at 1.3 MHz on the digital supply, against the same run without it
.param code=63 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s vddd_ripple {vddd}
vripple vddd_ripple 0 sin(0 0 1.3meg)

vinp vinp_s 0 0.91
vinn vinn_s 0 0.89

* from the clk fall to the sampling edges at code 63 and at the slow corner, in the five judged
* conversions only: the tone starts 60 ns before the fourth fall of clk
.param pace_centre=1.3n pace_width=1.5n pace_from=290n
.include $ROOT/benches/pace.inc

* three conversions while the clock path's bias settles from the operating point, then five whose
* sampling edges (about 2 ns after the fall of clk at code 63) meet the ripple at 86.4, 133.2, 180,
* 226.8 and 273.6 degrees
.tran 0.5n 805n 0 2n
.control
optran 0 0 0 10n 1u 0
save v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)

run
wrdata edges_without.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
alter @vripple[sin] = [ 0 25m 1.3meg 0 0 281.73 ]
tran 0.5n 805n 0 2n
wrdata edges_with.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)

* numerical floor: no ripple, the time points moved by half a period of the pacing tone
alter @vripple[sin] = [ 0 0 1.3meg ]
alter vpace_shift dc = 50
tran 0.5n 805n 0 2n
wrdata edges_shifted.txt v(clk) v(xdut.phi1e) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
echo "simulated = 1"
.endc
.end
