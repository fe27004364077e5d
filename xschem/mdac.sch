v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -400 -1370 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} -400 -1340 0 0 {name=p3 lab=gatep}
C {devices/ipin.sym} -400 -1310 0 0 {name=p4 lab=gaten}
C {devices/iopin.sym} -250 -1280 0 0 {name=p5 lab=topp}
C {devices/iopin.sym} -250 -1250 0 0 {name=p6 lab=topn}
C {devices/iopin.sym} -250 -1220 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -250 -1190 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -1160 0 0 {name=p9 lab=vrefp}
C {devices/ipin.sym} -400 -1130 0 0 {name=p10 lab=vcm}
C {devices/ipin.sym} -400 -1100 0 0 {name=p11 lab=vrefn}
C {devices/ipin.sym} -400 -1070 0 0 {name=p12 lab=vcmi}
C {devices/ipin.sym} -400 -1040 0 0 {name=p13 lab=phi1e}
C {devices/ipin.sym} -400 -1010 0 0 {name=p14 lab=phi2}
C {devices/ipin.sym} -400 -980 0 0 {name=p15 lab=dp0}
C {devices/ipin.sym} -400 -950 0 0 {name=p16 lab=dp1}
C {devices/ipin.sym} -400 -920 0 0 {name=p17 lab=dp2}
C {devices/ipin.sym} -400 -890 0 0 {name=p18 lab=dm0}
C {devices/ipin.sym} -400 -860 0 0 {name=p19 lab=dm1}
C {devices/ipin.sym} -400 -830 0 0 {name=p20 lab=dm2}
C {devices/ipin.sym} -400 -800 0 0 {name=p21 lab=dn0}
C {devices/ipin.sym} -400 -770 0 0 {name=p22 lab=dn1}
C {devices/ipin.sym} -400 -740 0 0 {name=p23 lab=dn2}
C {devices/iopin.sym} -250 -710 0 0 {name=p24 lab=vdda}
C {devices/iopin.sym} -250 -680 0 0 {name=p25 lab=vss}
T {p side units, unit 3 is the feedback unit} 160 -1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1100 0 0 {name=Cp0 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1130 0 1 {name=l1 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 200 -1070 0 1 {name=l2 sig_type=std_logic lab=bp0}
T {250 fF} 170 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -1100 0 0 {name=Cp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1130 0 1 {name=l3 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 460 -1070 0 1 {name=l4 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -1100 0 0 {name=Cp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -1130 0 1 {name=l5 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 720 -1070 0 1 {name=l6 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -1100 0 0 {name=Cp3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1130 0 1 {name=l7 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 980 -1070 0 1 {name=l8 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1100 0 0 {name=Msp0
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -1130 0 1 {name=l9 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l10 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1260 -1070 0 1 {name=l11 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 1260 -1100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1.1 kohm um at vgs 1.62 V, 90 ohm, 23 ps with 250 fF} 1210 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1100 0 0 {name=Msp1
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1130 0 1 {name=l13 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l14 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1520 -1070 0 1 {name=l15 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 1520 -1100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1100 0 0 {name=Msp2
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -1130 0 1 {name=l17 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 1740 -1100 0 0 {name=l18 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1780 -1070 0 1 {name=l19 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 1780 -1100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -1100 0 0 {name=Msp3
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -1130 0 1 {name=l21 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2000 -1100 0 0 {name=l22 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2040 -1070 0 1 {name=l23 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 2040 -1100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -870 0 0 {name=Mtp
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l25 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 180 -870 0 0 {name=l26 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l27 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l28 sig_type=std_logic lab=vss}
T {vov 0.7 V, 67 ohm into 1 pF} 170 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -870 0 0 {name=Mfpn
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -900 0 1 {name=l29 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l30 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 480 -840 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 480 -870 0 1 {name=l32 sig_type=std_logic lab=vss}
T {low vt, a regular pair is nearly off at mid rail at the slow corner} 430 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -870 0 0 {name=Mfpp
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l34 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 740 -840 0 1 {name=l35 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -870 0 0 {name=Mpp0n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -900 0 1 {name=l37 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 960 -870 0 0 {name=l38 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 1000 -840 0 1 {name=l39 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l40 sig_type=std_logic lab=vss}
T {low vt for the same reason. 2/4 um settles 250 fF well inside phi2} 950 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -870 0 0 {name=Mpp0p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l41 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l42 sig_type=std_logic lab=dpb0}
C {devices/lab_pin.sym} 1260 -840 0 1 {name=l43 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1260 -870 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -870 0 0 {name=Mmp0n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l45 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1480 -870 0 0 {name=l46 sig_type=std_logic lab=dm0}
C {devices/lab_pin.sym} 1520 -840 0 1 {name=l47 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -870 0 0 {name=Mmp0p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -900 0 1 {name=l49 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1740 -870 0 0 {name=l50 sig_type=std_logic lab=dmb0}
C {devices/lab_pin.sym} 1780 -840 0 1 {name=l51 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1780 -870 0 1 {name=l52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -870 0 0 {name=Mnp0n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -900 0 1 {name=l53 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 2000 -870 0 0 {name=l54 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 2040 -840 0 1 {name=l55 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2040 -870 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -640 0 0 {name=Mnp0p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l57 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l58 sig_type=std_logic lab=dnb0}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l59 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -640 0 0 {name=Mpp1n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -670 0 1 {name=l61 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 440 -640 0 0 {name=l62 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 480 -610 0 1 {name=l63 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -640 0 0 {name=Mpp1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -670 0 1 {name=l65 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l66 sig_type=std_logic lab=dpb1}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l67 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -640 0 0 {name=Mmp1n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l69 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l70 sig_type=std_logic lab=dm1}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l71 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -640 0 0 {name=Mmp1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -670 0 1 {name=l73 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 -640 0 0 {name=l74 sig_type=std_logic lab=dmb1}
C {devices/lab_pin.sym} 1260 -610 0 1 {name=l75 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1260 -640 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -640 0 0 {name=Mnp1n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l77 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l78 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1520 -610 0 1 {name=l79 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -640 0 0 {name=Mnp1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -670 0 1 {name=l81 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1740 -640 0 0 {name=l82 sig_type=std_logic lab=dnb1}
C {devices/lab_pin.sym} 1780 -610 0 1 {name=l83 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1780 -640 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -640 0 0 {name=Mpp2n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -670 0 1 {name=l85 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2000 -640 0 0 {name=l86 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2040 -610 0 1 {name=l87 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2040 -640 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -410 0 0 {name=Mpp2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l89 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l90 sig_type=std_logic lab=dpb2}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l91 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -410 0 0 {name=Mmp2n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l93 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l94 sig_type=std_logic lab=dm2}
C {devices/lab_pin.sym} 480 -380 0 1 {name=l95 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -410 0 0 {name=Mmp2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l97 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l98 sig_type=std_logic lab=dmb2}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l99 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -410 0 0 {name=Mnp2n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l101 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l102 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l103 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -410 0 0 {name=Mnp2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -440 0 1 {name=l105 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l106 sig_type=std_logic lab=dnb2}
C {devices/lab_pin.sym} 1260 -380 0 1 {name=l107 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 1260 -410 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {n side units, unit 3 is the feedback unit} 160 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -180 0 0 {name=Cn0 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -210 0 1 {name=l109 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l110 sig_type=std_logic lab=bn0}
T {250 fF} 170 -135 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -180 0 0 {name=Cn1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l111 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l112 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -180 0 0 {name=Cn2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l113 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l114 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -180 0 0 {name=Cn3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l115 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l116 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=Msn0
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -210 0 1 {name=l117 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l118 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l119 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1260 -180 0 1 {name=l120 sig_type=std_logic lab=vss}
T {1.1 kohm um at vgs 1.62 V, 90 ohm, 23 ps with 250 fF} 1210 -135 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=Msn1
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l121 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l122 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l123 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -180 0 0 {name=Msn2
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -210 0 1 {name=l125 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l126 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l127 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1780 -180 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -180 0 0 {name=Msn3
W=12
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -210 0 1 {name=l129 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l130 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 2040 -150 0 1 {name=l131 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 2040 -180 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=Mtn
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 20 0 1 {name=l133 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 180 50 0 0 {name=l134 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 220 80 0 1 {name=l135 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 220 50 0 1 {name=l136 sig_type=std_logic lab=vss}
T {vov 0.7 V, 67 ohm into 1 pF} 170 95 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 50 0 0 {name=Mfnn
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 20 0 1 {name=l137 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 440 50 0 0 {name=l138 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 480 80 0 1 {name=l139 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 50 0 1 {name=l140 sig_type=std_logic lab=vss}
T {low vt, a regular pair is nearly off at mid rail at the slow corner} 430 95 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 50 0 0 {name=Mfnp
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 20 0 1 {name=l141 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 700 50 0 0 {name=l142 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 740 80 0 1 {name=l143 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 740 50 0 1 {name=l144 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 50 0 0 {name=Mpn0n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l145 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 960 50 0 0 {name=l146 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l147 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l148 sig_type=std_logic lab=vss}
T {low vt for the same reason. 2/4 um settles 250 fF well inside phi2} 950 95 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 50 0 0 {name=Mpn0p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 20 0 1 {name=l149 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l150 sig_type=std_logic lab=dpb0}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l151 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l152 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 50 0 0 {name=Mmn0n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l153 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l154 sig_type=std_logic lab=dm0}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l155 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 50 0 0 {name=Mmn0p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 20 0 1 {name=l157 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1740 50 0 0 {name=l158 sig_type=std_logic lab=dmb0}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l159 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l160 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 50 0 0 {name=Mnn0n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 20 0 1 {name=l161 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 2000 50 0 0 {name=l162 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 2040 80 0 1 {name=l163 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2040 50 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 280 0 0 {name=Mnn0p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 250 0 1 {name=l165 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 180 280 0 0 {name=l166 sig_type=std_logic lab=dnb0}
C {devices/lab_pin.sym} 220 310 0 1 {name=l167 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 220 280 0 1 {name=l168 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 280 0 0 {name=Mpn1n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 250 0 1 {name=l169 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 440 280 0 0 {name=l170 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 480 310 0 1 {name=l171 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 480 280 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 280 0 0 {name=Mpn1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 250 0 1 {name=l173 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 700 280 0 0 {name=l174 sig_type=std_logic lab=dpb1}
C {devices/lab_pin.sym} 740 310 0 1 {name=l175 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 740 280 0 1 {name=l176 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 280 0 0 {name=Mmn1n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l177 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 960 280 0 0 {name=l178 sig_type=std_logic lab=dm1}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l179 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 280 0 0 {name=Mmn1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l181 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l182 sig_type=std_logic lab=dmb1}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l183 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l184 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 280 0 0 {name=Mnn1n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l185 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l186 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l187 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 280 0 0 {name=Mnn1p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 250 0 1 {name=l189 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1740 280 0 0 {name=l190 sig_type=std_logic lab=dnb1}
C {devices/lab_pin.sym} 1780 310 0 1 {name=l191 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1780 280 0 1 {name=l192 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 280 0 0 {name=Mpn2n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 250 0 1 {name=l193 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l194 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2040 310 0 1 {name=l195 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2040 280 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 510 0 0 {name=Mpn2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 480 0 1 {name=l197 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 180 510 0 0 {name=l198 sig_type=std_logic lab=dpb2}
C {devices/lab_pin.sym} 220 540 0 1 {name=l199 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 220 510 0 1 {name=l200 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 510 0 0 {name=Mmn2n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 480 0 1 {name=l201 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 440 510 0 0 {name=l202 sig_type=std_logic lab=dm2}
C {devices/lab_pin.sym} 480 540 0 1 {name=l203 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 510 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 510 0 0 {name=Mmn2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 480 0 1 {name=l205 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 510 0 0 {name=l206 sig_type=std_logic lab=dmb2}
C {devices/lab_pin.sym} 740 540 0 1 {name=l207 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 740 510 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 510 0 0 {name=Mnn2n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l209 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 960 510 0 0 {name=l210 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1000 540 0 1 {name=l211 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1000 510 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 510 0 0 {name=Mnn2p
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l213 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l214 sig_type=std_logic lab=dnb2}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l215 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l216 sig_type=std_logic lab=vdda}
T {complements on vdda} 160 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=Mi2n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 710 0 1 {name=l217 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 180 740 0 0 {name=l218 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 220 770 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l220 sig_type=std_logic lab=vss}
T {drives the feedback switches, 50 fF} 170 785 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 460 740 0 0 {name=Mi2p
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 710 0 1 {name=l221 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 740 0 0 {name=l222 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 480 770 0 1 {name=l223 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 480 740 0 1 {name=l224 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 740 0 0 {name=Midp0n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 710 0 1 {name=l225 sig_type=std_logic lab=dpb0}
C {devices/lab_pin.sym} 700 740 0 0 {name=l226 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 740 770 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 740 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 740 0 0 {name=Midp0p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 710 0 1 {name=l229 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 960 740 0 0 {name=l230 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l231 sig_type=std_logic lab=dpb0}
C {devices/lab_pin.sym} 1000 740 0 1 {name=l232 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=Midm0n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l233 sig_type=std_logic lab=dmb0}
C {devices/lab_pin.sym} 1220 740 0 0 {name=l234 sig_type=std_logic lab=dm0}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 740 0 0 {name=Midm0p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 710 0 1 {name=l237 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l238 sig_type=std_logic lab=dm0}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l239 sig_type=std_logic lab=dmb0}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l240 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=Midn0n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 710 0 1 {name=l241 sig_type=std_logic lab=dnb0}
C {devices/lab_pin.sym} 1740 740 0 0 {name=l242 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 740 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 740 0 0 {name=Midn0p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 710 0 1 {name=l245 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2000 740 0 0 {name=l246 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 2040 770 0 1 {name=l247 sig_type=std_logic lab=dnb0}
C {devices/lab_pin.sym} 2040 740 0 1 {name=l248 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 970 0 0 {name=Midp1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 940 0 1 {name=l249 sig_type=std_logic lab=dpb1}
C {devices/lab_pin.sym} 180 970 0 0 {name=l250 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 970 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 970 0 0 {name=Midp1p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 940 0 1 {name=l253 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 970 0 0 {name=l254 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l255 sig_type=std_logic lab=dpb1}
C {devices/lab_pin.sym} 480 970 0 1 {name=l256 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 970 0 0 {name=Midm1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 940 0 1 {name=l257 sig_type=std_logic lab=dmb1}
C {devices/lab_pin.sym} 700 970 0 0 {name=l258 sig_type=std_logic lab=dm1}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 970 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 970 0 0 {name=Midm1p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 940 0 1 {name=l261 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 960 970 0 0 {name=l262 sig_type=std_logic lab=dm1}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l263 sig_type=std_logic lab=dmb1}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l264 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1240 970 0 0 {name=Midn1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 940 0 1 {name=l265 sig_type=std_logic lab=dnb1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l266 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 970 0 0 {name=Midn1p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 940 0 1 {name=l269 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 970 0 0 {name=l270 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l271 sig_type=std_logic lab=dnb1}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l272 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1760 970 0 0 {name=Midp2n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 940 0 1 {name=l273 sig_type=std_logic lab=dpb2}
C {devices/lab_pin.sym} 1740 970 0 0 {name=l274 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 1780 1000 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 970 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 970 0 0 {name=Midp2p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 940 0 1 {name=l277 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l278 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 2040 1000 0 1 {name=l279 sig_type=std_logic lab=dpb2}
C {devices/lab_pin.sym} 2040 970 0 1 {name=l280 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=Midm2n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l281 sig_type=std_logic lab=dmb2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l282 sig_type=std_logic lab=dm2}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=Midm2p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1170 0 1 {name=l285 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l286 sig_type=std_logic lab=dm2}
C {devices/lab_pin.sym} 480 1230 0 1 {name=l287 sig_type=std_logic lab=dmb2}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l288 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=Midn2n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l289 sig_type=std_logic lab=dnb2}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l290 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 740 1230 0 1 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1200 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=Midn2p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l293 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l294 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l295 sig_type=std_logic lab=dnb2}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l296 sig_type=std_logic lab=vdda}
T {wire load estimates} 160 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1430 0 0 {name=Cwvinp model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1400 0 1 {name=l297 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 200 1460 0 1 {name=l298 sig_type=std_logic lab=vss}
T {estimate, 20 fF of wire} 170 1475 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1430 0 0 {name=Cwvinn model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1400 0 1 {name=l299 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 460 1460 0 1 {name=l300 sig_type=std_logic lab=vss}
T {estimate, 20 fF of wire} 430 1475 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1430 0 0 {name=Cwvrefp model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l301 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 720 1460 0 1 {name=l302 sig_type=std_logic lab=vss}
T {estimate, 20 fF of wire} 690 1475 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1430 0 0 {name=Cwvrefn model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l303 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 980 1460 0 1 {name=l304 sig_type=std_logic lab=vss}
T {estimate, 20 fF of wire} 950 1475 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1430 0 0 {name=Cwvcm model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l305 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1240 1460 0 1 {name=l306 sig_type=std_logic lab=vss}
T {estimate, 20 fF of wire} 1210 1475 0 0 0.2 0.2 {layer=4}
