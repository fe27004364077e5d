v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=tapp}
C {devices/ipin.sym} -200 90 0 0 {name=p4 lab=tapn}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -200 150 0 0 {name=p6 lab=smp}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=tap}
C {devices/ipin.sym} -200 210 0 0 {name=p8 lab=lat}
C {devices/opin.sym} -200 240 0 0 {name=p9 lab=q}
C {devices/opin.sym} -200 270 0 0 {name=p10 lab=qb}
C {devices/iopin.sym} -200 300 0 0 {name=p11 lab=vddd}
C {devices/iopin.sym} -200 330 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=bp}
T {60 fF: kT/C 0.37 mV rms differential, (50 + 250 + 210) ohm x 60 fF = 31 ps before parasitics} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CSN model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l3 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l4 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MTP
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {20/0.15 lvt, 210 ohm at vcm. No pmos, because one large enough to help adds 4 mV sigma of injection mismatch} 460 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MTN
L=0.15
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 800 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MBPI
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input gate 6 lvt + 34/0.35 p lvt with its well on the input: 210 ohm at 0.65 V, 250 at 0.9 V, 255 at 1.15 V} 980 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MBPIP
L=0.35
W=34
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l17 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 sig_type=std_logic lab=in_onb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l20 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MBNI
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l21 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MBNIP
L=0.35
W=34
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l25 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l26 sig_type=std_logic lab=in_onb}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l28 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MBPT
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l29 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l30 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 20 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tap gate 12 lvt + 24/0.35 p lvt. At slow the 4 + 12 gate left 10 % of the input-to-tap step on the bottom plates when the latch fired; this one leaves 1.3 % 300 ps after tap_on. A wider pmos adds its own channel charge and gains little} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=MBPTP
L=0.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l33 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 240 240 0 0 {name=l34 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 280 210 0 1 {name=l35 sig_type=std_logic lab=tapp}
C {devices/lab_pin.sym} 280 240 0 1 {name=l36 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 240 0 0 {name=MBNT
L=0.15
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l37 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 500 240 0 0 {name=l38 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 540 270 0 1 {name=l39 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 540 240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 240 0 0 {name=MBNTP
L=0.35
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l41 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 760 240 0 0 {name=l42 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 800 210 0 1 {name=l43 sig_type=std_logic lab=tapn}
C {devices/lab_pin.sym} 800 240 0 1 {name=l44 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=MPIONa
L=0.15
W=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l45 sig_type=std_logic lab=ION_s}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l46 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l47 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l48 sig_type=std_logic lab=vddd}
T {break before make on both edges} 980 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MPIONb
L=0.15
W=12.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l49 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l50 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l51 sig_type=std_logic lab=ION_s}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l52 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 240 0 0 {name=MNIONa
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l53 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l54 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=MNIONb
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 1 {name=l57 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 1800 240 0 0 {name=l58 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 1840 270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 240 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPIONI
L=0.15
W=16.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l61 sig_type=std_logic lab=in_onb}
C {devices/lab_pin.sym} -20 480 0 0 {name=l62 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 20 450 0 1 {name=l63 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l64 sig_type=std_logic lab=vddd}
T {drives 220 fF of pmos gate} -60 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MNIONI
L=0.15
W=8.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l65 sig_type=std_logic lab=in_onb}
C {devices/lab_pin.sym} 240 480 0 0 {name=l66 sig_type=std_logic lab=in_on}
C {devices/lab_pin.sym} 280 510 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MPTONa
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 1 {name=l69 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 500 480 0 0 {name=l70 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 540 450 0 1 {name=l71 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 540 480 0 1 {name=l72 sig_type=std_logic lab=vddd}
T {drives 80 fF of pmos gate} 460 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MPTONb
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l73 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 760 480 0 0 {name=l74 sig_type=std_logic lab=in_onb}
C {devices/lab_pin.sym} 800 450 0 1 {name=l75 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 800 480 0 1 {name=l76 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MNTONa
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l77 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l78 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l79 sig_type=std_logic lab=TON_s}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MNTONb
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l81 sig_type=std_logic lab=TON_s}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l82 sig_type=std_logic lab=in_onb}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 480 0 0 {name=MPTONI
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l85 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l86 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l87 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l88 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=MNTONI
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 1 {name=l89 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l90 sig_type=std_logic lab=tap_onb}
C {devices/lab_pin.sym} 1840 510 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 480 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPLD1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l93 sig_type=std_logic lab=tap_on_d1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l94 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 20 690 0 1 {name=l95 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l96 sig_type=std_logic lab=vddd}
T {the tail waits for tap_on and two more gates, because the plates need the whole 0.2 ns from tap to land} -60 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=MNLD1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 1 {name=l97 sig_type=std_logic lab=tap_on_d1}
C {devices/lab_pin.sym} 240 720 0 0 {name=l98 sig_type=std_logic lab=tap_on}
C {devices/lab_pin.sym} 280 750 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 720 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MPLD2
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 1 {name=l101 sig_type=std_logic lab=tap_on_d2}
C {devices/lab_pin.sym} 500 720 0 0 {name=l102 sig_type=std_logic lab=tap_on_d1}
C {devices/lab_pin.sym} 540 690 0 1 {name=l103 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 540 720 0 1 {name=l104 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 780 720 0 0 {name=MNLD2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 1 {name=l105 sig_type=std_logic lab=tap_on_d2}
C {devices/lab_pin.sym} 760 720 0 0 {name=l106 sig_type=std_logic lab=tap_on_d1}
C {devices/lab_pin.sym} 800 750 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 720 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=MPLCNa
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l109 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l110 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 1060 690 0 1 {name=l111 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1060 720 0 1 {name=l112 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=MPLCNb
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 1 {name=l113 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l114 sig_type=std_logic lab=tap_on_d2}
C {devices/lab_pin.sym} 1320 690 0 1 {name=l115 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1320 720 0 1 {name=l116 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=MNLCNa
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l117 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l118 sig_type=std_logic lab=lat}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l119 sig_type=std_logic lab=LCN_s}
C {devices/lab_pin.sym} 1580 720 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 720 0 0 {name=MNLCNb
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l121 sig_type=std_logic lab=LCN_s}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l122 sig_type=std_logic lab=tap_on_d2}
C {devices/lab_pin.sym} 1840 750 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 720 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPLC2
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l125 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} -20 960 0 0 {name=l126 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 20 930 0 1 {name=l127 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l128 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=MNLC2
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=l129 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} 240 960 0 0 {name=l130 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 280 990 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 960 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=CKP model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l133 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 520 990 0 1 {name=l134 sig_type=std_logic lab=latclk}
T {8 fF from latclk cancels most of the tail's pull on the top plates, so little kick current flows through the tap switches. Set for zero offset between t3 and t13 at tt} 460 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 960 0 0 {name=CKN model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 930 0 1 {name=l135 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 780 990 0 1 {name=l136 sig_type=std_logic lab=latclk}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MTAIL
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l137 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l138 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} 1060 990 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l140 sig_type=std_logic lab=vss}
T {tail 10/0.15} 980 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=MINP
L=0.3
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l141 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l142 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1320 990 0 1 {name=l143 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 960 0 1 {name=l144 sig_type=std_logic lab=vss}
T {input pair 20/0.3: 1.7 mV sigma(vt) each, 4.3 mV at the input after the 0.55 plate ratio} 1240 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MINN
L=0.3
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l145 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l146 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l147 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=MLNP
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 930 0 1 {name=l149 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 960 0 0 {name=l150 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1840 990 0 1 {name=l151 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l152 sig_type=std_logic lab=vss}
T {latch pairs 4/0.15} 1760 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MLNN
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l153 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l154 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l155 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=MLPP
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l157 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l158 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l159 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l160 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MLPN
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l161 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l162 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l163 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l164 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MRXP
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l165 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l166 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l167 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l168 sig_type=std_logic lab=vddd}
T {reset to vddd while lat is low} 720 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MRXN
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=l169 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l170 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=l171 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=l172 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MROP
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l173 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l174 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l175 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l176 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MRON
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=l177 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l178 sig_type=std_logic lab=latclk}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=l179 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l180 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1200 0 0 {name=MPBP1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 1230 0 1 {name=l181 sig_type=std_logic lab=outp_b}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l182 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1840 1170 0 1 {name=l183 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=l184 sig_type=std_logic lab=vddd}
T {small inverters, equal load on both sides} 1760 1250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNBP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l185 sig_type=std_logic lab=outp_b}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l186 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=MPBN1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 1470 0 1 {name=l189 sig_type=std_logic lab=outn_b}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l190 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 1410 0 1 {name=l191 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 280 1440 0 1 {name=l192 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MNBN1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=l193 sig_type=std_logic lab=outn_b}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l194 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1440 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1440 0 0 {name=MPBP2
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l197 sig_type=std_logic lab=setb_p}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l198 sig_type=std_logic lab=outp_b}
C {devices/lab_pin.sym} 800 1410 0 1 {name=l199 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 800 1440 0 1 {name=l200 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MNBP2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1410 0 1 {name=l201 sig_type=std_logic lab=setb_p}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l202 sig_type=std_logic lab=outp_b}
C {devices/lab_pin.sym} 1060 1470 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1440 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=MPBN2
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l205 sig_type=std_logic lab=setb_n}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l206 sig_type=std_logic lab=outn_b}
C {devices/lab_pin.sym} 1320 1410 0 1 {name=l207 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1320 1440 0 1 {name=l208 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1440 0 0 {name=MNBN2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1410 0 1 {name=l209 sig_type=std_logic lab=setb_n}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l210 sig_type=std_logic lab=outn_b}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1440 0 0 {name=MPSRQa
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1840 1470 0 1 {name=l213 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1800 1440 0 0 {name=l214 sig_type=std_logic lab=setb_n}
C {devices/lab_pin.sym} 1840 1410 0 1 {name=l215 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1840 1440 0 1 {name=l216 sig_type=std_logic lab=vddd}
T {nand latch holds q between decisions, drives 20 fF} 1760 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPSRQb
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l217 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l218 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l219 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l220 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 260 1680 0 0 {name=MNSRQa
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l221 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l222 sig_type=std_logic lab=setb_n}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l223 sig_type=std_logic lab=SRQ_s}
C {devices/lab_pin.sym} 280 1680 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1680 0 0 {name=MNSRQb
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l225 sig_type=std_logic lab=SRQ_s}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l226 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 540 1710 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1680 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 1680 0 0 {name=MPSRQBa
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 1710 0 1 {name=l229 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l230 sig_type=std_logic lab=setb_p}
C {devices/lab_pin.sym} 800 1650 0 1 {name=l231 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 800 1680 0 1 {name=l232 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1680 0 0 {name=MPSRQBb
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 1710 0 1 {name=l233 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l234 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l235 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1060 1680 0 1 {name=l236 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1680 0 0 {name=MNSRQBa
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 1650 0 1 {name=l237 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 1680 0 0 {name=l238 sig_type=std_logic lab=setb_p}
C {devices/lab_pin.sym} 1320 1710 0 1 {name=l239 sig_type=std_logic lab=SRQB_s}
C {devices/lab_pin.sym} 1320 1680 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1680 0 0 {name=MNSRQBb
L=0.15
W=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1580 1650 0 1 {name=l241 sig_type=std_logic lab=SRQB_s}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l242 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1680 0 1 {name=l244 sig_type=std_logic lab=vss}
