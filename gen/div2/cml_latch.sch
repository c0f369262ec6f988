v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: tracking pair MD1/MD2 (d, sa) and cross-coupled hold pair MH1/MH2 (q, sb), 0.6/0.35} -400 -300 0 0 0.3 0.3 {}
T {select switches MSA (ck: track) / MSB (ckb: hold) 2.4/0.15; tail MT at vbn; dcell loads at vbp} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=dp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ckb}
C {ipin.sym} -400 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 240 0 0 {name=p6 lab=qp}
C {opin.sym} -400 280 0 0 {name=p7 lab=qn}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MD1 W=0.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MD1_D lab=qn}
C {lab_pin.sym} -20 0 0 1 {name=l_MD1_G lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l_MD1_S lab=sa}
C {lab_pin.sym} 20 0 0 0 {name=l_MD1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=MD2 W=0.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l_MD2_D lab=qp}
C {lab_pin.sym} 200 0 0 1 {name=l_MD2_G lab=dn}
C {lab_pin.sym} 240 30 0 0 {name=l_MD2_S lab=sa}
C {lab_pin.sym} 240 0 0 0 {name=l_MD2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=MH1 W=0.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l_MH1_D lab=qn}
C {lab_pin.sym} 420 0 0 1 {name=l_MH1_G lab=qp}
C {lab_pin.sym} 460 30 0 0 {name=l_MH1_S lab=sb}
C {lab_pin.sym} 460 0 0 0 {name=l_MH1_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=MH2 W=0.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l_MH2_D lab=qp}
C {lab_pin.sym} 640 0 0 1 {name=l_MH2_G lab=qn}
C {lab_pin.sym} 680 30 0 0 {name=l_MH2_S lab=sb}
C {lab_pin.sym} 680 0 0 0 {name=l_MH2_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=MSA W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_MSA_D lab=sa}
C {lab_pin.sym} 860 0 0 1 {name=l_MSA_G lab=ck}
C {lab_pin.sym} 900 30 0 0 {name=l_MSA_S lab=tail}
C {lab_pin.sym} 900 0 0 0 {name=l_MSA_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MSB W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l_MSB_D lab=sb}
C {lab_pin.sym} 1080 0 0 1 {name=l_MSB_G lab=ckb}
C {lab_pin.sym} 1120 30 0 0 {name=l_MSB_S lab=tail}
C {lab_pin.sym} 1120 0 0 0 {name=l_MSB_B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MT W=2.4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MT_D lab=tail}
C {lab_pin.sym} -20 160 0 1 {name=l_MT_G lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l_MT_S lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l_MT_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 160 0 0 {name=ML1 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 190 0 0 {name=l_ML1_D lab=qn}
C {lab_pin.sym} 200 160 0 1 {name=l_ML1_G lab=qn}
C {lab_pin.sym} 240 130 0 0 {name=l_ML1_S lab=vdd}
C {lab_pin.sym} 240 160 0 0 {name=l_ML1_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 160 0 0 {name=ML2 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 190 0 0 {name=l_ML2_D lab=qn}
C {lab_pin.sym} 420 160 0 1 {name=l_ML2_G lab=vbp}
C {lab_pin.sym} 460 130 0 0 {name=l_ML2_S lab=vdd}
C {lab_pin.sym} 460 160 0 0 {name=l_ML2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 160 0 0 {name=ML3 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l_ML3_D lab=qp}
C {lab_pin.sym} 640 160 0 1 {name=l_ML3_G lab=qp}
C {lab_pin.sym} 680 130 0 0 {name=l_ML3_S lab=vdd}
C {lab_pin.sym} 680 160 0 0 {name=l_ML3_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 160 0 0 {name=ML4 W=1.6 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 190 0 0 {name=l_ML4_D lab=qp}
C {lab_pin.sym} 860 160 0 1 {name=l_ML4_G lab=vbp}
C {lab_pin.sym} 900 130 0 0 {name=l_ML4_S lab=vdd}
C {lab_pin.sym} 900 160 0 0 {name=l_ML4_B lab=vdd}
