v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detff: dual-edge toggle flip-flop; half xa captures at ck rising and drives q/qb while ck is high,} -400 -300 0 0 0.3 0.3 {}
T {half xb (clocks swapped) at ck falling; xio: d = t ? qb : q through equal inverters on q and qb} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=t}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ckb}
C {opin.sym} -400 120 0 0 {name=p3 lab=q}
C {opin.sym} -400 160 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {ff/detff_half.sym} 0 0 0 0 {name=xa }
C {lab_pin.sym} -80.0 10.0 0 1 {name=l0_-80.0_10.0 lab=d}
C {lab_pin.sym} -80.0 30.0 0 1 {name=l0_-80.0_30.0 lab=ck}
C {lab_pin.sym} -80.0 50.0 0 1 {name=l0_-80.0_50.0 lab=ckb}
C {lab_pin.sym} -80.0 70.0 0 1 {name=l0_-80.0_70.0 lab=q}
C {lab_pin.sym} -80.0 90.0 0 1 {name=l0_-80.0_90.0 lab=qb}
C {lab_pin.sym} -80.0 110.0 0 1 {name=l0_-80.0_110.0 lab=vdd}
C {lab_pin.sym} -80.0 130.0 0 1 {name=l0_-80.0_130.0 lab=vss}
C {ff/detff_half.sym} 220 0 0 0 {name=xb }
C {lab_pin.sym} 140.0 10.0 0 1 {name=l1_-80.0_10.0 lab=d}
C {lab_pin.sym} 140.0 30.0 0 1 {name=l1_-80.0_30.0 lab=ckb}
C {lab_pin.sym} 140.0 50.0 0 1 {name=l1_-80.0_50.0 lab=ck}
C {lab_pin.sym} 140.0 70.0 0 1 {name=l1_-80.0_70.0 lab=q}
C {lab_pin.sym} 140.0 90.0 0 1 {name=l1_-80.0_90.0 lab=qb}
C {lab_pin.sym} 140.0 110.0 0 1 {name=l1_-80.0_110.0 lab=vdd}
C {lab_pin.sym} 140.0 130.0 0 1 {name=l1_-80.0_130.0 lab=vss}
C {ff/detff_io.sym} 440 0 0 0 {name=xio }
C {lab_pin.sym} 360.0 10.0 0 1 {name=l2_-80.0_10.0 lab=t}
C {lab_pin.sym} 360.0 30.0 0 1 {name=l2_-80.0_30.0 lab=q}
C {lab_pin.sym} 360.0 50.0 0 1 {name=l2_-80.0_50.0 lab=qb}
C {lab_pin.sym} 360.0 70.0 0 1 {name=l2_-80.0_70.0 lab=d}
C {lab_pin.sym} 360.0 90.0 0 1 {name=l2_-80.0_90.0 lab=vdd}
C {lab_pin.sym} 360.0 110.0 0 1 {name=l2_-80.0_110.0 lab=vss}
