v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcell_bias: replica half cell + 5-transistor OTA (pfet lvt input) sets vbn so that rep = vbp} -400 -300 0 0 0.3 0.3 {}
T {MA0: tail, gate at vss (long L); MCB: nfet_01v8 MOS cap on vbn (compensation/decoupling)} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=vbp}
C {opin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR1 W=1.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MR1_D lab=rep}
C {lab_pin.sym} -20 0 0 1 {name=l_MR1_G lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l_MR1_S lab=rtail}
C {lab_pin.sym} 20 0 0 0 {name=l_MR1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MRT W=4.8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_MRT_D lab=rtail}
C {lab_pin.sym} 200 0 0 1 {name=l_MRT_G lab=vbn}
C {lab_pin.sym} 240 30 0 0 {name=l_MRT_S lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l_MRT_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 0 0 0 {name=MRL1 W=3.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l_MRL1_D lab=rep}
C {lab_pin.sym} 420 0 0 1 {name=l_MRL1_G lab=rep}
C {lab_pin.sym} 460 -30 0 0 {name=l_MRL1_S lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_MRL1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MRL2 W=3.2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l_MRL2_D lab=rep}
C {lab_pin.sym} 640 0 0 1 {name=l_MRL2_G lab=vbp}
C {lab_pin.sym} 680 -30 0 0 {name=l_MRL2_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_MRL2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=MA0 W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l_MA0_D lab=atail}
C {lab_pin.sym} 860 0 0 1 {name=l_MA0_G lab=vss}
C {lab_pin.sym} 900 -30 0 0 {name=l_MA0_S lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l_MA0_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MA1 W=4.0 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l_MA1_D lab=ax}
C {lab_pin.sym} 1080 0 0 1 {name=l_MA1_G lab=rep}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MA1_S lab=atail}
C {lab_pin.sym} 1120 0 0 0 {name=l_MA1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MA2 W=4.0 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MA2_D lab=vbn}
C {lab_pin.sym} -20 160 0 1 {name=l_MA2_G lab=vbp}
C {lab_pin.sym} 20 130 0 0 {name=l_MA2_S lab=atail}
C {lab_pin.sym} 20 160 0 0 {name=l_MA2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MA3 W=2.0 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_MA3_D lab=ax}
C {lab_pin.sym} 200 160 0 1 {name=l_MA3_G lab=ax}
C {lab_pin.sym} 240 190 0 0 {name=l_MA3_S lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l_MA3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MA4 W=2.0 L=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_MA4_D lab=vbn}
C {lab_pin.sym} 420 160 0 1 {name=l_MA4_G lab=ax}
C {lab_pin.sym} 460 190 0 0 {name=l_MA4_S lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l_MA4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=MCB W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_MCB_D lab=vss}
C {lab_pin.sym} 640 160 0 1 {name=l_MCB_G lab=vbn}
C {lab_pin.sym} 680 190 0 0 {name=l_MCB_S lab=vss}
C {lab_pin.sym} 680 160 0 0 {name=l_MCB_B lab=vss}
