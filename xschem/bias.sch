v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -250 -1400 0 0 {name=p1 lab=pbias}
C {devices/iopin.sym} -250 -1370 0 0 {name=p2 lab=vdda}
C {devices/iopin.sym} -250 -1340 0 0 {name=p3 lab=vss}
T {constant-gm core} 160 -1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=M1
W=5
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
C {devices/lab_pin.sym} 220 -1130 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -1100 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -1070 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 -1100 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {20 uA at 4 uA/um} 170 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1100 0 0 {name=M2
W=5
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
C {devices/lab_pin.sym} 480 -1130 0 1 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 440 -1100 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -1070 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -1100 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 -1100 0 0 {name=M3
W=4
L=1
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
C {devices/lab_pin.sym} 740 -1130 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 -1100 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 -1070 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -1100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {5 uA/um, vgs 0.78 V} 690 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1100 0 0 {name=M4
W=4
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -1130 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 -1100 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1000 -1070 0 1 {name=l15 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1000 -1100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four times M3, vgs 0.68 V} 950 -1055 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 1240 -1100 0 0 {name=R1
W=1
L=12
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -1130 0 1 {name=l17 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1240 -1070 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {4.3 kohm, 86 mV at 20 uA} 1210 -1055 0 0 0.2 0.2 {layer=4}
T {start-up} 160 -980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -870 0 0 {name=M5
W=0.42
L=10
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
C {devices/lab_pin.sym} 220 -900 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -870 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -840 0 1 {name=l22 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l23 sig_type=std_logic lab=vdda}
T {about 1.5 uA} 170 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 460 -870 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -900 0 1 {name=l24 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 440 -870 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 480 -840 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -870 0 1 {name=l27 sig_type=std_logic lab=vss}
T {holds kick low once nbias is up} 430 -825 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 -870 0 0 {name=M7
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -900 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 700 -870 0 0 {name=l29 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 740 -840 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -870 0 1 {name=l31 sig_type=std_logic lab=vss}
