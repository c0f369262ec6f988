v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage: clock element xc1+xc2 (dcells); l2fd on the input tap clocks the dual-edge toggle flip-flop xt;} -400 -300 0 0 0.3 0.3 {}
T {q/qb select the XOR xx; data delay cell xd. tauC = ckip->ckop, tauX = dip->dop} -400 -340 0 0 0.3 0.3 {}
T {xtr: data trim (gen/xor dtrim): binary MOS caps on dop/don, tr0..tr2} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ckip}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ckin}
C {ipin.sym} -400 80 0 0 {name=p2 lab=dip}
C {ipin.sym} -400 120 0 0 {name=p3 lab=din}
C {ipin.sym} -400 160 0 0 {name=p4 lab=t}
C {ipin.sym} -400 200 0 0 {name=p5 lab=tr0}
C {ipin.sym} -400 240 0 0 {name=p6 lab=tr1}
C {ipin.sym} -400 280 0 0 {name=p7 lab=tr2}
C {ipin.sym} -400 320 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 360 0 0 {name=p9 lab=vbp}
C {opin.sym} -400 400 0 0 {name=p10 lab=ckop}
C {opin.sym} -400 440 0 0 {name=p11 lab=ckon}
C {opin.sym} -400 480 0 0 {name=p12 lab=dop}
C {opin.sym} -400 520 0 0 {name=p13 lab=don}
C {opin.sym} -400 560 0 0 {name=p14 lab=q}
C {opin.sym} -400 600 0 0 {name=p15 lab=qb}
C {iopin.sym} -400 640 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 680 0 0 {name=p17 lab=vss}
C {dcell/dcell.sym} 0 0 0 0 {name=xc1 }
C {lab_pin.sym} -80.0 10.0 0 1 {name=l0_-80.0_10.0 lab=ckip}
C {lab_pin.sym} -80.0 30.0 0 1 {name=l0_-80.0_30.0 lab=ckin}
C {lab_pin.sym} -80.0 50.0 0 1 {name=l0_-80.0_50.0 lab=vbn}
C {lab_pin.sym} -80.0 70.0 0 1 {name=l0_-80.0_70.0 lab=vbp}
C {lab_pin.sym} 80.0 10.0 0 0 {name=l0_80.0_10.0 lab=c1p}
C {lab_pin.sym} 80.0 30.0 0 0 {name=l0_80.0_30.0 lab=c1n}
C {lab_pin.sym} 80.0 50.0 0 0 {name=l0_80.0_50.0 lab=vdd}
C {lab_pin.sym} 80.0 70.0 0 0 {name=l0_80.0_70.0 lab=vss}
C {dcell/dcell.sym} 220 0 0 0 {name=xc2 }
C {lab_pin.sym} 140.0 10.0 0 1 {name=l1_-80.0_10.0 lab=c1p}
C {lab_pin.sym} 140.0 30.0 0 1 {name=l1_-80.0_30.0 lab=c1n}
C {lab_pin.sym} 140.0 50.0 0 1 {name=l1_-80.0_50.0 lab=vbn}
C {lab_pin.sym} 140.0 70.0 0 1 {name=l1_-80.0_70.0 lab=vbp}
C {lab_pin.sym} 300.0 10.0 0 0 {name=l1_80.0_10.0 lab=ckop}
C {lab_pin.sym} 300.0 30.0 0 0 {name=l1_80.0_30.0 lab=ckon}
C {lab_pin.sym} 300.0 50.0 0 0 {name=l1_80.0_50.0 lab=vdd}
C {lab_pin.sym} 300.0 70.0 0 0 {name=l1_80.0_70.0 lab=vss}
C {l2f/l2fd.sym} 440 0 0 0 {name=xl }
C {lab_pin.sym} 360.0 10.0 0 1 {name=l2_-80.0_10.0 lab=ckip}
C {lab_pin.sym} 360.0 30.0 0 1 {name=l2_-80.0_30.0 lab=ckin}
C {lab_pin.sym} 360.0 50.0 0 1 {name=l2_-80.0_50.0 lab=ck}
C {lab_pin.sym} 360.0 70.0 0 1 {name=l2_-80.0_70.0 lab=ckb}
C {lab_pin.sym} 360.0 90.0 0 1 {name=l2_-80.0_90.0 lab=vdd}
C {lab_pin.sym} 360.0 110.0 0 1 {name=l2_-80.0_110.0 lab=vss}
C {ff/detff.sym} 660 0 0 0 {name=xt }
C {lab_pin.sym} 580.0 10.0 0 1 {name=l3_-80.0_10.0 lab=t}
C {lab_pin.sym} 580.0 30.0 0 1 {name=l3_-80.0_30.0 lab=ck}
C {lab_pin.sym} 580.0 50.0 0 1 {name=l3_-80.0_50.0 lab=ckb}
C {lab_pin.sym} 740.0 10.0 0 0 {name=l3_80.0_10.0 lab=q}
C {lab_pin.sym} 740.0 30.0 0 0 {name=l3_80.0_30.0 lab=qb}
C {lab_pin.sym} 740.0 50.0 0 0 {name=l3_80.0_50.0 lab=vdd}
C {lab_pin.sym} 740.0 70.0 0 0 {name=l3_80.0_70.0 lab=vss}
C {xor/xor.sym} 880 0 0 0 {name=xx }
C {lab_pin.sym} 800.0 10.0 0 1 {name=l4_-80.0_10.0 lab=dip}
C {lab_pin.sym} 800.0 30.0 0 1 {name=l4_-80.0_30.0 lab=din}
C {lab_pin.sym} 800.0 50.0 0 1 {name=l4_-80.0_50.0 lab=q}
C {lab_pin.sym} 800.0 70.0 0 1 {name=l4_-80.0_70.0 lab=qb}
C {lab_pin.sym} 800.0 90.0 0 1 {name=l4_-80.0_90.0 lab=vbn}
C {lab_pin.sym} 800.0 110.0 0 1 {name=l4_-80.0_110.0 lab=vbp}
C {lab_pin.sym} 960.0 10.0 0 0 {name=l4_80.0_10.0 lab=xp}
C {lab_pin.sym} 960.0 30.0 0 0 {name=l4_80.0_30.0 lab=xn}
C {lab_pin.sym} 960.0 50.0 0 0 {name=l4_80.0_50.0 lab=vdd}
C {lab_pin.sym} 960.0 70.0 0 0 {name=l4_80.0_70.0 lab=vss}
C {dcell/dcell.sym} 1100 0 0 0 {name=xd }
C {lab_pin.sym} 1020.0 10.0 0 1 {name=l5_-80.0_10.0 lab=xp}
C {lab_pin.sym} 1020.0 30.0 0 1 {name=l5_-80.0_30.0 lab=xn}
C {lab_pin.sym} 1020.0 50.0 0 1 {name=l5_-80.0_50.0 lab=vbn}
C {lab_pin.sym} 1020.0 70.0 0 1 {name=l5_-80.0_70.0 lab=vbp}
C {lab_pin.sym} 1180.0 10.0 0 0 {name=l5_80.0_10.0 lab=dop}
C {lab_pin.sym} 1180.0 30.0 0 0 {name=l5_80.0_30.0 lab=don}
C {lab_pin.sym} 1180.0 50.0 0 0 {name=l5_80.0_50.0 lab=vdd}
C {lab_pin.sym} 1180.0 70.0 0 0 {name=l5_80.0_70.0 lab=vss}
C {xor/dtrim.sym} 0 160 0 0 {name=xtr }
C {lab_pin.sym} -80.0 170.0 0 1 {name=l6_-80.0_10.0 lab=tr0}
C {lab_pin.sym} -80.0 190.0 0 1 {name=l6_-80.0_30.0 lab=tr1}
C {lab_pin.sym} -80.0 210.0 0 1 {name=l6_-80.0_50.0 lab=tr2}
C {lab_pin.sym} 80.0 170.0 0 0 {name=l6_80.0_10.0 lab=dop}
C {lab_pin.sym} 80.0 190.0 0 0 {name=l6_80.0_30.0 lab=don}
C {lab_pin.sym} 80.0 210.0 0 0 {name=l6_80.0_50.0 lab=vdd}
C {lab_pin.sym} 80.0 230.0 0 0 {name=l6_80.0_70.0 lab=vss}
