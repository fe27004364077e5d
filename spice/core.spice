* comparator row with its delay line and clock generator
.subckt core vinp vinn voutp voutn vcm t3 t5 t7 t9 t11 t13 clk c0 c1 c2 c3 c4 c5
+ phi1e phi1 phi2 oor_clk d0 d1 d2 d3 d4 d5 oorh oorl vddd vss

* clocks
xclock clk dl_in dl_out phi1e phi1 phi2 smp0 smp1 smp2 smp3 smp4 smp5 sub_tap sub_lat
+ oor_smp oor_tap oor_lat oor_clk vddd vss clock_gen
xdelay dl_in dl_out c0 c1 c2 c3 c4 c5 vddd vss delay_line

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

.ends
