v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_hi: inverter, n 0.42/0.15, p 2.52/0.15 um} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {opin.sym} -100 30 0 0 {name=p2 lab=y}
C {iopin.sym} -100 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 90 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=xn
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
C {lab_pin.sym} 220 70 0 1 {name=lxn_220_70 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 130 0 1 {name=lxn_220_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=lxn_220_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=lxn_180_100 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=xp
W=2.52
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
C {lab_pin.sym} 520 130 0 1 {name=lxp_520_130 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 70 0 1 {name=lxp_520_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=lxp_520_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=lxp_480_100 sig_type=std_logic lab=a}
