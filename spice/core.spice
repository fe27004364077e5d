* comparator row with its decoder, delay line and clock generator
.subckt core vinp vinn voutp voutn vcm t3 t5 t7 t9 t11 t13 clk c0 c1 c2 c3 c4 c5
+ phi1e phi1 phi2 dp0 dp1 dp2 dm0 dm1 dm2 dn0 dn1 dn2 d0 d1 d2 d3 d4 d5 oor_hi oor_lo vddd vss

* clocks
xclock clk dl_in dl_out phi1e phi1 phi2 smp0 smp1 smp2 smp3 smp4 smp5 sub_tap sub_lat
+ oor_smp oor_tap_c oor_lat_c oor_clk vddd vss clock_gen
xdelay dl_in dl_out c0 c1 c2 c3 c4 c5 vddd vss delay_line

* out-of-range pair released after oor_clk
* Its bottom plates return to the residue and its latch resets just after the decoder has taken the event.
* At the falling edge of clk their kick, which follows the held residue, reached the op-amp's outputs just
* before the MDAC's sampling instant, and about 0.45 % of the previous residue stayed in the next one.
xmn_oc1 oclk1 oor_clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_oc1 oclk1 oor_clk vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_oc2 oclk2 oclk1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_oc2 oclk2 oclk1 vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_oc3 oclk_b oclk2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_oc3 oclk_b oclk2 vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_ta tap_nd oor_tap_c tap_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_tb tap_ns oclk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_ta tap_nd oor_tap_c vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_tb tap_nd oclk_b vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_ti oor_tap tap_nd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_ti oor_tap tap_nd vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_la lat_nd oor_lat_c lat_ns vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_lb lat_ns oclk_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_la lat_nd oor_lat_c vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_lb lat_nd oclk_b vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn_li oor_lat lat_nd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmp_li oor_lat lat_nd vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* sub-ADC, thresholds -5/8 to +5/8 Vref
xcmp0 vinp vinn t3 t13 vcm smp0 sub_tap sub_lat d0 d0b vddd vss comparator
xcmp1 vinp vinn t5 t11 vcm smp1 sub_tap sub_lat d1 d1b vddd vss comparator
xcmp2 vinp vinn t7 t9 vcm smp2 sub_tap sub_lat d2 d2b vddd vss comparator
xcmp3 vinp vinn t9 t7 vcm smp3 sub_tap sub_lat d3 d3b vddd vss comparator
xcmp4 vinp vinn t11 t5 vcm smp4 sub_tap sub_lat d4 d4b vddd vss comparator
xcmp5 vinp vinn t13 t3 vcm smp5 sub_tap sub_lat d5 d5b vddd vss comparator

* out-of-range pair on the residue, +-5/8 Vref
xoorh voutp voutn t13 t3 vcm oor_smp oor_tap oor_lat oorh oorhb vddd vss comparator
xoorl voutn voutp t13 t3 vcm oor_smp oor_tap oor_lat oorl oorlb vddd vss comparator

xdecoder d0 d1 d2 d3 d4 d5 oorh oorl phi2 oor_clk dp0 dp1 dp2 dm0 dm1 dm2 dn0 dn1 dn2
+ oor_hi oor_lo vddd vss decoder

* wire estimates along the row, until the core is drawn
xwire_vinp vinp vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_vinn vinn vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwire_voutp voutp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_voutn voutn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_t3 t3 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwire_t13 t13 vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends
