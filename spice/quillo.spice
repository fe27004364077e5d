* first pipeline stage: MDAC with its op-amp on vdda, comparator row and clocks on vddd
.subckt quillo vinp vinn vrefp vrefn vladp vladn vcm vcmi clk c0 c1 c2 c3 c4 c5 voutp voutn
+ d0 d1 d2 d3 d4 d5 oor_hi oor_lo vdda vddd vss

xcore vinp vinn voutp voutn vcm t3 t5 t7 t9 t11 t13 clk c0 c1 c2 c3 c4 c5
+ phi1e phi1 phi2 oor_clk d0 d1 d2 d3 d4 d5 oorh oorl vddd vss core
xdecoder d0 d1 d2 d3 d4 d5 oorh oorl phi2 oor_clk dp0 dp1 dp2 dm0 dm1 dm2 dn0 dn1 dn2
+ oor_hi oor_lo vddd vss decoder

xmdac vinp vinn gatep gaten topp topn voutp voutn vrefp vcm vrefn vcmi phi1e phi2
+ dp0 dp1 dp2 dm0 dm1 dm2 dn0 dn1 dn2 vdda vss mdac
xbootp vinp phi1 gatep vdda vss bootstrap
xbootn vinn phi1 gaten vdda vss bootstrap
* the reset opens with the top plates on phi1e, so the summing node floats at the sampling instant
xopamp topp topn voutp voutn vcm phi1e phi2 pbias vdda vss opamp
xbias pbias vdda vss bias
xladder vladp vladn t3 t5 t7 t9 t11 t13 vss ladder

* 1 pF across the input pins
* The comparators' top-plate switches kick the pins at the MDAC's sampling instant, and the part of the kick
* that follows the input reached the residue through the 50 ohm source. The capacitor holds the difference.
xcin vinp vinn sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1

* wire estimates from the core to the MDAC, until the stage is drawn
xwire_phi1e phi1e vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_phi2 phi2 vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_phi1 phi1 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* wire estimates along the comparator row, kept here while the whole-stage benches simulate the core's
* schematic, because the drawn core holds no such capacitors
xwire_vinp vinp vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_vinn vinn vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_voutp voutp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_voutn voutn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_t3 t3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_t13 t13 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends
