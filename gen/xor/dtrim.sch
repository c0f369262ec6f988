v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dtrim: data element trim on the data cell output (dop/don); code 0 fastest, 7 slowest} -400 -300 0 0 0.3 0.3 {}
T {bit k: pfet lvt MOS cap 0.42 x {0: 0.4, 1: 0.8, 2: 1.6}, source/drain on dop and don, gate on trb k (inverter MIk):} -400 -340 0 0 0.3 0.3 {}
T {bit 1 -> gate at vss, channel inverted (gate cap on); bit 0 -> gate at vdd, only the p+ junction} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=tr0}
C {ipin.sym} -400 40 0 0 {name=p1 lab=tr1}
C {ipin.sym} -400 80 0 0 {name=p2 lab=tr2}
C {iopin.sym} -400 120 0 0 {name=p3 lab=dop}
C {iopin.sym} -400 160 0 0 {name=p4 lab=don}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI0P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MI0P_D lab=trb0}
C {lab_pin.sym} -20 0 0 1 {name=l_MI0P_G lab=tr0}
C {lab_pin.sym} 20 -30 0 0 {name=l_MI0P_S lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_MI0P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MI0N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_MI0N_D lab=trb0}
C {lab_pin.sym} 200 0 0 1 {name=l_MI0N_G lab=tr0}
C {lab_pin.sym} 240 30 0 0 {name=l_MI0N_S lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l_MI0N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MI1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l_MI1P_D lab=trb1}
C {lab_pin.sym} 420 0 0 1 {name=l_MI1P_G lab=tr1}
C {lab_pin.sym} 460 -30 0 0 {name=l_MI1P_S lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l_MI1P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_MI1N_D lab=trb1}
C {lab_pin.sym} 640 0 0 1 {name=l_MI1N_G lab=tr1}
C {lab_pin.sym} 680 30 0 0 {name=l_MI1N_S lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l_MI1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MI2P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 30 0 0 {name=l_MI2P_D lab=trb2}
C {lab_pin.sym} 860 0 0 1 {name=l_MI2P_G lab=tr2}
C {lab_pin.sym} 900 -30 0 0 {name=l_MI2P_S lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l_MI2P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MI2N_D lab=trb2}
C {lab_pin.sym} 1080 0 0 1 {name=l_MI2N_G lab=tr2}
C {lab_pin.sym} 1120 30 0 0 {name=l_MI2N_S lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l_MI2N_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MC0P W=0.42 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MC0P_D lab=dop}
C {lab_pin.sym} -20 160 0 1 {name=l_MC0P_G lab=trb0}
C {lab_pin.sym} 20 130 0 0 {name=l_MC0P_S lab=dop}
C {lab_pin.sym} 20 160 0 0 {name=l_MC0P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 160 0 0 {name=MC0N W=0.42 L=0.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=l_MC0N_D lab=don}
C {lab_pin.sym} 200 160 0 1 {name=l_MC0N_G lab=trb0}
C {lab_pin.sym} 240 130 0 0 {name=l_MC0N_S lab=don}
C {lab_pin.sym} 240 160 0 0 {name=l_MC0N_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 160 0 0 {name=MC1P W=0.42 L=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l_MC1P_D lab=dop}
C {lab_pin.sym} 420 160 0 1 {name=l_MC1P_G lab=trb1}
C {lab_pin.sym} 460 130 0 0 {name=l_MC1P_S lab=dop}
C {lab_pin.sym} 460 160 0 0 {name=l_MC1P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 160 0 0 {name=MC1N W=0.42 L=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l_MC1N_D lab=don}
C {lab_pin.sym} 640 160 0 1 {name=l_MC1N_G lab=trb1}
C {lab_pin.sym} 680 130 0 0 {name=l_MC1N_S lab=don}
C {lab_pin.sym} 680 160 0 0 {name=l_MC1N_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 160 0 0 {name=MC2P W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l_MC2P_D lab=dop}
C {lab_pin.sym} 860 160 0 1 {name=l_MC2P_G lab=trb2}
C {lab_pin.sym} 900 130 0 0 {name=l_MC2P_S lab=dop}
C {lab_pin.sym} 900 160 0 0 {name=l_MC2P_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 160 0 0 {name=MC2N W=0.42 L=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 190 0 0 {name=l_MC2N_D lab=don}
C {lab_pin.sym} 1080 160 0 1 {name=l_MC2N_G lab=trb2}
C {lab_pin.sym} 1120 130 0 0 {name=l_MC2N_S lab=don}
C {lab_pin.sym} 1120 160 0 0 {name=l_MC2N_B lab=vdd}
