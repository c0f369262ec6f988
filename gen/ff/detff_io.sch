v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detff_io: toggle input of the dual-edge TFF: d = t ? qb : q} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=t}
C {ipin.sym} -400 40 0 0 {name=p1 lab=q}
C {ipin.sym} -400 80 0 0 {name=p2 lab=qb}
C {opin.sym} -400 120 0 0 {name=p3 lab=d}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MITN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_ITN_D lab=tb}
C {lab_pin.sym} -20 0 0 1 {name=l_ITN_G lab=t}
C {lab_pin.sym} 20 30 0 0 {name=l_ITN_S lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_ITN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 0 0 0 {name=MITP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_ITP_D lab=tb}
C {lab_pin.sym} 200 0 0 1 {name=l_ITP_G lab=t}
C {lab_pin.sym} 240 30 0 0 {name=l_ITP_S lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l_ITP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MSQN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_SQN_D lab=nq}
C {lab_pin.sym} 420 0 0 1 {name=l_SQN_G lab=q}
C {lab_pin.sym} 460 30 0 0 {name=l_SQN_S lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l_SQN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MSQP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_SQP_D lab=nq}
C {lab_pin.sym} 640 0 0 1 {name=l_SQP_G lab=q}
C {lab_pin.sym} 680 30 0 0 {name=l_SQP_S lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l_SQP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MSBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_SBN_D lab=nqb}
C {lab_pin.sym} 860 0 0 1 {name=l_SBN_G lab=qb}
C {lab_pin.sym} 900 30 0 0 {name=l_SBN_S lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l_SBN_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MSBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_SBP_D lab=nqb}
C {lab_pin.sym} 1080 0 0 1 {name=l_SBP_G lab=qb}
C {lab_pin.sym} 1120 30 0 0 {name=l_SBP_S lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l_SBP_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MG1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_G1N_D lab=d}
C {lab_pin.sym} -20 160 0 1 {name=l_G1N_G lab=t}
C {lab_pin.sym} 20 190 0 0 {name=l_G1N_S lab=nq}
C {lab_pin.sym} 20 160 0 0 {name=l_G1N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 160 0 0 {name=MG1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l_G1P_D lab=d}
C {lab_pin.sym} 200 160 0 1 {name=l_G1P_G lab=tb}
C {lab_pin.sym} 240 190 0 0 {name=l_G1P_S lab=nq}
C {lab_pin.sym} 240 160 0 0 {name=l_G1P_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 160 0 0 {name=MG0N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l_G0N_D lab=d}
C {lab_pin.sym} 420 160 0 1 {name=l_G0N_G lab=tb}
C {lab_pin.sym} 460 190 0 0 {name=l_G0N_S lab=nqb}
C {lab_pin.sym} 460 160 0 0 {name=l_G0N_B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 160 0 0 {name=MG0P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 0 {name=l_G0P_D lab=d}
C {lab_pin.sym} 640 160 0 1 {name=l_G0P_G lab=t}
C {lab_pin.sym} 680 190 0 0 {name=l_G0P_S lab=nqb}
C {lab_pin.sym} 680 160 0 0 {name=l_G0P_B lab=vdd}
