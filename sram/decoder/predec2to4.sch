v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predec2to4: 2-to-4 predecoder: p_k = AND of the true/complement address bits (NAND2 + inverter)} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -100 30 0 0 {name=p2 lab=a0b}
C {ipin.sym} -100 60 0 0 {name=p3 lab=a1}
C {ipin.sym} -100 90 0 0 {name=p4 lab=a1b}
C {opin.sym} -100 120 0 0 {name=p5 lab=p0}
C {opin.sym} -100 150 0 0 {name=p6 lab=p1}
C {opin.sym} -100 180 0 0 {name=p7 lab=p2}
C {opin.sym} -100 210 0 0 {name=p8 lab=p3}
C {iopin.sym} -100 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -100 270 0 0 {name=p10 lab=vss}
C {nand2.sym} 2200 0 0 0 {name=xn0}
C {lab_pin.sym} 2120 10 0 1 {name=lxn0_0_2120_10 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2280 30 0 0 {name=lxn0_1_2280_30 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 2120 50 0 1 {name=lxn0_2_2120_50 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2280 70 0 0 {name=lxn0_3_2280_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 90 0 1 {name=lxn0_4_2120_90 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 200 0 0 {name=xi0}
C {lab_pin.sym} 2120 210 0 1 {name=lxi0_0_2120_210 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2280 230 0 0 {name=lxi0_1_2280_230 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2120 250 0 1 {name=lxi0_2_2120_250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 270 0 0 {name=lxi0_3_2280_270 sig_type=std_logic lab=vss}
C {nand2.sym} 2200 380 0 0 {name=xn1}
C {lab_pin.sym} 2120 390 0 1 {name=lxn1_0_2120_390 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2280 410 0 0 {name=lxn1_1_2280_410 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 2120 430 0 1 {name=lxn1_2_2120_430 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2280 450 0 0 {name=lxn1_3_2280_450 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 470 0 1 {name=lxn1_4_2120_470 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 580 0 0 {name=xi1}
C {lab_pin.sym} 2120 590 0 1 {name=lxi1_0_2120_590 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2280 610 0 0 {name=lxi1_1_2280_610 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2120 630 0 1 {name=lxi1_2_2120_630 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 650 0 0 {name=lxi1_3_2280_650 sig_type=std_logic lab=vss}
C {nand2.sym} 2200 760 0 0 {name=xn2}
C {lab_pin.sym} 2120 770 0 1 {name=lxn2_0_2120_770 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2280 790 0 0 {name=lxn2_1_2280_790 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 810 0 1 {name=lxn2_2_2120_810 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2280 830 0 0 {name=lxn2_3_2280_830 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 850 0 1 {name=lxn2_4_2120_850 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 960 0 0 {name=xi2}
C {lab_pin.sym} 2120 970 0 1 {name=lxi2_0_2120_970 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2280 990 0 0 {name=lxi2_1_2280_990 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2120 1010 0 1 {name=lxi2_2_2120_1010 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1030 0 0 {name=lxi2_3_2280_1030 sig_type=std_logic lab=vss}
C {nand2.sym} 2200 1140 0 0 {name=xn3}
C {lab_pin.sym} 2120 1150 0 1 {name=lxn3_0_2120_1150 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2280 1170 0 0 {name=lxn3_1_2280_1170 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 1190 0 1 {name=lxn3_2_2120_1190 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2280 1210 0 0 {name=lxn3_3_2280_1210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1230 0 1 {name=lxn3_4_2120_1230 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 1340 0 0 {name=xi3}
C {lab_pin.sym} 2120 1350 0 1 {name=lxi3_0_2120_1350 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2280 1370 0 0 {name=lxi3_1_2280_1370 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2120 1390 0 1 {name=lxi3_2_2120_1390 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1410 0 0 {name=lxi3_3_2280_1410 sig_type=std_logic lab=vss}
