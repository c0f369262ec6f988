v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colperi: column periphery: precharge/equalise, write driver, din register, StrongARM sense amplifier, output latch} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=bl}
C {iopin.sym} -100 30 0 0 {name=p2 lab=blb}
C {ipin.sym} -100 60 0 0 {name=p3 lab=pre_b}
C {ipin.sym} -100 90 0 0 {name=p4 lab=wen}
C {ipin.sym} -100 120 0 0 {name=p5 lab=se}
C {ipin.sym} -100 150 0 0 {name=p6 lab=clk}
C {ipin.sym} -100 180 0 0 {name=p7 lab=din}
C {opin.sym} -100 210 0 0 {name=p8 lab=dout}
C {iopin.sym} -100 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -100 270 0 0 {name=p10 lab=vss}
C {precharge.sym} 2200 0 0 0 {name=xpre}
C {lab_pin.sym} 2120 10 0 1 {name=lxpre_0_2120_10 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2280 30 0 0 {name=lxpre_1_2280_30 sig_type=std_logic lab=blb}
C {lab_pin.sym} 2120 50 0 1 {name=lxpre_2_2120_50 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2280 70 0 0 {name=lxpre_3_2280_70 sig_type=std_logic lab=vdd}
C {dff.sym} 2200 180 0 0 {name=xdin}
C {lab_pin.sym} 2120 190 0 1 {name=lxdin_0_2120_190 sig_type=std_logic lab=din}
C {lab_pin.sym} 2280 210 0 0 {name=lxdin_1_2280_210 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 230 0 1 {name=lxdin_2_2120_230 sig_type=std_logic lab=d}
C {lab_pin.sym} 2280 250 0 0 {name=lxdin_3_2280_250 sig_type=std_logic lab=db}
C {lab_pin.sym} 2120 270 0 1 {name=lxdin_4_2120_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 290 0 0 {name=lxdin_5_2280_290 sig_type=std_logic lab=vss}
C {wdrv.sym} 2200 400 0 0 {name=xwd}
C {lab_pin.sym} 2120 410 0 1 {name=lxwd_0_2120_410 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2280 430 0 0 {name=lxwd_1_2280_430 sig_type=std_logic lab=blb}
C {lab_pin.sym} 2120 450 0 1 {name=lxwd_2_2120_450 sig_type=std_logic lab=d}
C {lab_pin.sym} 2280 470 0 0 {name=lxwd_3_2280_470 sig_type=std_logic lab=db}
C {lab_pin.sym} 2120 490 0 1 {name=lxwd_4_2120_490 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2280 510 0 0 {name=lxwd_5_2280_510 sig_type=std_logic lab=vss}
C {senseamp.sym} 2200 620 0 0 {name=xsa}
C {lab_pin.sym} 2120 630 0 1 {name=lxsa_0_2120_630 sig_type=std_logic lab=se}
C {lab_pin.sym} 2280 650 0 0 {name=lxsa_1_2280_650 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2120 670 0 1 {name=lxsa_2_2120_670 sig_type=std_logic lab=blb}
C {lab_pin.sym} 2280 690 0 0 {name=lxsa_3_2280_690 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 710 0 1 {name=lxsa_4_2120_710 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2280 730 0 0 {name=lxsa_5_2280_730 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 750 0 1 {name=lxsa_6_2120_750 sig_type=std_logic lab=vss}
C {outlatch.sym} 2200 860 0 0 {name=xol}
C {lab_pin.sym} 2120 870 0 1 {name=lxol_0_2120_870 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2280 890 0 0 {name=lxol_1_2280_890 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2120 910 0 1 {name=lxol_2_2120_910 sig_type=std_logic lab=dout}
C {lab_pin.sym} 2280 930 0 0 {name=lxol_3_2280_930 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 950 0 1 {name=lxol_4_2120_950 sig_type=std_logic lab=vss}
