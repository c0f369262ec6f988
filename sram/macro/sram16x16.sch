v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sram16x16: 16-word x 16-bit synchronous SRAM (transistor level). Inputs registered on clk rising; read: dout = the word at addr after the edge (the output latch holds it), write: the word at addr = din} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -100 30 0 0 {name=p2 lab=csb}
C {ipin.sym} -100 60 0 0 {name=p3 lab=web}
C {ipin.sym} -100 90 0 0 {name=p4 lab=addr0}
C {ipin.sym} -100 120 0 0 {name=p5 lab=addr1}
C {ipin.sym} -100 150 0 0 {name=p6 lab=addr2}
C {ipin.sym} -100 180 0 0 {name=p7 lab=addr3}
C {ipin.sym} -100 210 0 0 {name=p8 lab=din0}
C {ipin.sym} -100 240 0 0 {name=p9 lab=din1}
C {ipin.sym} -100 270 0 0 {name=p10 lab=din2}
C {ipin.sym} -100 300 0 0 {name=p11 lab=din3}
C {ipin.sym} -100 330 0 0 {name=p12 lab=din4}
C {ipin.sym} -100 360 0 0 {name=p13 lab=din5}
C {ipin.sym} -100 390 0 0 {name=p14 lab=din6}
C {ipin.sym} -100 420 0 0 {name=p15 lab=din7}
C {ipin.sym} -100 450 0 0 {name=p16 lab=din8}
C {ipin.sym} -100 480 0 0 {name=p17 lab=din9}
C {ipin.sym} -100 510 0 0 {name=p18 lab=din10}
C {ipin.sym} -100 540 0 0 {name=p19 lab=din11}
C {ipin.sym} -100 570 0 0 {name=p20 lab=din12}
C {ipin.sym} -100 600 0 0 {name=p21 lab=din13}
C {ipin.sym} -100 630 0 0 {name=p22 lab=din14}
C {ipin.sym} -100 660 0 0 {name=p23 lab=din15}
C {opin.sym} -100 690 0 0 {name=p24 lab=dout0}
C {opin.sym} -100 720 0 0 {name=p25 lab=dout1}
C {opin.sym} -100 750 0 0 {name=p26 lab=dout2}
C {opin.sym} -100 780 0 0 {name=p27 lab=dout3}
C {opin.sym} -100 810 0 0 {name=p28 lab=dout4}
C {opin.sym} -100 840 0 0 {name=p29 lab=dout5}
C {opin.sym} -100 870 0 0 {name=p30 lab=dout6}
C {opin.sym} -100 900 0 0 {name=p31 lab=dout7}
C {opin.sym} -100 930 0 0 {name=p32 lab=dout8}
C {opin.sym} -100 960 0 0 {name=p33 lab=dout9}
C {opin.sym} -100 990 0 0 {name=p34 lab=dout10}
C {opin.sym} -100 1020 0 0 {name=p35 lab=dout11}
C {opin.sym} -100 1050 0 0 {name=p36 lab=dout12}
C {opin.sym} -100 1080 0 0 {name=p37 lab=dout13}
C {opin.sym} -100 1110 0 0 {name=p38 lab=dout14}
C {opin.sym} -100 1140 0 0 {name=p39 lab=dout15}
C {iopin.sym} -100 1170 0 0 {name=p40 lab=vdd}
C {iopin.sym} -100 1200 0 0 {name=p41 lab=vss}
C {dff_x2.sym} 2200 0 0 0 {name=xrcsb}
C {lab_pin.sym} 2120 10 0 1 {name=lxrcsb_0_2120_10 sig_type=std_logic lab=csb}
C {lab_pin.sym} 2280 30 0 0 {name=lxrcsb_1_2280_30 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 50 0 1 {name=lxrcsb_2_2120_50 sig_type=std_logic lab=csbq}
C {lab_pin.sym} 2280 70 0 0 {name=lxrcsb_3_2280_70 sig_type=std_logic lab=csbqb}
C {lab_pin.sym} 2120 90 0 1 {name=lxrcsb_4_2120_90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 110 0 0 {name=lxrcsb_5_2280_110 sig_type=std_logic lab=vss}
C {dff_x2.sym} 2200 220 0 0 {name=xrweb}
C {lab_pin.sym} 2120 230 0 1 {name=lxrweb_0_2120_230 sig_type=std_logic lab=web}
C {lab_pin.sym} 2280 250 0 0 {name=lxrweb_1_2280_250 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 270 0 1 {name=lxrweb_2_2120_270 sig_type=std_logic lab=webq}
C {lab_pin.sym} 2280 290 0 0 {name=lxrweb_3_2280_290 sig_type=std_logic lab=webqb}
C {lab_pin.sym} 2120 310 0 1 {name=lxrweb_4_2120_310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 330 0 0 {name=lxrweb_5_2280_330 sig_type=std_logic lab=vss}
C {dff_x2.sym} 2200 440 0 0 {name=xra0}
C {lab_pin.sym} 2120 450 0 1 {name=lxra0_0_2120_450 sig_type=std_logic lab=addr0}
C {lab_pin.sym} 2280 470 0 0 {name=lxra0_1_2280_470 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 490 0 1 {name=lxra0_2_2120_490 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2280 510 0 0 {name=lxra0_3_2280_510 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2120 530 0 1 {name=lxra0_4_2120_530 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 550 0 0 {name=lxra0_5_2280_550 sig_type=std_logic lab=vss}
C {dff_x2.sym} 2200 660 0 0 {name=xra1}
C {lab_pin.sym} 2120 670 0 1 {name=lxra1_0_2120_670 sig_type=std_logic lab=addr1}
C {lab_pin.sym} 2280 690 0 0 {name=lxra1_1_2280_690 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 710 0 1 {name=lxra1_2_2120_710 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2280 730 0 0 {name=lxra1_3_2280_730 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 2120 750 0 1 {name=lxra1_4_2120_750 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 770 0 0 {name=lxra1_5_2280_770 sig_type=std_logic lab=vss}
C {dff_x2.sym} 2200 880 0 0 {name=xra2}
C {lab_pin.sym} 2120 890 0 1 {name=lxra2_0_2120_890 sig_type=std_logic lab=addr2}
C {lab_pin.sym} 2280 910 0 0 {name=lxra2_1_2280_910 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 930 0 1 {name=lxra2_2_2120_930 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2280 950 0 0 {name=lxra2_3_2280_950 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 2120 970 0 1 {name=lxra2_4_2120_970 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 990 0 0 {name=lxra2_5_2280_990 sig_type=std_logic lab=vss}
C {dff_x2.sym} 2200 1100 0 0 {name=xra3}
C {lab_pin.sym} 2120 1110 0 1 {name=lxra3_0_2120_1110 sig_type=std_logic lab=addr3}
C {lab_pin.sym} 2280 1130 0 0 {name=lxra3_1_2280_1130 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 1150 0 1 {name=lxra3_2_2120_1150 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2280 1170 0 0 {name=lxra3_3_2280_1170 sig_type=std_logic lab=a3b}
C {lab_pin.sym} 2120 1190 0 1 {name=lxra3_4_2120_1190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1210 0 0 {name=lxra3_5_2280_1210 sig_type=std_logic lab=vss}
C {ctrl.sym} 2200 1320 0 0 {name=xctl}
C {lab_pin.sym} 2120 1330 0 1 {name=lxctl_0_2120_1330 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2280 1350 0 0 {name=lxctl_1_2280_1350 sig_type=std_logic lab=csbq}
C {lab_pin.sym} 2120 1370 0 1 {name=lxctl_2_2120_1370 sig_type=std_logic lab=csbqb}
C {lab_pin.sym} 2280 1390 0 0 {name=lxctl_3_2280_1390 sig_type=std_logic lab=webq}
C {lab_pin.sym} 2120 1410 0 1 {name=lxctl_4_2120_1410 sig_type=std_logic lab=webqb}
C {lab_pin.sym} 2280 1430 0 0 {name=lxctl_5_2280_1430 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2120 1450 0 1 {name=lxctl_6_2120_1450 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2280 1470 0 0 {name=lxctl_7_2280_1470 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2120 1490 0 1 {name=lxctl_8_2120_1490 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 1510 0 0 {name=lxctl_9_2280_1510 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 2120 1530 0 1 {name=lxctl_10_2120_1530 sig_type=std_logic lab=se}
C {lab_pin.sym} 2280 1550 0 0 {name=lxctl_11_2280_1550 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2120 1570 0 1 {name=lxctl_12_2120_1570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1590 0 0 {name=lxctl_13_2280_1590 sig_type=std_logic lab=vss}
C {rowdec.sym} 2200 1700 0 0 {name=xdec}
C {lab_pin.sym} 2120 1710 0 1 {name=lxdec_0_2120_1710 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2280 1730 0 0 {name=lxdec_1_2280_1730 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2120 1750 0 1 {name=lxdec_2_2120_1750 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2280 1770 0 0 {name=lxdec_3_2280_1770 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 2120 1790 0 1 {name=lxdec_4_2120_1790 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2280 1810 0 0 {name=lxdec_5_2280_1810 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 2120 1830 0 1 {name=lxdec_6_2120_1830 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2280 1850 0 0 {name=lxdec_7_2280_1850 sig_type=std_logic lab=a3b}
C {lab_pin.sym} 2120 1870 0 1 {name=lxdec_8_2120_1870 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 1890 0 0 {name=lxdec_9_2280_1890 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 2120 1910 0 1 {name=lxdec_10_2120_1910 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 2280 1930 0 0 {name=lxdec_11_2280_1930 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 2120 1950 0 1 {name=lxdec_12_2120_1950 sig_type=std_logic lab=wl3}
C {lab_pin.sym} 2280 1970 0 0 {name=lxdec_13_2280_1970 sig_type=std_logic lab=wl4}
C {lab_pin.sym} 2120 1990 0 1 {name=lxdec_14_2120_1990 sig_type=std_logic lab=wl5}
C {lab_pin.sym} 2280 2010 0 0 {name=lxdec_15_2280_2010 sig_type=std_logic lab=wl6}
C {lab_pin.sym} 2120 2030 0 1 {name=lxdec_16_2120_2030 sig_type=std_logic lab=wl7}
C {lab_pin.sym} 2280 2050 0 0 {name=lxdec_17_2280_2050 sig_type=std_logic lab=wl8}
C {lab_pin.sym} 2120 2070 0 1 {name=lxdec_18_2120_2070 sig_type=std_logic lab=wl9}
C {lab_pin.sym} 2280 2090 0 0 {name=lxdec_19_2280_2090 sig_type=std_logic lab=wl10}
C {lab_pin.sym} 2120 2110 0 1 {name=lxdec_20_2120_2110 sig_type=std_logic lab=wl11}
C {lab_pin.sym} 2280 2130 0 0 {name=lxdec_21_2280_2130 sig_type=std_logic lab=wl12}
C {lab_pin.sym} 2120 2150 0 1 {name=lxdec_22_2120_2150 sig_type=std_logic lab=wl13}
C {lab_pin.sym} 2280 2170 0 0 {name=lxdec_23_2280_2170 sig_type=std_logic lab=wl14}
C {lab_pin.sym} 2120 2190 0 1 {name=lxdec_24_2120_2190 sig_type=std_logic lab=wl15}
C {lab_pin.sym} 2280 2210 0 0 {name=lxdec_25_2280_2210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2230 0 1 {name=lxdec_26_2120_2230 sig_type=std_logic lab=vss}
C {array16x16.sym} 2200 2340 0 0 {name=xarr}
C {lab_pin.sym} 2120 2350 0 1 {name=lxarr_0_2120_2350 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 2280 2370 0 0 {name=lxarr_1_2280_2370 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 2120 2390 0 1 {name=lxarr_2_2120_2390 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 2280 2410 0 0 {name=lxarr_3_2280_2410 sig_type=std_logic lab=wl3}
C {lab_pin.sym} 2120 2430 0 1 {name=lxarr_4_2120_2430 sig_type=std_logic lab=wl4}
C {lab_pin.sym} 2280 2450 0 0 {name=lxarr_5_2280_2450 sig_type=std_logic lab=wl5}
C {lab_pin.sym} 2120 2470 0 1 {name=lxarr_6_2120_2470 sig_type=std_logic lab=wl6}
C {lab_pin.sym} 2280 2490 0 0 {name=lxarr_7_2280_2490 sig_type=std_logic lab=wl7}
C {lab_pin.sym} 2120 2510 0 1 {name=lxarr_8_2120_2510 sig_type=std_logic lab=wl8}
C {lab_pin.sym} 2280 2530 0 0 {name=lxarr_9_2280_2530 sig_type=std_logic lab=wl9}
C {lab_pin.sym} 2120 2550 0 1 {name=lxarr_10_2120_2550 sig_type=std_logic lab=wl10}
C {lab_pin.sym} 2280 2570 0 0 {name=lxarr_11_2280_2570 sig_type=std_logic lab=wl11}
C {lab_pin.sym} 2120 2590 0 1 {name=lxarr_12_2120_2590 sig_type=std_logic lab=wl12}
C {lab_pin.sym} 2280 2610 0 0 {name=lxarr_13_2280_2610 sig_type=std_logic lab=wl13}
C {lab_pin.sym} 2120 2630 0 1 {name=lxarr_14_2120_2630 sig_type=std_logic lab=wl14}
C {lab_pin.sym} 2280 2650 0 0 {name=lxarr_15_2280_2650 sig_type=std_logic lab=wl15}
C {lab_pin.sym} 2120 2670 0 1 {name=lxarr_16_2120_2670 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 2280 2690 0 0 {name=lxarr_17_2280_2690 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 2120 2710 0 1 {name=lxarr_18_2120_2710 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 2280 2730 0 0 {name=lxarr_19_2280_2730 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 2120 2750 0 1 {name=lxarr_20_2120_2750 sig_type=std_logic lab=bl4}
C {lab_pin.sym} 2280 2770 0 0 {name=lxarr_21_2280_2770 sig_type=std_logic lab=bl5}
C {lab_pin.sym} 2120 2790 0 1 {name=lxarr_22_2120_2790 sig_type=std_logic lab=bl6}
C {lab_pin.sym} 2280 2810 0 0 {name=lxarr_23_2280_2810 sig_type=std_logic lab=bl7}
C {lab_pin.sym} 2120 2830 0 1 {name=lxarr_24_2120_2830 sig_type=std_logic lab=bl8}
C {lab_pin.sym} 2280 2850 0 0 {name=lxarr_25_2280_2850 sig_type=std_logic lab=bl9}
C {lab_pin.sym} 2120 2870 0 1 {name=lxarr_26_2120_2870 sig_type=std_logic lab=bl10}
C {lab_pin.sym} 2280 2890 0 0 {name=lxarr_27_2280_2890 sig_type=std_logic lab=bl11}
C {lab_pin.sym} 2120 2910 0 1 {name=lxarr_28_2120_2910 sig_type=std_logic lab=bl12}
C {lab_pin.sym} 2280 2930 0 0 {name=lxarr_29_2280_2930 sig_type=std_logic lab=bl13}
C {lab_pin.sym} 2120 2950 0 1 {name=lxarr_30_2120_2950 sig_type=std_logic lab=bl14}
C {lab_pin.sym} 2280 2970 0 0 {name=lxarr_31_2280_2970 sig_type=std_logic lab=bl15}
C {lab_pin.sym} 2120 2990 0 1 {name=lxarr_32_2120_2990 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 2280 3010 0 0 {name=lxarr_33_2280_3010 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 2120 3030 0 1 {name=lxarr_34_2120_3030 sig_type=std_logic lab=blb2}
C {lab_pin.sym} 2280 3050 0 0 {name=lxarr_35_2280_3050 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 2120 3070 0 1 {name=lxarr_36_2120_3070 sig_type=std_logic lab=blb4}
C {lab_pin.sym} 2280 3090 0 0 {name=lxarr_37_2280_3090 sig_type=std_logic lab=blb5}
C {lab_pin.sym} 2120 3110 0 1 {name=lxarr_38_2120_3110 sig_type=std_logic lab=blb6}
C {lab_pin.sym} 2280 3130 0 0 {name=lxarr_39_2280_3130 sig_type=std_logic lab=blb7}
C {lab_pin.sym} 2120 3150 0 1 {name=lxarr_40_2120_3150 sig_type=std_logic lab=blb8}
C {lab_pin.sym} 2280 3170 0 0 {name=lxarr_41_2280_3170 sig_type=std_logic lab=blb9}
C {lab_pin.sym} 2120 3190 0 1 {name=lxarr_42_2120_3190 sig_type=std_logic lab=blb10}
C {lab_pin.sym} 2280 3210 0 0 {name=lxarr_43_2280_3210 sig_type=std_logic lab=blb11}
C {lab_pin.sym} 2120 3230 0 1 {name=lxarr_44_2120_3230 sig_type=std_logic lab=blb12}
C {lab_pin.sym} 2280 3250 0 0 {name=lxarr_45_2280_3250 sig_type=std_logic lab=blb13}
C {lab_pin.sym} 2120 3270 0 1 {name=lxarr_46_2120_3270 sig_type=std_logic lab=blb14}
C {lab_pin.sym} 2280 3290 0 0 {name=lxarr_47_2280_3290 sig_type=std_logic lab=blb15}
C {lab_pin.sym} 2120 3310 0 1 {name=lxarr_48_2120_3310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3330 0 0 {name=lxarr_49_2280_3330 sig_type=std_logic lab=vss}
C {colperi.sym} 2200 3440 0 0 {name=xcol0}
C {lab_pin.sym} 2120 3450 0 1 {name=lxcol0_0_2120_3450 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 2280 3470 0 0 {name=lxcol0_1_2280_3470 sig_type=std_logic lab=blb0}
C {lab_pin.sym} 2120 3490 0 1 {name=lxcol0_2_2120_3490 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2280 3510 0 0 {name=lxcol0_3_2280_3510 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2120 3530 0 1 {name=lxcol0_4_2120_3530 sig_type=std_logic lab=se}
C {lab_pin.sym} 2280 3550 0 0 {name=lxcol0_5_2280_3550 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2120 3570 0 1 {name=lxcol0_6_2120_3570 sig_type=std_logic lab=din0}
C {lab_pin.sym} 2280 3590 0 0 {name=lxcol0_7_2280_3590 sig_type=std_logic lab=dout0}
C {lab_pin.sym} 2120 3610 0 1 {name=lxcol0_8_2120_3610 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3630 0 0 {name=lxcol0_9_2280_3630 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 0 0 0 {name=xcol1}
C {lab_pin.sym} 2520 10 0 1 {name=lxcol1_0_2520_10 sig_type=std_logic lab=bl1}
C {lab_pin.sym} 2680 30 0 0 {name=lxcol1_1_2680_30 sig_type=std_logic lab=blb1}
C {lab_pin.sym} 2520 50 0 1 {name=lxcol1_2_2520_50 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 70 0 0 {name=lxcol1_3_2680_70 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 90 0 1 {name=lxcol1_4_2520_90 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 110 0 0 {name=lxcol1_5_2680_110 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 130 0 1 {name=lxcol1_6_2520_130 sig_type=std_logic lab=din1}
C {lab_pin.sym} 2680 150 0 0 {name=lxcol1_7_2680_150 sig_type=std_logic lab=dout1}
C {lab_pin.sym} 2520 170 0 1 {name=lxcol1_8_2520_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 190 0 0 {name=lxcol1_9_2680_190 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 300 0 0 {name=xcol2}
C {lab_pin.sym} 2520 310 0 1 {name=lxcol2_0_2520_310 sig_type=std_logic lab=bl2}
C {lab_pin.sym} 2680 330 0 0 {name=lxcol2_1_2680_330 sig_type=std_logic lab=blb2}
C {lab_pin.sym} 2520 350 0 1 {name=lxcol2_2_2520_350 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 370 0 0 {name=lxcol2_3_2680_370 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 390 0 1 {name=lxcol2_4_2520_390 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 410 0 0 {name=lxcol2_5_2680_410 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 430 0 1 {name=lxcol2_6_2520_430 sig_type=std_logic lab=din2}
C {lab_pin.sym} 2680 450 0 0 {name=lxcol2_7_2680_450 sig_type=std_logic lab=dout2}
C {lab_pin.sym} 2520 470 0 1 {name=lxcol2_8_2520_470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 490 0 0 {name=lxcol2_9_2680_490 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 600 0 0 {name=xcol3}
C {lab_pin.sym} 2520 610 0 1 {name=lxcol3_0_2520_610 sig_type=std_logic lab=bl3}
C {lab_pin.sym} 2680 630 0 0 {name=lxcol3_1_2680_630 sig_type=std_logic lab=blb3}
C {lab_pin.sym} 2520 650 0 1 {name=lxcol3_2_2520_650 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 670 0 0 {name=lxcol3_3_2680_670 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 690 0 1 {name=lxcol3_4_2520_690 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 710 0 0 {name=lxcol3_5_2680_710 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 730 0 1 {name=lxcol3_6_2520_730 sig_type=std_logic lab=din3}
C {lab_pin.sym} 2680 750 0 0 {name=lxcol3_7_2680_750 sig_type=std_logic lab=dout3}
C {lab_pin.sym} 2520 770 0 1 {name=lxcol3_8_2520_770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 790 0 0 {name=lxcol3_9_2680_790 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 900 0 0 {name=xcol4}
C {lab_pin.sym} 2520 910 0 1 {name=lxcol4_0_2520_910 sig_type=std_logic lab=bl4}
C {lab_pin.sym} 2680 930 0 0 {name=lxcol4_1_2680_930 sig_type=std_logic lab=blb4}
C {lab_pin.sym} 2520 950 0 1 {name=lxcol4_2_2520_950 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 970 0 0 {name=lxcol4_3_2680_970 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 990 0 1 {name=lxcol4_4_2520_990 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 1010 0 0 {name=lxcol4_5_2680_1010 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 1030 0 1 {name=lxcol4_6_2520_1030 sig_type=std_logic lab=din4}
C {lab_pin.sym} 2680 1050 0 0 {name=lxcol4_7_2680_1050 sig_type=std_logic lab=dout4}
C {lab_pin.sym} 2520 1070 0 1 {name=lxcol4_8_2520_1070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1090 0 0 {name=lxcol4_9_2680_1090 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 1200 0 0 {name=xcol5}
C {lab_pin.sym} 2520 1210 0 1 {name=lxcol5_0_2520_1210 sig_type=std_logic lab=bl5}
C {lab_pin.sym} 2680 1230 0 0 {name=lxcol5_1_2680_1230 sig_type=std_logic lab=blb5}
C {lab_pin.sym} 2520 1250 0 1 {name=lxcol5_2_2520_1250 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 1270 0 0 {name=lxcol5_3_2680_1270 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 1290 0 1 {name=lxcol5_4_2520_1290 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 1310 0 0 {name=lxcol5_5_2680_1310 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 1330 0 1 {name=lxcol5_6_2520_1330 sig_type=std_logic lab=din5}
C {lab_pin.sym} 2680 1350 0 0 {name=lxcol5_7_2680_1350 sig_type=std_logic lab=dout5}
C {lab_pin.sym} 2520 1370 0 1 {name=lxcol5_8_2520_1370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1390 0 0 {name=lxcol5_9_2680_1390 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 1500 0 0 {name=xcol6}
C {lab_pin.sym} 2520 1510 0 1 {name=lxcol6_0_2520_1510 sig_type=std_logic lab=bl6}
C {lab_pin.sym} 2680 1530 0 0 {name=lxcol6_1_2680_1530 sig_type=std_logic lab=blb6}
C {lab_pin.sym} 2520 1550 0 1 {name=lxcol6_2_2520_1550 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 1570 0 0 {name=lxcol6_3_2680_1570 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 1590 0 1 {name=lxcol6_4_2520_1590 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 1610 0 0 {name=lxcol6_5_2680_1610 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 1630 0 1 {name=lxcol6_6_2520_1630 sig_type=std_logic lab=din6}
C {lab_pin.sym} 2680 1650 0 0 {name=lxcol6_7_2680_1650 sig_type=std_logic lab=dout6}
C {lab_pin.sym} 2520 1670 0 1 {name=lxcol6_8_2520_1670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1690 0 0 {name=lxcol6_9_2680_1690 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 1800 0 0 {name=xcol7}
C {lab_pin.sym} 2520 1810 0 1 {name=lxcol7_0_2520_1810 sig_type=std_logic lab=bl7}
C {lab_pin.sym} 2680 1830 0 0 {name=lxcol7_1_2680_1830 sig_type=std_logic lab=blb7}
C {lab_pin.sym} 2520 1850 0 1 {name=lxcol7_2_2520_1850 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 1870 0 0 {name=lxcol7_3_2680_1870 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 1890 0 1 {name=lxcol7_4_2520_1890 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 1910 0 0 {name=lxcol7_5_2680_1910 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 1930 0 1 {name=lxcol7_6_2520_1930 sig_type=std_logic lab=din7}
C {lab_pin.sym} 2680 1950 0 0 {name=lxcol7_7_2680_1950 sig_type=std_logic lab=dout7}
C {lab_pin.sym} 2520 1970 0 1 {name=lxcol7_8_2520_1970 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1990 0 0 {name=lxcol7_9_2680_1990 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 2100 0 0 {name=xcol8}
C {lab_pin.sym} 2520 2110 0 1 {name=lxcol8_0_2520_2110 sig_type=std_logic lab=bl8}
C {lab_pin.sym} 2680 2130 0 0 {name=lxcol8_1_2680_2130 sig_type=std_logic lab=blb8}
C {lab_pin.sym} 2520 2150 0 1 {name=lxcol8_2_2520_2150 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 2170 0 0 {name=lxcol8_3_2680_2170 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 2190 0 1 {name=lxcol8_4_2520_2190 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 2210 0 0 {name=lxcol8_5_2680_2210 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 2230 0 1 {name=lxcol8_6_2520_2230 sig_type=std_logic lab=din8}
C {lab_pin.sym} 2680 2250 0 0 {name=lxcol8_7_2680_2250 sig_type=std_logic lab=dout8}
C {lab_pin.sym} 2520 2270 0 1 {name=lxcol8_8_2520_2270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2290 0 0 {name=lxcol8_9_2680_2290 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 2400 0 0 {name=xcol9}
C {lab_pin.sym} 2520 2410 0 1 {name=lxcol9_0_2520_2410 sig_type=std_logic lab=bl9}
C {lab_pin.sym} 2680 2430 0 0 {name=lxcol9_1_2680_2430 sig_type=std_logic lab=blb9}
C {lab_pin.sym} 2520 2450 0 1 {name=lxcol9_2_2520_2450 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 2470 0 0 {name=lxcol9_3_2680_2470 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 2490 0 1 {name=lxcol9_4_2520_2490 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 2510 0 0 {name=lxcol9_5_2680_2510 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 2530 0 1 {name=lxcol9_6_2520_2530 sig_type=std_logic lab=din9}
C {lab_pin.sym} 2680 2550 0 0 {name=lxcol9_7_2680_2550 sig_type=std_logic lab=dout9}
C {lab_pin.sym} 2520 2570 0 1 {name=lxcol9_8_2520_2570 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2590 0 0 {name=lxcol9_9_2680_2590 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 2700 0 0 {name=xcol10}
C {lab_pin.sym} 2520 2710 0 1 {name=lxcol10_0_2520_2710 sig_type=std_logic lab=bl10}
C {lab_pin.sym} 2680 2730 0 0 {name=lxcol10_1_2680_2730 sig_type=std_logic lab=blb10}
C {lab_pin.sym} 2520 2750 0 1 {name=lxcol10_2_2520_2750 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 2770 0 0 {name=lxcol10_3_2680_2770 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 2790 0 1 {name=lxcol10_4_2520_2790 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 2810 0 0 {name=lxcol10_5_2680_2810 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 2830 0 1 {name=lxcol10_6_2520_2830 sig_type=std_logic lab=din10}
C {lab_pin.sym} 2680 2850 0 0 {name=lxcol10_7_2680_2850 sig_type=std_logic lab=dout10}
C {lab_pin.sym} 2520 2870 0 1 {name=lxcol10_8_2520_2870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2890 0 0 {name=lxcol10_9_2680_2890 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 3000 0 0 {name=xcol11}
C {lab_pin.sym} 2520 3010 0 1 {name=lxcol11_0_2520_3010 sig_type=std_logic lab=bl11}
C {lab_pin.sym} 2680 3030 0 0 {name=lxcol11_1_2680_3030 sig_type=std_logic lab=blb11}
C {lab_pin.sym} 2520 3050 0 1 {name=lxcol11_2_2520_3050 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 3070 0 0 {name=lxcol11_3_2680_3070 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 3090 0 1 {name=lxcol11_4_2520_3090 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 3110 0 0 {name=lxcol11_5_2680_3110 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 3130 0 1 {name=lxcol11_6_2520_3130 sig_type=std_logic lab=din11}
C {lab_pin.sym} 2680 3150 0 0 {name=lxcol11_7_2680_3150 sig_type=std_logic lab=dout11}
C {lab_pin.sym} 2520 3170 0 1 {name=lxcol11_8_2520_3170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 3190 0 0 {name=lxcol11_9_2680_3190 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 3300 0 0 {name=xcol12}
C {lab_pin.sym} 2520 3310 0 1 {name=lxcol12_0_2520_3310 sig_type=std_logic lab=bl12}
C {lab_pin.sym} 2680 3330 0 0 {name=lxcol12_1_2680_3330 sig_type=std_logic lab=blb12}
C {lab_pin.sym} 2520 3350 0 1 {name=lxcol12_2_2520_3350 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 3370 0 0 {name=lxcol12_3_2680_3370 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 3390 0 1 {name=lxcol12_4_2520_3390 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 3410 0 0 {name=lxcol12_5_2680_3410 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 3430 0 1 {name=lxcol12_6_2520_3430 sig_type=std_logic lab=din12}
C {lab_pin.sym} 2680 3450 0 0 {name=lxcol12_7_2680_3450 sig_type=std_logic lab=dout12}
C {lab_pin.sym} 2520 3470 0 1 {name=lxcol12_8_2520_3470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 3490 0 0 {name=lxcol12_9_2680_3490 sig_type=std_logic lab=vss}
C {colperi.sym} 2600 3600 0 0 {name=xcol13}
C {lab_pin.sym} 2520 3610 0 1 {name=lxcol13_0_2520_3610 sig_type=std_logic lab=bl13}
C {lab_pin.sym} 2680 3630 0 0 {name=lxcol13_1_2680_3630 sig_type=std_logic lab=blb13}
C {lab_pin.sym} 2520 3650 0 1 {name=lxcol13_2_2520_3650 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2680 3670 0 0 {name=lxcol13_3_2680_3670 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2520 3690 0 1 {name=lxcol13_4_2520_3690 sig_type=std_logic lab=se}
C {lab_pin.sym} 2680 3710 0 0 {name=lxcol13_5_2680_3710 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2520 3730 0 1 {name=lxcol13_6_2520_3730 sig_type=std_logic lab=din13}
C {lab_pin.sym} 2680 3750 0 0 {name=lxcol13_7_2680_3750 sig_type=std_logic lab=dout13}
C {lab_pin.sym} 2520 3770 0 1 {name=lxcol13_8_2520_3770 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 3790 0 0 {name=lxcol13_9_2680_3790 sig_type=std_logic lab=vss}
C {colperi.sym} 3000 0 0 0 {name=xcol14}
C {lab_pin.sym} 2920 10 0 1 {name=lxcol14_0_2920_10 sig_type=std_logic lab=bl14}
C {lab_pin.sym} 3080 30 0 0 {name=lxcol14_1_3080_30 sig_type=std_logic lab=blb14}
C {lab_pin.sym} 2920 50 0 1 {name=lxcol14_2_2920_50 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3080 70 0 0 {name=lxcol14_3_3080_70 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2920 90 0 1 {name=lxcol14_4_2920_90 sig_type=std_logic lab=se}
C {lab_pin.sym} 3080 110 0 0 {name=lxcol14_5_3080_110 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2920 130 0 1 {name=lxcol14_6_2920_130 sig_type=std_logic lab=din14}
C {lab_pin.sym} 3080 150 0 0 {name=lxcol14_7_3080_150 sig_type=std_logic lab=dout14}
C {lab_pin.sym} 2920 170 0 1 {name=lxcol14_8_2920_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 190 0 0 {name=lxcol14_9_3080_190 sig_type=std_logic lab=vss}
C {colperi.sym} 3000 300 0 0 {name=xcol15}
C {lab_pin.sym} 2920 310 0 1 {name=lxcol15_0_2920_310 sig_type=std_logic lab=bl15}
C {lab_pin.sym} 3080 330 0 0 {name=lxcol15_1_3080_330 sig_type=std_logic lab=blb15}
C {lab_pin.sym} 2920 350 0 1 {name=lxcol15_2_2920_350 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3080 370 0 0 {name=lxcol15_3_3080_370 sig_type=std_logic lab=wen}
C {lab_pin.sym} 2920 390 0 1 {name=lxcol15_4_2920_390 sig_type=std_logic lab=se}
C {lab_pin.sym} 3080 410 0 0 {name=lxcol15_5_3080_410 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2920 430 0 1 {name=lxcol15_6_2920_430 sig_type=std_logic lab=din15}
C {lab_pin.sym} 3080 450 0 0 {name=lxcol15_7_3080_450 sig_type=std_logic lab=dout15}
C {lab_pin.sym} 2920 470 0 1 {name=lxcol15_8_2920_470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 490 0 0 {name=lxcol15_9_3080_490 sig_type=std_logic lab=vss}
C {replica_col.sym} 3000 600 0 0 {name=xrep}
C {lab_pin.sym} 2920 610 0 1 {name=lxrep_0_2920_610 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 3080 630 0 0 {name=lxrep_1_3080_630 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2920 650 0 1 {name=lxrep_2_2920_650 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 3080 670 0 0 {name=lxrep_3_3080_670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 690 0 1 {name=lxrep_4_2920_690 sig_type=std_logic lab=vss}
C {precharge.sym} 3000 800 0 0 {name=xrpre}
C {lab_pin.sym} 2920 810 0 1 {name=lxrpre_0_2920_810 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 3080 830 0 0 {name=lxrpre_1_3080_830 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2920 850 0 1 {name=lxrpre_2_2920_850 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3080 870 0 0 {name=lxrpre_3_3080_870 sig_type=std_logic lab=vdd}
C {wdrv.sym} 3000 980 0 0 {name=xrwd}
C {lab_pin.sym} 2920 990 0 1 {name=lxrwd_0_2920_990 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 3080 1010 0 0 {name=lxrwd_1_3080_1010 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2920 1030 0 1 {name=lxrwd_2_2920_1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 1050 0 0 {name=lxrwd_3_3080_1050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1070 0 1 {name=lxrwd_4_2920_1070 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 1090 0 0 {name=lxrwd_5_3080_1090 sig_type=std_logic lab=vss}
C {senseamp.sym} 3000 1200 0 0 {name=xrsa}
C {lab_pin.sym} 2920 1210 0 1 {name=lxrsa_0_2920_1210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 1230 0 0 {name=lxrsa_1_3080_1230 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2920 1250 0 1 {name=lxrsa_2_2920_1250 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 3080 1270 0 0 {name=lxrsa_3_3080_1270 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 2920 1290 0 1 {name=lxrsa_4_2920_1290 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 3080 1310 0 0 {name=lxrsa_5_3080_1310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 1330 0 1 {name=lxrsa_6_2920_1330 sig_type=std_logic lab=vss}
