* whole stage between 50 ohm sources and the next stage
* a deck sets .param clk_high and clk_low, and drives the nodes vdda_s, vddd_s (supplies), vinp_s, vinn_s (input)
* and c0_s to c5_s (trim pins)
* The whole stage's operating point fails its Newton, gmin and source steps and falls back to a transient
* of 10 us at 100 ns steps, which took 12 minutes at tt with eight runs sharing the machine. Each deck's
* control section therefore starts with optran 0 0 0 10n 1u 0, a 1 us transient at 10 ns steps (61 s),
* and the settling conversions take up what it leaves.
.include $ROOT/spice/core.spice
.include $ROOT/spice/quillo.spice

* supplies
vsense_a vdda_s vdda 0
vsense_d vddd_s vddd 0

* references and common modes
vrefp_s vrefp_s 0 1.15
vrefn_s vrefn_s 0 0.65
vladp_s vladp_s 0 1.15
vladn_s vladn_s 0 0.65
vcm_s vcm_s 0 0.9
vcmi_s vcmi_s 0 0.5
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rladp vladp_s vladp 50
rladn vladn_s vladn 50
rcm vcm_s vcm 50
rcmi vcmi_s vcmi 50

* input
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* clock, tracking while high, first sample at clk_high
vclk_s clk_s 0 pulse({vddd} 0 {clk_high} 200p 200p {clk_low-200p} {clk_high+clk_low})
rclk clk_s clk 50

* trim pins, driven from the nodes c0_s to c5_s (benches/trim.inc holds them at the code)
rc0 c0_s c0 50
rc1 c1_s c1 50
rc2 c2_s c2 50
rc3 c3_s c3 50
rc4 c4_s c4 50
rc5 c5_s c5 50

xdut vinp vinn vrefp vrefn vladp vladn vcm vcmi clk c0 c1 c2 c3 c4 c5 voutp voutn
+ d0 d1 d2 d3 d4 d5 oor_hi oor_lo vdda vddd 0 quillo

* next stage: its switch closes with our amplify phase and opens at the rising edge of clk
* low-Vt, because a regular-Vt gate is nearly off at mid-rail at ss, -40 C and 1.71 V
vnext_s next_s 0 pulse(0 {vdd} {clk_high+3.5n} 200p 200p {clk_low-3.7n} {clk_high+clk_low})
vnextb_s nextb_s 0 pulse({vdd} 0 {clk_high+3.5n} 200p 200p {clk_low-3.7n} {clk_high+clk_low})
rnext next_s next 50
rnextb nextb_s nextb 50
xnextp voutp next loadp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnextn voutn next loadn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xnextpp voutp nextb loadp vdda_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xnextpn voutn nextb loadn vdda_s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xloadp loadp 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xloadn loadn 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1

* pin loads of the digital outputs
xld0 d0 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xld1 d1 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xld2 d2 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xld3 d3 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xld4 d4 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xld5 d5 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xldh oor_hi 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
xldl oor_lo 0 sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=1 m=1
