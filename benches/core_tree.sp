spread of the six sub-ADC sampling edges of the extracted core at code 32

vdd vddd 0 {vdd}
vgnd vss 0 0

* inputs and ladder taps at rest
vinp vinp 0 dc 0.9
vinn vinn 0 dc 0.9
voutp voutp 0 dc 0.9
voutn voutn 0 dc 0.9
vvcm vcm 0 dc 0.9
vt3 t3 0 dc 0.74375
vt5 t5 0 dc 0.80625
vt7 t7 0 dc 0.86875
vt9 t9 0 dc 0.93125
vt11 t11 0 dc 0.99375
vt13 t13 0 dc 1.05625

* code 32 on the trim pins
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc {vdd}

* one falling clock edge from 50 ohm, from an operating point with the clock high
.param clk_high=5n clk_low=95n
vclk clk_s 0 pulse({vdd} 0 {clk_high} 0.2n 0.2n {clk_low-0.2n} {clk_high+clk_low})
rclk clk_s clk 50

* fine steps from 2.5 to 7.5 ns after the fall, around the sampling edges of the extracted core
.param pace_centre=5n pace_width=2.5n pace_from=1n
.include $ROOT/benches/pace.inc

* the MDAC's and the decoder's loads on the outputs
cphi1e phi1e 0 200f
cphi1 phi1 0 200f
cphi2 phi2 0 200f
coor oor_clk 0 20f
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
coorh oorh 0 10f
coorl oorl 0 10f

xdut vinp vinn voutp voutn vcm t3 t5 t7 t9 t11 t13 clk c0 c1 c2 c3 c4 c5 phi1e phi1 phi2 oor_clk
+ d0 d1 d2 d3 d4 d5 oorh oorl vddd vss core

.csparam half={vdd/2}

.control
save v(xdut.smp0) v(xdut.smp1) v(xdut.smp2) v(xdut.smp3) v(xdut.smp4) v(xdut.smp5)
tran 0.1n 14n 0 0.2n
meas tran s0 when v(xdut.smp0)=$&half fall=1 td=5n
meas tran s1 when v(xdut.smp1)=$&half fall=1 td=5n
meas tran s2 when v(xdut.smp2)=$&half fall=1 td=5n
meas tran s3 when v(xdut.smp3)=$&half fall=1 td=5n
meas tran s4 when v(xdut.smp4)=$&half fall=1 td=5n
meas tran s5 when v(xdut.smp5)=$&half fall=1 td=5n
let edges = vector(6)
let edges[0] = s0
let edges[1] = s1
let edges[2] = s2
let edges[3] = s3
let edges[4] = s4
let edges[5] = s5
let spread = (vecmax(edges) - vecmin(edges))*1e12
let delay = (mean(edges) - 5.1e-9)*1e12
echo "smp_delay_ps = $&delay"
echo "smp_spread_ps = $&spread"
.endc

.end
