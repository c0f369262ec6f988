v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senseamp: StrongARM latch sense amplifier. se low: precharge outp, outn, x1, x2 to vdd. se high: tail on, input pair (inp, inn) discharges x1/x2, cross-coupled pair regenerates. inp > inn -> outp stays high, outn falls.} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=xtail
W=2.0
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
C {lab_pin.sym} 420 570 0 1 {name=l_xtail_420_570 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 630 0 1 {name=l_xtail_420_630 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l_xtail_420_600 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l_xtail_380_600 sig_type=std_logic lab=se}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=xin1
W=4.0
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
C {lab_pin.sym} 220 420 0 1 {name=l_xin1_220_420 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 480 0 1 {name=l_xin1_220_480 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 450 0 1 {name=l_xin1_220_450 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 450 0 0 {name=l_xin1_180_450 sig_type=std_logic lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=xin2
W=4.0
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
C {lab_pin.sym} 620 420 0 1 {name=l_xin2_620_420 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 480 0 1 {name=l_xin2_620_480 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 450 0 1 {name=l_xin2_620_450 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 450 0 0 {name=l_xin2_580_450 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=xn1
W=2.0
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
C {lab_pin.sym} 220 270 0 1 {name=l_xn1_220_270 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 330 0 1 {name=l_xn1_220_330 sig_type=std_logic lab=x1}
C {lab_pin.sym} 220 300 0 1 {name=l_xn1_220_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l_xn1_180_300 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=xn2
W=2.0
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
C {lab_pin.sym} 620 270 0 1 {name=l_xn2_620_270 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 330 0 1 {name=l_xn2_620_330 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 300 0 1 {name=l_xn2_620_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l_xn2_580_300 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=xp1
W=2.0
L=0.3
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
C {lab_pin.sym} 220 180 0 1 {name=l_xp1_220_180 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 120 0 1 {name=l_xp1_220_120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 150 0 1 {name=l_xp1_220_150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 150 0 0 {name=l_xp1_180_150 sig_type=std_logic lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=xp2
W=2.0
L=0.3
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
C {lab_pin.sym} 620 180 0 1 {name=l_xp2_620_180 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 120 0 1 {name=l_xp2_620_120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 150 0 1 {name=l_xp2_620_150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l_xp2_580_150 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=xpc1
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
C {lab_pin.sym} 920 30 0 1 {name=l_xpc1_920_30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 -30 0 1 {name=l_xpc1_920_-30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l_xpc1_920_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l_xpc1_880_0 sig_type=std_logic lab=se}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=xpc2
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
C {lab_pin.sym} 920 180 0 1 {name=l_xpc2_920_180 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 120 0 1 {name=l_xpc2_920_120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 150 0 1 {name=l_xpc2_920_150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 150 0 0 {name=l_xpc2_880_150 sig_type=std_logic lab=se}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=xpc3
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
C {lab_pin.sym} 920 330 0 1 {name=l_xpc3_920_330 sig_type=std_logic lab=x1}
C {lab_pin.sym} 920 270 0 1 {name=l_xpc3_920_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l_xpc3_920_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l_xpc3_880_300 sig_type=std_logic lab=se}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=xpc4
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
C {lab_pin.sym} 920 480 0 1 {name=l_xpc4_920_480 sig_type=std_logic lab=x2}
C {lab_pin.sym} 920 420 0 1 {name=l_xpc4_920_420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 450 0 1 {name=l_xpc4_920_450 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 450 0 0 {name=l_xpc4_880_450 sig_type=std_logic lab=se}
C {ipin.sym} -100 0 0 0 {name=p1 lab=se}
C {ipin.sym} -100 30 0 0 {name=p2 lab=inp}
C {ipin.sym} -100 60 0 0 {name=p3 lab=inn}
C {opin.sym} -100 90 0 0 {name=p4 lab=outp}
C {opin.sym} -100 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -100 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 180 0 0 {name=p7 lab=vss}
