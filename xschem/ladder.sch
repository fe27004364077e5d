v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=vladp}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=vladn}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=t3}
C {devices/iopin.sym} -200 90 0 0 {name=p4 lab=t5}
C {devices/iopin.sym} -200 120 0 0 {name=p5 lab=t7}
C {devices/iopin.sym} -200 150 0 0 {name=p6 lab=t9}
C {devices/iopin.sym} -200 180 0 0 {name=p7 lab=t11}
C {devices/iopin.sym} -200 210 0 0 {name=p8 lab=t13}
C {devices/iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R0
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vladn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1.41 x 2.2 res_high_po: 220 ohm head + 565 ohm body = 785 ohm, 12.6 kohm in all, 40 uA} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R1
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l4 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 260 30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R2
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l7 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 520 30 0 1 {name=l8 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=R3
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l10 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 780 30 0 1 {name=l11 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R4
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l14 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R5
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l16 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R6
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l19 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l20 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=R7
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l22 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R8
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=l25 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 0 270 0 1 {name=l26 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} -20 240 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 240 0 0 {name=R9
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 210 0 1 {name=l28 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 260 270 0 1 {name=l29 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 240 0 0 {name=R10
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 210 0 1 {name=l31 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 520 270 0 1 {name=l32 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 500 240 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 240 0 0 {name=R11
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 210 0 1 {name=l34 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 780 270 0 1 {name=l35 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 760 240 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 240 0 0 {name=R12
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l37 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l38 sig_type=std_logic lab=n12}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 240 0 0 {name=R13
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l40 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l41 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 240 0 0 {name=R14
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l43 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l44 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 240 0 0 {name=R15
W=1.41
L=2.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l46 sig_type=std_logic lab=vladp}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l47 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MCt3
L=2
W=10
nf=1
mult=118
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 20 510 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l52 sig_type=std_logic lab=vss}
T {lvt mos capacitor units 10/2, 0.17 pF each: 20 pF on t3 and t13, 14 pF on t5 and t11, 8 pF on t7 and t9. A pair of plates lands about 2 (0.9 V - tk) x 50 fF on each tap, which these hold to about 1.5 mV of threshold error} -60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 480 0 0 {name=MCt5
L=2
W=10
nf=1
mult=82
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 480 0 0 {name=l54 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 280 510 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 480 0 0 {name=MCt7
L=2
W=10
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 480 0 0 {name=l58 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 540 510 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 480 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 480 0 0 {name=MCt9
L=2
W=10
nf=1
mult=48
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 480 0 0 {name=l62 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 800 510 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 480 0 0 {name=MCt11
L=2
W=10
nf=1
mult=82
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l66 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 480 0 0 {name=MCt13
L=2
W=10
nf=1
mult=118
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l70 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l72 sig_type=std_logic lab=vss}
