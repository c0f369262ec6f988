v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl: control: clk buffered (clki to the registers) and delayed by two slow and two plain inverters (clk_d) so the registered address has settled before the word line opens; pre_b = clk_d (precharge while clk_d low); wlen = clk_d & !csb_q; replica word line rwl = wlen & web_q through the same NAND3 + inv_x4 as a row; se = clk_d & !csb_q & web_q & (replica bitline rbl below the inverter trip); wen = clk_d & !csb_q & !web_q} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -100 30 0 0 {name=p2 lab=csbq}
C {ipin.sym} -100 60 0 0 {name=p3 lab=csbqb}
C {ipin.sym} -100 90 0 0 {name=p4 lab=webq}
C {ipin.sym} -100 120 0 0 {name=p5 lab=webqb}
C {ipin.sym} -100 150 0 0 {name=p6 lab=rbl}
C {opin.sym} -100 180 0 0 {name=p7 lab=clki}
C {opin.sym} -100 210 0 0 {name=p8 lab=pre_b}
C {opin.sym} -100 240 0 0 {name=p9 lab=wlen}
C {opin.sym} -100 270 0 0 {name=p10 lab=rwl}
C {opin.sym} -100 300 0 0 {name=p11 lab=se}
C {opin.sym} -100 330 0 0 {name=p12 lab=wen}
C {iopin.sym} -100 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -100 390 0 0 {name=p14 lab=vss}
C {inv_x2.sym} 2200 0 0 0 {name=xcb0}
C {lab_pin.sym} 2120 10 0 1 {name=lxcb0_0_2120_10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2280 30 0 0 {name=lxcb0_1_2280_30 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2120 50 0 1 {name=lxcb0_2_2120_50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 70 0 0 {name=lxcb0_3_2280_70 sig_type=std_logic lab=vss}
C {inv_x8.sym} 2200 180 0 0 {name=xcb1}
C {lab_pin.sym} 2120 190 0 1 {name=lxcb1_0_2120_190 sig_type=std_logic lab=c0}
C {lab_pin.sym} 2280 210 0 0 {name=lxcb1_1_2280_210 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 230 0 1 {name=lxcb1_2_2120_230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 250 0 0 {name=lxcb1_3_2280_250 sig_type=std_logic lab=vss}
C {inv_dly.sym} 2200 360 0 0 {name=xd1}
C {lab_pin.sym} 2120 370 0 1 {name=lxd1_0_2120_370 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2280 390 0 0 {name=lxd1_1_2280_390 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 410 0 1 {name=lxd1_2_2120_410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 430 0 0 {name=lxd1_3_2280_430 sig_type=std_logic lab=vss}
C {inv_dly.sym} 2200 540 0 0 {name=xd2}
C {lab_pin.sym} 2120 550 0 1 {name=lxd2_0_2120_550 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2280 570 0 0 {name=lxd2_1_2280_570 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2120 590 0 1 {name=lxd2_2_2120_590 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 610 0 0 {name=lxd2_3_2280_610 sig_type=std_logic lab=vss}
C {inv_x1.sym} 2200 720 0 0 {name=xd3}
C {lab_pin.sym} 2120 730 0 1 {name=lxd3_0_2120_730 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2280 750 0 0 {name=lxd3_1_2280_750 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2120 770 0 1 {name=lxd3_2_2120_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 790 0 0 {name=lxd3_3_2280_790 sig_type=std_logic lab=vss}
C {inv_x2.sym} 2200 900 0 0 {name=xd4}
C {lab_pin.sym} 2120 910 0 1 {name=lxd4_0_2120_910 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2280 930 0 0 {name=lxd4_1_2280_930 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2120 950 0 1 {name=lxd4_2_2120_950 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 970 0 0 {name=lxd4_3_2280_970 sig_type=std_logic lab=vss}
C {inv_x2.sym} 2200 1080 0 0 {name=xp1}
C {lab_pin.sym} 2120 1090 0 1 {name=lxp1_0_2120_1090 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2280 1110 0 0 {name=lxp1_1_2280_1110 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2120 1130 0 1 {name=lxp1_2_2120_1130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1150 0 0 {name=lxp1_3_2280_1150 sig_type=std_logic lab=vss}
C {inv_x8.sym} 2200 1260 0 0 {name=xp2}
C {lab_pin.sym} 2120 1270 0 1 {name=lxp2_0_2120_1270 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2280 1290 0 0 {name=lxp2_1_2280_1290 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2120 1310 0 1 {name=lxp2_2_2120_1310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1330 0 0 {name=lxp2_3_2280_1330 sig_type=std_logic lab=vss}
C {nand2.sym} 2200 1440 0 0 {name=xwl1}
C {lab_pin.sym} 2120 1450 0 1 {name=lxwl1_0_2120_1450 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2280 1470 0 0 {name=lxwl1_1_2280_1470 sig_type=std_logic lab=csbqb}
C {lab_pin.sym} 2120 1490 0 1 {name=lxwl1_2_2120_1490 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} 2280 1510 0 0 {name=lxwl1_3_2280_1510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1530 0 1 {name=lxwl1_4_2120_1530 sig_type=std_logic lab=vss}
C {inv_x8.sym} 2200 1640 0 0 {name=xwl2}
C {lab_pin.sym} 2120 1650 0 1 {name=lxwl2_0_2120_1650 sig_type=std_logic lab=wlenb}
C {lab_pin.sym} 2280 1670 0 0 {name=lxwl2_1_2280_1670 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2120 1690 0 1 {name=lxwl2_2_2120_1690 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1710 0 0 {name=lxwl2_3_2280_1710 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 1820 0 0 {name=xrw1}
C {lab_pin.sym} 2120 1830 0 1 {name=lxrw1_0_2120_1830 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 1850 0 0 {name=lxrw1_1_2280_1850 sig_type=std_logic lab=webq}
C {lab_pin.sym} 2120 1870 0 1 {name=lxrw1_2_2120_1870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1890 0 0 {name=lxrw1_3_2280_1890 sig_type=std_logic lab=rwlb}
C {lab_pin.sym} 2120 1910 0 1 {name=lxrw1_4_2120_1910 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1930 0 0 {name=lxrw1_5_2280_1930 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 2040 0 0 {name=xrw2}
C {lab_pin.sym} 2120 2050 0 1 {name=lxrw2_0_2120_2050 sig_type=std_logic lab=rwlb}
C {lab_pin.sym} 2280 2070 0 0 {name=lxrw2_1_2280_2070 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 2120 2090 0 1 {name=lxrw2_2_2120_2090 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2110 0 0 {name=lxrw2_3_2280_2110 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 2220 0 0 {name=xrd1}
C {lab_pin.sym} 2120 2230 0 1 {name=lxrd1_0_2120_2230 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2280 2250 0 0 {name=lxrd1_1_2280_2250 sig_type=std_logic lab=csbqb}
C {lab_pin.sym} 2120 2270 0 1 {name=lxrd1_2_2120_2270 sig_type=std_logic lab=webq}
C {lab_pin.sym} 2280 2290 0 0 {name=lxrd1_3_2280_2290 sig_type=std_logic lab=rdenb}
C {lab_pin.sym} 2120 2310 0 1 {name=lxrd1_4_2120_2310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2330 0 0 {name=lxrd1_5_2280_2330 sig_type=std_logic lab=vss}
C {inv_x1.sym} 2200 2440 0 0 {name=xrd2}
C {lab_pin.sym} 2120 2450 0 1 {name=lxrd2_0_2120_2450 sig_type=std_logic lab=rdenb}
C {lab_pin.sym} 2280 2470 0 0 {name=lxrd2_1_2280_2470 sig_type=std_logic lab=rden}
C {lab_pin.sym} 2120 2490 0 1 {name=lxrd2_2_2120_2490 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2510 0 0 {name=lxrd2_3_2280_2510 sig_type=std_logic lab=vss}
C {inv_hi.sym} 2200 2620 0 0 {name=xrb}
C {lab_pin.sym} 2120 2630 0 1 {name=lxrb_0_2120_2630 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 2650 0 0 {name=lxrb_1_2280_2650 sig_type=std_logic lab=rblx}
C {lab_pin.sym} 2120 2670 0 1 {name=lxrb_2_2120_2670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2690 0 0 {name=lxrb_3_2280_2690 sig_type=std_logic lab=vss}
C {nand2.sym} 2200 2800 0 0 {name=xse1}
C {lab_pin.sym} 2120 2810 0 1 {name=lxse1_0_2120_2810 sig_type=std_logic lab=rden}
C {lab_pin.sym} 2280 2830 0 0 {name=lxse1_1_2280_2830 sig_type=std_logic lab=rblx}
C {lab_pin.sym} 2120 2850 0 1 {name=lxse1_2_2120_2850 sig_type=std_logic lab=se0}
C {lab_pin.sym} 2280 2870 0 0 {name=lxse1_3_2280_2870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2890 0 1 {name=lxse1_4_2120_2890 sig_type=std_logic lab=vss}
C {inv_x2.sym} 2200 3000 0 0 {name=xse2}
C {lab_pin.sym} 2120 3010 0 1 {name=lxse2_0_2120_3010 sig_type=std_logic lab=se0}
C {lab_pin.sym} 2280 3030 0 0 {name=lxse2_1_2280_3030 sig_type=std_logic lab=se1}
C {lab_pin.sym} 2120 3050 0 1 {name=lxse2_2_2120_3050 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3070 0 0 {name=lxse2_3_2280_3070 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 3180 0 0 {name=xse3}
C {lab_pin.sym} 2120 3190 0 1 {name=lxse3_0_2120_3190 sig_type=std_logic lab=se1}
C {lab_pin.sym} 2280 3210 0 0 {name=lxse3_1_2280_3210 sig_type=std_logic lab=se2}
C {lab_pin.sym} 2120 3230 0 1 {name=lxse3_2_2120_3230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3250 0 0 {name=lxse3_3_2280_3250 sig_type=std_logic lab=vss}
C {inv_x8.sym} 2200 3360 0 0 {name=xse4}
C {lab_pin.sym} 2120 3370 0 1 {name=lxse4_0_2120_3370 sig_type=std_logic lab=se2}
C {lab_pin.sym} 2280 3390 0 0 {name=lxse4_1_2280_3390 sig_type=std_logic lab=se}
C {lab_pin.sym} 2120 3410 0 1 {name=lxse4_2_2120_3410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3430 0 0 {name=lxse4_3_2280_3430 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 3540 0 0 {name=xwe1}
C {lab_pin.sym} 2120 3550 0 1 {name=lxwe1_0_2120_3550 sig_type=std_logic lab=clk_d}
C {lab_pin.sym} 2280 3570 0 0 {name=lxwe1_1_2280_3570 sig_type=std_logic lab=csbqb}
C {lab_pin.sym} 2120 3590 0 1 {name=lxwe1_2_2120_3590 sig_type=std_logic lab=webqb}
C {lab_pin.sym} 2280 3610 0 0 {name=lxwe1_3_2280_3610 sig_type=std_logic lab=we0}
C {lab_pin.sym} 2120 3630 0 1 {name=lxwe1_4_2120_3630 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3650 0 0 {name=lxwe1_5_2280_3650 sig_type=std_logic lab=vss}
C {inv_x2.sym} 2200 3760 0 0 {name=xwe2}
C {lab_pin.sym} 2120 3770 0 1 {name=lxwe2_0_2120_3770 sig_type=std_logic lab=we0}
C {lab_pin.sym} 2280 3790 0 0 {name=lxwe2_1_2280_3790 sig_type=std_logic lab=we1}
C {lab_pin.sym} 2120 3810 0 1 {name=lxwe2_2_2120_3810 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3830 0 0 {name=lxwe2_3_2280_3830 sig_type=std_logic lab=vss}
C {inv_x2.sym} 2600 0 0 0 {name=xwe3}
C {lab_pin.sym} 2520 10 0 1 {name=lxwe3_0_2520_10 sig_type=std_logic lab=we1}
C {lab_pin.sym} 2680 30 0 0 {name=lxwe3_1_2680_30 sig_type=std_logic lab=we2}
C {lab_pin.sym} 2520 50 0 1 {name=lxwe3_2_2520_50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 70 0 0 {name=lxwe3_3_2680_70 sig_type=std_logic lab=vss}
C {inv_x8.sym} 2600 180 0 0 {name=xwe4}
C {lab_pin.sym} 2520 190 0 1 {name=lxwe4_0_2520_190 sig_type=std_logic lab=we2}
C {lab_pin.sym} 2680 210 0 0 {name=lxwe4_1_2680_210 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 230 0 1 {name=lxwe4_2_2520_230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 250 0 0 {name=lxwe4_3_2680_250 sig_type=std_logic lab=vss}
