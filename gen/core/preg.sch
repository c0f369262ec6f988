v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preg: one stage's 16-bit circulating register: 16 latch bits, word k written by we<k>;} -400 -300 0 0 0.3 0.3 {}
T {the one-hot sel<k> (Johnson counter) puts not(bit k) on col: the selection circulates, not the data} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=dl}
C {ipin.sym} -400 40 0 0 {name=p1 lab=dlb}
C {ipin.sym} -400 80 0 0 {name=p2 lab=we0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=we1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=we2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=we3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=we4}
C {ipin.sym} -400 280 0 0 {name=p7 lab=we5}
C {ipin.sym} -400 320 0 0 {name=p8 lab=we6}
C {ipin.sym} -400 360 0 0 {name=p9 lab=we7}
C {ipin.sym} -400 400 0 0 {name=p10 lab=we8}
C {ipin.sym} -400 440 0 0 {name=p11 lab=we9}
C {ipin.sym} -400 480 0 0 {name=p12 lab=we10}
C {ipin.sym} -400 520 0 0 {name=p13 lab=we11}
C {ipin.sym} -400 560 0 0 {name=p14 lab=we12}
C {ipin.sym} -400 600 0 0 {name=p15 lab=we13}
C {ipin.sym} -400 640 0 0 {name=p16 lab=we14}
C {ipin.sym} -400 680 0 0 {name=p17 lab=we15}
C {ipin.sym} -400 720 0 0 {name=p18 lab=sel0}
C {ipin.sym} -400 760 0 0 {name=p19 lab=sel1}
C {ipin.sym} -400 800 0 0 {name=p20 lab=sel2}
C {ipin.sym} -400 840 0 0 {name=p21 lab=sel3}
C {ipin.sym} -400 880 0 0 {name=p22 lab=sel4}
C {ipin.sym} -400 920 0 0 {name=p23 lab=sel5}
C {ipin.sym} -400 960 0 0 {name=p24 lab=sel6}
C {ipin.sym} -400 1000 0 0 {name=p25 lab=sel7}
C {ipin.sym} -400 1040 0 0 {name=p26 lab=sel8}
C {ipin.sym} -400 1080 0 0 {name=p27 lab=sel9}
C {ipin.sym} -400 1120 0 0 {name=p28 lab=sel10}
C {ipin.sym} -400 1160 0 0 {name=p29 lab=sel11}
C {ipin.sym} -400 1200 0 0 {name=p30 lab=sel12}
C {ipin.sym} -400 1240 0 0 {name=p31 lab=sel13}
C {ipin.sym} -400 1280 0 0 {name=p32 lab=sel14}
C {ipin.sym} -400 1320 0 0 {name=p33 lab=sel15}
C {ipin.sym} -400 1360 0 0 {name=p34 lab=selb0}
C {ipin.sym} -400 1400 0 0 {name=p35 lab=selb1}
C {ipin.sym} -400 1440 0 0 {name=p36 lab=selb2}
C {ipin.sym} -400 1480 0 0 {name=p37 lab=selb3}
C {ipin.sym} -400 1520 0 0 {name=p38 lab=selb4}
C {ipin.sym} -400 1560 0 0 {name=p39 lab=selb5}
C {ipin.sym} -400 1600 0 0 {name=p40 lab=selb6}
C {ipin.sym} -400 1640 0 0 {name=p41 lab=selb7}
C {ipin.sym} -400 1680 0 0 {name=p42 lab=selb8}
C {ipin.sym} -400 1720 0 0 {name=p43 lab=selb9}
C {ipin.sym} -400 1760 0 0 {name=p44 lab=selb10}
C {ipin.sym} -400 1800 0 0 {name=p45 lab=selb11}
C {ipin.sym} -400 1840 0 0 {name=p46 lab=selb12}
C {ipin.sym} -400 1880 0 0 {name=p47 lab=selb13}
C {ipin.sym} -400 1920 0 0 {name=p48 lab=selb14}
C {ipin.sym} -400 1960 0 0 {name=p49 lab=selb15}
C {opin.sym} -400 2000 0 0 {name=p50 lab=col}
C {iopin.sym} -400 2040 0 0 {name=p51 lab=vdd}
C {iopin.sym} -400 2080 0 0 {name=p52 lab=vss}
C {pbit.sym} 0 50 0 0 {name=xb0}
C {lab_pin.sym} -80 60 0 1 {name=l_xb0_-80_10 lab=dl}
C {lab_pin.sym} -80 80 0 1 {name=l_xb0_-80_30 lab=dlb}
C {lab_pin.sym} -80 100 0 1 {name=l_xb0_-80_50 lab=we0}
C {lab_pin.sym} -80 120 0 1 {name=l_xb0_-80_70 lab=sel0}
C {lab_pin.sym} -80 140 0 1 {name=l_xb0_-80_90 lab=selb0}
C {lab_pin.sym} 80 60 0 0 {name=l_xb0_80_10 lab=col}
C {lab_pin.sym} 80 80 0 0 {name=l_xb0_80_30 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l_xb0_80_50 lab=vss}
C {pbit.sym} 0 250 0 0 {name=xb1}
C {lab_pin.sym} -80 260 0 1 {name=l_xb1_-80_10 lab=dl}
C {lab_pin.sym} -80 280 0 1 {name=l_xb1_-80_30 lab=dlb}
C {lab_pin.sym} -80 300 0 1 {name=l_xb1_-80_50 lab=we1}
C {lab_pin.sym} -80 320 0 1 {name=l_xb1_-80_70 lab=sel1}
C {lab_pin.sym} -80 340 0 1 {name=l_xb1_-80_90 lab=selb1}
C {lab_pin.sym} 80 260 0 0 {name=l_xb1_80_10 lab=col}
C {lab_pin.sym} 80 280 0 0 {name=l_xb1_80_30 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l_xb1_80_50 lab=vss}
C {pbit.sym} 0 450 0 0 {name=xb2}
C {lab_pin.sym} -80 460 0 1 {name=l_xb2_-80_10 lab=dl}
C {lab_pin.sym} -80 480 0 1 {name=l_xb2_-80_30 lab=dlb}
C {lab_pin.sym} -80 500 0 1 {name=l_xb2_-80_50 lab=we2}
C {lab_pin.sym} -80 520 0 1 {name=l_xb2_-80_70 lab=sel2}
C {lab_pin.sym} -80 540 0 1 {name=l_xb2_-80_90 lab=selb2}
C {lab_pin.sym} 80 460 0 0 {name=l_xb2_80_10 lab=col}
C {lab_pin.sym} 80 480 0 0 {name=l_xb2_80_30 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l_xb2_80_50 lab=vss}
C {pbit.sym} 0 650 0 0 {name=xb3}
C {lab_pin.sym} -80 660 0 1 {name=l_xb3_-80_10 lab=dl}
C {lab_pin.sym} -80 680 0 1 {name=l_xb3_-80_30 lab=dlb}
C {lab_pin.sym} -80 700 0 1 {name=l_xb3_-80_50 lab=we3}
C {lab_pin.sym} -80 720 0 1 {name=l_xb3_-80_70 lab=sel3}
C {lab_pin.sym} -80 740 0 1 {name=l_xb3_-80_90 lab=selb3}
C {lab_pin.sym} 80 660 0 0 {name=l_xb3_80_10 lab=col}
C {lab_pin.sym} 80 680 0 0 {name=l_xb3_80_30 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l_xb3_80_50 lab=vss}
C {pbit.sym} 0 850 0 0 {name=xb4}
C {lab_pin.sym} -80 860 0 1 {name=l_xb4_-80_10 lab=dl}
C {lab_pin.sym} -80 880 0 1 {name=l_xb4_-80_30 lab=dlb}
C {lab_pin.sym} -80 900 0 1 {name=l_xb4_-80_50 lab=we4}
C {lab_pin.sym} -80 920 0 1 {name=l_xb4_-80_70 lab=sel4}
C {lab_pin.sym} -80 940 0 1 {name=l_xb4_-80_90 lab=selb4}
C {lab_pin.sym} 80 860 0 0 {name=l_xb4_80_10 lab=col}
C {lab_pin.sym} 80 880 0 0 {name=l_xb4_80_30 lab=vdd}
C {lab_pin.sym} 80 900 0 0 {name=l_xb4_80_50 lab=vss}
C {pbit.sym} 0 1050 0 0 {name=xb5}
C {lab_pin.sym} -80 1060 0 1 {name=l_xb5_-80_10 lab=dl}
C {lab_pin.sym} -80 1080 0 1 {name=l_xb5_-80_30 lab=dlb}
C {lab_pin.sym} -80 1100 0 1 {name=l_xb5_-80_50 lab=we5}
C {lab_pin.sym} -80 1120 0 1 {name=l_xb5_-80_70 lab=sel5}
C {lab_pin.sym} -80 1140 0 1 {name=l_xb5_-80_90 lab=selb5}
C {lab_pin.sym} 80 1060 0 0 {name=l_xb5_80_10 lab=col}
C {lab_pin.sym} 80 1080 0 0 {name=l_xb5_80_30 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l_xb5_80_50 lab=vss}
C {pbit.sym} 0 1250 0 0 {name=xb6}
C {lab_pin.sym} -80 1260 0 1 {name=l_xb6_-80_10 lab=dl}
C {lab_pin.sym} -80 1280 0 1 {name=l_xb6_-80_30 lab=dlb}
C {lab_pin.sym} -80 1300 0 1 {name=l_xb6_-80_50 lab=we6}
C {lab_pin.sym} -80 1320 0 1 {name=l_xb6_-80_70 lab=sel6}
C {lab_pin.sym} -80 1340 0 1 {name=l_xb6_-80_90 lab=selb6}
C {lab_pin.sym} 80 1260 0 0 {name=l_xb6_80_10 lab=col}
C {lab_pin.sym} 80 1280 0 0 {name=l_xb6_80_30 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l_xb6_80_50 lab=vss}
C {pbit.sym} 0 1450 0 0 {name=xb7}
C {lab_pin.sym} -80 1460 0 1 {name=l_xb7_-80_10 lab=dl}
C {lab_pin.sym} -80 1480 0 1 {name=l_xb7_-80_30 lab=dlb}
C {lab_pin.sym} -80 1500 0 1 {name=l_xb7_-80_50 lab=we7}
C {lab_pin.sym} -80 1520 0 1 {name=l_xb7_-80_70 lab=sel7}
C {lab_pin.sym} -80 1540 0 1 {name=l_xb7_-80_90 lab=selb7}
C {lab_pin.sym} 80 1460 0 0 {name=l_xb7_80_10 lab=col}
C {lab_pin.sym} 80 1480 0 0 {name=l_xb7_80_30 lab=vdd}
C {lab_pin.sym} 80 1500 0 0 {name=l_xb7_80_50 lab=vss}
C {pbit.sym} 0 1650 0 0 {name=xb8}
C {lab_pin.sym} -80 1660 0 1 {name=l_xb8_-80_10 lab=dl}
C {lab_pin.sym} -80 1680 0 1 {name=l_xb8_-80_30 lab=dlb}
C {lab_pin.sym} -80 1700 0 1 {name=l_xb8_-80_50 lab=we8}
C {lab_pin.sym} -80 1720 0 1 {name=l_xb8_-80_70 lab=sel8}
C {lab_pin.sym} -80 1740 0 1 {name=l_xb8_-80_90 lab=selb8}
C {lab_pin.sym} 80 1660 0 0 {name=l_xb8_80_10 lab=col}
C {lab_pin.sym} 80 1680 0 0 {name=l_xb8_80_30 lab=vdd}
C {lab_pin.sym} 80 1700 0 0 {name=l_xb8_80_50 lab=vss}
C {pbit.sym} 0 1850 0 0 {name=xb9}
C {lab_pin.sym} -80 1860 0 1 {name=l_xb9_-80_10 lab=dl}
C {lab_pin.sym} -80 1880 0 1 {name=l_xb9_-80_30 lab=dlb}
C {lab_pin.sym} -80 1900 0 1 {name=l_xb9_-80_50 lab=we9}
C {lab_pin.sym} -80 1920 0 1 {name=l_xb9_-80_70 lab=sel9}
C {lab_pin.sym} -80 1940 0 1 {name=l_xb9_-80_90 lab=selb9}
C {lab_pin.sym} 80 1860 0 0 {name=l_xb9_80_10 lab=col}
C {lab_pin.sym} 80 1880 0 0 {name=l_xb9_80_30 lab=vdd}
C {lab_pin.sym} 80 1900 0 0 {name=l_xb9_80_50 lab=vss}
C {pbit.sym} 0 2050 0 0 {name=xb10}
C {lab_pin.sym} -80 2060 0 1 {name=l_xb10_-80_10 lab=dl}
C {lab_pin.sym} -80 2080 0 1 {name=l_xb10_-80_30 lab=dlb}
C {lab_pin.sym} -80 2100 0 1 {name=l_xb10_-80_50 lab=we10}
C {lab_pin.sym} -80 2120 0 1 {name=l_xb10_-80_70 lab=sel10}
C {lab_pin.sym} -80 2140 0 1 {name=l_xb10_-80_90 lab=selb10}
C {lab_pin.sym} 80 2060 0 0 {name=l_xb10_80_10 lab=col}
C {lab_pin.sym} 80 2080 0 0 {name=l_xb10_80_30 lab=vdd}
C {lab_pin.sym} 80 2100 0 0 {name=l_xb10_80_50 lab=vss}
C {pbit.sym} 0 2250 0 0 {name=xb11}
C {lab_pin.sym} -80 2260 0 1 {name=l_xb11_-80_10 lab=dl}
C {lab_pin.sym} -80 2280 0 1 {name=l_xb11_-80_30 lab=dlb}
C {lab_pin.sym} -80 2300 0 1 {name=l_xb11_-80_50 lab=we11}
C {lab_pin.sym} -80 2320 0 1 {name=l_xb11_-80_70 lab=sel11}
C {lab_pin.sym} -80 2340 0 1 {name=l_xb11_-80_90 lab=selb11}
C {lab_pin.sym} 80 2260 0 0 {name=l_xb11_80_10 lab=col}
C {lab_pin.sym} 80 2280 0 0 {name=l_xb11_80_30 lab=vdd}
C {lab_pin.sym} 80 2300 0 0 {name=l_xb11_80_50 lab=vss}
C {pbit.sym} 600 50 0 0 {name=xb12}
C {lab_pin.sym} 520 60 0 1 {name=l_xb12_-80_10 lab=dl}
C {lab_pin.sym} 520 80 0 1 {name=l_xb12_-80_30 lab=dlb}
C {lab_pin.sym} 520 100 0 1 {name=l_xb12_-80_50 lab=we12}
C {lab_pin.sym} 520 120 0 1 {name=l_xb12_-80_70 lab=sel12}
C {lab_pin.sym} 520 140 0 1 {name=l_xb12_-80_90 lab=selb12}
C {lab_pin.sym} 680 60 0 0 {name=l_xb12_80_10 lab=col}
C {lab_pin.sym} 680 80 0 0 {name=l_xb12_80_30 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l_xb12_80_50 lab=vss}
C {pbit.sym} 600 250 0 0 {name=xb13}
C {lab_pin.sym} 520 260 0 1 {name=l_xb13_-80_10 lab=dl}
C {lab_pin.sym} 520 280 0 1 {name=l_xb13_-80_30 lab=dlb}
C {lab_pin.sym} 520 300 0 1 {name=l_xb13_-80_50 lab=we13}
C {lab_pin.sym} 520 320 0 1 {name=l_xb13_-80_70 lab=sel13}
C {lab_pin.sym} 520 340 0 1 {name=l_xb13_-80_90 lab=selb13}
C {lab_pin.sym} 680 260 0 0 {name=l_xb13_80_10 lab=col}
C {lab_pin.sym} 680 280 0 0 {name=l_xb13_80_30 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l_xb13_80_50 lab=vss}
C {pbit.sym} 600 450 0 0 {name=xb14}
C {lab_pin.sym} 520 460 0 1 {name=l_xb14_-80_10 lab=dl}
C {lab_pin.sym} 520 480 0 1 {name=l_xb14_-80_30 lab=dlb}
C {lab_pin.sym} 520 500 0 1 {name=l_xb14_-80_50 lab=we14}
C {lab_pin.sym} 520 520 0 1 {name=l_xb14_-80_70 lab=sel14}
C {lab_pin.sym} 520 540 0 1 {name=l_xb14_-80_90 lab=selb14}
C {lab_pin.sym} 680 460 0 0 {name=l_xb14_80_10 lab=col}
C {lab_pin.sym} 680 480 0 0 {name=l_xb14_80_30 lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l_xb14_80_50 lab=vss}
C {pbit.sym} 600 650 0 0 {name=xb15}
C {lab_pin.sym} 520 660 0 1 {name=l_xb15_-80_10 lab=dl}
C {lab_pin.sym} 520 680 0 1 {name=l_xb15_-80_30 lab=dlb}
C {lab_pin.sym} 520 700 0 1 {name=l_xb15_-80_50 lab=we15}
C {lab_pin.sym} 520 720 0 1 {name=l_xb15_-80_70 lab=sel15}
C {lab_pin.sym} 520 740 0 1 {name=l_xb15_-80_90 lab=selb15}
C {lab_pin.sym} 680 660 0 0 {name=l_xb15_80_10 lab=col}
C {lab_pin.sym} 680 680 0 0 {name=l_xb15_80_30 lab=vdd}
C {lab_pin.sym} 680 700 0 0 {name=l_xb15_80_50 lab=vss}
