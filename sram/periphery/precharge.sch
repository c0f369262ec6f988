v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge: bitline precharge (two pfets to vdd) and equaliser (pfet bl-blb), on while pre_b is low} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -100 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -100 60 0 0 {name=p3 lab=pre_b}
C {iopin.sym} -100 90 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=xpl
W=1.0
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
C {lab_pin.sym} 220 130 0 1 {name=lxpl_220_130 sig_type=std_logic lab=bl}
C {lab_pin.sym} 220 70 0 1 {name=lxpl_220_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=lxpl_220_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=lxpl_180_100 sig_type=std_logic lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=xpr
W=1.0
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
C {lab_pin.sym} 520 130 0 1 {name=lxpr_520_130 sig_type=std_logic lab=blb}
C {lab_pin.sym} 520 70 0 1 {name=lxpr_520_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=lxpr_520_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=lxpr_480_100 sig_type=std_logic lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=xeq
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
C {lab_pin.sym} 820 130 0 1 {name=lxeq_820_130 sig_type=std_logic lab=bl}
C {lab_pin.sym} 820 70 0 1 {name=lxeq_820_70 sig_type=std_logic lab=blb}
C {lab_pin.sym} 820 100 0 1 {name=lxeq_820_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=lxeq_780_100 sig_type=std_logic lab=pre_b}
