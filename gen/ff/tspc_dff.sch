v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff: rising-edge TSPC D flip-flop (skew flop)} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=d}
C {ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {opin.sym} -400 80 0 0 {name=p2 lab=q}
C {opin.sym} -400 120 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_P1_D lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l_P1_G lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l_P1_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_P1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MP2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_P2_D lab=x}
C {lab_pin.sym} 200 0 0 1 {name=l_P2_G lab=clk}
C {lab_pin.sym} 240 30 0 0 {name=l_P2_S lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l_P2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_N1_D lab=x}
C {lab_pin.sym} 420 0 0 1 {name=l_N1_G lab=d}
C {lab_pin.sym} 460 30 0 0 {name=l_N1_S lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l_N1_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_P3_D lab=y}
C {lab_pin.sym} 640 0 0 1 {name=l_P3_G lab=clk}
C {lab_pin.sym} 680 30 0 0 {name=l_P3_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_P3_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_N2_D lab=y}
C {lab_pin.sym} 860 0 0 1 {name=l_N2_G lab=x}
C {lab_pin.sym} 900 30 0 0 {name=l_N2_S lab=b}
C {lab_pin.sym} 900 0 0 0 {name=l_N2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_N3_D lab=b}
C {lab_pin.sym} 1080 0 0 1 {name=l_N3_G lab=clk}
C {lab_pin.sym} 1120 30 0 0 {name=l_N3_S lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l_N3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP4 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_P4_D lab=qb}
C {lab_pin.sym} -20 160 0 1 {name=l_P4_G lab=y}
C {lab_pin.sym} 20 190 0 0 {name=l_P4_S lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l_P4_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_N4_D lab=qb}
C {lab_pin.sym} 200 160 0 1 {name=l_N4_G lab=clk}
C {lab_pin.sym} 240 190 0 0 {name=l_N4_S lab=c}
C {lab_pin.sym} 240 160 0 0 {name=l_N4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_N5_D lab=c}
C {lab_pin.sym} 420 160 0 1 {name=l_N5_G lab=y}
C {lab_pin.sym} 460 190 0 0 {name=l_N5_S lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l_N5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_ON_D lab=q}
C {lab_pin.sym} 640 160 0 1 {name=l_ON_G lab=qb}
C {lab_pin.sym} 680 190 0 0 {name=l_ON_S lab=vss}
C {lab_pin.sym} 680 160 0 0 {name=l_ON_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=MOP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l_OP_D lab=q}
C {lab_pin.sym} 860 160 0 1 {name=l_OP_G lab=qb}
C {lab_pin.sym} 900 190 0 0 {name=l_OP_S lab=vdd}
C {lab_pin.sym} 900 160 0 0 {name=l_OP_B lab=vdd}
