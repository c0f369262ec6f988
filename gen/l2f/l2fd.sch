v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l2fd: symmetric low-swing to full-swing complementary clocks (dual edge)} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {opin.sym} -400 80 0 0 {name=p2 lab=ck}
C {opin.sym} -400 120 0 0 {name=p3 lab=ckb}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1A_D lab=xa}
C {lab_pin.sym} -20 0 0 1 {name=l_N1A_G lab=inn}
C {lab_pin.sym} 20 30 0 0 {name=l_N1A_S lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l_N1A_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MN2A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_N2A_D lab=da}
C {lab_pin.sym} 200 0 0 1 {name=l_N2A_G lab=inp}
C {lab_pin.sym} 240 30 0 0 {name=l_N2A_S lab=s}
C {lab_pin.sym} 240 0 0 0 {name=l_N2A_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MPDA W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_PDA_D lab=da}
C {lab_pin.sym} 420 0 0 1 {name=l_PDA_G lab=da}
C {lab_pin.sym} 460 30 0 0 {name=l_PDA_S lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_PDA_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MPMA W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_PMA_D lab=xa}
C {lab_pin.sym} 640 0 0 1 {name=l_PMA_G lab=da}
C {lab_pin.sym} 680 30 0 0 {name=l_PMA_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_PMA_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_N1B_D lab=xb}
C {lab_pin.sym} 860 0 0 1 {name=l_N1B_G lab=inp}
C {lab_pin.sym} 900 30 0 0 {name=l_N1B_S lab=s}
C {lab_pin.sym} 900 0 0 0 {name=l_N1B_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MN2B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_N2B_D lab=db}
C {lab_pin.sym} 1080 0 0 1 {name=l_N2B_G lab=inn}
C {lab_pin.sym} 1120 30 0 0 {name=l_N2B_S lab=s}
C {lab_pin.sym} 1120 0 0 0 {name=l_N2B_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPDB W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_PDB_D lab=db}
C {lab_pin.sym} -20 160 0 1 {name=l_PDB_G lab=db}
C {lab_pin.sym} 20 190 0 0 {name=l_PDB_S lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l_PDB_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 160 0 0 {name=MPMB W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_PMB_D lab=xb}
C {lab_pin.sym} 200 160 0 1 {name=l_PMB_G lab=db}
C {lab_pin.sym} 240 190 0 0 {name=l_PMB_S lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l_PMB_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MNT W=0.42 L=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_NT_D lab=s}
C {lab_pin.sym} 420 160 0 1 {name=l_NT_G lab=vdd}
C {lab_pin.sym} 460 190 0 0 {name=l_NT_S lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l_NT_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 160 0 0 {name=MS1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_S1_D lab=lb}
C {lab_pin.sym} 640 160 0 1 {name=l_S1_G lab=xa}
C {lab_pin.sym} 680 190 0 0 {name=l_S1_S lab=sa}
C {lab_pin.sym} 680 160 0 0 {name=l_S1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 160 0 0 {name=MS2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l_S2_D lab=sa}
C {lab_pin.sym} 860 160 0 1 {name=l_S2_G lab=ea}
C {lab_pin.sym} 900 190 0 0 {name=l_S2_S lab=vss}
C {lab_pin.sym} 900 160 0 0 {name=l_S2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=MR1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l_R1_D lab=la}
C {lab_pin.sym} 1080 160 0 1 {name=l_R1_G lab=xb}
C {lab_pin.sym} 1120 190 0 0 {name=l_R1_S lab=sb}
C {lab_pin.sym} 1120 160 0 0 {name=l_R1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MR2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_R2_D lab=sb}
C {lab_pin.sym} -20 320 0 1 {name=l_R2_G lab=eb}
C {lab_pin.sym} 20 350 0 0 {name=l_R2_S lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l_R2_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 320 0 0 {name=MEA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l_EA1_D lab=ea1}
C {lab_pin.sym} 200 320 0 1 {name=l_EA1_G lab=xa}
C {lab_pin.sym} 240 350 0 0 {name=l_EA1_S lab=vdd}
C {lab_pin.sym} 240 320 0 0 {name=l_EA1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 320 0 0 {name=MEA2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l_EA2_D lab=ea}
C {lab_pin.sym} 420 320 0 1 {name=l_EA2_G lab=la}
C {lab_pin.sym} 460 350 0 0 {name=l_EA2_S lab=ea1}
C {lab_pin.sym} 460 320 0 0 {name=l_EA2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 320 0 0 {name=MEA3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 290 0 0 {name=l_EA3_D lab=ea}
C {lab_pin.sym} 640 320 0 1 {name=l_EA3_G lab=la}
C {lab_pin.sym} 680 350 0 0 {name=l_EA3_S lab=vss}
C {lab_pin.sym} 680 320 0 0 {name=l_EA3_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 320 0 0 {name=MEB1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l_EB1_D lab=eb1}
C {lab_pin.sym} 860 320 0 1 {name=l_EB1_G lab=xb}
C {lab_pin.sym} 900 350 0 0 {name=l_EB1_S lab=vdd}
C {lab_pin.sym} 900 320 0 0 {name=l_EB1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 320 0 0 {name=MEB2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l_EB2_D lab=eb}
C {lab_pin.sym} 1080 320 0 1 {name=l_EB2_G lab=lb}
C {lab_pin.sym} 1120 350 0 0 {name=l_EB2_S lab=eb1}
C {lab_pin.sym} 1120 320 0 0 {name=l_EB2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MEB3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_EB3_D lab=eb}
C {lab_pin.sym} -20 480 0 1 {name=l_EB3_G lab=lb}
C {lab_pin.sym} 20 510 0 0 {name=l_EB3_S lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l_EB3_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 480 0 0 {name=ML1P W=0.63 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l_L1P_D lab=lb}
C {lab_pin.sym} 200 480 0 1 {name=l_L1P_G lab=la}
C {lab_pin.sym} 240 510 0 0 {name=l_L1P_S lab=vdd}
C {lab_pin.sym} 240 480 0 0 {name=l_L1P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 480 0 0 {name=ML1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 450 0 0 {name=l_L1N_D lab=lb}
C {lab_pin.sym} 420 480 0 1 {name=l_L1N_G lab=la}
C {lab_pin.sym} 460 510 0 0 {name=l_L1N_S lab=vss}
C {lab_pin.sym} 460 480 0 0 {name=l_L1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 480 0 0 {name=ML2P W=0.63 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 450 0 0 {name=l_L2P_D lab=la}
C {lab_pin.sym} 640 480 0 1 {name=l_L2P_G lab=lb}
C {lab_pin.sym} 680 510 0 0 {name=l_L2P_S lab=vdd}
C {lab_pin.sym} 680 480 0 0 {name=l_L2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 480 0 0 {name=ML2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l_L2N_D lab=la}
C {lab_pin.sym} 860 480 0 1 {name=l_L2N_G lab=lb}
C {lab_pin.sym} 900 510 0 0 {name=l_L2N_S lab=vss}
C {lab_pin.sym} 900 480 0 0 {name=l_L2N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=MU1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 0 {name=l_U1P_D lab=ua}
C {lab_pin.sym} 1080 480 0 1 {name=l_U1P_G lab=la}
C {lab_pin.sym} 1120 510 0 0 {name=l_U1P_S lab=vdd}
C {lab_pin.sym} 1120 480 0 0 {name=l_U1P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MU1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_U1N_D lab=ua}
C {lab_pin.sym} -20 640 0 1 {name=l_U1N_G lab=la}
C {lab_pin.sym} 20 670 0 0 {name=l_U1N_S lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l_U1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 640 0 0 {name=MU2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l_U2P_D lab=ub}
C {lab_pin.sym} 200 640 0 1 {name=l_U2P_G lab=lb}
C {lab_pin.sym} 240 670 0 0 {name=l_U2P_S lab=vdd}
C {lab_pin.sym} 240 640 0 0 {name=l_U2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 640 0 0 {name=MU2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 610 0 0 {name=l_U2N_D lab=ub}
C {lab_pin.sym} 420 640 0 1 {name=l_U2N_G lab=lb}
C {lab_pin.sym} 460 670 0 0 {name=l_U2N_S lab=vss}
C {lab_pin.sym} 460 640 0 0 {name=l_U2N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 640 0 0 {name=MO1P W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 610 0 0 {name=l_O1P_D lab=ck}
C {lab_pin.sym} 640 640 0 1 {name=l_O1P_G lab=ua}
C {lab_pin.sym} 680 670 0 0 {name=l_O1P_S lab=vdd}
C {lab_pin.sym} 680 640 0 0 {name=l_O1P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 640 0 0 {name=MO1N W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l_O1N_D lab=ck}
C {lab_pin.sym} 860 640 0 1 {name=l_O1N_G lab=ua}
C {lab_pin.sym} 900 670 0 0 {name=l_O1N_S lab=vss}
C {lab_pin.sym} 900 640 0 0 {name=l_O1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 640 0 0 {name=MO2P W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=l_O2P_D lab=ckb}
C {lab_pin.sym} 1080 640 0 1 {name=l_O2P_G lab=ub}
C {lab_pin.sym} 1120 670 0 0 {name=l_O2P_S lab=vdd}
C {lab_pin.sym} 1120 640 0 0 {name=l_O2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MO2N W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l_O2N_D lab=ckb}
C {lab_pin.sym} -20 800 0 1 {name=l_O2N_G lab=ub}
C {lab_pin.sym} 20 830 0 0 {name=l_O2N_S lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l_O2N_B lab=vss}
