v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1400 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -1370 0 0 {name=p2 lab=phi}
C {devices/opin.sym} -250 -1340 0 0 {name=p3 lab=gate}
C {devices/iopin.sym} -250 -1310 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -250 -1280 0 0 {name=p5 lab=vss}
T {boost capacitor} 160 -1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1100 0 0 {name=C1 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1130 0 1 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 200 -1070 0 1 {name=l2 sig_type=std_logic lab=bottom}
T {1.5 pF. the switches' wells on vin take more gate charge, and 1.2 pF left 0.889 of vdda at fast} 170 -1055 0 0 0.2 0.2 {layer=4}
T {precharge while phi is low} 160 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -870 0 0 {name=M1n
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
C {devices/lab_pin.sym} 220 -900 0 1 {name=l3 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 180 -870 0 0 {name=l4 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l6 sig_type=std_logic lab=vss}
T {full-strength pull-up. a weak one let the edge of phi kick phib above vdda, and phi1 already falls 0.6 ns after phi1e} 170 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 460 -870 0 0 {name=M1p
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
C {devices/lab_pin.sym} 480 -900 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l8 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 480 -840 0 1 {name=l9 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 480 -870 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 -870 0 0 {name=M2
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
C {devices/lab_pin.sym} 740 -900 0 1 {name=l11 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l12 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 740 -840 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -870 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -900 0 1 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 960 -870 0 0 {name=l16 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1000 -840 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 -870 0 1 {name=l18 sig_type=std_logic lab=top}
T {well on top, off once gate follows top} 950 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -870 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -900 0 1 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 -870 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1260 -840 0 1 {name=l21 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1260 -870 0 1 {name=l22 sig_type=std_logic lab=release}
T {own p-well on release. w 6 against 1 for M5, so that release stays near 1 V while gate falls from vin + vdda} 1210 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -870 0 0 {name=M5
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
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l23 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1480 -870 0 0 {name=l24 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1520 -840 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l26 sig_type=std_logic lab=vss}
T {boost while phi is high} 160 -750 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -640 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 220 -640 0 1 {name=l30 sig_type=std_logic lab=top}
T {1.2 kohm into 65 fF, 80 ps rise} 170 -595 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 460 -640 0 0 {name=M7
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -670 0 1 {name=l31 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 440 -640 0 0 {name=l32 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 480 -610 0 1 {name=l33 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l34 sig_type=std_logic lab=bottom}
T {puts vin under the capacitor. own p-well on bottom, so gate-bulk is the boost alone} 430 -595 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 720 -640 0 0 {name=M8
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
C {devices/lab_pin.sym} 740 -670 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l36 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l37 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 980 -640 0 0 {name=M9
W=0.42
L=0.3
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
C {devices/lab_pin.sym} 1000 -670 0 1 {name=l39 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 960 -640 0 0 {name=l40 sig_type=std_logic lab=phi}
C {devices/lab_pin.sym} 1000 -610 0 1 {name=l41 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l42 sig_type=std_logic lab=vss}
T {kick: pulls pgate to bottom before gate rises. weak, with Cp, so that gate charges over some 0.3 ns} 950 -595 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -640 0 0 {name=M10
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
C {devices/lab_pin.sym} 1260 -670 0 1 {name=l43 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 -640 0 0 {name=l44 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1260 -610 0 1 {name=l45 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1260 -640 0 1 {name=l46 sig_type=std_logic lab=bottom}
T {own p-well on bottom} 1210 -595 0 0 0.2 0.2 {layer=4}
T {hold the bottom plate while gate charges} 160 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -410 0 0 {name=M13n
W=0.42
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
C {devices/lab_pin.sym} 220 -440 0 1 {name=l47 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l48 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -410 0 0 {name=M13p
W=0.84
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
C {devices/lab_pin.sym} 480 -440 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l52 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 480 -380 0 1 {name=l53 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 -410 0 0 {name=M14n
W=0.42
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
C {devices/lab_pin.sym} 740 -440 0 1 {name=l55 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l56 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 -410 0 0 {name=M14p
W=0.84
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
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 960 -410 0 0 {name=l60 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l61 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {two slow inverters, hold follows phib some 0.7 ns late} 170 -365 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -410 0 0 {name=M2b
W=8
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
C {devices/lab_pin.sym} 1260 -440 0 1 {name=l63 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l64 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1260 -380 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -410 0 1 {name=l66 sig_type=std_logic lab=vss}
T {w 8: bottom must stay within 60 mV of ground while gate takes its charge from top, or M9 sees phi plus the dip} 1210 -365 0 0 0.2 0.2 {layer=4}
T {delay, pgate and well loads} 160 -290 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=Cd model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l67 sig_type=std_logic lab=phid}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -200 0 0 {name=Ch model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -230 0 1 {name=l69 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l70 sig_type=std_logic lab=vss}
T {about 70 fF each. hold must stay up until gate has risen, also under the slower phi1 of the clock generator} 170 -155 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -200 0 0 {name=Cp model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l71 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l72 sig_type=std_logic lab=vss}
T {about 20 fF, slows the fall of pgate with M9} 690 -155 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -200 0 0 {name=Cwb model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -230 0 1 {name=l73 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {estimate, p-well of M7 and M10 to deep n-well on vdda, 20 fF} 950 -155 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -200 0 0 {name=Cwr model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -230 0 1 {name=l75 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1240 -170 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {estimate, p-well of M4 to deep n-well on vdda, 10 fF} 1210 -155 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -410 0 0 {name=M5b
W=8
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
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l77 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 1480 -410 0 0 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -410 0 1 {name=l80 sig_type=std_logic lab=vss}
T {with M5c, holds gate low against the comparators' kick on vin, which reaches gate through the switches' gate-bulk capacitance. on only while phib and hold are both high. M5c sits on release, so that M5b does not couple the rise of release into hold} 1470 -365 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -410 0 0 {name=M5c
W=8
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
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l81 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1740 -410 0 0 {name=l82 sig_type=std_logic lab=phib}
C {devices/lab_pin.sym} 1780 -380 0 1 {name=l83 sig_type=std_logic lab=keep}
C {devices/lab_pin.sym} 1780 -410 0 1 {name=l84 sig_type=std_logic lab=vss}
