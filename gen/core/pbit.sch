v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pbit: pattern bit. Latch MN1/MP1/MN2/MP2 (q, qb), write MA1/MA2 from dl/dlb while we = 1,} -400 -300 0 0 0.3 0.3 {}
T {read: tri-state inverter col = not q while sel = 1 (selb = 0); select devices MRN1/MRP1 on the column} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=dl}
C {ipin.sym} -400 40 0 0 {name=p1 lab=dlb}
C {ipin.sym} -400 80 0 0 {name=p2 lab=we}
C {ipin.sym} -400 120 0 0 {name=p3 lab=sel}
C {ipin.sym} -400 160 0 0 {name=p4 lab=selb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=col}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MN1_D lab=q}
C {lab_pin.sym} -20 0 0 1 {name=l_MN1_G lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l_MN1_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MN1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l_MP1_D lab=q}
C {lab_pin.sym} 200 0 0 1 {name=l_MP1_G lab=qb}
C {lab_pin.sym} 240 -30 0 0 {name=l_MP1_S lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l_MP1_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_MN2_D lab=qb}
C {lab_pin.sym} 420 0 0 1 {name=l_MN2_G lab=q}
C {lab_pin.sym} 460 30 0 0 {name=l_MN2_S lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l_MN2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l_MP2_D lab=qb}
C {lab_pin.sym} 640 0 0 1 {name=l_MP2_G lab=q}
C {lab_pin.sym} 680 -30 0 0 {name=l_MP2_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_MP2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MA1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_MA1_D lab=q}
C {lab_pin.sym} 860 0 0 1 {name=l_MA1_G lab=we}
C {lab_pin.sym} 900 30 0 0 {name=l_MA1_S lab=dl}
C {lab_pin.sym} 900 0 0 0 {name=l_MA1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MA2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MA2_D lab=qb}
C {lab_pin.sym} 1080 0 0 1 {name=l_MA2_G lab=we}
C {lab_pin.sym} 1120 30 0 0 {name=l_MA2_S lab=dlb}
C {lab_pin.sym} 1120 0 0 0 {name=l_MA2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MRN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MRN1_D lab=col}
C {lab_pin.sym} -20 160 0 1 {name=l_MRN1_G lab=sel}
C {lab_pin.sym} 20 190 0 0 {name=l_MRN1_S lab=rn}
C {lab_pin.sym} 20 160 0 0 {name=l_MRN1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MRN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_MRN2_D lab=rn}
C {lab_pin.sym} 200 160 0 1 {name=l_MRN2_G lab=q}
C {lab_pin.sym} 240 190 0 0 {name=l_MRN2_S lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l_MRN2_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 160 0 0 {name=MRP1 W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l_MRP1_D lab=col}
C {lab_pin.sym} 420 160 0 1 {name=l_MRP1_G lab=selb}
C {lab_pin.sym} 460 130 0 0 {name=l_MRP1_S lab=rp}
C {lab_pin.sym} 460 160 0 0 {name=l_MRP1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 160 0 0 {name=MRP2 W=1.68 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l_MRP2_D lab=rp}
C {lab_pin.sym} 640 160 0 1 {name=l_MRP2_G lab=q}
C {lab_pin.sym} 680 130 0 0 {name=l_MRP2_S lab=vdd}
C {lab_pin.sym} 680 160 0 0 {name=l_MRP2_B lab=vdd}
