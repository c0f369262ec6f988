v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l2f: low-swing differential to full-swing clock converter} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {opin.sym} -400 80 0 0 {name=p2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_D lab=out}
C {lab_pin.sym} -20 0 0 1 {name=l_N1_G lab=inn}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_S lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_N2_D lab=d}
C {lab_pin.sym} 200 0 0 1 {name=l_N2_G lab=inp}
C {lab_pin.sym} 240 30 0 0 {name=l_N2_S lab=s}
C {lab_pin.sym} 240 0 0 0 {name=l_N2_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MPD W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_PD_D lab=d}
C {lab_pin.sym} 420 0 0 1 {name=l_PD_G lab=d}
C {lab_pin.sym} 460 30 0 0 {name=l_PD_S lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_PD_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPM W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_PM_D lab=out}
C {lab_pin.sym} 640 0 0 1 {name=l_PM_G lab=d}
C {lab_pin.sym} 680 30 0 0 {name=l_PM_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_PM_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MNT W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_NT_D lab=s}
C {lab_pin.sym} 860 0 0 1 {name=l_NT_G lab=vdd}
C {lab_pin.sym} 900 30 0 0 {name=l_NT_S lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l_NT_B lab=vss}
