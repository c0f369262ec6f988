v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_cvt: low-swing differential clock to full swing with 50 % duty. Two l2f (straight and crossed)} -200 -250 0 0 0.3 0.3 {}
T {give fast rising edges at the input's rising and falling crossings (the l2f's own falling edge is} -200 -230 0 0 0.3 0.3 {}
T {~300 ps late); each rising edge makes a short low pulse (nand of the edge and its 5-inverter} -200 -210 0 0 0.3 0.3 {}
T {delayed complement) that sets or resets a nand latch. q rises at the inp rise, qb at the inp fall,} -200 -190 0 0 0.3 0.3 {}
T {both through the same path, so a detector can use either edge.} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -200 40 0 1 {name=p2 lab=q}
C {devices/opin.sym} -200 60 0 1 {name=p3 lab=qb}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vss}
C {l2f.sym} 0 0 0 0 {name=xla}
N -80.0 10.0 -100.0 10.0 {lab=inp}
C {devices/lab_pin.sym} -100.0 10.0 0 0 {name=l1 sig_type=std_logic lab=inp}
N -80.0 30.0 -100.0 30.0 {lab=inn}
C {devices/lab_pin.sym} -100.0 30.0 0 0 {name=l2 sig_type=std_logic lab=inn}
N -80.0 50.0 -100.0 50.0 {lab=a}
C {devices/lab_pin.sym} -100.0 50.0 0 0 {name=l3 sig_type=std_logic lab=a}
N -80.0 70.0 -100.0 70.0 {lab=vdd}
C {devices/lab_pin.sym} -100.0 70.0 0 0 {name=l4 sig_type=std_logic lab=vdd}
N -80.0 90.0 -100.0 90.0 {lab=vss}
C {devices/lab_pin.sym} -100.0 90.0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {l2f.sym} 400 0 0 0 {name=xlb}
N 320.0 10.0 300.0 10.0 {lab=inn}
C {devices/lab_pin.sym} 300.0 10.0 0 0 {name=l6 sig_type=std_logic lab=inn}
N 320.0 30.0 300.0 30.0 {lab=inp}
C {devices/lab_pin.sym} 300.0 30.0 0 0 {name=l7 sig_type=std_logic lab=inp}
N 320.0 50.0 300.0 50.0 {lab=b}
C {devices/lab_pin.sym} 300.0 50.0 0 0 {name=l8 sig_type=std_logic lab=b}
N 320.0 70.0 300.0 70.0 {lab=vdd}
C {devices/lab_pin.sym} 300.0 70.0 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 320.0 90.0 300.0 90.0 {lab=vss}
C {devices/lab_pin.sym} 300.0 90.0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 0 0 0 {name=xa1}
N 720 0 700 0 {lab=a}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=a}
N 880 0 900 0 {lab=a1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=a1}
N 720 20 700 20 {lab=vdd}
C {devices/lab_pin.sym} 700 20 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 720 40 700 40 {lab=vss}
C {devices/lab_pin.sym} 700 40 0 0 {name=l14 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 0 0 0 {name=xa2}
N 1120 0 1100 0 {lab=a1}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l15 sig_type=std_logic lab=a1}
N 1280 0 1300 0 {lab=a2}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 sig_type=std_logic lab=a2}
N 1120 20 1100 20 {lab=vdd}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1120 40 1100 40 {lab=vss}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 0 0 0 {name=xa3}
N 1520 0 1500 0 {lab=a2}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l19 sig_type=std_logic lab=a2}
N 1680 0 1700 0 {lab=a3}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=a3}
N 1520 20 1500 20 {lab=vdd}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 1520 40 1500 40 {lab=vss}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l22 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 300 0 0 {name=xa4}
N -80 300 -100 300 {lab=a3}
C {devices/lab_pin.sym} -100 300 0 0 {name=l23 sig_type=std_logic lab=a3}
N 80 300 100 300 {lab=a4}
C {devices/lab_pin.sym} 100 300 0 1 {name=l24 sig_type=std_logic lab=a4}
N -80 320 -100 320 {lab=vdd}
C {devices/lab_pin.sym} -100 320 0 0 {name=l25 sig_type=std_logic lab=vdd}
N -80 340 -100 340 {lab=vss}
C {devices/lab_pin.sym} -100 340 0 0 {name=l26 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 300 0 0 {name=xa5}
N 320 300 300 300 {lab=a4}
C {devices/lab_pin.sym} 300 300 0 0 {name=l27 sig_type=std_logic lab=a4}
N 480 300 500 300 {lab=a5}
C {devices/lab_pin.sym} 500 300 0 1 {name=l28 sig_type=std_logic lab=a5}
N 320 320 300 320 {lab=vdd}
C {devices/lab_pin.sym} 300 320 0 0 {name=l29 sig_type=std_logic lab=vdd}
N 320 340 300 340 {lab=vss}
C {devices/lab_pin.sym} 300 340 0 0 {name=l30 sig_type=std_logic lab=vss}
C {dll_nand2.sym} 800 300 0 0 {name=xpa}
N 720 300 700 300 {lab=a}
C {devices/lab_pin.sym} 700 300 0 0 {name=l31 sig_type=std_logic lab=a}
N 720 320 700 320 {lab=a5}
C {devices/lab_pin.sym} 700 320 0 0 {name=l32 sig_type=std_logic lab=a5}
N 880 300 900 300 {lab=sab}
C {devices/lab_pin.sym} 900 300 0 1 {name=l33 sig_type=std_logic lab=sab}
N 720 340 700 340 {lab=vdd}
C {devices/lab_pin.sym} 700 340 0 0 {name=l34 sig_type=std_logic lab=vdd}
N 720 360 700 360 {lab=vss}
C {devices/lab_pin.sym} 700 360 0 0 {name=l35 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 300 0 0 {name=xb1}
N 1120 300 1100 300 {lab=b}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l36 sig_type=std_logic lab=b}
N 1280 300 1300 300 {lab=b1}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l37 sig_type=std_logic lab=b1}
N 1120 320 1100 320 {lab=vdd}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l38 sig_type=std_logic lab=vdd}
N 1120 340 1100 340 {lab=vss}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l39 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 300 0 0 {name=xb2}
N 1520 300 1500 300 {lab=b1}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l40 sig_type=std_logic lab=b1}
N 1680 300 1700 300 {lab=b2}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l41 sig_type=std_logic lab=b2}
N 1520 320 1500 320 {lab=vdd}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
N 1520 340 1500 340 {lab=vss}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l43 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 600 0 0 {name=xb3}
N -80 600 -100 600 {lab=b2}
C {devices/lab_pin.sym} -100 600 0 0 {name=l44 sig_type=std_logic lab=b2}
N 80 600 100 600 {lab=b3}
C {devices/lab_pin.sym} 100 600 0 1 {name=l45 sig_type=std_logic lab=b3}
N -80 620 -100 620 {lab=vdd}
C {devices/lab_pin.sym} -100 620 0 0 {name=l46 sig_type=std_logic lab=vdd}
N -80 640 -100 640 {lab=vss}
C {devices/lab_pin.sym} -100 640 0 0 {name=l47 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 600 0 0 {name=xb4}
N 320 600 300 600 {lab=b3}
C {devices/lab_pin.sym} 300 600 0 0 {name=l48 sig_type=std_logic lab=b3}
N 480 600 500 600 {lab=b4}
C {devices/lab_pin.sym} 500 600 0 1 {name=l49 sig_type=std_logic lab=b4}
N 320 620 300 620 {lab=vdd}
C {devices/lab_pin.sym} 300 620 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 320 640 300 640 {lab=vss}
C {devices/lab_pin.sym} 300 640 0 0 {name=l51 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 600 0 0 {name=xb5}
N 720 600 700 600 {lab=b4}
C {devices/lab_pin.sym} 700 600 0 0 {name=l52 sig_type=std_logic lab=b4}
N 880 600 900 600 {lab=b5}
C {devices/lab_pin.sym} 900 600 0 1 {name=l53 sig_type=std_logic lab=b5}
N 720 620 700 620 {lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l54 sig_type=std_logic lab=vdd}
N 720 640 700 640 {lab=vss}
C {devices/lab_pin.sym} 700 640 0 0 {name=l55 sig_type=std_logic lab=vss}
C {dll_nand2.sym} 1200 600 0 0 {name=xpb}
N 1120 600 1100 600 {lab=b}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l56 sig_type=std_logic lab=b}
N 1120 620 1100 620 {lab=b5}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l57 sig_type=std_logic lab=b5}
N 1280 600 1300 600 {lab=sbb}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l58 sig_type=std_logic lab=sbb}
N 1120 640 1100 640 {lab=vdd}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 1120 660 1100 660 {lab=vss}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l60 sig_type=std_logic lab=vss}
C {dll_nand2.sym} 1600 600 0 0 {name=xq}
N 1520 600 1500 600 {lab=sab}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l61 sig_type=std_logic lab=sab}
N 1520 620 1500 620 {lab=qbl}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l62 sig_type=std_logic lab=qbl}
N 1680 600 1700 600 {lab=ql}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l63 sig_type=std_logic lab=ql}
N 1520 640 1500 640 {lab=vdd}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l64 sig_type=std_logic lab=vdd}
N 1520 660 1500 660 {lab=vss}
C {devices/lab_pin.sym} 1500 660 0 0 {name=l65 sig_type=std_logic lab=vss}
C {dll_nand2.sym} 0 900 0 0 {name=xqb}
N -80 900 -100 900 {lab=sbb}
C {devices/lab_pin.sym} -100 900 0 0 {name=l66 sig_type=std_logic lab=sbb}
N -80 920 -100 920 {lab=ql}
C {devices/lab_pin.sym} -100 920 0 0 {name=l67 sig_type=std_logic lab=ql}
N 80 900 100 900 {lab=qbl}
C {devices/lab_pin.sym} 100 900 0 1 {name=l68 sig_type=std_logic lab=qbl}
N -80 940 -100 940 {lab=vdd}
C {devices/lab_pin.sym} -100 940 0 0 {name=l69 sig_type=std_logic lab=vdd}
N -80 960 -100 960 {lab=vss}
C {devices/lab_pin.sym} -100 960 0 0 {name=l70 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 900 0 0 {name=xo1}
N 320 900 300 900 {lab=ql}
C {devices/lab_pin.sym} 300 900 0 0 {name=l71 sig_type=std_logic lab=ql}
N 480 900 500 900 {lab=qx}
C {devices/lab_pin.sym} 500 900 0 1 {name=l72 sig_type=std_logic lab=qx}
N 320 920 300 920 {lab=vdd}
C {devices/lab_pin.sym} 300 920 0 0 {name=l73 sig_type=std_logic lab=vdd}
N 320 940 300 940 {lab=vss}
C {devices/lab_pin.sym} 300 940 0 0 {name=l74 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 900 0 0 {name=xo2}
N 720 900 700 900 {lab=qx}
C {devices/lab_pin.sym} 700 900 0 0 {name=l75 sig_type=std_logic lab=qx}
N 880 900 900 900 {lab=q}
C {devices/lab_pin.sym} 900 900 0 1 {name=l76 sig_type=std_logic lab=q}
N 720 920 700 920 {lab=vdd}
C {devices/lab_pin.sym} 700 920 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 720 940 700 940 {lab=vss}
C {devices/lab_pin.sym} 700 940 0 0 {name=l78 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 900 0 0 {name=xo3}
N 1120 900 1100 900 {lab=qbl}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l79 sig_type=std_logic lab=qbl}
N 1280 900 1300 900 {lab=qbx}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l80 sig_type=std_logic lab=qbx}
N 1120 920 1100 920 {lab=vdd}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 1120 940 1100 940 {lab=vss}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l82 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 900 0 0 {name=xo4}
N 1520 900 1500 900 {lab=qbx}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l83 sig_type=std_logic lab=qbx}
N 1680 900 1700 900 {lab=qb}
C {devices/lab_pin.sym} 1700 900 0 1 {name=l84 sig_type=std_logic lab=qb}
N 1520 920 1500 920 {lab=vdd}
C {devices/lab_pin.sym} 1500 920 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 1520 940 1500 940 {lab=vss}
C {devices/lab_pin.sym} 1500 940 0 0 {name=l86 sig_type=std_logic lab=vss}
