whole stage on its worst residue steps, with the normal and a four-times-longer amplify phase
.param code=32 clk_high=50n clk_low=50n
.include $ROOT/benches/stage.inc
.include $ROOT/benches/trim.inc

vdda vdda_s 0 {vdd}
vddd vddd_s 0 {vddd}

* three settling conversions, then full-scale residues of alternating sign and the inner segments
vinp vinp_s 0 pwl(0 0.9000 300.0n 0.9000 300.2n 0.6550 400.0n 0.6550 400.2n 1.1450 500.0n 1.1450 500.2n 0.6550 600.0n 0.6550 600.2n 1.1450 700.0n 1.1450 700.2n 0.9275 800.0n 0.9275 800.2n 0.8725 900.0n 0.8725 900.2n 1.0500)
vinn vinn_s 0 pwl(0 0.9000 300.0n 0.9000 300.2n 1.1450 400.0n 1.1450 400.2n 0.6550 500.0n 0.6550 500.2n 1.1450 600.0n 1.1450 600.2n 0.6550 700.0n 0.6550 700.2n 0.8725 800.0n 0.8725 800.2n 0.9275 900.0n 0.9275 900.2n 0.7500)

* one breakpoint in the first conversion, moved by half a step for the numerical floor
vgrid grid 0 pwl(0 0 20n 0 20.5n 1m)
rgrid grid 0 1meg

* a settled residue needs reltol=2e-4, because at the default 1e-3 two runs whose time points differed read
* up to 0.2 mV apart at fast
.option reltol=2e-4

.tran 0.5n 1005n 0 2n
.control
optran 0 0 0 10n 1u 0
save v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn) v(vddd_s) v(vdda_s)
run
wrdata settling_normal.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
meas tran vddd_level find v(vddd_s) at=1n
meas tran vdda_level find v(vdda_s) at=1n
set vddd_level = "$&vddd_level"
set vdda_level = "$&vdda_level"

alter @vgrid[pwl] = [ 0 0 20.25n 0 20.75n 1m ]
tran 0.5n 1005n 0 2n
wrdata settling_shifted.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)

* clk low for 3.5 ns plus four times the 46.5 ns amplify phase, everything else as before
alter @vclk_s[pulse] = [ $vddd_level 0 50n 200p 200p 189.3n 239.5n ]
alter @vnext_s[pulse] = [ 0 $vdda_level 53.5n 200p 200p 185.8n 239.5n ]
alter @vnextb_s[pulse] = [ $vdda_level 0 53.5n 200p 200p 185.8n 239.5n ]
alter @vinp[pwl] = [ 0 0.9000 718.5n 0.9000 718.7n 0.6550 958.0n 0.6550 958.2n 1.1450 1197.5n 1.1450 1197.7n 0.6550 1437.0n 0.6550 1437.2n 1.1450 1676.5n 1.1450 1676.7n 0.9275 1916.0n 0.9275 1916.2n 0.8725 2155.5n 0.8725 2155.7n 1.0500 ]
alter @vinn[pwl] = [ 0 0.9000 718.5n 0.9000 718.7n 1.1450 958.0n 1.1450 958.2n 0.6550 1197.5n 0.6550 1197.7n 1.1450 1437.0n 1.1450 1437.2n 0.6550 1676.5n 0.6550 1676.7n 0.8725 1916.0n 0.8725 1916.2n 0.9275 2155.5n 0.9275 2155.7n 0.7500 ]
tran 0.5n 2400n 0 2n
wrdata settling_long.txt v(clk) v(vinp_s) v(vinn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(loadp) v(loadn)
echo "simulated = 1"
.endc
.end
