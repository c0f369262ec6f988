v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jcount: 16-state Johnson counter (8 TSPC flops on clk, synchronous reset d = nor(rst, .)),} -400 -300 0 0 0.3 0.3 {}
T {one-hot decode sel<k> = and of two adjacent bits (nand2 of them + invx4), selb<k> = invx4(sel<k>);} -400 -340 0 0 0.3 0.3 {}
T {state k selects word k of every register} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p1 lab=rst}
C {opin.sym} -400 80 0 0 {name=p2 lab=sel0}
C {opin.sym} -400 120 0 0 {name=p3 lab=sel1}
C {opin.sym} -400 160 0 0 {name=p4 lab=sel2}
C {opin.sym} -400 200 0 0 {name=p5 lab=sel3}
C {opin.sym} -400 240 0 0 {name=p6 lab=sel4}
C {opin.sym} -400 280 0 0 {name=p7 lab=sel5}
C {opin.sym} -400 320 0 0 {name=p8 lab=sel6}
C {opin.sym} -400 360 0 0 {name=p9 lab=sel7}
C {opin.sym} -400 400 0 0 {name=p10 lab=sel8}
C {opin.sym} -400 440 0 0 {name=p11 lab=sel9}
C {opin.sym} -400 480 0 0 {name=p12 lab=sel10}
C {opin.sym} -400 520 0 0 {name=p13 lab=sel11}
C {opin.sym} -400 560 0 0 {name=p14 lab=sel12}
C {opin.sym} -400 600 0 0 {name=p15 lab=sel13}
C {opin.sym} -400 640 0 0 {name=p16 lab=sel14}
C {opin.sym} -400 680 0 0 {name=p17 lab=sel15}
C {opin.sym} -400 720 0 0 {name=p18 lab=selb0}
C {opin.sym} -400 760 0 0 {name=p19 lab=selb1}
C {opin.sym} -400 800 0 0 {name=p20 lab=selb2}
C {opin.sym} -400 840 0 0 {name=p21 lab=selb3}
C {opin.sym} -400 880 0 0 {name=p22 lab=selb4}
C {opin.sym} -400 920 0 0 {name=p23 lab=selb5}
C {opin.sym} -400 960 0 0 {name=p24 lab=selb6}
C {opin.sym} -400 1000 0 0 {name=p25 lab=selb7}
C {opin.sym} -400 1040 0 0 {name=p26 lab=selb8}
C {opin.sym} -400 1080 0 0 {name=p27 lab=selb9}
C {opin.sym} -400 1120 0 0 {name=p28 lab=selb10}
C {opin.sym} -400 1160 0 0 {name=p29 lab=selb11}
C {opin.sym} -400 1200 0 0 {name=p30 lab=selb12}
C {opin.sym} -400 1240 0 0 {name=p31 lab=selb13}
C {opin.sym} -400 1280 0 0 {name=p32 lab=selb14}
C {opin.sym} -400 1320 0 0 {name=p33 lab=selb15}
C {iopin.sym} -400 1360 0 0 {name=p34 lab=vdd}
C {iopin.sym} -400 1400 0 0 {name=p35 lab=vss}
C {nor2.sym} 0 50 0 0 {name=xd0}
C {lab_pin.sym} -80 60 0 1 {name=l_xd0_-80_10 lab=rst}
C {lab_pin.sym} -80 80 0 1 {name=l_xd0_-80_30 lab=q7}
C {lab_pin.sym} 80 60 0 0 {name=l_xd0_80_10 lab=d0}
C {lab_pin.sym} 80 80 0 0 {name=l_xd0_80_30 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l_xd0_80_50 lab=vss}
C {tspc_dff.sym} 0 210 0 0 {name=xf0}
C {lab_pin.sym} -80 220 0 1 {name=l_xf0_-80_10 lab=d0}
C {lab_pin.sym} -80 240 0 1 {name=l_xf0_-80_30 lab=clk}
C {lab_pin.sym} -80 260 0 1 {name=l_xf0_-80_50 lab=q0}
C {lab_pin.sym} -80 280 0 1 {name=l_xf0_-80_70 lab=qb0}
C {lab_pin.sym} -80 300 0 1 {name=l_xf0_-80_90 lab=vdd}
C {lab_pin.sym} -80 320 0 1 {name=l_xf0_-80_110 lab=vss}
C {nor2.sym} 0 430 0 0 {name=xd1}
C {lab_pin.sym} -80 440 0 1 {name=l_xd1_-80_10 lab=rst}
C {lab_pin.sym} -80 460 0 1 {name=l_xd1_-80_30 lab=qb0}
C {lab_pin.sym} 80 440 0 0 {name=l_xd1_80_10 lab=d1}
C {lab_pin.sym} 80 460 0 0 {name=l_xd1_80_30 lab=vdd}
C {lab_pin.sym} 80 480 0 0 {name=l_xd1_80_50 lab=vss}
C {tspc_dff.sym} 0 590 0 0 {name=xf1}
C {lab_pin.sym} -80 600 0 1 {name=l_xf1_-80_10 lab=d1}
C {lab_pin.sym} -80 620 0 1 {name=l_xf1_-80_30 lab=clk}
C {lab_pin.sym} -80 640 0 1 {name=l_xf1_-80_50 lab=q1}
C {lab_pin.sym} -80 660 0 1 {name=l_xf1_-80_70 lab=qb1}
C {lab_pin.sym} -80 680 0 1 {name=l_xf1_-80_90 lab=vdd}
C {lab_pin.sym} -80 700 0 1 {name=l_xf1_-80_110 lab=vss}
C {nor2.sym} 0 810 0 0 {name=xd2}
C {lab_pin.sym} -80 820 0 1 {name=l_xd2_-80_10 lab=rst}
C {lab_pin.sym} -80 840 0 1 {name=l_xd2_-80_30 lab=qb1}
C {lab_pin.sym} 80 820 0 0 {name=l_xd2_80_10 lab=d2}
C {lab_pin.sym} 80 840 0 0 {name=l_xd2_80_30 lab=vdd}
C {lab_pin.sym} 80 860 0 0 {name=l_xd2_80_50 lab=vss}
C {tspc_dff.sym} 0 970 0 0 {name=xf2}
C {lab_pin.sym} -80 980 0 1 {name=l_xf2_-80_10 lab=d2}
C {lab_pin.sym} -80 1000 0 1 {name=l_xf2_-80_30 lab=clk}
C {lab_pin.sym} -80 1020 0 1 {name=l_xf2_-80_50 lab=q2}
C {lab_pin.sym} -80 1040 0 1 {name=l_xf2_-80_70 lab=qb2}
C {lab_pin.sym} -80 1060 0 1 {name=l_xf2_-80_90 lab=vdd}
C {lab_pin.sym} -80 1080 0 1 {name=l_xf2_-80_110 lab=vss}
C {nor2.sym} 0 1190 0 0 {name=xd3}
C {lab_pin.sym} -80 1200 0 1 {name=l_xd3_-80_10 lab=rst}
C {lab_pin.sym} -80 1220 0 1 {name=l_xd3_-80_30 lab=qb2}
C {lab_pin.sym} 80 1200 0 0 {name=l_xd3_80_10 lab=d3}
C {lab_pin.sym} 80 1220 0 0 {name=l_xd3_80_30 lab=vdd}
C {lab_pin.sym} 80 1240 0 0 {name=l_xd3_80_50 lab=vss}
C {tspc_dff.sym} 0 1350 0 0 {name=xf3}
C {lab_pin.sym} -80 1360 0 1 {name=l_xf3_-80_10 lab=d3}
C {lab_pin.sym} -80 1380 0 1 {name=l_xf3_-80_30 lab=clk}
C {lab_pin.sym} -80 1400 0 1 {name=l_xf3_-80_50 lab=q3}
C {lab_pin.sym} -80 1420 0 1 {name=l_xf3_-80_70 lab=qb3}
C {lab_pin.sym} -80 1440 0 1 {name=l_xf3_-80_90 lab=vdd}
C {lab_pin.sym} -80 1460 0 1 {name=l_xf3_-80_110 lab=vss}
C {nor2.sym} 0 1570 0 0 {name=xd4}
C {lab_pin.sym} -80 1580 0 1 {name=l_xd4_-80_10 lab=rst}
C {lab_pin.sym} -80 1600 0 1 {name=l_xd4_-80_30 lab=qb3}
C {lab_pin.sym} 80 1580 0 0 {name=l_xd4_80_10 lab=d4}
C {lab_pin.sym} 80 1600 0 0 {name=l_xd4_80_30 lab=vdd}
C {lab_pin.sym} 80 1620 0 0 {name=l_xd4_80_50 lab=vss}
C {tspc_dff.sym} 0 1730 0 0 {name=xf4}
C {lab_pin.sym} -80 1740 0 1 {name=l_xf4_-80_10 lab=d4}
C {lab_pin.sym} -80 1760 0 1 {name=l_xf4_-80_30 lab=clk}
C {lab_pin.sym} -80 1780 0 1 {name=l_xf4_-80_50 lab=q4}
C {lab_pin.sym} -80 1800 0 1 {name=l_xf4_-80_70 lab=qb4}
C {lab_pin.sym} -80 1820 0 1 {name=l_xf4_-80_90 lab=vdd}
C {lab_pin.sym} -80 1840 0 1 {name=l_xf4_-80_110 lab=vss}
C {nor2.sym} 0 1950 0 0 {name=xd5}
C {lab_pin.sym} -80 1960 0 1 {name=l_xd5_-80_10 lab=rst}
C {lab_pin.sym} -80 1980 0 1 {name=l_xd5_-80_30 lab=qb4}
C {lab_pin.sym} 80 1960 0 0 {name=l_xd5_80_10 lab=d5}
C {lab_pin.sym} 80 1980 0 0 {name=l_xd5_80_30 lab=vdd}
C {lab_pin.sym} 80 2000 0 0 {name=l_xd5_80_50 lab=vss}
C {tspc_dff.sym} 0 2110 0 0 {name=xf5}
C {lab_pin.sym} -80 2120 0 1 {name=l_xf5_-80_10 lab=d5}
C {lab_pin.sym} -80 2140 0 1 {name=l_xf5_-80_30 lab=clk}
C {lab_pin.sym} -80 2160 0 1 {name=l_xf5_-80_50 lab=q5}
C {lab_pin.sym} -80 2180 0 1 {name=l_xf5_-80_70 lab=qb5}
C {lab_pin.sym} -80 2200 0 1 {name=l_xf5_-80_90 lab=vdd}
C {lab_pin.sym} -80 2220 0 1 {name=l_xf5_-80_110 lab=vss}
C {nor2.sym} 600 50 0 0 {name=xd6}
C {lab_pin.sym} 520 60 0 1 {name=l_xd6_-80_10 lab=rst}
C {lab_pin.sym} 520 80 0 1 {name=l_xd6_-80_30 lab=qb5}
C {lab_pin.sym} 680 60 0 0 {name=l_xd6_80_10 lab=d6}
C {lab_pin.sym} 680 80 0 0 {name=l_xd6_80_30 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l_xd6_80_50 lab=vss}
C {tspc_dff.sym} 600 210 0 0 {name=xf6}
C {lab_pin.sym} 520 220 0 1 {name=l_xf6_-80_10 lab=d6}
C {lab_pin.sym} 520 240 0 1 {name=l_xf6_-80_30 lab=clk}
C {lab_pin.sym} 520 260 0 1 {name=l_xf6_-80_50 lab=q6}
C {lab_pin.sym} 520 280 0 1 {name=l_xf6_-80_70 lab=qb6}
C {lab_pin.sym} 520 300 0 1 {name=l_xf6_-80_90 lab=vdd}
C {lab_pin.sym} 520 320 0 1 {name=l_xf6_-80_110 lab=vss}
C {nor2.sym} 600 430 0 0 {name=xd7}
C {lab_pin.sym} 520 440 0 1 {name=l_xd7_-80_10 lab=rst}
C {lab_pin.sym} 520 460 0 1 {name=l_xd7_-80_30 lab=qb6}
C {lab_pin.sym} 680 440 0 0 {name=l_xd7_80_10 lab=d7}
C {lab_pin.sym} 680 460 0 0 {name=l_xd7_80_30 lab=vdd}
C {lab_pin.sym} 680 480 0 0 {name=l_xd7_80_50 lab=vss}
C {tspc_dff.sym} 600 590 0 0 {name=xf7}
C {lab_pin.sym} 520 600 0 1 {name=l_xf7_-80_10 lab=d7}
C {lab_pin.sym} 520 620 0 1 {name=l_xf7_-80_30 lab=clk}
C {lab_pin.sym} 520 640 0 1 {name=l_xf7_-80_50 lab=q7}
C {lab_pin.sym} 520 660 0 1 {name=l_xf7_-80_70 lab=qb7}
C {lab_pin.sym} 520 680 0 1 {name=l_xf7_-80_90 lab=vdd}
C {lab_pin.sym} 520 700 0 1 {name=l_xf7_-80_110 lab=vss}
C {nand2.sym} 600 810 0 0 {name=xs0}
C {lab_pin.sym} 520 820 0 1 {name=l_xs0_-80_10 lab=qb0}
C {lab_pin.sym} 520 840 0 1 {name=l_xs0_-80_30 lab=qb7}
C {lab_pin.sym} 680 820 0 0 {name=l_xs0_80_10 lab=n0}
C {lab_pin.sym} 680 840 0 0 {name=l_xs0_80_30 lab=vdd}
C {lab_pin.sym} 680 860 0 0 {name=l_xs0_80_50 lab=vss}
C {invx4.sym} 600 970 0 0 {name=xsd0}
C {lab_pin.sym} 520 980 0 1 {name=l_xsd0_-80_10 lab=n0}
C {lab_pin.sym} 680 980 0 0 {name=l_xsd0_80_10 lab=sel0}
C {lab_pin.sym} 680 1000 0 0 {name=l_xsd0_80_30 lab=vdd}
C {lab_pin.sym} 680 1020 0 0 {name=l_xsd0_80_50 lab=vss}
C {invx4.sym} 600 1130 0 0 {name=xsb0}
C {lab_pin.sym} 520 1140 0 1 {name=l_xsb0_-80_10 lab=sel0}
C {lab_pin.sym} 680 1140 0 0 {name=l_xsb0_80_10 lab=selb0}
C {lab_pin.sym} 680 1160 0 0 {name=l_xsb0_80_30 lab=vdd}
C {lab_pin.sym} 680 1180 0 0 {name=l_xsb0_80_50 lab=vss}
C {nand2.sym} 600 1290 0 0 {name=xs1}
C {lab_pin.sym} 520 1300 0 1 {name=l_xs1_-80_10 lab=q0}
C {lab_pin.sym} 520 1320 0 1 {name=l_xs1_-80_30 lab=qb1}
C {lab_pin.sym} 680 1300 0 0 {name=l_xs1_80_10 lab=n1}
C {lab_pin.sym} 680 1320 0 0 {name=l_xs1_80_30 lab=vdd}
C {lab_pin.sym} 680 1340 0 0 {name=l_xs1_80_50 lab=vss}
C {invx4.sym} 600 1450 0 0 {name=xsd1}
C {lab_pin.sym} 520 1460 0 1 {name=l_xsd1_-80_10 lab=n1}
C {lab_pin.sym} 680 1460 0 0 {name=l_xsd1_80_10 lab=sel1}
C {lab_pin.sym} 680 1480 0 0 {name=l_xsd1_80_30 lab=vdd}
C {lab_pin.sym} 680 1500 0 0 {name=l_xsd1_80_50 lab=vss}
C {invx4.sym} 600 1610 0 0 {name=xsb1}
C {lab_pin.sym} 520 1620 0 1 {name=l_xsb1_-80_10 lab=sel1}
C {lab_pin.sym} 680 1620 0 0 {name=l_xsb1_80_10 lab=selb1}
C {lab_pin.sym} 680 1640 0 0 {name=l_xsb1_80_30 lab=vdd}
C {lab_pin.sym} 680 1660 0 0 {name=l_xsb1_80_50 lab=vss}
C {nand2.sym} 600 1770 0 0 {name=xs2}
C {lab_pin.sym} 520 1780 0 1 {name=l_xs2_-80_10 lab=q1}
C {lab_pin.sym} 520 1800 0 1 {name=l_xs2_-80_30 lab=qb2}
C {lab_pin.sym} 680 1780 0 0 {name=l_xs2_80_10 lab=n2}
C {lab_pin.sym} 680 1800 0 0 {name=l_xs2_80_30 lab=vdd}
C {lab_pin.sym} 680 1820 0 0 {name=l_xs2_80_50 lab=vss}
C {invx4.sym} 600 1930 0 0 {name=xsd2}
C {lab_pin.sym} 520 1940 0 1 {name=l_xsd2_-80_10 lab=n2}
C {lab_pin.sym} 680 1940 0 0 {name=l_xsd2_80_10 lab=sel2}
C {lab_pin.sym} 680 1960 0 0 {name=l_xsd2_80_30 lab=vdd}
C {lab_pin.sym} 680 1980 0 0 {name=l_xsd2_80_50 lab=vss}
C {invx4.sym} 600 2090 0 0 {name=xsb2}
C {lab_pin.sym} 520 2100 0 1 {name=l_xsb2_-80_10 lab=sel2}
C {lab_pin.sym} 680 2100 0 0 {name=l_xsb2_80_10 lab=selb2}
C {lab_pin.sym} 680 2120 0 0 {name=l_xsb2_80_30 lab=vdd}
C {lab_pin.sym} 680 2140 0 0 {name=l_xsb2_80_50 lab=vss}
C {nand2.sym} 600 2250 0 0 {name=xs3}
C {lab_pin.sym} 520 2260 0 1 {name=l_xs3_-80_10 lab=q2}
C {lab_pin.sym} 520 2280 0 1 {name=l_xs3_-80_30 lab=qb3}
C {lab_pin.sym} 680 2260 0 0 {name=l_xs3_80_10 lab=n3}
C {lab_pin.sym} 680 2280 0 0 {name=l_xs3_80_30 lab=vdd}
C {lab_pin.sym} 680 2300 0 0 {name=l_xs3_80_50 lab=vss}
C {invx4.sym} 1200 50 0 0 {name=xsd3}
C {lab_pin.sym} 1120 60 0 1 {name=l_xsd3_-80_10 lab=n3}
C {lab_pin.sym} 1280 60 0 0 {name=l_xsd3_80_10 lab=sel3}
C {lab_pin.sym} 1280 80 0 0 {name=l_xsd3_80_30 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l_xsd3_80_50 lab=vss}
C {invx4.sym} 1200 210 0 0 {name=xsb3}
C {lab_pin.sym} 1120 220 0 1 {name=l_xsb3_-80_10 lab=sel3}
C {lab_pin.sym} 1280 220 0 0 {name=l_xsb3_80_10 lab=selb3}
C {lab_pin.sym} 1280 240 0 0 {name=l_xsb3_80_30 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l_xsb3_80_50 lab=vss}
C {nand2.sym} 1200 370 0 0 {name=xs4}
C {lab_pin.sym} 1120 380 0 1 {name=l_xs4_-80_10 lab=q3}
C {lab_pin.sym} 1120 400 0 1 {name=l_xs4_-80_30 lab=qb4}
C {lab_pin.sym} 1280 380 0 0 {name=l_xs4_80_10 lab=n4}
C {lab_pin.sym} 1280 400 0 0 {name=l_xs4_80_30 lab=vdd}
C {lab_pin.sym} 1280 420 0 0 {name=l_xs4_80_50 lab=vss}
C {invx4.sym} 1200 530 0 0 {name=xsd4}
C {lab_pin.sym} 1120 540 0 1 {name=l_xsd4_-80_10 lab=n4}
C {lab_pin.sym} 1280 540 0 0 {name=l_xsd4_80_10 lab=sel4}
C {lab_pin.sym} 1280 560 0 0 {name=l_xsd4_80_30 lab=vdd}
C {lab_pin.sym} 1280 580 0 0 {name=l_xsd4_80_50 lab=vss}
C {invx4.sym} 1200 690 0 0 {name=xsb4}
C {lab_pin.sym} 1120 700 0 1 {name=l_xsb4_-80_10 lab=sel4}
C {lab_pin.sym} 1280 700 0 0 {name=l_xsb4_80_10 lab=selb4}
C {lab_pin.sym} 1280 720 0 0 {name=l_xsb4_80_30 lab=vdd}
C {lab_pin.sym} 1280 740 0 0 {name=l_xsb4_80_50 lab=vss}
C {nand2.sym} 1200 850 0 0 {name=xs5}
C {lab_pin.sym} 1120 860 0 1 {name=l_xs5_-80_10 lab=q4}
C {lab_pin.sym} 1120 880 0 1 {name=l_xs5_-80_30 lab=qb5}
C {lab_pin.sym} 1280 860 0 0 {name=l_xs5_80_10 lab=n5}
C {lab_pin.sym} 1280 880 0 0 {name=l_xs5_80_30 lab=vdd}
C {lab_pin.sym} 1280 900 0 0 {name=l_xs5_80_50 lab=vss}
C {invx4.sym} 1200 1010 0 0 {name=xsd5}
C {lab_pin.sym} 1120 1020 0 1 {name=l_xsd5_-80_10 lab=n5}
C {lab_pin.sym} 1280 1020 0 0 {name=l_xsd5_80_10 lab=sel5}
C {lab_pin.sym} 1280 1040 0 0 {name=l_xsd5_80_30 lab=vdd}
C {lab_pin.sym} 1280 1060 0 0 {name=l_xsd5_80_50 lab=vss}
C {invx4.sym} 1200 1170 0 0 {name=xsb5}
C {lab_pin.sym} 1120 1180 0 1 {name=l_xsb5_-80_10 lab=sel5}
C {lab_pin.sym} 1280 1180 0 0 {name=l_xsb5_80_10 lab=selb5}
C {lab_pin.sym} 1280 1200 0 0 {name=l_xsb5_80_30 lab=vdd}
C {lab_pin.sym} 1280 1220 0 0 {name=l_xsb5_80_50 lab=vss}
C {nand2.sym} 1200 1330 0 0 {name=xs6}
C {lab_pin.sym} 1120 1340 0 1 {name=l_xs6_-80_10 lab=q5}
C {lab_pin.sym} 1120 1360 0 1 {name=l_xs6_-80_30 lab=qb6}
C {lab_pin.sym} 1280 1340 0 0 {name=l_xs6_80_10 lab=n6}
C {lab_pin.sym} 1280 1360 0 0 {name=l_xs6_80_30 lab=vdd}
C {lab_pin.sym} 1280 1380 0 0 {name=l_xs6_80_50 lab=vss}
C {invx4.sym} 1200 1490 0 0 {name=xsd6}
C {lab_pin.sym} 1120 1500 0 1 {name=l_xsd6_-80_10 lab=n6}
C {lab_pin.sym} 1280 1500 0 0 {name=l_xsd6_80_10 lab=sel6}
C {lab_pin.sym} 1280 1520 0 0 {name=l_xsd6_80_30 lab=vdd}
C {lab_pin.sym} 1280 1540 0 0 {name=l_xsd6_80_50 lab=vss}
C {invx4.sym} 1200 1650 0 0 {name=xsb6}
C {lab_pin.sym} 1120 1660 0 1 {name=l_xsb6_-80_10 lab=sel6}
C {lab_pin.sym} 1280 1660 0 0 {name=l_xsb6_80_10 lab=selb6}
C {lab_pin.sym} 1280 1680 0 0 {name=l_xsb6_80_30 lab=vdd}
C {lab_pin.sym} 1280 1700 0 0 {name=l_xsb6_80_50 lab=vss}
C {nand2.sym} 1200 1810 0 0 {name=xs7}
C {lab_pin.sym} 1120 1820 0 1 {name=l_xs7_-80_10 lab=q6}
C {lab_pin.sym} 1120 1840 0 1 {name=l_xs7_-80_30 lab=qb7}
C {lab_pin.sym} 1280 1820 0 0 {name=l_xs7_80_10 lab=n7}
C {lab_pin.sym} 1280 1840 0 0 {name=l_xs7_80_30 lab=vdd}
C {lab_pin.sym} 1280 1860 0 0 {name=l_xs7_80_50 lab=vss}
C {invx4.sym} 1200 1970 0 0 {name=xsd7}
C {lab_pin.sym} 1120 1980 0 1 {name=l_xsd7_-80_10 lab=n7}
C {lab_pin.sym} 1280 1980 0 0 {name=l_xsd7_80_10 lab=sel7}
C {lab_pin.sym} 1280 2000 0 0 {name=l_xsd7_80_30 lab=vdd}
C {lab_pin.sym} 1280 2020 0 0 {name=l_xsd7_80_50 lab=vss}
C {invx4.sym} 1200 2130 0 0 {name=xsb7}
C {lab_pin.sym} 1120 2140 0 1 {name=l_xsb7_-80_10 lab=sel7}
C {lab_pin.sym} 1280 2140 0 0 {name=l_xsb7_80_10 lab=selb7}
C {lab_pin.sym} 1280 2160 0 0 {name=l_xsb7_80_30 lab=vdd}
C {lab_pin.sym} 1280 2180 0 0 {name=l_xsb7_80_50 lab=vss}
C {nand2.sym} 1200 2290 0 0 {name=xs8}
C {lab_pin.sym} 1120 2300 0 1 {name=l_xs8_-80_10 lab=q0}
C {lab_pin.sym} 1120 2320 0 1 {name=l_xs8_-80_30 lab=q7}
C {lab_pin.sym} 1280 2300 0 0 {name=l_xs8_80_10 lab=n8}
C {lab_pin.sym} 1280 2320 0 0 {name=l_xs8_80_30 lab=vdd}
C {lab_pin.sym} 1280 2340 0 0 {name=l_xs8_80_50 lab=vss}
C {invx4.sym} 1800 50 0 0 {name=xsd8}
C {lab_pin.sym} 1720 60 0 1 {name=l_xsd8_-80_10 lab=n8}
C {lab_pin.sym} 1880 60 0 0 {name=l_xsd8_80_10 lab=sel8}
C {lab_pin.sym} 1880 80 0 0 {name=l_xsd8_80_30 lab=vdd}
C {lab_pin.sym} 1880 100 0 0 {name=l_xsd8_80_50 lab=vss}
C {invx4.sym} 1800 210 0 0 {name=xsb8}
C {lab_pin.sym} 1720 220 0 1 {name=l_xsb8_-80_10 lab=sel8}
C {lab_pin.sym} 1880 220 0 0 {name=l_xsb8_80_10 lab=selb8}
C {lab_pin.sym} 1880 240 0 0 {name=l_xsb8_80_30 lab=vdd}
C {lab_pin.sym} 1880 260 0 0 {name=l_xsb8_80_50 lab=vss}
C {nand2.sym} 1800 370 0 0 {name=xs9}
C {lab_pin.sym} 1720 380 0 1 {name=l_xs9_-80_10 lab=qb0}
C {lab_pin.sym} 1720 400 0 1 {name=l_xs9_-80_30 lab=q1}
C {lab_pin.sym} 1880 380 0 0 {name=l_xs9_80_10 lab=n9}
C {lab_pin.sym} 1880 400 0 0 {name=l_xs9_80_30 lab=vdd}
C {lab_pin.sym} 1880 420 0 0 {name=l_xs9_80_50 lab=vss}
C {invx4.sym} 1800 530 0 0 {name=xsd9}
C {lab_pin.sym} 1720 540 0 1 {name=l_xsd9_-80_10 lab=n9}
C {lab_pin.sym} 1880 540 0 0 {name=l_xsd9_80_10 lab=sel9}
C {lab_pin.sym} 1880 560 0 0 {name=l_xsd9_80_30 lab=vdd}
C {lab_pin.sym} 1880 580 0 0 {name=l_xsd9_80_50 lab=vss}
C {invx4.sym} 1800 690 0 0 {name=xsb9}
C {lab_pin.sym} 1720 700 0 1 {name=l_xsb9_-80_10 lab=sel9}
C {lab_pin.sym} 1880 700 0 0 {name=l_xsb9_80_10 lab=selb9}
C {lab_pin.sym} 1880 720 0 0 {name=l_xsb9_80_30 lab=vdd}
C {lab_pin.sym} 1880 740 0 0 {name=l_xsb9_80_50 lab=vss}
C {nand2.sym} 1800 850 0 0 {name=xs10}
C {lab_pin.sym} 1720 860 0 1 {name=l_xs10_-80_10 lab=qb1}
C {lab_pin.sym} 1720 880 0 1 {name=l_xs10_-80_30 lab=q2}
C {lab_pin.sym} 1880 860 0 0 {name=l_xs10_80_10 lab=n10}
C {lab_pin.sym} 1880 880 0 0 {name=l_xs10_80_30 lab=vdd}
C {lab_pin.sym} 1880 900 0 0 {name=l_xs10_80_50 lab=vss}
C {invx4.sym} 1800 1010 0 0 {name=xsd10}
C {lab_pin.sym} 1720 1020 0 1 {name=l_xsd10_-80_10 lab=n10}
C {lab_pin.sym} 1880 1020 0 0 {name=l_xsd10_80_10 lab=sel10}
C {lab_pin.sym} 1880 1040 0 0 {name=l_xsd10_80_30 lab=vdd}
C {lab_pin.sym} 1880 1060 0 0 {name=l_xsd10_80_50 lab=vss}
C {invx4.sym} 1800 1170 0 0 {name=xsb10}
C {lab_pin.sym} 1720 1180 0 1 {name=l_xsb10_-80_10 lab=sel10}
C {lab_pin.sym} 1880 1180 0 0 {name=l_xsb10_80_10 lab=selb10}
C {lab_pin.sym} 1880 1200 0 0 {name=l_xsb10_80_30 lab=vdd}
C {lab_pin.sym} 1880 1220 0 0 {name=l_xsb10_80_50 lab=vss}
C {nand2.sym} 1800 1330 0 0 {name=xs11}
C {lab_pin.sym} 1720 1340 0 1 {name=l_xs11_-80_10 lab=qb2}
C {lab_pin.sym} 1720 1360 0 1 {name=l_xs11_-80_30 lab=q3}
C {lab_pin.sym} 1880 1340 0 0 {name=l_xs11_80_10 lab=n11}
C {lab_pin.sym} 1880 1360 0 0 {name=l_xs11_80_30 lab=vdd}
C {lab_pin.sym} 1880 1380 0 0 {name=l_xs11_80_50 lab=vss}
C {invx4.sym} 1800 1490 0 0 {name=xsd11}
C {lab_pin.sym} 1720 1500 0 1 {name=l_xsd11_-80_10 lab=n11}
C {lab_pin.sym} 1880 1500 0 0 {name=l_xsd11_80_10 lab=sel11}
C {lab_pin.sym} 1880 1520 0 0 {name=l_xsd11_80_30 lab=vdd}
C {lab_pin.sym} 1880 1540 0 0 {name=l_xsd11_80_50 lab=vss}
C {invx4.sym} 1800 1650 0 0 {name=xsb11}
C {lab_pin.sym} 1720 1660 0 1 {name=l_xsb11_-80_10 lab=sel11}
C {lab_pin.sym} 1880 1660 0 0 {name=l_xsb11_80_10 lab=selb11}
C {lab_pin.sym} 1880 1680 0 0 {name=l_xsb11_80_30 lab=vdd}
C {lab_pin.sym} 1880 1700 0 0 {name=l_xsb11_80_50 lab=vss}
C {nand2.sym} 1800 1810 0 0 {name=xs12}
C {lab_pin.sym} 1720 1820 0 1 {name=l_xs12_-80_10 lab=qb3}
C {lab_pin.sym} 1720 1840 0 1 {name=l_xs12_-80_30 lab=q4}
C {lab_pin.sym} 1880 1820 0 0 {name=l_xs12_80_10 lab=n12}
C {lab_pin.sym} 1880 1840 0 0 {name=l_xs12_80_30 lab=vdd}
C {lab_pin.sym} 1880 1860 0 0 {name=l_xs12_80_50 lab=vss}
C {invx4.sym} 1800 1970 0 0 {name=xsd12}
C {lab_pin.sym} 1720 1980 0 1 {name=l_xsd12_-80_10 lab=n12}
C {lab_pin.sym} 1880 1980 0 0 {name=l_xsd12_80_10 lab=sel12}
C {lab_pin.sym} 1880 2000 0 0 {name=l_xsd12_80_30 lab=vdd}
C {lab_pin.sym} 1880 2020 0 0 {name=l_xsd12_80_50 lab=vss}
C {invx4.sym} 1800 2130 0 0 {name=xsb12}
C {lab_pin.sym} 1720 2140 0 1 {name=l_xsb12_-80_10 lab=sel12}
C {lab_pin.sym} 1880 2140 0 0 {name=l_xsb12_80_10 lab=selb12}
C {lab_pin.sym} 1880 2160 0 0 {name=l_xsb12_80_30 lab=vdd}
C {lab_pin.sym} 1880 2180 0 0 {name=l_xsb12_80_50 lab=vss}
C {nand2.sym} 1800 2290 0 0 {name=xs13}
C {lab_pin.sym} 1720 2300 0 1 {name=l_xs13_-80_10 lab=qb4}
C {lab_pin.sym} 1720 2320 0 1 {name=l_xs13_-80_30 lab=q5}
C {lab_pin.sym} 1880 2300 0 0 {name=l_xs13_80_10 lab=n13}
C {lab_pin.sym} 1880 2320 0 0 {name=l_xs13_80_30 lab=vdd}
C {lab_pin.sym} 1880 2340 0 0 {name=l_xs13_80_50 lab=vss}
C {invx4.sym} 2400 50 0 0 {name=xsd13}
C {lab_pin.sym} 2320 60 0 1 {name=l_xsd13_-80_10 lab=n13}
C {lab_pin.sym} 2480 60 0 0 {name=l_xsd13_80_10 lab=sel13}
C {lab_pin.sym} 2480 80 0 0 {name=l_xsd13_80_30 lab=vdd}
C {lab_pin.sym} 2480 100 0 0 {name=l_xsd13_80_50 lab=vss}
C {invx4.sym} 2400 210 0 0 {name=xsb13}
C {lab_pin.sym} 2320 220 0 1 {name=l_xsb13_-80_10 lab=sel13}
C {lab_pin.sym} 2480 220 0 0 {name=l_xsb13_80_10 lab=selb13}
C {lab_pin.sym} 2480 240 0 0 {name=l_xsb13_80_30 lab=vdd}
C {lab_pin.sym} 2480 260 0 0 {name=l_xsb13_80_50 lab=vss}
C {nand2.sym} 2400 370 0 0 {name=xs14}
C {lab_pin.sym} 2320 380 0 1 {name=l_xs14_-80_10 lab=qb5}
C {lab_pin.sym} 2320 400 0 1 {name=l_xs14_-80_30 lab=q6}
C {lab_pin.sym} 2480 380 0 0 {name=l_xs14_80_10 lab=n14}
C {lab_pin.sym} 2480 400 0 0 {name=l_xs14_80_30 lab=vdd}
C {lab_pin.sym} 2480 420 0 0 {name=l_xs14_80_50 lab=vss}
C {invx4.sym} 2400 530 0 0 {name=xsd14}
C {lab_pin.sym} 2320 540 0 1 {name=l_xsd14_-80_10 lab=n14}
C {lab_pin.sym} 2480 540 0 0 {name=l_xsd14_80_10 lab=sel14}
C {lab_pin.sym} 2480 560 0 0 {name=l_xsd14_80_30 lab=vdd}
C {lab_pin.sym} 2480 580 0 0 {name=l_xsd14_80_50 lab=vss}
C {invx4.sym} 2400 690 0 0 {name=xsb14}
C {lab_pin.sym} 2320 700 0 1 {name=l_xsb14_-80_10 lab=sel14}
C {lab_pin.sym} 2480 700 0 0 {name=l_xsb14_80_10 lab=selb14}
C {lab_pin.sym} 2480 720 0 0 {name=l_xsb14_80_30 lab=vdd}
C {lab_pin.sym} 2480 740 0 0 {name=l_xsb14_80_50 lab=vss}
C {nand2.sym} 2400 850 0 0 {name=xs15}
C {lab_pin.sym} 2320 860 0 1 {name=l_xs15_-80_10 lab=qb6}
C {lab_pin.sym} 2320 880 0 1 {name=l_xs15_-80_30 lab=q7}
C {lab_pin.sym} 2480 860 0 0 {name=l_xs15_80_10 lab=n15}
C {lab_pin.sym} 2480 880 0 0 {name=l_xs15_80_30 lab=vdd}
C {lab_pin.sym} 2480 900 0 0 {name=l_xs15_80_50 lab=vss}
C {invx4.sym} 2400 1010 0 0 {name=xsd15}
C {lab_pin.sym} 2320 1020 0 1 {name=l_xsd15_-80_10 lab=n15}
C {lab_pin.sym} 2480 1020 0 0 {name=l_xsd15_80_10 lab=sel15}
C {lab_pin.sym} 2480 1040 0 0 {name=l_xsd15_80_30 lab=vdd}
C {lab_pin.sym} 2480 1060 0 0 {name=l_xsd15_80_50 lab=vss}
C {invx4.sym} 2400 1170 0 0 {name=xsb15}
C {lab_pin.sym} 2320 1180 0 1 {name=l_xsb15_-80_10 lab=sel15}
C {lab_pin.sym} 2480 1180 0 0 {name=l_xsb15_80_10 lab=selb15}
C {lab_pin.sym} 2480 1200 0 0 {name=l_xsb15_80_30 lab=vdd}
C {lab_pin.sym} 2480 1220 0 0 {name=l_xsb15_80_50 lab=vss}
