v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram_half: one inverter (PU, PD) and its pass gate PG. Sizing E (um): PD 0.42/0.15, PG 0.42/0.25, PU 0.42/0.15} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=xpu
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 1 {name=l_xpu_220_30 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -30 0 1 {name=l_xpu_220_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l_xpu_220_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l_xpu_180_0 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=xpd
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
C {lab_pin.sym} 220 120 0 1 {name=l_xpd_220_120 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 180 0 1 {name=l_xpd_220_180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l_xpd_220_150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l_xpd_180_150 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 450 80 0 0 {name=xpg
W=0.42
L=0.25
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
C {lab_pin.sym} 470 50 0 1 {name=l_xpg_470_50 sig_type=std_logic lab=bl}
C {lab_pin.sym} 470 110 0 1 {name=l_xpg_470_110 sig_type=std_logic lab=out}
C {lab_pin.sym} 470 80 0 1 {name=l_xpg_470_80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 80 0 0 {name=l_xpg_430_80 sig_type=std_logic lab=wl}
C {ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {iopin.sym} -100 30 0 0 {name=p2 lab=out}
C {iopin.sym} -100 60 0 0 {name=p3 lab=bl}
C {ipin.sym} -100 90 0 0 {name=p4 lab=wl}
C {iopin.sym} -100 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 150 0 0 {name=p6 lab=vss}
