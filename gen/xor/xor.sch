v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xor: current-steered differential XOR; pair A straight (b=0), pair B crossed (b=1); pairs 0.5/0.15} -400 -300 0 0 0.3 0.3 {}
T {MSA/MSB: tail select switches driven by full-swing b/bb; same symmetric loads as dcell} -400 -340 0 0 0.3 0.3 {}
T {MKA/MKB: nfet lvt 1.6/1.75 bleeds at vbn hold the unselected pair source near its on level} -400 -380 0 0 0.3 0.3 {}
T {MFA/MFB: nfet_01v8 MOS caps 2.1/0.15 (gate b on sa, gate bb on sb) kick the sources at a b edge} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ap}
C {ipin.sym} -400 40 0 0 {name=p1 lab=an}
C {ipin.sym} -400 80 0 0 {name=p2 lab=b}
C {ipin.sym} -400 120 0 0 {name=p3 lab=bb}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 240 0 0 {name=p6 lab=outp}
C {opin.sym} -400 280 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MA1_D lab=outn}
C {lab_pin.sym} -20 0 0 1 {name=l_MA1_G lab=ap}
C {lab_pin.sym} 20 30 0 0 {name=l_MA1_S lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l_MA1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MA2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_MA2_D lab=outp}
C {lab_pin.sym} 200 0 0 1 {name=l_MA2_G lab=an}
C {lab_pin.sym} 240 30 0 0 {name=l_MA2_S lab=sa}
C {lab_pin.sym} 240 0 0 0 {name=l_MA2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=MB1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_MB1_D lab=outp}
C {lab_pin.sym} 420 0 0 1 {name=l_MB1_G lab=ap}
C {lab_pin.sym} 460 30 0 0 {name=l_MB1_S lab=sb}
C {lab_pin.sym} 460 0 0 0 {name=l_MB1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=MB2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_MB2_D lab=outn}
C {lab_pin.sym} 640 0 0 1 {name=l_MB2_G lab=an}
C {lab_pin.sym} 680 30 0 0 {name=l_MB2_S lab=sb}
C {lab_pin.sym} 680 0 0 0 {name=l_MB2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=MSA W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_MSA_D lab=sa}
C {lab_pin.sym} 860 0 0 1 {name=l_MSA_G lab=bb}
C {lab_pin.sym} 900 30 0 0 {name=l_MSA_S lab=tail}
C {lab_pin.sym} 900 0 0 0 {name=l_MSA_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MSB W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MSB_D lab=sb}
C {lab_pin.sym} 1080 0 0 1 {name=l_MSB_G lab=b}
C {lab_pin.sym} 1120 30 0 0 {name=l_MSB_S lab=tail}
C {lab_pin.sym} 1120 0 0 0 {name=l_MSB_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MT W=2.4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MT_D lab=tail}
C {lab_pin.sym} -20 160 0 1 {name=l_MT_G lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l_MT_S lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l_MT_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 160 0 0 {name=MKA W=1.6 L=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_MKA_D lab=sa}
C {lab_pin.sym} 200 160 0 1 {name=l_MKA_G lab=vbn}
C {lab_pin.sym} 240 190 0 0 {name=l_MKA_S lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l_MKA_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 160 0 0 {name=MKB W=1.6 L=1.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_MKB_D lab=sb}
C {lab_pin.sym} 420 160 0 1 {name=l_MKB_G lab=vbn}
C {lab_pin.sym} 460 190 0 0 {name=l_MKB_S lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l_MKB_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=MFA W=2.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_MFA_D lab=sa}
C {lab_pin.sym} 640 160 0 1 {name=l_MFA_G lab=b}
C {lab_pin.sym} 680 190 0 0 {name=l_MFA_S lab=sa}
C {lab_pin.sym} 680 160 0 0 {name=l_MFA_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MFB W=2.1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l_MFB_D lab=sb}
C {lab_pin.sym} 860 160 0 1 {name=l_MFB_G lab=bb}
C {lab_pin.sym} 900 190 0 0 {name=l_MFB_S lab=sb}
C {lab_pin.sym} 900 160 0 0 {name=l_MFB_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 160 0 0 {name=ML1 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l_ML1_D lab=outn}
C {lab_pin.sym} 1080 160 0 1 {name=l_ML1_G lab=outn}
C {lab_pin.sym} 1120 130 0 0 {name=l_ML1_S lab=vdd}
C {lab_pin.sym} 1120 160 0 0 {name=l_ML1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=ML2 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l_ML2_D lab=outn}
C {lab_pin.sym} -20 320 0 1 {name=l_ML2_G lab=vbp}
C {lab_pin.sym} 20 290 0 0 {name=l_ML2_S lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l_ML2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 320 0 0 {name=ML3 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 350 0 0 {name=l_ML3_D lab=outp}
C {lab_pin.sym} 200 320 0 1 {name=l_ML3_G lab=outp}
C {lab_pin.sym} 240 290 0 0 {name=l_ML3_S lab=vdd}
C {lab_pin.sym} 240 320 0 0 {name=l_ML3_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 320 0 0 {name=ML4 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 350 0 0 {name=l_ML4_D lab=outp}
C {lab_pin.sym} 420 320 0 1 {name=l_ML4_G lab=vbp}
C {lab_pin.sym} 460 290 0 0 {name=l_ML4_S lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l_ML4_B lab=vdd}
