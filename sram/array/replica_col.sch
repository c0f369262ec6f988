v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_col: replica column: 16 bitcells on rbl/rblb like a data column; two replica cells (q tied to vss) on rwl discharge rbl at twice a cell's read current, 14 dummies (q tied to vss, word line at vss) give the column its junction load} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=rwl}
C {iopin.sym} -100 30 0 0 {name=p2 lab=rbl}
C {iopin.sym} -100 60 0 0 {name=p3 lab=rblb}
C {iopin.sym} -100 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 120 0 0 {name=p5 lab=vss}
C {bitcell.sym} 2200 0 0 0 {name=xr0}
C {lab_pin.sym} 2120 10 0 1 {name=lxr0_0_2120_10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 30 0 0 {name=lxr0_1_2280_30 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 2120 50 0 1 {name=lxr0_2_2120_50 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 70 0 0 {name=lxr0_3_2280_70 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 90 0 1 {name=lxr0_4_2120_90 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 2280 110 0 0 {name=lxr0_5_2280_110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 130 0 1 {name=lxr0_6_2120_130 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 240 0 0 {name=xr1}
C {lab_pin.sym} 2120 250 0 1 {name=lxr1_0_2120_250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 270 0 0 {name=lxr1_1_2280_270 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 2120 290 0 1 {name=lxr1_2_2120_290 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 310 0 0 {name=lxr1_3_2280_310 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 330 0 1 {name=lxr1_4_2120_330 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 2280 350 0 0 {name=lxr1_5_2280_350 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 370 0 1 {name=lxr1_6_2120_370 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 480 0 0 {name=xr2}
C {lab_pin.sym} 2120 490 0 1 {name=lxr2_0_2120_490 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 510 0 0 {name=lxr2_1_2280_510 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 2120 530 0 1 {name=lxr2_2_2120_530 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 550 0 0 {name=lxr2_3_2280_550 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 570 0 1 {name=lxr2_4_2120_570 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 590 0 0 {name=lxr2_5_2280_590 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 610 0 1 {name=lxr2_6_2120_610 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 720 0 0 {name=xr3}
C {lab_pin.sym} 2120 730 0 1 {name=lxr3_0_2120_730 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 750 0 0 {name=lxr3_1_2280_750 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2120 770 0 1 {name=lxr3_2_2120_770 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 790 0 0 {name=lxr3_3_2280_790 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 810 0 1 {name=lxr3_4_2120_810 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 830 0 0 {name=lxr3_5_2280_830 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 850 0 1 {name=lxr3_6_2120_850 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 960 0 0 {name=xr4}
C {lab_pin.sym} 2120 970 0 1 {name=lxr4_0_2120_970 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 990 0 0 {name=lxr4_1_2280_990 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2120 1010 0 1 {name=lxr4_2_2120_1010 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 1030 0 0 {name=lxr4_3_2280_1030 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 1050 0 1 {name=lxr4_4_2120_1050 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1070 0 0 {name=lxr4_5_2280_1070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1090 0 1 {name=lxr4_6_2120_1090 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 1200 0 0 {name=xr5}
C {lab_pin.sym} 2120 1210 0 1 {name=lxr5_0_2120_1210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1230 0 0 {name=lxr5_1_2280_1230 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 2120 1250 0 1 {name=lxr5_2_2120_1250 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 1270 0 0 {name=lxr5_3_2280_1270 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 1290 0 1 {name=lxr5_4_2120_1290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1310 0 0 {name=lxr5_5_2280_1310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1330 0 1 {name=lxr5_6_2120_1330 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 1440 0 0 {name=xr6}
C {lab_pin.sym} 2120 1450 0 1 {name=lxr6_0_2120_1450 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1470 0 0 {name=lxr6_1_2280_1470 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 2120 1490 0 1 {name=lxr6_2_2120_1490 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 1510 0 0 {name=lxr6_3_2280_1510 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 1530 0 1 {name=lxr6_4_2120_1530 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1550 0 0 {name=lxr6_5_2280_1550 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1570 0 1 {name=lxr6_6_2120_1570 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 1680 0 0 {name=xr7}
C {lab_pin.sym} 2120 1690 0 1 {name=lxr7_0_2120_1690 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1710 0 0 {name=lxr7_1_2280_1710 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 2120 1730 0 1 {name=lxr7_2_2120_1730 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 1750 0 0 {name=lxr7_3_2280_1750 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 1770 0 1 {name=lxr7_4_2120_1770 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1790 0 0 {name=lxr7_5_2280_1790 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1810 0 1 {name=lxr7_6_2120_1810 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 1920 0 0 {name=xr8}
C {lab_pin.sym} 2120 1930 0 1 {name=lxr8_0_2120_1930 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1950 0 0 {name=lxr8_1_2280_1950 sig_type=std_logic lab=qb8}
C {lab_pin.sym} 2120 1970 0 1 {name=lxr8_2_2120_1970 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 1990 0 0 {name=lxr8_3_2280_1990 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 2010 0 1 {name=lxr8_4_2120_2010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2030 0 0 {name=lxr8_5_2280_2030 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2050 0 1 {name=lxr8_6_2120_2050 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 2160 0 0 {name=xr9}
C {lab_pin.sym} 2120 2170 0 1 {name=lxr9_0_2120_2170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2190 0 0 {name=lxr9_1_2280_2190 sig_type=std_logic lab=qb9}
C {lab_pin.sym} 2120 2210 0 1 {name=lxr9_2_2120_2210 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 2230 0 0 {name=lxr9_3_2280_2230 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 2250 0 1 {name=lxr9_4_2120_2250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2270 0 0 {name=lxr9_5_2280_2270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2290 0 1 {name=lxr9_6_2120_2290 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 2400 0 0 {name=xr10}
C {lab_pin.sym} 2120 2410 0 1 {name=lxr10_0_2120_2410 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2430 0 0 {name=lxr10_1_2280_2430 sig_type=std_logic lab=qb10}
C {lab_pin.sym} 2120 2450 0 1 {name=lxr10_2_2120_2450 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 2470 0 0 {name=lxr10_3_2280_2470 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 2490 0 1 {name=lxr10_4_2120_2490 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2510 0 0 {name=lxr10_5_2280_2510 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2530 0 1 {name=lxr10_6_2120_2530 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 2640 0 0 {name=xr11}
C {lab_pin.sym} 2120 2650 0 1 {name=lxr11_0_2120_2650 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2670 0 0 {name=lxr11_1_2280_2670 sig_type=std_logic lab=qb11}
C {lab_pin.sym} 2120 2690 0 1 {name=lxr11_2_2120_2690 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 2710 0 0 {name=lxr11_3_2280_2710 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 2730 0 1 {name=lxr11_4_2120_2730 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2750 0 0 {name=lxr11_5_2280_2750 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2770 0 1 {name=lxr11_6_2120_2770 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 2880 0 0 {name=xr12}
C {lab_pin.sym} 2120 2890 0 1 {name=lxr12_0_2120_2890 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2910 0 0 {name=lxr12_1_2280_2910 sig_type=std_logic lab=qb12}
C {lab_pin.sym} 2120 2930 0 1 {name=lxr12_2_2120_2930 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 2950 0 0 {name=lxr12_3_2280_2950 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 2970 0 1 {name=lxr12_4_2120_2970 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 2990 0 0 {name=lxr12_5_2280_2990 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3010 0 1 {name=lxr12_6_2120_3010 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 3120 0 0 {name=xr13}
C {lab_pin.sym} 2120 3130 0 1 {name=lxr13_0_2120_3130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 3150 0 0 {name=lxr13_1_2280_3150 sig_type=std_logic lab=qb13}
C {lab_pin.sym} 2120 3170 0 1 {name=lxr13_2_2120_3170 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 3190 0 0 {name=lxr13_3_2280_3190 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 3210 0 1 {name=lxr13_4_2120_3210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 3230 0 0 {name=lxr13_5_2280_3230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3250 0 1 {name=lxr13_6_2120_3250 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 3360 0 0 {name=xr14}
C {lab_pin.sym} 2120 3370 0 1 {name=lxr14_0_2120_3370 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 3390 0 0 {name=lxr14_1_2280_3390 sig_type=std_logic lab=qb14}
C {lab_pin.sym} 2120 3410 0 1 {name=lxr14_2_2120_3410 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 3430 0 0 {name=lxr14_3_2280_3430 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 3450 0 1 {name=lxr14_4_2120_3450 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 3470 0 0 {name=lxr14_5_2280_3470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3490 0 1 {name=lxr14_6_2120_3490 sig_type=std_logic lab=vss}
C {bitcell.sym} 2200 3600 0 0 {name=xr15}
C {lab_pin.sym} 2120 3610 0 1 {name=lxr15_0_2120_3610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 3630 0 0 {name=lxr15_1_2280_3630 sig_type=std_logic lab=qb15}
C {lab_pin.sym} 2120 3650 0 1 {name=lxr15_2_2120_3650 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 2280 3670 0 0 {name=lxr15_3_2280_3670 sig_type=std_logic lab=rblb}
C {lab_pin.sym} 2120 3690 0 1 {name=lxr15_4_2120_3690 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 3710 0 0 {name=lxr15_5_2280_3710 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3730 0 1 {name=lxr15_6_2120_3730 sig_type=std_logic lab=vss}
