v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckgen: full-rate clocks from two half-rate clocks T/2 apart (docs/analysis/half-rate-clock.md): two l2f} -400 -300 0 0 0.3 0.3 {}
T {per input (straight/crossed: equal loads on p and n), each rising edge makes a short low pulse (nand of the} -400 -340 0 0 0.3 0.3 {}
T {edge and its 9-inverter delayed complement); a nand3 latch is set by a's events and reset by b's:} -400 -380 0 0 0.3 0.3 {}
T {ckb = not rq rises at a's events, ck = not sq at b's, each through the same path for both event directions} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ap}
C {ipin.sym} -400 40 0 0 {name=p1 lab=an}
C {ipin.sym} -400 80 0 0 {name=p2 lab=bp}
C {ipin.sym} -400 120 0 0 {name=p3 lab=bn}
C {opin.sym} -400 160 0 0 {name=p4 lab=ck}
C {opin.sym} -400 200 0 0 {name=p5 lab=ckb}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {l2f.sym} 0 50 0 0 {name=xlar}
C {lab_pin.sym} -80 60 0 1 {name=l_xlar_-80_10 lab=ap}
C {lab_pin.sym} -80 80 0 1 {name=l_xlar_-80_30 lab=an}
C {lab_pin.sym} -80 100 0 1 {name=l_xlar_-80_50 lab=ear}
C {lab_pin.sym} -80 120 0 1 {name=l_xlar_-80_70 lab=vdd}
C {lab_pin.sym} -80 140 0 1 {name=l_xlar_-80_90 lab=vss}
C {dll_inv.sym} 0 260 0 0 {name=xdar1}
C {lab_pin.sym} -80 260 0 1 {name=l_xdar1_-80_0 lab=ear}
C {lab_pin.sym} 80 260 0 0 {name=l_xdar1_80_0 lab=ear_1}
C {lab_pin.sym} -80 280 0 1 {name=l_xdar1_-80_20 lab=vdd}
C {lab_pin.sym} -80 300 0 1 {name=l_xdar1_-80_40 lab=vss}
C {dll_inv.sym} 0 420 0 0 {name=xdar2}
C {lab_pin.sym} -80 420 0 1 {name=l_xdar2_-80_0 lab=ear_1}
C {lab_pin.sym} 80 420 0 0 {name=l_xdar2_80_0 lab=ear_2}
C {lab_pin.sym} -80 440 0 1 {name=l_xdar2_-80_20 lab=vdd}
C {lab_pin.sym} -80 460 0 1 {name=l_xdar2_-80_40 lab=vss}
C {dll_inv.sym} 0 580 0 0 {name=xdar3}
C {lab_pin.sym} -80 580 0 1 {name=l_xdar3_-80_0 lab=ear_2}
C {lab_pin.sym} 80 580 0 0 {name=l_xdar3_80_0 lab=ear_3}
C {lab_pin.sym} -80 600 0 1 {name=l_xdar3_-80_20 lab=vdd}
C {lab_pin.sym} -80 620 0 1 {name=l_xdar3_-80_40 lab=vss}
C {dll_inv.sym} 0 740 0 0 {name=xdar4}
C {lab_pin.sym} -80 740 0 1 {name=l_xdar4_-80_0 lab=ear_3}
C {lab_pin.sym} 80 740 0 0 {name=l_xdar4_80_0 lab=ear_4}
C {lab_pin.sym} -80 760 0 1 {name=l_xdar4_-80_20 lab=vdd}
C {lab_pin.sym} -80 780 0 1 {name=l_xdar4_-80_40 lab=vss}
C {dll_inv.sym} 0 900 0 0 {name=xdar5}
C {lab_pin.sym} -80 900 0 1 {name=l_xdar5_-80_0 lab=ear_4}
C {lab_pin.sym} 80 900 0 0 {name=l_xdar5_80_0 lab=ear_5}
C {lab_pin.sym} -80 920 0 1 {name=l_xdar5_-80_20 lab=vdd}
C {lab_pin.sym} -80 940 0 1 {name=l_xdar5_-80_40 lab=vss}
C {dll_inv.sym} 0 1060 0 0 {name=xdar6}
C {lab_pin.sym} -80 1060 0 1 {name=l_xdar6_-80_0 lab=ear_5}
C {lab_pin.sym} 80 1060 0 0 {name=l_xdar6_80_0 lab=ear_6}
C {lab_pin.sym} -80 1080 0 1 {name=l_xdar6_-80_20 lab=vdd}
C {lab_pin.sym} -80 1100 0 1 {name=l_xdar6_-80_40 lab=vss}
C {dll_inv.sym} 0 1220 0 0 {name=xdar7}
C {lab_pin.sym} -80 1220 0 1 {name=l_xdar7_-80_0 lab=ear_6}
C {lab_pin.sym} 80 1220 0 0 {name=l_xdar7_80_0 lab=ear_7}
C {lab_pin.sym} -80 1240 0 1 {name=l_xdar7_-80_20 lab=vdd}
C {lab_pin.sym} -80 1260 0 1 {name=l_xdar7_-80_40 lab=vss}
C {dll_inv.sym} 0 1380 0 0 {name=xdar8}
C {lab_pin.sym} -80 1380 0 1 {name=l_xdar8_-80_0 lab=ear_7}
C {lab_pin.sym} 80 1380 0 0 {name=l_xdar8_80_0 lab=ear_8}
C {lab_pin.sym} -80 1400 0 1 {name=l_xdar8_-80_20 lab=vdd}
C {lab_pin.sym} -80 1420 0 1 {name=l_xdar8_-80_40 lab=vss}
C {dll_inv.sym} 0 1540 0 0 {name=xdar9}
C {lab_pin.sym} -80 1540 0 1 {name=l_xdar9_-80_0 lab=ear_8}
C {lab_pin.sym} 80 1540 0 0 {name=l_xdar9_80_0 lab=ear_9}
C {lab_pin.sym} -80 1560 0 1 {name=l_xdar9_-80_20 lab=vdd}
C {lab_pin.sym} -80 1580 0 1 {name=l_xdar9_-80_40 lab=vss}
C {dll_nand2.sym} 0 1700 0 0 {name=xpar}
C {lab_pin.sym} -80 1700 0 1 {name=l_xpar_-80_0 lab=ear}
C {lab_pin.sym} -80 1720 0 1 {name=l_xpar_-80_20 lab=ear_9}
C {lab_pin.sym} 80 1700 0 0 {name=l_xpar_80_0 lab=par}
C {lab_pin.sym} -80 1740 0 1 {name=l_xpar_-80_40 lab=vdd}
C {lab_pin.sym} -80 1760 0 1 {name=l_xpar_-80_60 lab=vss}
C {l2f.sym} 0 1870 0 0 {name=xlaf}
C {lab_pin.sym} -80 1880 0 1 {name=l_xlaf_-80_10 lab=an}
C {lab_pin.sym} -80 1900 0 1 {name=l_xlaf_-80_30 lab=ap}
C {lab_pin.sym} -80 1920 0 1 {name=l_xlaf_-80_50 lab=eaf}
C {lab_pin.sym} -80 1940 0 1 {name=l_xlaf_-80_70 lab=vdd}
C {lab_pin.sym} -80 1960 0 1 {name=l_xlaf_-80_90 lab=vss}
C {dll_inv.sym} 0 2080 0 0 {name=xdaf1}
C {lab_pin.sym} -80 2080 0 1 {name=l_xdaf1_-80_0 lab=eaf}
C {lab_pin.sym} 80 2080 0 0 {name=l_xdaf1_80_0 lab=eaf_1}
C {lab_pin.sym} -80 2100 0 1 {name=l_xdaf1_-80_20 lab=vdd}
C {lab_pin.sym} -80 2120 0 1 {name=l_xdaf1_-80_40 lab=vss}
C {dll_inv.sym} 0 2240 0 0 {name=xdaf2}
C {lab_pin.sym} -80 2240 0 1 {name=l_xdaf2_-80_0 lab=eaf_1}
C {lab_pin.sym} 80 2240 0 0 {name=l_xdaf2_80_0 lab=eaf_2}
C {lab_pin.sym} -80 2260 0 1 {name=l_xdaf2_-80_20 lab=vdd}
C {lab_pin.sym} -80 2280 0 1 {name=l_xdaf2_-80_40 lab=vss}
C {dll_inv.sym} 600 60 0 0 {name=xdaf3}
C {lab_pin.sym} 520 60 0 1 {name=l_xdaf3_-80_0 lab=eaf_2}
C {lab_pin.sym} 680 60 0 0 {name=l_xdaf3_80_0 lab=eaf_3}
C {lab_pin.sym} 520 80 0 1 {name=l_xdaf3_-80_20 lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l_xdaf3_-80_40 lab=vss}
C {dll_inv.sym} 600 220 0 0 {name=xdaf4}
C {lab_pin.sym} 520 220 0 1 {name=l_xdaf4_-80_0 lab=eaf_3}
C {lab_pin.sym} 680 220 0 0 {name=l_xdaf4_80_0 lab=eaf_4}
C {lab_pin.sym} 520 240 0 1 {name=l_xdaf4_-80_20 lab=vdd}
C {lab_pin.sym} 520 260 0 1 {name=l_xdaf4_-80_40 lab=vss}
C {dll_inv.sym} 600 380 0 0 {name=xdaf5}
C {lab_pin.sym} 520 380 0 1 {name=l_xdaf5_-80_0 lab=eaf_4}
C {lab_pin.sym} 680 380 0 0 {name=l_xdaf5_80_0 lab=eaf_5}
C {lab_pin.sym} 520 400 0 1 {name=l_xdaf5_-80_20 lab=vdd}
C {lab_pin.sym} 520 420 0 1 {name=l_xdaf5_-80_40 lab=vss}
C {dll_inv.sym} 600 540 0 0 {name=xdaf6}
C {lab_pin.sym} 520 540 0 1 {name=l_xdaf6_-80_0 lab=eaf_5}
C {lab_pin.sym} 680 540 0 0 {name=l_xdaf6_80_0 lab=eaf_6}
C {lab_pin.sym} 520 560 0 1 {name=l_xdaf6_-80_20 lab=vdd}
C {lab_pin.sym} 520 580 0 1 {name=l_xdaf6_-80_40 lab=vss}
C {dll_inv.sym} 600 700 0 0 {name=xdaf7}
C {lab_pin.sym} 520 700 0 1 {name=l_xdaf7_-80_0 lab=eaf_6}
C {lab_pin.sym} 680 700 0 0 {name=l_xdaf7_80_0 lab=eaf_7}
C {lab_pin.sym} 520 720 0 1 {name=l_xdaf7_-80_20 lab=vdd}
C {lab_pin.sym} 520 740 0 1 {name=l_xdaf7_-80_40 lab=vss}
C {dll_inv.sym} 600 860 0 0 {name=xdaf8}
C {lab_pin.sym} 520 860 0 1 {name=l_xdaf8_-80_0 lab=eaf_7}
C {lab_pin.sym} 680 860 0 0 {name=l_xdaf8_80_0 lab=eaf_8}
C {lab_pin.sym} 520 880 0 1 {name=l_xdaf8_-80_20 lab=vdd}
C {lab_pin.sym} 520 900 0 1 {name=l_xdaf8_-80_40 lab=vss}
C {dll_inv.sym} 600 1020 0 0 {name=xdaf9}
C {lab_pin.sym} 520 1020 0 1 {name=l_xdaf9_-80_0 lab=eaf_8}
C {lab_pin.sym} 680 1020 0 0 {name=l_xdaf9_80_0 lab=eaf_9}
C {lab_pin.sym} 520 1040 0 1 {name=l_xdaf9_-80_20 lab=vdd}
C {lab_pin.sym} 520 1060 0 1 {name=l_xdaf9_-80_40 lab=vss}
C {dll_nand2.sym} 600 1180 0 0 {name=xpaf}
C {lab_pin.sym} 520 1180 0 1 {name=l_xpaf_-80_0 lab=eaf}
C {lab_pin.sym} 520 1200 0 1 {name=l_xpaf_-80_20 lab=eaf_9}
C {lab_pin.sym} 680 1180 0 0 {name=l_xpaf_80_0 lab=paf}
C {lab_pin.sym} 520 1220 0 1 {name=l_xpaf_-80_40 lab=vdd}
C {lab_pin.sym} 520 1240 0 1 {name=l_xpaf_-80_60 lab=vss}
C {l2f.sym} 600 1350 0 0 {name=xlbr}
C {lab_pin.sym} 520 1360 0 1 {name=l_xlbr_-80_10 lab=bp}
C {lab_pin.sym} 520 1380 0 1 {name=l_xlbr_-80_30 lab=bn}
C {lab_pin.sym} 520 1400 0 1 {name=l_xlbr_-80_50 lab=ebr}
C {lab_pin.sym} 520 1420 0 1 {name=l_xlbr_-80_70 lab=vdd}
C {lab_pin.sym} 520 1440 0 1 {name=l_xlbr_-80_90 lab=vss}
C {dll_inv.sym} 600 1560 0 0 {name=xdbr1}
C {lab_pin.sym} 520 1560 0 1 {name=l_xdbr1_-80_0 lab=ebr}
C {lab_pin.sym} 680 1560 0 0 {name=l_xdbr1_80_0 lab=ebr_1}
C {lab_pin.sym} 520 1580 0 1 {name=l_xdbr1_-80_20 lab=vdd}
C {lab_pin.sym} 520 1600 0 1 {name=l_xdbr1_-80_40 lab=vss}
C {dll_inv.sym} 600 1720 0 0 {name=xdbr2}
C {lab_pin.sym} 520 1720 0 1 {name=l_xdbr2_-80_0 lab=ebr_1}
C {lab_pin.sym} 680 1720 0 0 {name=l_xdbr2_80_0 lab=ebr_2}
C {lab_pin.sym} 520 1740 0 1 {name=l_xdbr2_-80_20 lab=vdd}
C {lab_pin.sym} 520 1760 0 1 {name=l_xdbr2_-80_40 lab=vss}
C {dll_inv.sym} 600 1880 0 0 {name=xdbr3}
C {lab_pin.sym} 520 1880 0 1 {name=l_xdbr3_-80_0 lab=ebr_2}
C {lab_pin.sym} 680 1880 0 0 {name=l_xdbr3_80_0 lab=ebr_3}
C {lab_pin.sym} 520 1900 0 1 {name=l_xdbr3_-80_20 lab=vdd}
C {lab_pin.sym} 520 1920 0 1 {name=l_xdbr3_-80_40 lab=vss}
C {dll_inv.sym} 600 2040 0 0 {name=xdbr4}
C {lab_pin.sym} 520 2040 0 1 {name=l_xdbr4_-80_0 lab=ebr_3}
C {lab_pin.sym} 680 2040 0 0 {name=l_xdbr4_80_0 lab=ebr_4}
C {lab_pin.sym} 520 2060 0 1 {name=l_xdbr4_-80_20 lab=vdd}
C {lab_pin.sym} 520 2080 0 1 {name=l_xdbr4_-80_40 lab=vss}
C {dll_inv.sym} 600 2200 0 0 {name=xdbr5}
C {lab_pin.sym} 520 2200 0 1 {name=l_xdbr5_-80_0 lab=ebr_4}
C {lab_pin.sym} 680 2200 0 0 {name=l_xdbr5_80_0 lab=ebr_5}
C {lab_pin.sym} 520 2220 0 1 {name=l_xdbr5_-80_20 lab=vdd}
C {lab_pin.sym} 520 2240 0 1 {name=l_xdbr5_-80_40 lab=vss}
C {dll_inv.sym} 1200 60 0 0 {name=xdbr6}
C {lab_pin.sym} 1120 60 0 1 {name=l_xdbr6_-80_0 lab=ebr_5}
C {lab_pin.sym} 1280 60 0 0 {name=l_xdbr6_80_0 lab=ebr_6}
C {lab_pin.sym} 1120 80 0 1 {name=l_xdbr6_-80_20 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l_xdbr6_-80_40 lab=vss}
C {dll_inv.sym} 1200 220 0 0 {name=xdbr7}
C {lab_pin.sym} 1120 220 0 1 {name=l_xdbr7_-80_0 lab=ebr_6}
C {lab_pin.sym} 1280 220 0 0 {name=l_xdbr7_80_0 lab=ebr_7}
C {lab_pin.sym} 1120 240 0 1 {name=l_xdbr7_-80_20 lab=vdd}
C {lab_pin.sym} 1120 260 0 1 {name=l_xdbr7_-80_40 lab=vss}
C {dll_inv.sym} 1200 380 0 0 {name=xdbr8}
C {lab_pin.sym} 1120 380 0 1 {name=l_xdbr8_-80_0 lab=ebr_7}
C {lab_pin.sym} 1280 380 0 0 {name=l_xdbr8_80_0 lab=ebr_8}
C {lab_pin.sym} 1120 400 0 1 {name=l_xdbr8_-80_20 lab=vdd}
C {lab_pin.sym} 1120 420 0 1 {name=l_xdbr8_-80_40 lab=vss}
C {dll_inv.sym} 1200 540 0 0 {name=xdbr9}
C {lab_pin.sym} 1120 540 0 1 {name=l_xdbr9_-80_0 lab=ebr_8}
C {lab_pin.sym} 1280 540 0 0 {name=l_xdbr9_80_0 lab=ebr_9}
C {lab_pin.sym} 1120 560 0 1 {name=l_xdbr9_-80_20 lab=vdd}
C {lab_pin.sym} 1120 580 0 1 {name=l_xdbr9_-80_40 lab=vss}
C {dll_nand2.sym} 1200 700 0 0 {name=xpbr}
C {lab_pin.sym} 1120 700 0 1 {name=l_xpbr_-80_0 lab=ebr}
C {lab_pin.sym} 1120 720 0 1 {name=l_xpbr_-80_20 lab=ebr_9}
C {lab_pin.sym} 1280 700 0 0 {name=l_xpbr_80_0 lab=pbr}
C {lab_pin.sym} 1120 740 0 1 {name=l_xpbr_-80_40 lab=vdd}
C {lab_pin.sym} 1120 760 0 1 {name=l_xpbr_-80_60 lab=vss}
C {l2f.sym} 1200 870 0 0 {name=xlbf}
C {lab_pin.sym} 1120 880 0 1 {name=l_xlbf_-80_10 lab=bn}
C {lab_pin.sym} 1120 900 0 1 {name=l_xlbf_-80_30 lab=bp}
C {lab_pin.sym} 1120 920 0 1 {name=l_xlbf_-80_50 lab=ebf}
C {lab_pin.sym} 1120 940 0 1 {name=l_xlbf_-80_70 lab=vdd}
C {lab_pin.sym} 1120 960 0 1 {name=l_xlbf_-80_90 lab=vss}
C {dll_inv.sym} 1200 1080 0 0 {name=xdbf1}
C {lab_pin.sym} 1120 1080 0 1 {name=l_xdbf1_-80_0 lab=ebf}
C {lab_pin.sym} 1280 1080 0 0 {name=l_xdbf1_80_0 lab=ebf_1}
C {lab_pin.sym} 1120 1100 0 1 {name=l_xdbf1_-80_20 lab=vdd}
C {lab_pin.sym} 1120 1120 0 1 {name=l_xdbf1_-80_40 lab=vss}
C {dll_inv.sym} 1200 1240 0 0 {name=xdbf2}
C {lab_pin.sym} 1120 1240 0 1 {name=l_xdbf2_-80_0 lab=ebf_1}
C {lab_pin.sym} 1280 1240 0 0 {name=l_xdbf2_80_0 lab=ebf_2}
C {lab_pin.sym} 1120 1260 0 1 {name=l_xdbf2_-80_20 lab=vdd}
C {lab_pin.sym} 1120 1280 0 1 {name=l_xdbf2_-80_40 lab=vss}
C {dll_inv.sym} 1200 1400 0 0 {name=xdbf3}
C {lab_pin.sym} 1120 1400 0 1 {name=l_xdbf3_-80_0 lab=ebf_2}
C {lab_pin.sym} 1280 1400 0 0 {name=l_xdbf3_80_0 lab=ebf_3}
C {lab_pin.sym} 1120 1420 0 1 {name=l_xdbf3_-80_20 lab=vdd}
C {lab_pin.sym} 1120 1440 0 1 {name=l_xdbf3_-80_40 lab=vss}
C {dll_inv.sym} 1200 1560 0 0 {name=xdbf4}
C {lab_pin.sym} 1120 1560 0 1 {name=l_xdbf4_-80_0 lab=ebf_3}
C {lab_pin.sym} 1280 1560 0 0 {name=l_xdbf4_80_0 lab=ebf_4}
C {lab_pin.sym} 1120 1580 0 1 {name=l_xdbf4_-80_20 lab=vdd}
C {lab_pin.sym} 1120 1600 0 1 {name=l_xdbf4_-80_40 lab=vss}
C {dll_inv.sym} 1200 1720 0 0 {name=xdbf5}
C {lab_pin.sym} 1120 1720 0 1 {name=l_xdbf5_-80_0 lab=ebf_4}
C {lab_pin.sym} 1280 1720 0 0 {name=l_xdbf5_80_0 lab=ebf_5}
C {lab_pin.sym} 1120 1740 0 1 {name=l_xdbf5_-80_20 lab=vdd}
C {lab_pin.sym} 1120 1760 0 1 {name=l_xdbf5_-80_40 lab=vss}
C {dll_inv.sym} 1200 1880 0 0 {name=xdbf6}
C {lab_pin.sym} 1120 1880 0 1 {name=l_xdbf6_-80_0 lab=ebf_5}
C {lab_pin.sym} 1280 1880 0 0 {name=l_xdbf6_80_0 lab=ebf_6}
C {lab_pin.sym} 1120 1900 0 1 {name=l_xdbf6_-80_20 lab=vdd}
C {lab_pin.sym} 1120 1920 0 1 {name=l_xdbf6_-80_40 lab=vss}
C {dll_inv.sym} 1200 2040 0 0 {name=xdbf7}
C {lab_pin.sym} 1120 2040 0 1 {name=l_xdbf7_-80_0 lab=ebf_6}
C {lab_pin.sym} 1280 2040 0 0 {name=l_xdbf7_80_0 lab=ebf_7}
C {lab_pin.sym} 1120 2060 0 1 {name=l_xdbf7_-80_20 lab=vdd}
C {lab_pin.sym} 1120 2080 0 1 {name=l_xdbf7_-80_40 lab=vss}
C {dll_inv.sym} 1200 2200 0 0 {name=xdbf8}
C {lab_pin.sym} 1120 2200 0 1 {name=l_xdbf8_-80_0 lab=ebf_7}
C {lab_pin.sym} 1280 2200 0 0 {name=l_xdbf8_80_0 lab=ebf_8}
C {lab_pin.sym} 1120 2220 0 1 {name=l_xdbf8_-80_20 lab=vdd}
C {lab_pin.sym} 1120 2240 0 1 {name=l_xdbf8_-80_40 lab=vss}
C {dll_inv.sym} 1800 60 0 0 {name=xdbf9}
C {lab_pin.sym} 1720 60 0 1 {name=l_xdbf9_-80_0 lab=ebf_8}
C {lab_pin.sym} 1880 60 0 0 {name=l_xdbf9_80_0 lab=ebf_9}
C {lab_pin.sym} 1720 80 0 1 {name=l_xdbf9_-80_20 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l_xdbf9_-80_40 lab=vss}
C {dll_nand2.sym} 1800 220 0 0 {name=xpbf}
C {lab_pin.sym} 1720 220 0 1 {name=l_xpbf_-80_0 lab=ebf}
C {lab_pin.sym} 1720 240 0 1 {name=l_xpbf_-80_20 lab=ebf_9}
C {lab_pin.sym} 1880 220 0 0 {name=l_xpbf_80_0 lab=pbf}
C {lab_pin.sym} 1720 260 0 1 {name=l_xpbf_-80_40 lab=vdd}
C {lab_pin.sym} 1720 280 0 1 {name=l_xpbf_-80_60 lab=vss}
C {nand3.sym} 1800 390 0 0 {name=xls}
C {lab_pin.sym} 1720 400 0 1 {name=l_xls_-80_10 lab=par}
C {lab_pin.sym} 1720 420 0 1 {name=l_xls_-80_30 lab=paf}
C {lab_pin.sym} 1720 440 0 1 {name=l_xls_-80_50 lab=rq}
C {lab_pin.sym} 1880 400 0 0 {name=l_xls_80_10 lab=sq}
C {lab_pin.sym} 1880 420 0 0 {name=l_xls_80_30 lab=vdd}
C {lab_pin.sym} 1880 440 0 0 {name=l_xls_80_50 lab=vss}
C {nand3.sym} 1800 550 0 0 {name=xlr}
C {lab_pin.sym} 1720 560 0 1 {name=l_xlr_-80_10 lab=pbr}
C {lab_pin.sym} 1720 580 0 1 {name=l_xlr_-80_30 lab=pbf}
C {lab_pin.sym} 1720 600 0 1 {name=l_xlr_-80_50 lab=sq}
C {lab_pin.sym} 1880 560 0 0 {name=l_xlr_80_10 lab=rq}
C {lab_pin.sym} 1880 580 0 0 {name=l_xlr_80_30 lab=vdd}
C {lab_pin.sym} 1880 600 0 0 {name=l_xlr_80_50 lab=vss}
C {invx4.sym} 1800 710 0 0 {name=xbs1}
C {lab_pin.sym} 1720 720 0 1 {name=l_xbs1_-80_10 lab=rq}
C {lab_pin.sym} 1880 720 0 0 {name=l_xbs1_80_10 lab=ckb_1}
C {lab_pin.sym} 1880 740 0 0 {name=l_xbs1_80_30 lab=vdd}
C {lab_pin.sym} 1880 760 0 0 {name=l_xbs1_80_50 lab=vss}
C {invx4.sym} 1800 870 0 0 {name=xbr1}
C {lab_pin.sym} 1720 880 0 1 {name=l_xbr1_-80_10 lab=sq}
C {lab_pin.sym} 1880 880 0 0 {name=l_xbr1_80_10 lab=ck_1}
C {lab_pin.sym} 1880 900 0 0 {name=l_xbr1_80_30 lab=vdd}
C {lab_pin.sym} 1880 920 0 0 {name=l_xbr1_80_50 lab=vss}
C {invx4.sym} 1800 1030 0 0 {name=xckbm0}
C {lab_pin.sym} 1720 1040 0 1 {name=l_xckbm0_-80_10 lab=ckb_1}
C {lab_pin.sym} 1880 1040 0 0 {name=l_xckbm0_80_10 lab=ckb_2}
C {lab_pin.sym} 1880 1060 0 0 {name=l_xckbm0_80_30 lab=vdd}
C {lab_pin.sym} 1880 1080 0 0 {name=l_xckbm0_80_50 lab=vss}
C {invx4.sym} 1800 1190 0 0 {name=xckbm1}
C {lab_pin.sym} 1720 1200 0 1 {name=l_xckbm1_-80_10 lab=ckb_1}
C {lab_pin.sym} 1880 1200 0 0 {name=l_xckbm1_80_10 lab=ckb_2}
C {lab_pin.sym} 1880 1220 0 0 {name=l_xckbm1_80_30 lab=vdd}
C {lab_pin.sym} 1880 1240 0 0 {name=l_xckbm1_80_50 lab=vss}
C {invx4.sym} 1800 1350 0 0 {name=xckbd0}
C {lab_pin.sym} 1720 1360 0 1 {name=l_xckbd0_-80_10 lab=ckb_2}
C {lab_pin.sym} 1880 1360 0 0 {name=l_xckbd0_80_10 lab=ckb}
C {lab_pin.sym} 1880 1380 0 0 {name=l_xckbd0_80_30 lab=vdd}
C {lab_pin.sym} 1880 1400 0 0 {name=l_xckbd0_80_50 lab=vss}
C {invx4.sym} 1800 1510 0 0 {name=xckbd1}
C {lab_pin.sym} 1720 1520 0 1 {name=l_xckbd1_-80_10 lab=ckb_2}
C {lab_pin.sym} 1880 1520 0 0 {name=l_xckbd1_80_10 lab=ckb}
C {lab_pin.sym} 1880 1540 0 0 {name=l_xckbd1_80_30 lab=vdd}
C {lab_pin.sym} 1880 1560 0 0 {name=l_xckbd1_80_50 lab=vss}
C {invx4.sym} 1800 1670 0 0 {name=xckbd2}
C {lab_pin.sym} 1720 1680 0 1 {name=l_xckbd2_-80_10 lab=ckb_2}
C {lab_pin.sym} 1880 1680 0 0 {name=l_xckbd2_80_10 lab=ckb}
C {lab_pin.sym} 1880 1700 0 0 {name=l_xckbd2_80_30 lab=vdd}
C {lab_pin.sym} 1880 1720 0 0 {name=l_xckbd2_80_50 lab=vss}
C {invx4.sym} 1800 1830 0 0 {name=xckbd3}
C {lab_pin.sym} 1720 1840 0 1 {name=l_xckbd3_-80_10 lab=ckb_2}
C {lab_pin.sym} 1880 1840 0 0 {name=l_xckbd3_80_10 lab=ckb}
C {lab_pin.sym} 1880 1860 0 0 {name=l_xckbd3_80_30 lab=vdd}
C {lab_pin.sym} 1880 1880 0 0 {name=l_xckbd3_80_50 lab=vss}
C {invx4.sym} 1800 1990 0 0 {name=xckbd4}
C {lab_pin.sym} 1720 2000 0 1 {name=l_xckbd4_-80_10 lab=ckb_2}
C {lab_pin.sym} 1880 2000 0 0 {name=l_xckbd4_80_10 lab=ckb}
C {lab_pin.sym} 1880 2020 0 0 {name=l_xckbd4_80_30 lab=vdd}
C {lab_pin.sym} 1880 2040 0 0 {name=l_xckbd4_80_50 lab=vss}
C {invx4.sym} 1800 2150 0 0 {name=xckbd5}
C {lab_pin.sym} 1720 2160 0 1 {name=l_xckbd5_-80_10 lab=ckb_2}
C {lab_pin.sym} 1880 2160 0 0 {name=l_xckbd5_80_10 lab=ckb}
C {lab_pin.sym} 1880 2180 0 0 {name=l_xckbd5_80_30 lab=vdd}
C {lab_pin.sym} 1880 2200 0 0 {name=l_xckbd5_80_50 lab=vss}
C {invx4.sym} 2400 50 0 0 {name=xckbd6}
C {lab_pin.sym} 2320 60 0 1 {name=l_xckbd6_-80_10 lab=ckb_2}
C {lab_pin.sym} 2480 60 0 0 {name=l_xckbd6_80_10 lab=ckb}
C {lab_pin.sym} 2480 80 0 0 {name=l_xckbd6_80_30 lab=vdd}
C {lab_pin.sym} 2480 100 0 0 {name=l_xckbd6_80_50 lab=vss}
C {invx4.sym} 2400 210 0 0 {name=xckbd7}
C {lab_pin.sym} 2320 220 0 1 {name=l_xckbd7_-80_10 lab=ckb_2}
C {lab_pin.sym} 2480 220 0 0 {name=l_xckbd7_80_10 lab=ckb}
C {lab_pin.sym} 2480 240 0 0 {name=l_xckbd7_80_30 lab=vdd}
C {lab_pin.sym} 2480 260 0 0 {name=l_xckbd7_80_50 lab=vss}
C {invx4.sym} 2400 370 0 0 {name=xckm0}
C {lab_pin.sym} 2320 380 0 1 {name=l_xckm0_-80_10 lab=ck_1}
C {lab_pin.sym} 2480 380 0 0 {name=l_xckm0_80_10 lab=ck_2}
C {lab_pin.sym} 2480 400 0 0 {name=l_xckm0_80_30 lab=vdd}
C {lab_pin.sym} 2480 420 0 0 {name=l_xckm0_80_50 lab=vss}
C {invx4.sym} 2400 530 0 0 {name=xckd0}
C {lab_pin.sym} 2320 540 0 1 {name=l_xckd0_-80_10 lab=ck_2}
C {lab_pin.sym} 2480 540 0 0 {name=l_xckd0_80_10 lab=ck}
C {lab_pin.sym} 2480 560 0 0 {name=l_xckd0_80_30 lab=vdd}
C {lab_pin.sym} 2480 580 0 0 {name=l_xckd0_80_50 lab=vss}
C {invx4.sym} 2400 690 0 0 {name=xckd1}
C {lab_pin.sym} 2320 700 0 1 {name=l_xckd1_-80_10 lab=ck_2}
C {lab_pin.sym} 2480 700 0 0 {name=l_xckd1_80_10 lab=ck}
C {lab_pin.sym} 2480 720 0 0 {name=l_xckd1_80_30 lab=vdd}
C {lab_pin.sym} 2480 740 0 0 {name=l_xckd1_80_50 lab=vss}
C {invx4.sym} 2400 850 0 0 {name=xckd2}
C {lab_pin.sym} 2320 860 0 1 {name=l_xckd2_-80_10 lab=ck_2}
C {lab_pin.sym} 2480 860 0 0 {name=l_xckd2_80_10 lab=ck}
C {lab_pin.sym} 2480 880 0 0 {name=l_xckd2_80_30 lab=vdd}
C {lab_pin.sym} 2480 900 0 0 {name=l_xckd2_80_50 lab=vss}
