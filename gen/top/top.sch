v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top: generator core (gen/core) with its bang-bang DLL (gen/dll): the DLL compares the core's} -400 -300 0 0 0.3 0.3 {}
T {half-rate chain taps tap16 with tap0 (and tap4 with tap0's fall for the coarse lock) and drives} -400 -340 0 0 0.3 0.3 {}
T {vctl; all core supplies on vdd} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ck_in}
C {ipin.sym} -400 40 0 0 {name=p1 lab=dll_rst}
C {ipin.sym} -400 80 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p3 lab=gen_en}
C {ipin.sym} -400 160 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 200 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 240 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 280 0 0 {name=p7 lab=load_data0}
C {ipin.sym} -400 320 0 0 {name=p8 lab=load_data1}
C {ipin.sym} -400 360 0 0 {name=p9 lab=load_data2}
C {ipin.sym} -400 400 0 0 {name=p10 lab=load_data3}
C {ipin.sym} -400 440 0 0 {name=p11 lab=load_data4}
C {ipin.sym} -400 480 0 0 {name=p12 lab=load_data5}
C {ipin.sym} -400 520 0 0 {name=p13 lab=load_data6}
C {ipin.sym} -400 560 0 0 {name=p14 lab=load_data7}
C {ipin.sym} -400 600 0 0 {name=p15 lab=load_data8}
C {ipin.sym} -400 640 0 0 {name=p16 lab=load_data9}
C {ipin.sym} -400 680 0 0 {name=p17 lab=load_data10}
C {ipin.sym} -400 720 0 0 {name=p18 lab=load_data11}
C {ipin.sym} -400 760 0 0 {name=p19 lab=load_data12}
C {ipin.sym} -400 800 0 0 {name=p20 lab=load_data13}
C {ipin.sym} -400 840 0 0 {name=p21 lab=load_data14}
C {ipin.sym} -400 880 0 0 {name=p22 lab=load_data15}
C {ipin.sym} -400 920 0 0 {name=p23 lab=load_we0}
C {ipin.sym} -400 960 0 0 {name=p24 lab=load_we1}
C {ipin.sym} -400 1000 0 0 {name=p25 lab=load_we2}
C {ipin.sym} -400 1040 0 0 {name=p26 lab=load_we3}
C {ipin.sym} -400 1080 0 0 {name=p27 lab=load_we4}
C {ipin.sym} -400 1120 0 0 {name=p28 lab=load_we5}
C {ipin.sym} -400 1160 0 0 {name=p29 lab=load_we6}
C {ipin.sym} -400 1200 0 0 {name=p30 lab=load_we7}
C {ipin.sym} -400 1240 0 0 {name=p31 lab=load_we8}
C {ipin.sym} -400 1280 0 0 {name=p32 lab=load_we9}
C {ipin.sym} -400 1320 0 0 {name=p33 lab=load_we10}
C {ipin.sym} -400 1360 0 0 {name=p34 lab=load_we11}
C {ipin.sym} -400 1400 0 0 {name=p35 lab=load_we12}
C {ipin.sym} -400 1440 0 0 {name=p36 lab=load_we13}
C {ipin.sym} -400 1480 0 0 {name=p37 lab=load_we14}
C {ipin.sym} -400 1520 0 0 {name=p38 lab=load_we15}
C {opin.sym} -400 1560 0 0 {name=p39 lab=out_p}
C {opin.sym} -400 1600 0 0 {name=p40 lab=out_n}
C {opin.sym} -400 1640 0 0 {name=p41 lab=locked}
C {opin.sym} -400 1680 0 0 {name=p42 lab=vctl}
C {iopin.sym} -400 1720 0 0 {name=p43 lab=vdd}
C {iopin.sym} -400 1760 0 0 {name=p44 lab=vss}
C {core.sym} 0 50 0 0 {name=xcore}
C {lab_pin.sym} -80 60 0 1 {name=l_xcore_-80_10 lab=ck_in}
C {lab_pin.sym} -80 80 0 1 {name=l_xcore_-80_30 lab=rst}
C {lab_pin.sym} -80 100 0 1 {name=l_xcore_-80_50 lab=gen_en}
C {lab_pin.sym} -80 140 0 1 {name=l_xcore_-80_90 lab=trim0}
C {lab_pin.sym} -80 160 0 1 {name=l_xcore_-80_110 lab=trim1}
C {lab_pin.sym} -80 180 0 1 {name=l_xcore_-80_130 lab=trim2}
C {lab_pin.sym} -80 200 0 1 {name=l_xcore_-80_150 lab=load_data0}
C {lab_pin.sym} -80 220 0 1 {name=l_xcore_-80_170 lab=load_data1}
C {lab_pin.sym} -80 240 0 1 {name=l_xcore_-80_190 lab=load_data2}
C {lab_pin.sym} -80 260 0 1 {name=l_xcore_-80_210 lab=load_data3}
C {lab_pin.sym} -80 280 0 1 {name=l_xcore_-80_230 lab=load_data4}
C {lab_pin.sym} -80 300 0 1 {name=l_xcore_-80_250 lab=load_data5}
C {lab_pin.sym} -80 320 0 1 {name=l_xcore_-80_270 lab=load_data6}
C {lab_pin.sym} -80 340 0 1 {name=l_xcore_-80_290 lab=load_data7}
C {lab_pin.sym} -80 360 0 1 {name=l_xcore_-80_310 lab=load_data8}
C {lab_pin.sym} -80 380 0 1 {name=l_xcore_-80_330 lab=load_data9}
C {lab_pin.sym} -80 400 0 1 {name=l_xcore_-80_350 lab=load_data10}
C {lab_pin.sym} -80 420 0 1 {name=l_xcore_-80_370 lab=load_data11}
C {lab_pin.sym} -80 440 0 1 {name=l_xcore_-80_390 lab=load_data12}
C {lab_pin.sym} -80 460 0 1 {name=l_xcore_-80_410 lab=load_data13}
C {lab_pin.sym} -80 480 0 1 {name=l_xcore_-80_430 lab=load_data14}
C {lab_pin.sym} -80 500 0 1 {name=l_xcore_-80_450 lab=load_data15}
C {lab_pin.sym} -80 520 0 1 {name=l_xcore_-80_470 lab=load_we0}
C {lab_pin.sym} -80 540 0 1 {name=l_xcore_-80_490 lab=load_we1}
C {lab_pin.sym} -80 560 0 1 {name=l_xcore_-80_510 lab=load_we2}
C {lab_pin.sym} -80 580 0 1 {name=l_xcore_-80_530 lab=load_we3}
C {lab_pin.sym} -80 600 0 1 {name=l_xcore_-80_550 lab=load_we4}
C {lab_pin.sym} -80 620 0 1 {name=l_xcore_-80_570 lab=load_we5}
C {lab_pin.sym} -80 640 0 1 {name=l_xcore_-80_590 lab=load_we6}
C {lab_pin.sym} -80 660 0 1 {name=l_xcore_-80_610 lab=load_we7}
C {lab_pin.sym} -80 680 0 1 {name=l_xcore_-80_630 lab=load_we8}
C {lab_pin.sym} -80 700 0 1 {name=l_xcore_-80_650 lab=load_we9}
C {lab_pin.sym} -80 720 0 1 {name=l_xcore_-80_670 lab=load_we10}
C {lab_pin.sym} -80 740 0 1 {name=l_xcore_-80_690 lab=load_we11}
C {lab_pin.sym} -80 760 0 1 {name=l_xcore_-80_710 lab=load_we12}
C {lab_pin.sym} -80 780 0 1 {name=l_xcore_-80_730 lab=load_we13}
C {lab_pin.sym} -80 800 0 1 {name=l_xcore_-80_750 lab=load_we14}
C {lab_pin.sym} -80 820 0 1 {name=l_xcore_-80_770 lab=load_we15}
C {lab_pin.sym} 80 60 0 0 {name=l_xcore_80_10 lab=out_p}
C {lab_pin.sym} 80 80 0 0 {name=l_xcore_80_30 lab=out_n}
C {lab_pin.sym} -80 120 0 1 {name=l_xcore_-80_70 lab=vctl}
C {lab_pin.sym} 80 220 0 0 {name=l_xcore_80_170 lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l_xcore_80_190 lab=vdd}
C {lab_pin.sym} 80 260 0 0 {name=l_xcore_80_210 lab=vdd}
C {lab_pin.sym} 80 280 0 0 {name=l_xcore_80_230 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l_xcore_80_250 lab=vss}
C {lab_pin.sym} 80 100 0 0 {name=l_xcore_80_50 lab=tap0_p}
C {lab_pin.sym} 80 120 0 0 {name=l_xcore_80_70 lab=tap0_n}
C {lab_pin.sym} 80 140 0 0 {name=l_xcore_80_90 lab=tap4_p}
C {lab_pin.sym} 80 160 0 0 {name=l_xcore_80_110 lab=tap4_n}
C {lab_pin.sym} 80 180 0 0 {name=l_xcore_80_130 lab=tap16_p}
C {lab_pin.sym} 80 200 0 0 {name=l_xcore_80_150 lab=tap16_n}
C {dll.sym} 0 940 0 0 {name=xdll}
C {lab_pin.sym} -80 940 0 1 {name=l_xdll_-80_0 lab=vdd}
C {lab_pin.sym} -80 960 0 1 {name=l_xdll_-80_20 lab=vss}
C {lab_pin.sym} -80 980 0 1 {name=l_xdll_-80_40 lab=dll_rst}
C {lab_pin.sym} -80 1120 0 1 {name=l_xdll_-80_180 lab=vctl}
C {lab_pin.sym} 80 940 0 0 {name=l_xdll_80_0 lab=locked}
C {lab_pin.sym} -80 1000 0 1 {name=l_xdll_-80_60 lab=tap0_p}
C {lab_pin.sym} -80 1020 0 1 {name=l_xdll_-80_80 lab=tap0_n}
C {lab_pin.sym} -80 1040 0 1 {name=l_xdll_-80_100 lab=tap4_p}
C {lab_pin.sym} -80 1060 0 1 {name=l_xdll_-80_120 lab=tap4_n}
C {lab_pin.sym} -80 1080 0 1 {name=l_xdll_-80_140 lab=tap16_p}
C {lab_pin.sym} -80 1100 0 1 {name=l_xdll_-80_160 lab=tap16_n}
