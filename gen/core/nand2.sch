v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2: y = not(a and b); series nfet_01v8 0.84/0.15, parallel pfet_01v8_lvt 1.26/0.35 (pointer decode)} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=a}
C {ipin.sym} -400 40 0 0 {name=p1 lab=b}
C {opin.sym} -400 80 0 0 {name=p2 lab=y}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MNA_D lab=y}
C {lab_pin.sym} -20 0 0 1 {name=l_MNA_G lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_MNA_S lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l_MNA_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MNB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_MNB_D lab=n1}
C {lab_pin.sym} 200 0 0 1 {name=l_MNB_G lab=b}
C {lab_pin.sym} 240 30 0 0 {name=l_MNB_S lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l_MNB_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MPA W=1.26 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l_MPA_D lab=y}
C {lab_pin.sym} 420 0 0 1 {name=l_MPA_G lab=a}
C {lab_pin.sym} 460 -30 0 0 {name=l_MPA_S lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_MPA_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPB W=1.26 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l_MPB_D lab=y}
C {lab_pin.sym} 640 0 0 1 {name=l_MPB_G lab=b}
C {lab_pin.sym} 680 -30 0 0 {name=l_MPB_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_MPB_B lab=vdd}
