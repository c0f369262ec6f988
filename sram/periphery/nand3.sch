v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3: NAND3, n 1.26/0.15 series, p 0.84/0.15 parallel} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {ipin.sym} -100 30 0 0 {name=p2 lab=b}
C {ipin.sym} -100 60 0 0 {name=p3 lab=c}
C {opin.sym} -100 90 0 0 {name=p4 lab=y}
C {iopin.sym} -100 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=xna
W=1.26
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
C {lab_pin.sym} 220 70 0 1 {name=lxna_220_70 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 130 0 1 {name=lxna_220_130 sig_type=std_logic lab=m1}
C {lab_pin.sym} 220 100 0 1 {name=lxna_220_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=lxna_180_100 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=xnb
W=1.26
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
C {lab_pin.sym} 520 70 0 1 {name=lxnb_520_70 sig_type=std_logic lab=m1}
C {lab_pin.sym} 520 130 0 1 {name=lxnb_520_130 sig_type=std_logic lab=m2}
C {lab_pin.sym} 520 100 0 1 {name=lxnb_520_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=lxnb_480_100 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=xnc
W=1.26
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
C {lab_pin.sym} 820 70 0 1 {name=lxnc_820_70 sig_type=std_logic lab=m2}
C {lab_pin.sym} 820 130 0 1 {name=lxnc_820_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=lxnc_820_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=lxnc_780_100 sig_type=std_logic lab=c}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=xpa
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
C {lab_pin.sym} 1120 130 0 1 {name=lxpa_1120_130 sig_type=std_logic lab=y}
C {lab_pin.sym} 1120 70 0 1 {name=lxpa_1120_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=lxpa_1120_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=lxpa_1080_100 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=xpb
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
C {lab_pin.sym} 1420 130 0 1 {name=lxpb_1420_130 sig_type=std_logic lab=y}
C {lab_pin.sym} 1420 70 0 1 {name=lxpb_1420_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 100 0 1 {name=lxpb_1420_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=lxpb_1380_100 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=xpc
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
C {lab_pin.sym} 1720 130 0 1 {name=lxpc_1720_130 sig_type=std_logic lab=y}
C {lab_pin.sym} 1720 70 0 1 {name=lxpc_1720_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=lxpc_1720_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=lxpc_1680_100 sig_type=std_logic lab=c}
