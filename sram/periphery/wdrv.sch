v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wdrv: write driver: while wen is high, d = 1 pulls blb to vss (cell q = 1), d = 0 pulls bl} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -100 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -100 60 0 0 {name=p3 lab=d}
C {ipin.sym} -100 90 0 0 {name=p4 lab=db}
C {ipin.sym} -100 120 0 0 {name=p5 lab=wen}
C {iopin.sym} -100 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=xl1
W=1.5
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
C {lab_pin.sym} 220 70 0 1 {name=lxl1_220_70 sig_type=std_logic lab=bl}
C {lab_pin.sym} 220 130 0 1 {name=lxl1_220_130 sig_type=std_logic lab=ml}
C {lab_pin.sym} 220 100 0 1 {name=lxl1_220_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=lxl1_180_100 sig_type=std_logic lab=wen}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=xl2
W=1.5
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
C {lab_pin.sym} 520 70 0 1 {name=lxl2_520_70 sig_type=std_logic lab=ml}
C {lab_pin.sym} 520 130 0 1 {name=lxl2_520_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=lxl2_520_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=lxl2_480_100 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=xr1
W=1.5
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
C {lab_pin.sym} 820 70 0 1 {name=lxr1_820_70 sig_type=std_logic lab=blb}
C {lab_pin.sym} 820 130 0 1 {name=lxr1_820_130 sig_type=std_logic lab=mr}
C {lab_pin.sym} 820 100 0 1 {name=lxr1_820_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=lxr1_780_100 sig_type=std_logic lab=wen}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=xr2
W=1.5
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
C {lab_pin.sym} 1120 70 0 1 {name=lxr2_1120_70 sig_type=std_logic lab=mr}
C {lab_pin.sym} 1120 130 0 1 {name=lxr2_1120_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=lxr2_1120_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 100 0 0 {name=lxr2_1080_100 sig_type=std_logic lab=d}
