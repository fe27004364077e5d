whole stage with the trim code stepped each period through 0 to 63
.param clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}
vinp vinp_s 0 0.91
vinn vinn_s 0 0.89

* sample k falls at 50 ns + k 100 ns with code k, which settles 80 ns earlier
vc0 c0_s 0 pulse(0 {vddd} 70n 200p 200p 99.8n 200n)
vc1 c1_s 0 pulse(0 {vddd} 170n 200p 200p 199.8n 400n)
vc2 c2_s 0 pulse(0 {vddd} 370n 200p 200p 399.8n 800n)
vc3 c3_s 0 pulse(0 {vddd} 770n 200p 200p 799.8n 1600n)
vc4 c4_s 0 pulse(0 {vddd} 1570n 200p 200p 1599.8n 3200n)
vc5 c5_s 0 pulse(0 {vddd} 3170n 200p 200p 3199.8n 6400n)

.tran 0.5n 6360n
.control
save v(clk) v(xdut.phi1) v(xdut.phi1e) v(xdut.xcore.sub_tap) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
run
wrdata delay.txt v(clk) v(xdut.phi1) v(xdut.phi1e) v(xdut.xcore.sub_tap) v(xdut.xcore.smp0) v(xdut.xcore.smp1) v(xdut.xcore.smp2) v(xdut.xcore.smp3) v(xdut.xcore.smp4) v(xdut.xcore.smp5)
echo "simulated = 1"
.endc
.end
