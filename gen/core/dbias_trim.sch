v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dbias_trim: dcell_bias replica + OTA (vbn such that the replica low level = vbp = vctl)} -400 -300 0 0 0.3 0.3 {}
T {MS0..MS4: replica tail segments, W/L 0.1, 0.2, 0.4, 0.8, 1.6 (x 1/1 um), switched by MW<k> = trim<k>} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vbp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=trim0}
C {ipin.sym} -400 80 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 120 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 160 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 200 0 0 {name=p5 lab=trim4}
C {opin.sym} -400 240 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MR1_D lab=rep}
C {lab_pin.sym} -20 0 0 1 {name=l_MR1_G lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l_MR1_S lab=rtail}
C {lab_pin.sym} 20 0 0 0 {name=l_MR1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MRT W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_MRT_D lab=rtail}
C {lab_pin.sym} 200 0 0 1 {name=l_MRT_G lab=vbn}
C {lab_pin.sym} 240 30 0 0 {name=l_MRT_S lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l_MRT_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MRL1 W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l_MRL1_D lab=rep}
C {lab_pin.sym} 420 0 0 1 {name=l_MRL1_G lab=rep}
C {lab_pin.sym} 460 -30 0 0 {name=l_MRL1_S lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_MRL1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MRL2 W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l_MRL2_D lab=rep}
C {lab_pin.sym} 640 0 0 1 {name=l_MRL2_G lab=vbp}
C {lab_pin.sym} 680 -30 0 0 {name=l_MRL2_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_MRL2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MRC W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_MRC_D lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l_MRC_G lab=rep}
C {lab_pin.sym} 900 30 0 0 {name=l_MRC_S lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l_MRC_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MA0 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l_MA0_D lab=atail}
C {lab_pin.sym} 1080 0 0 1 {name=l_MA0_G lab=vss}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MA0_S lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l_MA0_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MA1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MA1_D lab=ax}
C {lab_pin.sym} -20 160 0 1 {name=l_MA1_G lab=rep}
C {lab_pin.sym} 20 130 0 0 {name=l_MA1_S lab=atail}
C {lab_pin.sym} 20 160 0 0 {name=l_MA1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 160 0 0 {name=MA2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=l_MA2_D lab=vbn}
C {lab_pin.sym} 200 160 0 1 {name=l_MA2_G lab=vbp}
C {lab_pin.sym} 240 130 0 0 {name=l_MA2_S lab=atail}
C {lab_pin.sym} 240 160 0 0 {name=l_MA2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MA3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_MA3_D lab=ax}
C {lab_pin.sym} 420 160 0 1 {name=l_MA3_G lab=ax}
C {lab_pin.sym} 460 190 0 0 {name=l_MA3_S lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l_MA3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=MA4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_MA4_D lab=vbn}
C {lab_pin.sym} 640 160 0 1 {name=l_MA4_G lab=ax}
C {lab_pin.sym} 680 190 0 0 {name=l_MA4_S lab=vss}
C {lab_pin.sym} 680 160 0 0 {name=l_MA4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MCB W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l_MCB_D lab=vss}
C {lab_pin.sym} 860 160 0 1 {name=l_MCB_G lab=vbn}
C {lab_pin.sym} 900 190 0 0 {name=l_MCB_S lab=vss}
C {lab_pin.sym} 900 160 0 0 {name=l_MCB_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=MS0 W=0.42 L=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 130 0 0 {name=l_MS0_D lab=rtail}
C {lab_pin.sym} 1080 160 0 1 {name=l_MS0_G lab=vbn}
C {lab_pin.sym} 1120 190 0 0 {name=l_MS0_S lab=r0}
C {lab_pin.sym} 1120 160 0 0 {name=l_MS0_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MW0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MW0_D lab=r0}
C {lab_pin.sym} -20 320 0 1 {name=l_MW0_G lab=trim0}
C {lab_pin.sym} 20 350 0 0 {name=l_MW0_S lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l_MW0_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 320 0 0 {name=MS1 W=0.42 L=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l_MS1_D lab=rtail}
C {lab_pin.sym} 200 320 0 1 {name=l_MS1_G lab=vbn}
C {lab_pin.sym} 240 350 0 0 {name=l_MS1_S lab=r1}
C {lab_pin.sym} 240 320 0 0 {name=l_MS1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=MW1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 290 0 0 {name=l_MW1_D lab=r1}
C {lab_pin.sym} 420 320 0 1 {name=l_MW1_G lab=trim1}
C {lab_pin.sym} 460 350 0 0 {name=l_MW1_S lab=vss}
C {lab_pin.sym} 460 320 0 0 {name=l_MW1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 320 0 0 {name=MS2 W=0.42 L=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 290 0 0 {name=l_MS2_D lab=rtail}
C {lab_pin.sym} 640 320 0 1 {name=l_MS2_G lab=vbn}
C {lab_pin.sym} 680 350 0 0 {name=l_MS2_S lab=r2}
C {lab_pin.sym} 680 320 0 0 {name=l_MS2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=MW2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l_MW2_D lab=r2}
C {lab_pin.sym} 860 320 0 1 {name=l_MW2_G lab=trim2}
C {lab_pin.sym} 900 350 0 0 {name=l_MW2_S lab=vss}
C {lab_pin.sym} 900 320 0 0 {name=l_MW2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=MS3 W=0.84 L=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l_MS3_D lab=rtail}
C {lab_pin.sym} 1080 320 0 1 {name=l_MS3_G lab=vbn}
C {lab_pin.sym} 1120 350 0 0 {name=l_MS3_S lab=r3}
C {lab_pin.sym} 1120 320 0 0 {name=l_MS3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MW3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MW3_D lab=r3}
C {lab_pin.sym} -20 480 0 1 {name=l_MW3_G lab=trim3}
C {lab_pin.sym} 20 510 0 0 {name=l_MW3_S lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l_MW3_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 480 0 0 {name=MS4 W=1.68 L=1.05 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l_MS4_D lab=rtail}
C {lab_pin.sym} 200 480 0 1 {name=l_MS4_G lab=vbn}
C {lab_pin.sym} 240 510 0 0 {name=l_MS4_S lab=r4}
C {lab_pin.sym} 240 480 0 0 {name=l_MS4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 480 0 0 {name=MW4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 450 0 0 {name=l_MW4_D lab=r4}
C {lab_pin.sym} 420 480 0 1 {name=l_MW4_G lab=trim4}
C {lab_pin.sym} 460 510 0 0 {name=l_MW4_S lab=vss}
C {lab_pin.sym} 460 480 0 0 {name=l_MW4_B lab=vss}
