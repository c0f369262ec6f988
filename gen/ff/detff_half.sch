v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detff_half: half of the dual-edge TFF: C2MOS latch + output drivers} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=d}
C {ipin.sym} -400 40 0 0 {name=p1 lab=c1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=c2}
C {opin.sym} -400 120 0 0 {name=p3 lab=q}
C {opin.sym} -400 160 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ML1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_L1P_D lab=l1}
C {lab_pin.sym} -20 0 0 1 {name=l_L1P_G lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l_L1P_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_L1P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=ML2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_L2P_D lab=x}
C {lab_pin.sym} 200 0 0 1 {name=l_L2P_G lab=c1}
C {lab_pin.sym} 240 30 0 0 {name=l_L2P_S lab=l1}
C {lab_pin.sym} 240 0 0 0 {name=l_L2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=ML2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_L2N_D lab=x}
C {lab_pin.sym} 420 0 0 1 {name=l_L2N_G lab=c2}
C {lab_pin.sym} 460 30 0 0 {name=l_L2N_S lab=l2}
C {lab_pin.sym} 460 0 0 0 {name=l_L2N_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=ML1N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_L1N_D lab=l2}
C {lab_pin.sym} 640 0 0 1 {name=l_L1N_G lab=d}
C {lab_pin.sym} 680 30 0 0 {name=l_L1N_S lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l_L1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_IP_D lab=xb}
C {lab_pin.sym} 860 0 0 1 {name=l_IP_G lab=x}
C {lab_pin.sym} 900 30 0 0 {name=l_IP_S lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l_IP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_IN_D lab=xb}
C {lab_pin.sym} 1080 0 0 1 {name=l_IN_G lab=x}
C {lab_pin.sym} 1120 30 0 0 {name=l_IN_S lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l_IN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MF1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_F1P_D lab=f1}
C {lab_pin.sym} -20 160 0 1 {name=l_F1P_G lab=xb}
C {lab_pin.sym} 20 190 0 0 {name=l_F1P_S lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l_F1P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 160 0 0 {name=MF2P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_F2P_D lab=x}
C {lab_pin.sym} 200 160 0 1 {name=l_F2P_G lab=c2}
C {lab_pin.sym} 240 190 0 0 {name=l_F2P_S lab=f1}
C {lab_pin.sym} 240 160 0 0 {name=l_F2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MF2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_F2N_D lab=x}
C {lab_pin.sym} 420 160 0 1 {name=l_F2N_G lab=c1}
C {lab_pin.sym} 460 190 0 0 {name=l_F2N_S lab=f2}
C {lab_pin.sym} 460 160 0 0 {name=l_F2N_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=MF1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_F1N_D lab=f2}
C {lab_pin.sym} 640 160 0 1 {name=l_F1N_G lab=xb}
C {lab_pin.sym} 680 190 0 0 {name=l_F1N_S lab=vss}
C {lab_pin.sym} 680 160 0 0 {name=l_F1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 160 0 0 {name=MQ1P W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l_Q1P_D lab=q1}
C {lab_pin.sym} 860 160 0 1 {name=l_Q1P_G lab=x}
C {lab_pin.sym} 900 190 0 0 {name=l_Q1P_S lab=vdd}
C {lab_pin.sym} 900 160 0 0 {name=l_Q1P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=MQ2P W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l_Q2P_D lab=q}
C {lab_pin.sym} 1080 160 0 1 {name=l_Q2P_G lab=c2}
C {lab_pin.sym} 1120 190 0 0 {name=l_Q2P_S lab=q1}
C {lab_pin.sym} 1120 160 0 0 {name=l_Q2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MQ2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_Q2N_D lab=q}
C {lab_pin.sym} -20 320 0 1 {name=l_Q2N_G lab=c1}
C {lab_pin.sym} 20 350 0 0 {name=l_Q2N_S lab=q2}
C {lab_pin.sym} 20 320 0 0 {name=l_Q2N_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 320 0 0 {name=MQ1N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l_Q1N_D lab=q2}
C {lab_pin.sym} 200 320 0 1 {name=l_Q1N_G lab=x}
C {lab_pin.sym} 240 350 0 0 {name=l_Q1N_S lab=vss}
C {lab_pin.sym} 240 320 0 0 {name=l_Q1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 320 0 0 {name=MR1P W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l_R1P_D lab=r1}
C {lab_pin.sym} 420 320 0 1 {name=l_R1P_G lab=xb}
C {lab_pin.sym} 460 350 0 0 {name=l_R1P_S lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l_R1P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 320 0 0 {name=MR2P W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 290 0 0 {name=l_R2P_D lab=qb}
C {lab_pin.sym} 640 320 0 1 {name=l_R2P_G lab=c2}
C {lab_pin.sym} 680 350 0 0 {name=l_R2P_S lab=r1}
C {lab_pin.sym} 680 320 0 0 {name=l_R2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 320 0 0 {name=MR2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l_R2N_D lab=qb}
C {lab_pin.sym} 860 320 0 1 {name=l_R2N_G lab=c1}
C {lab_pin.sym} 900 350 0 0 {name=l_R2N_S lab=r2}
C {lab_pin.sym} 900 320 0 0 {name=l_R2N_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=MR1N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l_R1N_D lab=r2}
C {lab_pin.sym} 1080 320 0 1 {name=l_R1N_G lab=xb}
C {lab_pin.sym} 1120 350 0 0 {name=l_R1N_S lab=vss}
C {lab_pin.sym} 1120 320 0 0 {name=l_R1N_B lab=vss}
