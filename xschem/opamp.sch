v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -250 -1400 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -250 -1370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -250 -1340 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -250 -1310 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -1280 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 -1250 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} -400 -1220 0 0 {name=p7 lab=phi2}
C {devices/ipin.sym} -400 -1190 0 0 {name=p8 lab=pbias}
C {devices/iopin.sym} -250 -1160 0 0 {name=p9 lab=vdda}
C {devices/iopin.sym} -250 -1130 0 0 {name=p10 lab=vss}
T {offset storage and reset} 160 -1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1100 0 0 {name=Cop model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1130 0 1 {name=l1 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 200 -1070 0 1 {name=l2 sig_type=std_logic lab=inp}
T {1 pF against about 0.25 pF at the gate, 0.8 of the feedback kept} 170 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -1100 0 0 {name=Con model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -1130 0 1 {name=l3 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 460 -1070 0 1 {name=l4 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -1100 0 0 {name=Mrp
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -1130 0 1 {name=l5 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 700 -1100 0 0 {name=l6 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 740 -1070 0 1 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 -1100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {250 ohm at tt, pole near 1 GHz with 0.6 pF} 690 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1100 0 0 {name=Mrpp
W=24
L=0.35
nf=4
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
C {devices/lab_pin.sym} 1000 -1130 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 960 -1100 0 0 {name=l10 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1000 -1070 0 1 {name=l11 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 -1100 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {the n device alone is off at mid rail at the slow corner} 950 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -1100 0 0 {name=Mrn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -1130 0 1 {name=l13 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l14 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1260 -1070 0 1 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 -1100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1100 0 0 {name=Mrnp
W=24
L=0.35
nf=4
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
C {devices/lab_pin.sym} 1520 -1130 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l18 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1520 -1070 0 1 {name=l19 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1520 -1100 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {first stage} 160 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -870 0 0 {name=M1p
W=80
L=0.5
nf=8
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
C {devices/lab_pin.sym} 220 -900 0 1 {name=l21 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 180 -870 0 0 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l24 sig_type=std_logic lab=vss}
T {76 uA at 0.95 uA/um, gm 1.5 mS. vgs 0.58 V with body effect, tail at 0.31 V} 170 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -870 0 0 {name=M1n
W=80
L=0.5
nf=8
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
C {devices/lab_pin.sym} 480 -900 0 1 {name=l25 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 480 -840 0 1 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 -870 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -870 0 0 {name=Mnp
W=24
L=0.5
nf=4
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
C {devices/lab_pin.sym} 740 -900 0 1 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l30 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 740 -840 0 1 {name=l31 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l32 sig_type=std_logic lab=vss}
T {off, its overlaps cancel 80 % of the 35 fF gate-drain capacitance of M1p, whose Miller load cost 11 dB of loop gain. full cancellation is avoided because the gate capacitance could turn negative} 690 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -870 0 0 {name=Mnn
W=24
L=0.5
nf=4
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
C {devices/lab_pin.sym} 1000 -900 0 1 {name=l33 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 960 -870 0 0 {name=l34 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1000 -840 0 1 {name=l35 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -870 0 0 {name=M0p
W=30
L=0.5
nf=3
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
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l38 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1260 -840 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -870 0 1 {name=l40 sig_type=std_logic lab=vss}
T {2.5 uA/um, vdsat 0.1 V. driven by x, so the x common mode is the vgs of M6 at its density} 1210 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -870 0 0 {name=M0n
W=30
L=0.5
nf=3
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
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 -870 0 0 {name=l42 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1520 -840 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -870 0 0 {name=M3p
W=19
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1780 -900 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1740 -870 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1780 -840 0 1 {name=l47 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1780 -870 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {3.8 times the reference, 76 uA} 1730 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -870 0 0 {name=M3n
W=19
L=0.5
nf=2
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
C {devices/lab_pin.sym} 2040 -900 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2000 -870 0 0 {name=l50 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2040 -840 0 1 {name=l51 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 2040 -870 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {second stage} 160 -750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=M6p
W=120
L=0.5
nf=12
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
C {devices/lab_pin.sym} 220 -670 0 1 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l54 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l56 sig_type=std_logic lab=vss}
T {four times M0, 330 uA, gm 5.2 mS} 170 -595 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 460 -640 0 0 {name=M6n
W=120
L=0.5
nf=12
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
C {devices/lab_pin.sym} 480 -670 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 -640 0 0 {name=l58 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 480 -610 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -640 0 0 {name=M7p
W=42
L=0.5
nf=6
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
C {devices/lab_pin.sym} 740 -670 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {8.4 times the reference, half of the load current. 10 % above M6 / 2 for its lower vds} 690 -595 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 980 -640 0 0 {name=M7n
W=42
L=0.5
nf=6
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
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -640 0 0 {name=M8p
W=42
L=0.5
nf=6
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
C {devices/lab_pin.sym} 1260 -670 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 -640 0 0 {name=l70 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1260 -610 0 1 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 -640 0 1 {name=l72 sig_type=std_logic lab=vdda}
T {other half under common-mode control} 1210 -595 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -640 0 0 {name=M8n
W=42
L=0.5
nf=6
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
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l74 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1520 -610 0 1 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {Miller compensation} 160 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -410 0 0 {name=Ccp model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -440 0 1 {name=l77 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 200 -380 0 1 {name=l78 sig_type=std_logic lab=zp}
T {0.8 pF, gbw = 1.5 mS / 2 pi 0.8 pF = 300 MHz, 30 MHz of loop bandwidth at the slow corner} 170 -365 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -410 0 0 {name=Ccn model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -440 0 1 {name=l79 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 460 -380 0 1 {name=l80 sig_type=std_logic lab=zn}
C {sky130_fd_pr/res_high_po.sym} 720 -410 0 0 {name=Rzp
W=2
L=4.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l81 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l82 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l83 sig_type=std_logic lab=vss}
T {915 ohm, well above 1/gm6 = 190 ohm. left half plane zero near 280 MHz, for the reset loop at ss with low passives} 690 -365 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 980 -410 0 0 {name=Rzn
W=2
L=4.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l84 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 980 -380 0 1 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l86 sig_type=std_logic lab=vss}
T {switched-capacitor common-mode feedback} 160 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -180 0 0 {name=Csp model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -210 0 1 {name=l87 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l88 sig_type=std_logic lab=outp}
T {100 fF against 0.23 pF of M8 gates} 170 -135 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -180 0 0 {name=Csn model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l89 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l90 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -180 0 0 {name=Crp model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l91 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l92 sig_type=std_logic lab=rop}
T {100 fF, refreshed to pbias - vcm in phi1} 690 -135 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -180 0 0 {name=Crn model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l93 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l94 sig_type=std_logic lab=ron}
C {sky130_fd_pr/res_high_po.sym} 1240 -180 0 0 {name=Rcm
W=2
L=1.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -210 0 1 {name=l95 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1240 -150 0 1 {name=l96 sig_type=std_logic lab=cmg}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l97 sig_type=std_logic lab=vss}
T {500 ohm, a known series element for the loop bench to break across. pole with 0.23 pF at 1.4 GHz} 1210 -135 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=Mi1n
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l98 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l99 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l101 sig_type=std_logic lab=vss}
T {drives 0.15 pF of reset gates. a late reset release stores the bottom-plate charge on Cop, 1 % of gain at the fast corner} 1470 -135 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -180 0 0 {name=Mi1p
W=6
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
C {devices/lab_pin.sym} 1780 -210 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l103 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1780 -150 0 1 {name=l104 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1780 -180 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -180 0 0 {name=Mi2n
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
C {devices/lab_pin.sym} 2040 -210 0 1 {name=l106 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=l107 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2040 -150 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 -180 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=Mi2p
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
C {devices/lab_pin.sym} 220 20 0 1 {name=l110 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 50 0 0 {name=l111 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 220 80 0 1 {name=l112 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 220 50 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 50 0 0 {name=Mapn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 20 0 1 {name=l114 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 440 50 0 0 {name=l115 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 480 80 0 1 {name=l116 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 50 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 50 0 0 {name=Mapp
W=2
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
C {devices/lab_pin.sym} 740 20 0 1 {name=l118 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 50 0 0 {name=l119 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 740 80 0 1 {name=l120 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 740 50 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 50 0 0 {name=Mbpn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l122 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 960 50 0 0 {name=l123 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1000 80 0 1 {name=l124 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 50 0 0 {name=Mbpp
W=2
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
C {devices/lab_pin.sym} 1260 20 0 1 {name=l126 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l127 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1260 80 0 1 {name=l128 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 1260 50 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 50 0 0 {name=Mcpn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l130 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l131 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l132 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 50 0 0 {name=Mcpp
W=2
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
C {devices/lab_pin.sym} 1780 20 0 1 {name=l134 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1740 50 0 0 {name=l135 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 1780 80 0 1 {name=l136 sig_type=std_logic lab=rop}
C {devices/lab_pin.sym} 1780 50 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 50 0 0 {name=Mdpn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 20 0 1 {name=l138 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 2000 50 0 0 {name=l139 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2040 80 0 1 {name=l140 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2040 50 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 280 0 0 {name=Mdpp
W=2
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
C {devices/lab_pin.sym} 220 250 0 1 {name=l142 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 180 280 0 0 {name=l143 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 220 310 0 1 {name=l144 sig_type=std_logic lab=rcp}
C {devices/lab_pin.sym} 220 280 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 280 0 0 {name=Mann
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 250 0 1 {name=l146 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 440 280 0 0 {name=l147 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 480 310 0 1 {name=l148 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 480 280 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 280 0 0 {name=Manp
W=2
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
C {devices/lab_pin.sym} 740 250 0 1 {name=l150 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 700 280 0 0 {name=l151 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 740 310 0 1 {name=l152 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 740 280 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 280 0 0 {name=Mbnn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 250 0 1 {name=l154 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 960 280 0 0 {name=l155 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1000 310 0 1 {name=l156 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1000 280 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 280 0 0 {name=Mbnp
W=2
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
C {devices/lab_pin.sym} 1260 250 0 1 {name=l158 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l159 sig_type=std_logic lab=phi1b}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l160 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l161 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 280 0 0 {name=Mcnn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l162 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l163 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l164 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 280 0 0 {name=Mcnp
W=2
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
C {devices/lab_pin.sym} 1780 250 0 1 {name=l166 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1740 280 0 0 {name=l167 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 1780 310 0 1 {name=l168 sig_type=std_logic lab=ron}
C {devices/lab_pin.sym} 1780 280 0 1 {name=l169 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 280 0 0 {name=Mdnn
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 250 0 1 {name=l170 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l171 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2040 310 0 1 {name=l172 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2040 280 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 510 0 0 {name=Mdnp
W=2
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
C {devices/lab_pin.sym} 220 480 0 1 {name=l174 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 180 510 0 0 {name=l175 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 220 540 0 1 {name=l176 sig_type=std_logic lab=rcn}
C {devices/lab_pin.sym} 220 510 0 1 {name=l177 sig_type=std_logic lab=vdda}
T {start-up} 160 630 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 740 0 0 {name=Msd1
W=1
L=1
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
C {devices/lab_pin.sym} 220 710 0 1 {name=l178 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 180 740 0 0 {name=l179 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 770 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l181 sig_type=std_logic lab=vss}
T {either output above about 0.6 V, 0.7 V at the slow corner, holds low at ground against the 4 uA of Msd3} 170 785 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 740 0 0 {name=Msd2
W=1
L=1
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
C {devices/lab_pin.sym} 480 710 0 1 {name=l182 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 440 740 0 0 {name=l183 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 770 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 740 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 740 0 0 {name=Msd3
W=1
L=0.5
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
C {devices/lab_pin.sym} 740 710 0 1 {name=l186 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 740 0 0 {name=l187 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 740 770 0 1 {name=l188 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 740 740 0 1 {name=l189 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 980 740 0 0 {name=Msgp
W=2
L=0.5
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
C {devices/lab_pin.sym} 1000 710 0 1 {name=l190 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 960 740 0 0 {name=l191 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l192 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1000 740 0 1 {name=l193 sig_type=std_logic lab=vss}
T {hold the common-mode control at pbias, its working point, so that M8 lifts the outputs. the floating gates carry the residue in phi2 and are left alone. L=0.5 keeps the leakage off the floating node at fast} 950 785 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=Msgn
W=2
L=0.5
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
C {devices/lab_pin.sym} 1260 710 0 1 {name=l194 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1220 740 0 0 {name=l195 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l196 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1260 740 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 740 0 0 {name=Msxp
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
C {devices/lab_pin.sym} 1520 710 0 1 {name=l198 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1480 740 0 0 {name=l199 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 740 0 1 {name=l201 sig_type=std_logic lab=vss}
T {turn M6 off so that the outputs rise in phi1, when the gates follow them} 1470 785 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1760 740 0 0 {name=Msxn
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
C {devices/lab_pin.sym} 1780 710 0 1 {name=l202 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1740 740 0 0 {name=l203 sig_type=std_logic lab=low}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 740 0 1 {name=l205 sig_type=std_logic lab=vss}
T {bias decoupling} 160 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 970 0 0 {name=Mdec
W=10
L=5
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
C {devices/lab_pin.sym} 220 940 0 1 {name=l206 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 970 0 0 {name=l207 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 970 0 1 {name=l209 sig_type=std_logic lab=vdda}
T {0.4 pF, absorbs the refresh charge} 170 1015 0 0 0.2 0.2 {layer=4}
