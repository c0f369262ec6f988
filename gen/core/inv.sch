v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv: nfet_01v8 0.42/0.15, pfet_01v8_lvt 0.84/0.35 (regular pfets are weak at ss/-20C, 1.4 V)} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=a}
C {opin.sym} -400 40 0 0 {name=p1 lab=y}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN_D lab=y}
C {lab_pin.sym} -20 0 0 1 {name=l_MN_G lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_MN_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MN_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 0 0 0 {name=MP W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l_MP_D lab=y}
C {lab_pin.sym} 200 0 0 1 {name=l_MP_G lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=l_MP_S lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l_MP_B lab=vdd}
