v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rowdec: row decoder: two 2-to-4 predecoders (a1:a0 and a3:a2), final NAND3(pa, pb, wlen) and inv_x4 word-line driver per row; wl_r high for r = addr while wlen is high} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a0}
C {ipin.sym} -100 30 0 0 {name=p2 lab=a0b}
C {ipin.sym} -100 60 0 0 {name=p3 lab=a1}
C {ipin.sym} -100 90 0 0 {name=p4 lab=a1b}
C {ipin.sym} -100 120 0 0 {name=p5 lab=a2}
C {ipin.sym} -100 150 0 0 {name=p6 lab=a2b}
C {ipin.sym} -100 180 0 0 {name=p7 lab=a3}
C {ipin.sym} -100 210 0 0 {name=p8 lab=a3b}
C {ipin.sym} -100 240 0 0 {name=p9 lab=wlen}
C {opin.sym} -100 270 0 0 {name=p10 lab=wl0}
C {opin.sym} -100 300 0 0 {name=p11 lab=wl1}
C {opin.sym} -100 330 0 0 {name=p12 lab=wl2}
C {opin.sym} -100 360 0 0 {name=p13 lab=wl3}
C {opin.sym} -100 390 0 0 {name=p14 lab=wl4}
C {opin.sym} -100 420 0 0 {name=p15 lab=wl5}
C {opin.sym} -100 450 0 0 {name=p16 lab=wl6}
C {opin.sym} -100 480 0 0 {name=p17 lab=wl7}
C {opin.sym} -100 510 0 0 {name=p18 lab=wl8}
C {opin.sym} -100 540 0 0 {name=p19 lab=wl9}
C {opin.sym} -100 570 0 0 {name=p20 lab=wl10}
C {opin.sym} -100 600 0 0 {name=p21 lab=wl11}
C {opin.sym} -100 630 0 0 {name=p22 lab=wl12}
C {opin.sym} -100 660 0 0 {name=p23 lab=wl13}
C {opin.sym} -100 690 0 0 {name=p24 lab=wl14}
C {opin.sym} -100 720 0 0 {name=p25 lab=wl15}
C {iopin.sym} -100 750 0 0 {name=p26 lab=vdd}
C {iopin.sym} -100 780 0 0 {name=p27 lab=vss}
C {predec2to4.sym} 2200 0 0 0 {name=xpa}
C {lab_pin.sym} 2120 10 0 1 {name=lxpa_0_2120_10 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2280 30 0 0 {name=lxpa_1_2280_30 sig_type=std_logic lab=a0b}
C {lab_pin.sym} 2120 50 0 1 {name=lxpa_2_2120_50 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2280 70 0 0 {name=lxpa_3_2280_70 sig_type=std_logic lab=a1b}
C {lab_pin.sym} 2120 90 0 1 {name=lxpa_4_2120_90 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 2280 110 0 0 {name=lxpa_5_2280_110 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 2120 130 0 1 {name=lxpa_6_2120_130 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 2280 150 0 0 {name=lxpa_7_2280_150 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2120 170 0 1 {name=lxpa_8_2120_170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 190 0 0 {name=lxpa_9_2280_190 sig_type=std_logic lab=vss}
C {predec2to4.sym} 2200 300 0 0 {name=xpb}
C {lab_pin.sym} 2120 310 0 1 {name=lxpb_0_2120_310 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2280 330 0 0 {name=lxpb_1_2280_330 sig_type=std_logic lab=a2b}
C {lab_pin.sym} 2120 350 0 1 {name=lxpb_2_2120_350 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2280 370 0 0 {name=lxpb_3_2280_370 sig_type=std_logic lab=a3b}
C {lab_pin.sym} 2120 390 0 1 {name=lxpb_4_2120_390 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2280 410 0 0 {name=lxpb_5_2280_410 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2120 430 0 1 {name=lxpb_6_2120_430 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2280 450 0 0 {name=lxpb_7_2280_450 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2120 470 0 1 {name=lxpb_8_2120_470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 490 0 0 {name=lxpb_9_2280_490 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 600 0 0 {name=xn0}
C {lab_pin.sym} 2120 610 0 1 {name=lxn0_0_2120_610 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 2280 630 0 0 {name=lxn0_1_2280_630 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2120 650 0 1 {name=lxn0_2_2120_650 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 670 0 0 {name=lxn0_3_2280_670 sig_type=std_logic lab=wlb0}
C {lab_pin.sym} 2120 690 0 1 {name=lxn0_4_2120_690 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 710 0 0 {name=lxn0_5_2280_710 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 820 0 0 {name=xd0}
C {lab_pin.sym} 2120 830 0 1 {name=lxd0_0_2120_830 sig_type=std_logic lab=wlb0}
C {lab_pin.sym} 2280 850 0 0 {name=lxd0_1_2280_850 sig_type=std_logic lab=wl0}
C {lab_pin.sym} 2120 870 0 1 {name=lxd0_2_2120_870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 890 0 0 {name=lxd0_3_2280_890 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 1000 0 0 {name=xn1}
C {lab_pin.sym} 2120 1010 0 1 {name=lxn1_0_2120_1010 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 2280 1030 0 0 {name=lxn1_1_2280_1030 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2120 1050 0 1 {name=lxn1_2_2120_1050 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 1070 0 0 {name=lxn1_3_2280_1070 sig_type=std_logic lab=wlb1}
C {lab_pin.sym} 2120 1090 0 1 {name=lxn1_4_2120_1090 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1110 0 0 {name=lxn1_5_2280_1110 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 1220 0 0 {name=xd1}
C {lab_pin.sym} 2120 1230 0 1 {name=lxd1_0_2120_1230 sig_type=std_logic lab=wlb1}
C {lab_pin.sym} 2280 1250 0 0 {name=lxd1_1_2280_1250 sig_type=std_logic lab=wl1}
C {lab_pin.sym} 2120 1270 0 1 {name=lxd1_2_2120_1270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1290 0 0 {name=lxd1_3_2280_1290 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 1400 0 0 {name=xn2}
C {lab_pin.sym} 2120 1410 0 1 {name=lxn2_0_2120_1410 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 2280 1430 0 0 {name=lxn2_1_2280_1430 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2120 1450 0 1 {name=lxn2_2_2120_1450 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 1470 0 0 {name=lxn2_3_2280_1470 sig_type=std_logic lab=wlb2}
C {lab_pin.sym} 2120 1490 0 1 {name=lxn2_4_2120_1490 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1510 0 0 {name=lxn2_5_2280_1510 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 1620 0 0 {name=xd2}
C {lab_pin.sym} 2120 1630 0 1 {name=lxd2_0_2120_1630 sig_type=std_logic lab=wlb2}
C {lab_pin.sym} 2280 1650 0 0 {name=lxd2_1_2280_1650 sig_type=std_logic lab=wl2}
C {lab_pin.sym} 2120 1670 0 1 {name=lxd2_2_2120_1670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1690 0 0 {name=lxd2_3_2280_1690 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 1800 0 0 {name=xn3}
C {lab_pin.sym} 2120 1810 0 1 {name=lxn3_0_2120_1810 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2280 1830 0 0 {name=lxn3_1_2280_1830 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2120 1850 0 1 {name=lxn3_2_2120_1850 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 1870 0 0 {name=lxn3_3_2280_1870 sig_type=std_logic lab=wlb3}
C {lab_pin.sym} 2120 1890 0 1 {name=lxn3_4_2120_1890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 1910 0 0 {name=lxn3_5_2280_1910 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 2020 0 0 {name=xd3}
C {lab_pin.sym} 2120 2030 0 1 {name=lxd3_0_2120_2030 sig_type=std_logic lab=wlb3}
C {lab_pin.sym} 2280 2050 0 0 {name=lxd3_1_2280_2050 sig_type=std_logic lab=wl3}
C {lab_pin.sym} 2120 2070 0 1 {name=lxd3_2_2120_2070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2090 0 0 {name=lxd3_3_2280_2090 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 2200 0 0 {name=xn4}
C {lab_pin.sym} 2120 2210 0 1 {name=lxn4_0_2120_2210 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 2280 2230 0 0 {name=lxn4_1_2280_2230 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2120 2250 0 1 {name=lxn4_2_2120_2250 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 2270 0 0 {name=lxn4_3_2280_2270 sig_type=std_logic lab=wlb4}
C {lab_pin.sym} 2120 2290 0 1 {name=lxn4_4_2120_2290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2310 0 0 {name=lxn4_5_2280_2310 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 2420 0 0 {name=xd4}
C {lab_pin.sym} 2120 2430 0 1 {name=lxd4_0_2120_2430 sig_type=std_logic lab=wlb4}
C {lab_pin.sym} 2280 2450 0 0 {name=lxd4_1_2280_2450 sig_type=std_logic lab=wl4}
C {lab_pin.sym} 2120 2470 0 1 {name=lxd4_2_2120_2470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2490 0 0 {name=lxd4_3_2280_2490 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 2600 0 0 {name=xn5}
C {lab_pin.sym} 2120 2610 0 1 {name=lxn5_0_2120_2610 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 2280 2630 0 0 {name=lxn5_1_2280_2630 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2120 2650 0 1 {name=lxn5_2_2120_2650 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 2670 0 0 {name=lxn5_3_2280_2670 sig_type=std_logic lab=wlb5}
C {lab_pin.sym} 2120 2690 0 1 {name=lxn5_4_2120_2690 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2710 0 0 {name=lxn5_5_2280_2710 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 2820 0 0 {name=xd5}
C {lab_pin.sym} 2120 2830 0 1 {name=lxd5_0_2120_2830 sig_type=std_logic lab=wlb5}
C {lab_pin.sym} 2280 2850 0 0 {name=lxd5_1_2280_2850 sig_type=std_logic lab=wl5}
C {lab_pin.sym} 2120 2870 0 1 {name=lxd5_2_2120_2870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 2890 0 0 {name=lxd5_3_2280_2890 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 3000 0 0 {name=xn6}
C {lab_pin.sym} 2120 3010 0 1 {name=lxn6_0_2120_3010 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 2280 3030 0 0 {name=lxn6_1_2280_3030 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2120 3050 0 1 {name=lxn6_2_2120_3050 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 3070 0 0 {name=lxn6_3_2280_3070 sig_type=std_logic lab=wlb6}
C {lab_pin.sym} 2120 3090 0 1 {name=lxn6_4_2120_3090 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3110 0 0 {name=lxn6_5_2280_3110 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 3220 0 0 {name=xd6}
C {lab_pin.sym} 2120 3230 0 1 {name=lxd6_0_2120_3230 sig_type=std_logic lab=wlb6}
C {lab_pin.sym} 2280 3250 0 0 {name=lxd6_1_2280_3250 sig_type=std_logic lab=wl6}
C {lab_pin.sym} 2120 3270 0 1 {name=lxd6_2_2120_3270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3290 0 0 {name=lxd6_3_2280_3290 sig_type=std_logic lab=vss}
C {nand3.sym} 2200 3400 0 0 {name=xn7}
C {lab_pin.sym} 2120 3410 0 1 {name=lxn7_0_2120_3410 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2280 3430 0 0 {name=lxn7_1_2280_3430 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2120 3450 0 1 {name=lxn7_2_2120_3450 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2280 3470 0 0 {name=lxn7_3_2280_3470 sig_type=std_logic lab=wlb7}
C {lab_pin.sym} 2120 3490 0 1 {name=lxn7_4_2120_3490 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3510 0 0 {name=lxn7_5_2280_3510 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2200 3620 0 0 {name=xd7}
C {lab_pin.sym} 2120 3630 0 1 {name=lxd7_0_2120_3630 sig_type=std_logic lab=wlb7}
C {lab_pin.sym} 2280 3650 0 0 {name=lxd7_1_2280_3650 sig_type=std_logic lab=wl7}
C {lab_pin.sym} 2120 3670 0 1 {name=lxd7_2_2120_3670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 3690 0 0 {name=lxd7_3_2280_3690 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 0 0 0 {name=xn8}
C {lab_pin.sym} 2520 10 0 1 {name=lxn8_0_2520_10 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 2680 30 0 0 {name=lxn8_1_2680_30 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2520 50 0 1 {name=lxn8_2_2520_50 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 70 0 0 {name=lxn8_3_2680_70 sig_type=std_logic lab=wlb8}
C {lab_pin.sym} 2520 90 0 1 {name=lxn8_4_2520_90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 110 0 0 {name=lxn8_5_2680_110 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 220 0 0 {name=xd8}
C {lab_pin.sym} 2520 230 0 1 {name=lxd8_0_2520_230 sig_type=std_logic lab=wlb8}
C {lab_pin.sym} 2680 250 0 0 {name=lxd8_1_2680_250 sig_type=std_logic lab=wl8}
C {lab_pin.sym} 2520 270 0 1 {name=lxd8_2_2520_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 290 0 0 {name=lxd8_3_2680_290 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 400 0 0 {name=xn9}
C {lab_pin.sym} 2520 410 0 1 {name=lxn9_0_2520_410 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 2680 430 0 0 {name=lxn9_1_2680_430 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2520 450 0 1 {name=lxn9_2_2520_450 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 470 0 0 {name=lxn9_3_2680_470 sig_type=std_logic lab=wlb9}
C {lab_pin.sym} 2520 490 0 1 {name=lxn9_4_2520_490 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 510 0 0 {name=lxn9_5_2680_510 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 620 0 0 {name=xd9}
C {lab_pin.sym} 2520 630 0 1 {name=lxd9_0_2520_630 sig_type=std_logic lab=wlb9}
C {lab_pin.sym} 2680 650 0 0 {name=lxd9_1_2680_650 sig_type=std_logic lab=wl9}
C {lab_pin.sym} 2520 670 0 1 {name=lxd9_2_2520_670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 690 0 0 {name=lxd9_3_2680_690 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 800 0 0 {name=xn10}
C {lab_pin.sym} 2520 810 0 1 {name=lxn10_0_2520_810 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 2680 830 0 0 {name=lxn10_1_2680_830 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2520 850 0 1 {name=lxn10_2_2520_850 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 870 0 0 {name=lxn10_3_2680_870 sig_type=std_logic lab=wlb10}
C {lab_pin.sym} 2520 890 0 1 {name=lxn10_4_2520_890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 910 0 0 {name=lxn10_5_2680_910 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 1020 0 0 {name=xd10}
C {lab_pin.sym} 2520 1030 0 1 {name=lxd10_0_2520_1030 sig_type=std_logic lab=wlb10}
C {lab_pin.sym} 2680 1050 0 0 {name=lxd10_1_2680_1050 sig_type=std_logic lab=wl10}
C {lab_pin.sym} 2520 1070 0 1 {name=lxd10_2_2520_1070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1090 0 0 {name=lxd10_3_2680_1090 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 1200 0 0 {name=xn11}
C {lab_pin.sym} 2520 1210 0 1 {name=lxn11_0_2520_1210 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2680 1230 0 0 {name=lxn11_1_2680_1230 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2520 1250 0 1 {name=lxn11_2_2520_1250 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 1270 0 0 {name=lxn11_3_2680_1270 sig_type=std_logic lab=wlb11}
C {lab_pin.sym} 2520 1290 0 1 {name=lxn11_4_2520_1290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1310 0 0 {name=lxn11_5_2680_1310 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 1420 0 0 {name=xd11}
C {lab_pin.sym} 2520 1430 0 1 {name=lxd11_0_2520_1430 sig_type=std_logic lab=wlb11}
C {lab_pin.sym} 2680 1450 0 0 {name=lxd11_1_2680_1450 sig_type=std_logic lab=wl11}
C {lab_pin.sym} 2520 1470 0 1 {name=lxd11_2_2520_1470 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1490 0 0 {name=lxd11_3_2680_1490 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 1600 0 0 {name=xn12}
C {lab_pin.sym} 2520 1610 0 1 {name=lxn12_0_2520_1610 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 2680 1630 0 0 {name=lxn12_1_2680_1630 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2520 1650 0 1 {name=lxn12_2_2520_1650 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 1670 0 0 {name=lxn12_3_2680_1670 sig_type=std_logic lab=wlb12}
C {lab_pin.sym} 2520 1690 0 1 {name=lxn12_4_2520_1690 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1710 0 0 {name=lxn12_5_2680_1710 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 1820 0 0 {name=xd12}
C {lab_pin.sym} 2520 1830 0 1 {name=lxd12_0_2520_1830 sig_type=std_logic lab=wlb12}
C {lab_pin.sym} 2680 1850 0 0 {name=lxd12_1_2680_1850 sig_type=std_logic lab=wl12}
C {lab_pin.sym} 2520 1870 0 1 {name=lxd12_2_2520_1870 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 1890 0 0 {name=lxd12_3_2680_1890 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 2000 0 0 {name=xn13}
C {lab_pin.sym} 2520 2010 0 1 {name=lxn13_0_2520_2010 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 2680 2030 0 0 {name=lxn13_1_2680_2030 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2520 2050 0 1 {name=lxn13_2_2520_2050 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 2070 0 0 {name=lxn13_3_2680_2070 sig_type=std_logic lab=wlb13}
C {lab_pin.sym} 2520 2090 0 1 {name=lxn13_4_2520_2090 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2110 0 0 {name=lxn13_5_2680_2110 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 2220 0 0 {name=xd13}
C {lab_pin.sym} 2520 2230 0 1 {name=lxd13_0_2520_2230 sig_type=std_logic lab=wlb13}
C {lab_pin.sym} 2680 2250 0 0 {name=lxd13_1_2680_2250 sig_type=std_logic lab=wl13}
C {lab_pin.sym} 2520 2270 0 1 {name=lxd13_2_2520_2270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2290 0 0 {name=lxd13_3_2680_2290 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 2400 0 0 {name=xn14}
C {lab_pin.sym} 2520 2410 0 1 {name=lxn14_0_2520_2410 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 2680 2430 0 0 {name=lxn14_1_2680_2430 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2520 2450 0 1 {name=lxn14_2_2520_2450 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 2470 0 0 {name=lxn14_3_2680_2470 sig_type=std_logic lab=wlb14}
C {lab_pin.sym} 2520 2490 0 1 {name=lxn14_4_2520_2490 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2510 0 0 {name=lxn14_5_2680_2510 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 2620 0 0 {name=xd14}
C {lab_pin.sym} 2520 2630 0 1 {name=lxd14_0_2520_2630 sig_type=std_logic lab=wlb14}
C {lab_pin.sym} 2680 2650 0 0 {name=lxd14_1_2680_2650 sig_type=std_logic lab=wl14}
C {lab_pin.sym} 2520 2670 0 1 {name=lxd14_2_2520_2670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2690 0 0 {name=lxd14_3_2680_2690 sig_type=std_logic lab=vss}
C {nand3.sym} 2600 2800 0 0 {name=xn15}
C {lab_pin.sym} 2520 2810 0 1 {name=lxn15_0_2520_2810 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 2680 2830 0 0 {name=lxn15_1_2680_2830 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2520 2850 0 1 {name=lxn15_2_2520_2850 sig_type=std_logic lab=wlen}
C {lab_pin.sym} 2680 2870 0 0 {name=lxn15_3_2680_2870 sig_type=std_logic lab=wlb15}
C {lab_pin.sym} 2520 2890 0 1 {name=lxn15_4_2520_2890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 2910 0 0 {name=lxn15_5_2680_2910 sig_type=std_logic lab=vss}
C {inv_x4.sym} 2600 3020 0 0 {name=xd15}
C {lab_pin.sym} 2520 3030 0 1 {name=lxd15_0_2520_3030 sig_type=std_logic lab=wlb15}
C {lab_pin.sym} 2680 3050 0 0 {name=lxd15_1_2680_3050 sig_type=std_logic lab=wl15}
C {lab_pin.sym} 2520 3070 0 1 {name=lxd15_2_2520_3070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 3090 0 0 {name=lxd15_3_2680_3090 sig_type=std_logic lab=vss}
