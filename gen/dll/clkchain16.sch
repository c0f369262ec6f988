v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkchain16: the DLL's bench fixture, a 16-element clock chain (2 dcells per element) with its own} -200 -250 0 0 0.3 0.3 {}
T {replica bias on vctl, carrying the half-rate clock (period 2T = 2.56 ns, every edge an event T apart).} -200 -230 0 0 0.3 0.3 {}
T {ckp/ckn (a full-swing differential half-rate clock from the bench, standing for the core's divider) drive} -200 -210 0 0 0.3 0.3 {}
T {the input element whose output is tap0; tap0, tap4 and tap16 each see two cell inputs of load (next} -200 -190 0 0 0.3 0.3 {}
T {element or dummy, plus the DLL buffer), the other taps one (the next element).} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=ckp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=ckn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vctl}
C {devices/opin.sym} -200 60 0 1 {name=p3 lab=tap0_p}
C {devices/opin.sym} -200 80 0 1 {name=p4 lab=tap0_n}
C {devices/opin.sym} -200 100 0 1 {name=p5 lab=tap4_p}
C {devices/opin.sym} -200 120 0 1 {name=p6 lab=tap4_n}
C {devices/opin.sym} -200 140 0 1 {name=p7 lab=tap16_p}
C {devices/opin.sym} -200 160 0 1 {name=p8 lab=tap16_n}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=vss}
C {dcell_bias.sym} 0 0 0 0 {name=xbias}
N -80.0 10.0 -100.0 10.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 10.0 0 0 {name=l1 sig_type=std_logic lab=vctl}
N 80.0 10.0 100.0 10.0 {lab=vbn}
C {devices/lab_pin.sym} 100.0 10.0 0 1 {name=l2 sig_type=std_logic lab=vbn}
N 80.0 30.0 100.0 30.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 30.0 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 80.0 50.0 100.0 50.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 50.0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {dcell.sym} 400 0 0 0 {name=xe0a}
N 320.0 10.0 300.0 10.0 {lab=ckp}
C {devices/lab_pin.sym} 300.0 10.0 0 0 {name=l5 sig_type=std_logic lab=ckp}
N 320.0 30.0 300.0 30.0 {lab=ckn}
C {devices/lab_pin.sym} 300.0 30.0 0 0 {name=l6 sig_type=std_logic lab=ckn}
N 320.0 50.0 300.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 50.0 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 320.0 70.0 300.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 70.0 0 0 {name=l8 sig_type=std_logic lab=vctl}
N 480.0 10.0 500.0 10.0 {lab=m0p}
C {devices/lab_pin.sym} 500.0 10.0 0 1 {name=l9 sig_type=std_logic lab=m0p}
N 480.0 30.0 500.0 30.0 {lab=m0n}
C {devices/lab_pin.sym} 500.0 30.0 0 1 {name=l10 sig_type=std_logic lab=m0n}
N 480.0 50.0 500.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 50.0 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 480.0 70.0 500.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 70.0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {dcell.sym} 800 0 0 0 {name=xe0b}
N 720.0 10.0 700.0 10.0 {lab=m0p}
C {devices/lab_pin.sym} 700.0 10.0 0 0 {name=l13 sig_type=std_logic lab=m0p}
N 720.0 30.0 700.0 30.0 {lab=m0n}
C {devices/lab_pin.sym} 700.0 30.0 0 0 {name=l14 sig_type=std_logic lab=m0n}
N 720.0 50.0 700.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 50.0 0 0 {name=l15 sig_type=std_logic lab=vbn}
N 720.0 70.0 700.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 70.0 0 0 {name=l16 sig_type=std_logic lab=vctl}
N 880.0 10.0 900.0 10.0 {lab=tap0_p}
C {devices/lab_pin.sym} 900.0 10.0 0 1 {name=l17 sig_type=std_logic lab=tap0_p}
N 880.0 30.0 900.0 30.0 {lab=tap0_n}
C {devices/lab_pin.sym} 900.0 30.0 0 1 {name=l18 sig_type=std_logic lab=tap0_n}
N 880.0 50.0 900.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 50.0 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 880.0 70.0 900.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 70.0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 0 0 0 {name=xe1a}
N 1120.0 10.0 1100.0 10.0 {lab=tap0_p}
C {devices/lab_pin.sym} 1100.0 10.0 0 0 {name=l21 sig_type=std_logic lab=tap0_p}
N 1120.0 30.0 1100.0 30.0 {lab=tap0_n}
C {devices/lab_pin.sym} 1100.0 30.0 0 0 {name=l22 sig_type=std_logic lab=tap0_n}
N 1120.0 50.0 1100.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 50.0 0 0 {name=l23 sig_type=std_logic lab=vbn}
N 1120.0 70.0 1100.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 70.0 0 0 {name=l24 sig_type=std_logic lab=vctl}
N 1280.0 10.0 1300.0 10.0 {lab=m1p}
C {devices/lab_pin.sym} 1300.0 10.0 0 1 {name=l25 sig_type=std_logic lab=m1p}
N 1280.0 30.0 1300.0 30.0 {lab=m1n}
C {devices/lab_pin.sym} 1300.0 30.0 0 1 {name=l26 sig_type=std_logic lab=m1n}
N 1280.0 50.0 1300.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 50.0 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1280.0 70.0 1300.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 70.0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 0 0 0 {name=xe1b}
N 1520.0 10.0 1500.0 10.0 {lab=m1p}
C {devices/lab_pin.sym} 1500.0 10.0 0 0 {name=l29 sig_type=std_logic lab=m1p}
N 1520.0 30.0 1500.0 30.0 {lab=m1n}
C {devices/lab_pin.sym} 1500.0 30.0 0 0 {name=l30 sig_type=std_logic lab=m1n}
N 1520.0 50.0 1500.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 50.0 0 0 {name=l31 sig_type=std_logic lab=vbn}
N 1520.0 70.0 1500.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 70.0 0 0 {name=l32 sig_type=std_logic lab=vctl}
N 1680.0 10.0 1700.0 10.0 {lab=t1_p}
C {devices/lab_pin.sym} 1700.0 10.0 0 1 {name=l33 sig_type=std_logic lab=t1_p}
N 1680.0 30.0 1700.0 30.0 {lab=t1_n}
C {devices/lab_pin.sym} 1700.0 30.0 0 1 {name=l34 sig_type=std_logic lab=t1_n}
N 1680.0 50.0 1700.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 50.0 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1680.0 70.0 1700.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 70.0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {dcell.sym} 0 300 0 0 {name=xe2a}
N -80.0 310.0 -100.0 310.0 {lab=t1_p}
C {devices/lab_pin.sym} -100.0 310.0 0 0 {name=l37 sig_type=std_logic lab=t1_p}
N -80.0 330.0 -100.0 330.0 {lab=t1_n}
C {devices/lab_pin.sym} -100.0 330.0 0 0 {name=l38 sig_type=std_logic lab=t1_n}
N -80.0 350.0 -100.0 350.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 350.0 0 0 {name=l39 sig_type=std_logic lab=vbn}
N -80.0 370.0 -100.0 370.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 370.0 0 0 {name=l40 sig_type=std_logic lab=vctl}
N 80.0 310.0 100.0 310.0 {lab=m2p}
C {devices/lab_pin.sym} 100.0 310.0 0 1 {name=l41 sig_type=std_logic lab=m2p}
N 80.0 330.0 100.0 330.0 {lab=m2n}
C {devices/lab_pin.sym} 100.0 330.0 0 1 {name=l42 sig_type=std_logic lab=m2n}
N 80.0 350.0 100.0 350.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 350.0 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 80.0 370.0 100.0 370.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 370.0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {dcell.sym} 400 300 0 0 {name=xe2b}
N 320.0 310.0 300.0 310.0 {lab=m2p}
C {devices/lab_pin.sym} 300.0 310.0 0 0 {name=l45 sig_type=std_logic lab=m2p}
N 320.0 330.0 300.0 330.0 {lab=m2n}
C {devices/lab_pin.sym} 300.0 330.0 0 0 {name=l46 sig_type=std_logic lab=m2n}
N 320.0 350.0 300.0 350.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 350.0 0 0 {name=l47 sig_type=std_logic lab=vbn}
N 320.0 370.0 300.0 370.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 370.0 0 0 {name=l48 sig_type=std_logic lab=vctl}
N 480.0 310.0 500.0 310.0 {lab=t2_p}
C {devices/lab_pin.sym} 500.0 310.0 0 1 {name=l49 sig_type=std_logic lab=t2_p}
N 480.0 330.0 500.0 330.0 {lab=t2_n}
C {devices/lab_pin.sym} 500.0 330.0 0 1 {name=l50 sig_type=std_logic lab=t2_n}
N 480.0 350.0 500.0 350.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 350.0 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 480.0 370.0 500.0 370.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 370.0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {dcell.sym} 800 300 0 0 {name=xe3a}
N 720.0 310.0 700.0 310.0 {lab=t2_p}
C {devices/lab_pin.sym} 700.0 310.0 0 0 {name=l53 sig_type=std_logic lab=t2_p}
N 720.0 330.0 700.0 330.0 {lab=t2_n}
C {devices/lab_pin.sym} 700.0 330.0 0 0 {name=l54 sig_type=std_logic lab=t2_n}
N 720.0 350.0 700.0 350.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 350.0 0 0 {name=l55 sig_type=std_logic lab=vbn}
N 720.0 370.0 700.0 370.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 370.0 0 0 {name=l56 sig_type=std_logic lab=vctl}
N 880.0 310.0 900.0 310.0 {lab=m3p}
C {devices/lab_pin.sym} 900.0 310.0 0 1 {name=l57 sig_type=std_logic lab=m3p}
N 880.0 330.0 900.0 330.0 {lab=m3n}
C {devices/lab_pin.sym} 900.0 330.0 0 1 {name=l58 sig_type=std_logic lab=m3n}
N 880.0 350.0 900.0 350.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 350.0 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 880.0 370.0 900.0 370.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 370.0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 300 0 0 {name=xe3b}
N 1120.0 310.0 1100.0 310.0 {lab=m3p}
C {devices/lab_pin.sym} 1100.0 310.0 0 0 {name=l61 sig_type=std_logic lab=m3p}
N 1120.0 330.0 1100.0 330.0 {lab=m3n}
C {devices/lab_pin.sym} 1100.0 330.0 0 0 {name=l62 sig_type=std_logic lab=m3n}
N 1120.0 350.0 1100.0 350.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 350.0 0 0 {name=l63 sig_type=std_logic lab=vbn}
N 1120.0 370.0 1100.0 370.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 370.0 0 0 {name=l64 sig_type=std_logic lab=vctl}
N 1280.0 310.0 1300.0 310.0 {lab=t3_p}
C {devices/lab_pin.sym} 1300.0 310.0 0 1 {name=l65 sig_type=std_logic lab=t3_p}
N 1280.0 330.0 1300.0 330.0 {lab=t3_n}
C {devices/lab_pin.sym} 1300.0 330.0 0 1 {name=l66 sig_type=std_logic lab=t3_n}
N 1280.0 350.0 1300.0 350.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 350.0 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1280.0 370.0 1300.0 370.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 370.0 0 1 {name=l68 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 300 0 0 {name=xe4a}
N 1520.0 310.0 1500.0 310.0 {lab=t3_p}
C {devices/lab_pin.sym} 1500.0 310.0 0 0 {name=l69 sig_type=std_logic lab=t3_p}
N 1520.0 330.0 1500.0 330.0 {lab=t3_n}
C {devices/lab_pin.sym} 1500.0 330.0 0 0 {name=l70 sig_type=std_logic lab=t3_n}
N 1520.0 350.0 1500.0 350.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 350.0 0 0 {name=l71 sig_type=std_logic lab=vbn}
N 1520.0 370.0 1500.0 370.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 370.0 0 0 {name=l72 sig_type=std_logic lab=vctl}
N 1680.0 310.0 1700.0 310.0 {lab=m4p}
C {devices/lab_pin.sym} 1700.0 310.0 0 1 {name=l73 sig_type=std_logic lab=m4p}
N 1680.0 330.0 1700.0 330.0 {lab=m4n}
C {devices/lab_pin.sym} 1700.0 330.0 0 1 {name=l74 sig_type=std_logic lab=m4n}
N 1680.0 350.0 1700.0 350.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 350.0 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1680.0 370.0 1700.0 370.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 370.0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {dcell.sym} 0 600 0 0 {name=xe4b}
N -80.0 610.0 -100.0 610.0 {lab=m4p}
C {devices/lab_pin.sym} -100.0 610.0 0 0 {name=l77 sig_type=std_logic lab=m4p}
N -80.0 630.0 -100.0 630.0 {lab=m4n}
C {devices/lab_pin.sym} -100.0 630.0 0 0 {name=l78 sig_type=std_logic lab=m4n}
N -80.0 650.0 -100.0 650.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 650.0 0 0 {name=l79 sig_type=std_logic lab=vbn}
N -80.0 670.0 -100.0 670.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 670.0 0 0 {name=l80 sig_type=std_logic lab=vctl}
N 80.0 610.0 100.0 610.0 {lab=tap4_p}
C {devices/lab_pin.sym} 100.0 610.0 0 1 {name=l81 sig_type=std_logic lab=tap4_p}
N 80.0 630.0 100.0 630.0 {lab=tap4_n}
C {devices/lab_pin.sym} 100.0 630.0 0 1 {name=l82 sig_type=std_logic lab=tap4_n}
N 80.0 650.0 100.0 650.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 650.0 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 80.0 670.0 100.0 670.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 670.0 0 1 {name=l84 sig_type=std_logic lab=vss}
C {dcell.sym} 400 600 0 0 {name=xe5a}
N 320.0 610.0 300.0 610.0 {lab=tap4_p}
C {devices/lab_pin.sym} 300.0 610.0 0 0 {name=l85 sig_type=std_logic lab=tap4_p}
N 320.0 630.0 300.0 630.0 {lab=tap4_n}
C {devices/lab_pin.sym} 300.0 630.0 0 0 {name=l86 sig_type=std_logic lab=tap4_n}
N 320.0 650.0 300.0 650.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 650.0 0 0 {name=l87 sig_type=std_logic lab=vbn}
N 320.0 670.0 300.0 670.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 670.0 0 0 {name=l88 sig_type=std_logic lab=vctl}
N 480.0 610.0 500.0 610.0 {lab=m5p}
C {devices/lab_pin.sym} 500.0 610.0 0 1 {name=l89 sig_type=std_logic lab=m5p}
N 480.0 630.0 500.0 630.0 {lab=m5n}
C {devices/lab_pin.sym} 500.0 630.0 0 1 {name=l90 sig_type=std_logic lab=m5n}
N 480.0 650.0 500.0 650.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 650.0 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 480.0 670.0 500.0 670.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 670.0 0 1 {name=l92 sig_type=std_logic lab=vss}
C {dcell.sym} 800 600 0 0 {name=xe5b}
N 720.0 610.0 700.0 610.0 {lab=m5p}
C {devices/lab_pin.sym} 700.0 610.0 0 0 {name=l93 sig_type=std_logic lab=m5p}
N 720.0 630.0 700.0 630.0 {lab=m5n}
C {devices/lab_pin.sym} 700.0 630.0 0 0 {name=l94 sig_type=std_logic lab=m5n}
N 720.0 650.0 700.0 650.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 650.0 0 0 {name=l95 sig_type=std_logic lab=vbn}
N 720.0 670.0 700.0 670.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 670.0 0 0 {name=l96 sig_type=std_logic lab=vctl}
N 880.0 610.0 900.0 610.0 {lab=t5_p}
C {devices/lab_pin.sym} 900.0 610.0 0 1 {name=l97 sig_type=std_logic lab=t5_p}
N 880.0 630.0 900.0 630.0 {lab=t5_n}
C {devices/lab_pin.sym} 900.0 630.0 0 1 {name=l98 sig_type=std_logic lab=t5_n}
N 880.0 650.0 900.0 650.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 650.0 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 880.0 670.0 900.0 670.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 670.0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 600 0 0 {name=xe6a}
N 1120.0 610.0 1100.0 610.0 {lab=t5_p}
C {devices/lab_pin.sym} 1100.0 610.0 0 0 {name=l101 sig_type=std_logic lab=t5_p}
N 1120.0 630.0 1100.0 630.0 {lab=t5_n}
C {devices/lab_pin.sym} 1100.0 630.0 0 0 {name=l102 sig_type=std_logic lab=t5_n}
N 1120.0 650.0 1100.0 650.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 650.0 0 0 {name=l103 sig_type=std_logic lab=vbn}
N 1120.0 670.0 1100.0 670.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 670.0 0 0 {name=l104 sig_type=std_logic lab=vctl}
N 1280.0 610.0 1300.0 610.0 {lab=m6p}
C {devices/lab_pin.sym} 1300.0 610.0 0 1 {name=l105 sig_type=std_logic lab=m6p}
N 1280.0 630.0 1300.0 630.0 {lab=m6n}
C {devices/lab_pin.sym} 1300.0 630.0 0 1 {name=l106 sig_type=std_logic lab=m6n}
N 1280.0 650.0 1300.0 650.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 650.0 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 1280.0 670.0 1300.0 670.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 670.0 0 1 {name=l108 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 600 0 0 {name=xe6b}
N 1520.0 610.0 1500.0 610.0 {lab=m6p}
C {devices/lab_pin.sym} 1500.0 610.0 0 0 {name=l109 sig_type=std_logic lab=m6p}
N 1520.0 630.0 1500.0 630.0 {lab=m6n}
C {devices/lab_pin.sym} 1500.0 630.0 0 0 {name=l110 sig_type=std_logic lab=m6n}
N 1520.0 650.0 1500.0 650.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 650.0 0 0 {name=l111 sig_type=std_logic lab=vbn}
N 1520.0 670.0 1500.0 670.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 670.0 0 0 {name=l112 sig_type=std_logic lab=vctl}
N 1680.0 610.0 1700.0 610.0 {lab=t6_p}
C {devices/lab_pin.sym} 1700.0 610.0 0 1 {name=l113 sig_type=std_logic lab=t6_p}
N 1680.0 630.0 1700.0 630.0 {lab=t6_n}
C {devices/lab_pin.sym} 1700.0 630.0 0 1 {name=l114 sig_type=std_logic lab=t6_n}
N 1680.0 650.0 1700.0 650.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 650.0 0 1 {name=l115 sig_type=std_logic lab=vdd}
N 1680.0 670.0 1700.0 670.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 670.0 0 1 {name=l116 sig_type=std_logic lab=vss}
C {dcell.sym} 0 900 0 0 {name=xe7a}
N -80.0 910.0 -100.0 910.0 {lab=t6_p}
C {devices/lab_pin.sym} -100.0 910.0 0 0 {name=l117 sig_type=std_logic lab=t6_p}
N -80.0 930.0 -100.0 930.0 {lab=t6_n}
C {devices/lab_pin.sym} -100.0 930.0 0 0 {name=l118 sig_type=std_logic lab=t6_n}
N -80.0 950.0 -100.0 950.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 950.0 0 0 {name=l119 sig_type=std_logic lab=vbn}
N -80.0 970.0 -100.0 970.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 970.0 0 0 {name=l120 sig_type=std_logic lab=vctl}
N 80.0 910.0 100.0 910.0 {lab=m7p}
C {devices/lab_pin.sym} 100.0 910.0 0 1 {name=l121 sig_type=std_logic lab=m7p}
N 80.0 930.0 100.0 930.0 {lab=m7n}
C {devices/lab_pin.sym} 100.0 930.0 0 1 {name=l122 sig_type=std_logic lab=m7n}
N 80.0 950.0 100.0 950.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 950.0 0 1 {name=l123 sig_type=std_logic lab=vdd}
N 80.0 970.0 100.0 970.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 970.0 0 1 {name=l124 sig_type=std_logic lab=vss}
C {dcell.sym} 400 900 0 0 {name=xe7b}
N 320.0 910.0 300.0 910.0 {lab=m7p}
C {devices/lab_pin.sym} 300.0 910.0 0 0 {name=l125 sig_type=std_logic lab=m7p}
N 320.0 930.0 300.0 930.0 {lab=m7n}
C {devices/lab_pin.sym} 300.0 930.0 0 0 {name=l126 sig_type=std_logic lab=m7n}
N 320.0 950.0 300.0 950.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 950.0 0 0 {name=l127 sig_type=std_logic lab=vbn}
N 320.0 970.0 300.0 970.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 970.0 0 0 {name=l128 sig_type=std_logic lab=vctl}
N 480.0 910.0 500.0 910.0 {lab=t7_p}
C {devices/lab_pin.sym} 500.0 910.0 0 1 {name=l129 sig_type=std_logic lab=t7_p}
N 480.0 930.0 500.0 930.0 {lab=t7_n}
C {devices/lab_pin.sym} 500.0 930.0 0 1 {name=l130 sig_type=std_logic lab=t7_n}
N 480.0 950.0 500.0 950.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 950.0 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 480.0 970.0 500.0 970.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 970.0 0 1 {name=l132 sig_type=std_logic lab=vss}
C {dcell.sym} 800 900 0 0 {name=xe8a}
N 720.0 910.0 700.0 910.0 {lab=t7_p}
C {devices/lab_pin.sym} 700.0 910.0 0 0 {name=l133 sig_type=std_logic lab=t7_p}
N 720.0 930.0 700.0 930.0 {lab=t7_n}
C {devices/lab_pin.sym} 700.0 930.0 0 0 {name=l134 sig_type=std_logic lab=t7_n}
N 720.0 950.0 700.0 950.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 950.0 0 0 {name=l135 sig_type=std_logic lab=vbn}
N 720.0 970.0 700.0 970.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 970.0 0 0 {name=l136 sig_type=std_logic lab=vctl}
N 880.0 910.0 900.0 910.0 {lab=m8p}
C {devices/lab_pin.sym} 900.0 910.0 0 1 {name=l137 sig_type=std_logic lab=m8p}
N 880.0 930.0 900.0 930.0 {lab=m8n}
C {devices/lab_pin.sym} 900.0 930.0 0 1 {name=l138 sig_type=std_logic lab=m8n}
N 880.0 950.0 900.0 950.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 950.0 0 1 {name=l139 sig_type=std_logic lab=vdd}
N 880.0 970.0 900.0 970.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 970.0 0 1 {name=l140 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 900 0 0 {name=xe8b}
N 1120.0 910.0 1100.0 910.0 {lab=m8p}
C {devices/lab_pin.sym} 1100.0 910.0 0 0 {name=l141 sig_type=std_logic lab=m8p}
N 1120.0 930.0 1100.0 930.0 {lab=m8n}
C {devices/lab_pin.sym} 1100.0 930.0 0 0 {name=l142 sig_type=std_logic lab=m8n}
N 1120.0 950.0 1100.0 950.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 950.0 0 0 {name=l143 sig_type=std_logic lab=vbn}
N 1120.0 970.0 1100.0 970.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 970.0 0 0 {name=l144 sig_type=std_logic lab=vctl}
N 1280.0 910.0 1300.0 910.0 {lab=t8_p}
C {devices/lab_pin.sym} 1300.0 910.0 0 1 {name=l145 sig_type=std_logic lab=t8_p}
N 1280.0 930.0 1300.0 930.0 {lab=t8_n}
C {devices/lab_pin.sym} 1300.0 930.0 0 1 {name=l146 sig_type=std_logic lab=t8_n}
N 1280.0 950.0 1300.0 950.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 950.0 0 1 {name=l147 sig_type=std_logic lab=vdd}
N 1280.0 970.0 1300.0 970.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 970.0 0 1 {name=l148 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 900 0 0 {name=xe9a}
N 1520.0 910.0 1500.0 910.0 {lab=t8_p}
C {devices/lab_pin.sym} 1500.0 910.0 0 0 {name=l149 sig_type=std_logic lab=t8_p}
N 1520.0 930.0 1500.0 930.0 {lab=t8_n}
C {devices/lab_pin.sym} 1500.0 930.0 0 0 {name=l150 sig_type=std_logic lab=t8_n}
N 1520.0 950.0 1500.0 950.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 950.0 0 0 {name=l151 sig_type=std_logic lab=vbn}
N 1520.0 970.0 1500.0 970.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 970.0 0 0 {name=l152 sig_type=std_logic lab=vctl}
N 1680.0 910.0 1700.0 910.0 {lab=m9p}
C {devices/lab_pin.sym} 1700.0 910.0 0 1 {name=l153 sig_type=std_logic lab=m9p}
N 1680.0 930.0 1700.0 930.0 {lab=m9n}
C {devices/lab_pin.sym} 1700.0 930.0 0 1 {name=l154 sig_type=std_logic lab=m9n}
N 1680.0 950.0 1700.0 950.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 950.0 0 1 {name=l155 sig_type=std_logic lab=vdd}
N 1680.0 970.0 1700.0 970.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 970.0 0 1 {name=l156 sig_type=std_logic lab=vss}
C {dcell.sym} 0 1200 0 0 {name=xe9b}
N -80.0 1210.0 -100.0 1210.0 {lab=m9p}
C {devices/lab_pin.sym} -100.0 1210.0 0 0 {name=l157 sig_type=std_logic lab=m9p}
N -80.0 1230.0 -100.0 1230.0 {lab=m9n}
C {devices/lab_pin.sym} -100.0 1230.0 0 0 {name=l158 sig_type=std_logic lab=m9n}
N -80.0 1250.0 -100.0 1250.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 1250.0 0 0 {name=l159 sig_type=std_logic lab=vbn}
N -80.0 1270.0 -100.0 1270.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 1270.0 0 0 {name=l160 sig_type=std_logic lab=vctl}
N 80.0 1210.0 100.0 1210.0 {lab=t9_p}
C {devices/lab_pin.sym} 100.0 1210.0 0 1 {name=l161 sig_type=std_logic lab=t9_p}
N 80.0 1230.0 100.0 1230.0 {lab=t9_n}
C {devices/lab_pin.sym} 100.0 1230.0 0 1 {name=l162 sig_type=std_logic lab=t9_n}
N 80.0 1250.0 100.0 1250.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 1250.0 0 1 {name=l163 sig_type=std_logic lab=vdd}
N 80.0 1270.0 100.0 1270.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 1270.0 0 1 {name=l164 sig_type=std_logic lab=vss}
C {dcell.sym} 400 1200 0 0 {name=xe10a}
N 320.0 1210.0 300.0 1210.0 {lab=t9_p}
C {devices/lab_pin.sym} 300.0 1210.0 0 0 {name=l165 sig_type=std_logic lab=t9_p}
N 320.0 1230.0 300.0 1230.0 {lab=t9_n}
C {devices/lab_pin.sym} 300.0 1230.0 0 0 {name=l166 sig_type=std_logic lab=t9_n}
N 320.0 1250.0 300.0 1250.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 1250.0 0 0 {name=l167 sig_type=std_logic lab=vbn}
N 320.0 1270.0 300.0 1270.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 1270.0 0 0 {name=l168 sig_type=std_logic lab=vctl}
N 480.0 1210.0 500.0 1210.0 {lab=m10p}
C {devices/lab_pin.sym} 500.0 1210.0 0 1 {name=l169 sig_type=std_logic lab=m10p}
N 480.0 1230.0 500.0 1230.0 {lab=m10n}
C {devices/lab_pin.sym} 500.0 1230.0 0 1 {name=l170 sig_type=std_logic lab=m10n}
N 480.0 1250.0 500.0 1250.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 1250.0 0 1 {name=l171 sig_type=std_logic lab=vdd}
N 480.0 1270.0 500.0 1270.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 1270.0 0 1 {name=l172 sig_type=std_logic lab=vss}
C {dcell.sym} 800 1200 0 0 {name=xe10b}
N 720.0 1210.0 700.0 1210.0 {lab=m10p}
C {devices/lab_pin.sym} 700.0 1210.0 0 0 {name=l173 sig_type=std_logic lab=m10p}
N 720.0 1230.0 700.0 1230.0 {lab=m10n}
C {devices/lab_pin.sym} 700.0 1230.0 0 0 {name=l174 sig_type=std_logic lab=m10n}
N 720.0 1250.0 700.0 1250.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 1250.0 0 0 {name=l175 sig_type=std_logic lab=vbn}
N 720.0 1270.0 700.0 1270.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 1270.0 0 0 {name=l176 sig_type=std_logic lab=vctl}
N 880.0 1210.0 900.0 1210.0 {lab=t10_p}
C {devices/lab_pin.sym} 900.0 1210.0 0 1 {name=l177 sig_type=std_logic lab=t10_p}
N 880.0 1230.0 900.0 1230.0 {lab=t10_n}
C {devices/lab_pin.sym} 900.0 1230.0 0 1 {name=l178 sig_type=std_logic lab=t10_n}
N 880.0 1250.0 900.0 1250.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 1250.0 0 1 {name=l179 sig_type=std_logic lab=vdd}
N 880.0 1270.0 900.0 1270.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 1270.0 0 1 {name=l180 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 1200 0 0 {name=xe11a}
N 1120.0 1210.0 1100.0 1210.0 {lab=t10_p}
C {devices/lab_pin.sym} 1100.0 1210.0 0 0 {name=l181 sig_type=std_logic lab=t10_p}
N 1120.0 1230.0 1100.0 1230.0 {lab=t10_n}
C {devices/lab_pin.sym} 1100.0 1230.0 0 0 {name=l182 sig_type=std_logic lab=t10_n}
N 1120.0 1250.0 1100.0 1250.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 1250.0 0 0 {name=l183 sig_type=std_logic lab=vbn}
N 1120.0 1270.0 1100.0 1270.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 1270.0 0 0 {name=l184 sig_type=std_logic lab=vctl}
N 1280.0 1210.0 1300.0 1210.0 {lab=m11p}
C {devices/lab_pin.sym} 1300.0 1210.0 0 1 {name=l185 sig_type=std_logic lab=m11p}
N 1280.0 1230.0 1300.0 1230.0 {lab=m11n}
C {devices/lab_pin.sym} 1300.0 1230.0 0 1 {name=l186 sig_type=std_logic lab=m11n}
N 1280.0 1250.0 1300.0 1250.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 1250.0 0 1 {name=l187 sig_type=std_logic lab=vdd}
N 1280.0 1270.0 1300.0 1270.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 1270.0 0 1 {name=l188 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 1200 0 0 {name=xe11b}
N 1520.0 1210.0 1500.0 1210.0 {lab=m11p}
C {devices/lab_pin.sym} 1500.0 1210.0 0 0 {name=l189 sig_type=std_logic lab=m11p}
N 1520.0 1230.0 1500.0 1230.0 {lab=m11n}
C {devices/lab_pin.sym} 1500.0 1230.0 0 0 {name=l190 sig_type=std_logic lab=m11n}
N 1520.0 1250.0 1500.0 1250.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 1250.0 0 0 {name=l191 sig_type=std_logic lab=vbn}
N 1520.0 1270.0 1500.0 1270.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 1270.0 0 0 {name=l192 sig_type=std_logic lab=vctl}
N 1680.0 1210.0 1700.0 1210.0 {lab=t11_p}
C {devices/lab_pin.sym} 1700.0 1210.0 0 1 {name=l193 sig_type=std_logic lab=t11_p}
N 1680.0 1230.0 1700.0 1230.0 {lab=t11_n}
C {devices/lab_pin.sym} 1700.0 1230.0 0 1 {name=l194 sig_type=std_logic lab=t11_n}
N 1680.0 1250.0 1700.0 1250.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 1250.0 0 1 {name=l195 sig_type=std_logic lab=vdd}
N 1680.0 1270.0 1700.0 1270.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 1270.0 0 1 {name=l196 sig_type=std_logic lab=vss}
C {dcell.sym} 0 1500 0 0 {name=xe12a}
N -80.0 1510.0 -100.0 1510.0 {lab=t11_p}
C {devices/lab_pin.sym} -100.0 1510.0 0 0 {name=l197 sig_type=std_logic lab=t11_p}
N -80.0 1530.0 -100.0 1530.0 {lab=t11_n}
C {devices/lab_pin.sym} -100.0 1530.0 0 0 {name=l198 sig_type=std_logic lab=t11_n}
N -80.0 1550.0 -100.0 1550.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 1550.0 0 0 {name=l199 sig_type=std_logic lab=vbn}
N -80.0 1570.0 -100.0 1570.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 1570.0 0 0 {name=l200 sig_type=std_logic lab=vctl}
N 80.0 1510.0 100.0 1510.0 {lab=m12p}
C {devices/lab_pin.sym} 100.0 1510.0 0 1 {name=l201 sig_type=std_logic lab=m12p}
N 80.0 1530.0 100.0 1530.0 {lab=m12n}
C {devices/lab_pin.sym} 100.0 1530.0 0 1 {name=l202 sig_type=std_logic lab=m12n}
N 80.0 1550.0 100.0 1550.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 1550.0 0 1 {name=l203 sig_type=std_logic lab=vdd}
N 80.0 1570.0 100.0 1570.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 1570.0 0 1 {name=l204 sig_type=std_logic lab=vss}
C {dcell.sym} 400 1500 0 0 {name=xe12b}
N 320.0 1510.0 300.0 1510.0 {lab=m12p}
C {devices/lab_pin.sym} 300.0 1510.0 0 0 {name=l205 sig_type=std_logic lab=m12p}
N 320.0 1530.0 300.0 1530.0 {lab=m12n}
C {devices/lab_pin.sym} 300.0 1530.0 0 0 {name=l206 sig_type=std_logic lab=m12n}
N 320.0 1550.0 300.0 1550.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 1550.0 0 0 {name=l207 sig_type=std_logic lab=vbn}
N 320.0 1570.0 300.0 1570.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 1570.0 0 0 {name=l208 sig_type=std_logic lab=vctl}
N 480.0 1510.0 500.0 1510.0 {lab=t12_p}
C {devices/lab_pin.sym} 500.0 1510.0 0 1 {name=l209 sig_type=std_logic lab=t12_p}
N 480.0 1530.0 500.0 1530.0 {lab=t12_n}
C {devices/lab_pin.sym} 500.0 1530.0 0 1 {name=l210 sig_type=std_logic lab=t12_n}
N 480.0 1550.0 500.0 1550.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 1550.0 0 1 {name=l211 sig_type=std_logic lab=vdd}
N 480.0 1570.0 500.0 1570.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 1570.0 0 1 {name=l212 sig_type=std_logic lab=vss}
C {dcell.sym} 800 1500 0 0 {name=xe13a}
N 720.0 1510.0 700.0 1510.0 {lab=t12_p}
C {devices/lab_pin.sym} 700.0 1510.0 0 0 {name=l213 sig_type=std_logic lab=t12_p}
N 720.0 1530.0 700.0 1530.0 {lab=t12_n}
C {devices/lab_pin.sym} 700.0 1530.0 0 0 {name=l214 sig_type=std_logic lab=t12_n}
N 720.0 1550.0 700.0 1550.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 1550.0 0 0 {name=l215 sig_type=std_logic lab=vbn}
N 720.0 1570.0 700.0 1570.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 1570.0 0 0 {name=l216 sig_type=std_logic lab=vctl}
N 880.0 1510.0 900.0 1510.0 {lab=m13p}
C {devices/lab_pin.sym} 900.0 1510.0 0 1 {name=l217 sig_type=std_logic lab=m13p}
N 880.0 1530.0 900.0 1530.0 {lab=m13n}
C {devices/lab_pin.sym} 900.0 1530.0 0 1 {name=l218 sig_type=std_logic lab=m13n}
N 880.0 1550.0 900.0 1550.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 1550.0 0 1 {name=l219 sig_type=std_logic lab=vdd}
N 880.0 1570.0 900.0 1570.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 1570.0 0 1 {name=l220 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 1500 0 0 {name=xe13b}
N 1120.0 1510.0 1100.0 1510.0 {lab=m13p}
C {devices/lab_pin.sym} 1100.0 1510.0 0 0 {name=l221 sig_type=std_logic lab=m13p}
N 1120.0 1530.0 1100.0 1530.0 {lab=m13n}
C {devices/lab_pin.sym} 1100.0 1530.0 0 0 {name=l222 sig_type=std_logic lab=m13n}
N 1120.0 1550.0 1100.0 1550.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 1550.0 0 0 {name=l223 sig_type=std_logic lab=vbn}
N 1120.0 1570.0 1100.0 1570.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 1570.0 0 0 {name=l224 sig_type=std_logic lab=vctl}
N 1280.0 1510.0 1300.0 1510.0 {lab=t13_p}
C {devices/lab_pin.sym} 1300.0 1510.0 0 1 {name=l225 sig_type=std_logic lab=t13_p}
N 1280.0 1530.0 1300.0 1530.0 {lab=t13_n}
C {devices/lab_pin.sym} 1300.0 1530.0 0 1 {name=l226 sig_type=std_logic lab=t13_n}
N 1280.0 1550.0 1300.0 1550.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 1550.0 0 1 {name=l227 sig_type=std_logic lab=vdd}
N 1280.0 1570.0 1300.0 1570.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 1570.0 0 1 {name=l228 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 1500 0 0 {name=xe14a}
N 1520.0 1510.0 1500.0 1510.0 {lab=t13_p}
C {devices/lab_pin.sym} 1500.0 1510.0 0 0 {name=l229 sig_type=std_logic lab=t13_p}
N 1520.0 1530.0 1500.0 1530.0 {lab=t13_n}
C {devices/lab_pin.sym} 1500.0 1530.0 0 0 {name=l230 sig_type=std_logic lab=t13_n}
N 1520.0 1550.0 1500.0 1550.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 1550.0 0 0 {name=l231 sig_type=std_logic lab=vbn}
N 1520.0 1570.0 1500.0 1570.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 1570.0 0 0 {name=l232 sig_type=std_logic lab=vctl}
N 1680.0 1510.0 1700.0 1510.0 {lab=m14p}
C {devices/lab_pin.sym} 1700.0 1510.0 0 1 {name=l233 sig_type=std_logic lab=m14p}
N 1680.0 1530.0 1700.0 1530.0 {lab=m14n}
C {devices/lab_pin.sym} 1700.0 1530.0 0 1 {name=l234 sig_type=std_logic lab=m14n}
N 1680.0 1550.0 1700.0 1550.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 1550.0 0 1 {name=l235 sig_type=std_logic lab=vdd}
N 1680.0 1570.0 1700.0 1570.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 1570.0 0 1 {name=l236 sig_type=std_logic lab=vss}
C {dcell.sym} 0 1800 0 0 {name=xe14b}
N -80.0 1810.0 -100.0 1810.0 {lab=m14p}
C {devices/lab_pin.sym} -100.0 1810.0 0 0 {name=l237 sig_type=std_logic lab=m14p}
N -80.0 1830.0 -100.0 1830.0 {lab=m14n}
C {devices/lab_pin.sym} -100.0 1830.0 0 0 {name=l238 sig_type=std_logic lab=m14n}
N -80.0 1850.0 -100.0 1850.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 1850.0 0 0 {name=l239 sig_type=std_logic lab=vbn}
N -80.0 1870.0 -100.0 1870.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 1870.0 0 0 {name=l240 sig_type=std_logic lab=vctl}
N 80.0 1810.0 100.0 1810.0 {lab=t14_p}
C {devices/lab_pin.sym} 100.0 1810.0 0 1 {name=l241 sig_type=std_logic lab=t14_p}
N 80.0 1830.0 100.0 1830.0 {lab=t14_n}
C {devices/lab_pin.sym} 100.0 1830.0 0 1 {name=l242 sig_type=std_logic lab=t14_n}
N 80.0 1850.0 100.0 1850.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 1850.0 0 1 {name=l243 sig_type=std_logic lab=vdd}
N 80.0 1870.0 100.0 1870.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 1870.0 0 1 {name=l244 sig_type=std_logic lab=vss}
C {dcell.sym} 400 1800 0 0 {name=xe15a}
N 320.0 1810.0 300.0 1810.0 {lab=t14_p}
C {devices/lab_pin.sym} 300.0 1810.0 0 0 {name=l245 sig_type=std_logic lab=t14_p}
N 320.0 1830.0 300.0 1830.0 {lab=t14_n}
C {devices/lab_pin.sym} 300.0 1830.0 0 0 {name=l246 sig_type=std_logic lab=t14_n}
N 320.0 1850.0 300.0 1850.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 1850.0 0 0 {name=l247 sig_type=std_logic lab=vbn}
N 320.0 1870.0 300.0 1870.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 1870.0 0 0 {name=l248 sig_type=std_logic lab=vctl}
N 480.0 1810.0 500.0 1810.0 {lab=m15p}
C {devices/lab_pin.sym} 500.0 1810.0 0 1 {name=l249 sig_type=std_logic lab=m15p}
N 480.0 1830.0 500.0 1830.0 {lab=m15n}
C {devices/lab_pin.sym} 500.0 1830.0 0 1 {name=l250 sig_type=std_logic lab=m15n}
N 480.0 1850.0 500.0 1850.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 1850.0 0 1 {name=l251 sig_type=std_logic lab=vdd}
N 480.0 1870.0 500.0 1870.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 1870.0 0 1 {name=l252 sig_type=std_logic lab=vss}
C {dcell.sym} 800 1800 0 0 {name=xe15b}
N 720.0 1810.0 700.0 1810.0 {lab=m15p}
C {devices/lab_pin.sym} 700.0 1810.0 0 0 {name=l253 sig_type=std_logic lab=m15p}
N 720.0 1830.0 700.0 1830.0 {lab=m15n}
C {devices/lab_pin.sym} 700.0 1830.0 0 0 {name=l254 sig_type=std_logic lab=m15n}
N 720.0 1850.0 700.0 1850.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 1850.0 0 0 {name=l255 sig_type=std_logic lab=vbn}
N 720.0 1870.0 700.0 1870.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 1870.0 0 0 {name=l256 sig_type=std_logic lab=vctl}
N 880.0 1810.0 900.0 1810.0 {lab=t15_p}
C {devices/lab_pin.sym} 900.0 1810.0 0 1 {name=l257 sig_type=std_logic lab=t15_p}
N 880.0 1830.0 900.0 1830.0 {lab=t15_n}
C {devices/lab_pin.sym} 900.0 1830.0 0 1 {name=l258 sig_type=std_logic lab=t15_n}
N 880.0 1850.0 900.0 1850.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 1850.0 0 1 {name=l259 sig_type=std_logic lab=vdd}
N 880.0 1870.0 900.0 1870.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 1870.0 0 1 {name=l260 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 1800 0 0 {name=xe16a}
N 1120.0 1810.0 1100.0 1810.0 {lab=t15_p}
C {devices/lab_pin.sym} 1100.0 1810.0 0 0 {name=l261 sig_type=std_logic lab=t15_p}
N 1120.0 1830.0 1100.0 1830.0 {lab=t15_n}
C {devices/lab_pin.sym} 1100.0 1830.0 0 0 {name=l262 sig_type=std_logic lab=t15_n}
N 1120.0 1850.0 1100.0 1850.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 1850.0 0 0 {name=l263 sig_type=std_logic lab=vbn}
N 1120.0 1870.0 1100.0 1870.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 1870.0 0 0 {name=l264 sig_type=std_logic lab=vctl}
N 1280.0 1810.0 1300.0 1810.0 {lab=m16p}
C {devices/lab_pin.sym} 1300.0 1810.0 0 1 {name=l265 sig_type=std_logic lab=m16p}
N 1280.0 1830.0 1300.0 1830.0 {lab=m16n}
C {devices/lab_pin.sym} 1300.0 1830.0 0 1 {name=l266 sig_type=std_logic lab=m16n}
N 1280.0 1850.0 1300.0 1850.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 1850.0 0 1 {name=l267 sig_type=std_logic lab=vdd}
N 1280.0 1870.0 1300.0 1870.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 1870.0 0 1 {name=l268 sig_type=std_logic lab=vss}
C {dcell.sym} 1600 1800 0 0 {name=xe16b}
N 1520.0 1810.0 1500.0 1810.0 {lab=m16p}
C {devices/lab_pin.sym} 1500.0 1810.0 0 0 {name=l269 sig_type=std_logic lab=m16p}
N 1520.0 1830.0 1500.0 1830.0 {lab=m16n}
C {devices/lab_pin.sym} 1500.0 1830.0 0 0 {name=l270 sig_type=std_logic lab=m16n}
N 1520.0 1850.0 1500.0 1850.0 {lab=vbn}
C {devices/lab_pin.sym} 1500.0 1850.0 0 0 {name=l271 sig_type=std_logic lab=vbn}
N 1520.0 1870.0 1500.0 1870.0 {lab=vctl}
C {devices/lab_pin.sym} 1500.0 1870.0 0 0 {name=l272 sig_type=std_logic lab=vctl}
N 1680.0 1810.0 1700.0 1810.0 {lab=tap16_p}
C {devices/lab_pin.sym} 1700.0 1810.0 0 1 {name=l273 sig_type=std_logic lab=tap16_p}
N 1680.0 1830.0 1700.0 1830.0 {lab=tap16_n}
C {devices/lab_pin.sym} 1700.0 1830.0 0 1 {name=l274 sig_type=std_logic lab=tap16_n}
N 1680.0 1850.0 1700.0 1850.0 {lab=vdd}
C {devices/lab_pin.sym} 1700.0 1850.0 0 1 {name=l275 sig_type=std_logic lab=vdd}
N 1680.0 1870.0 1700.0 1870.0 {lab=vss}
C {devices/lab_pin.sym} 1700.0 1870.0 0 1 {name=l276 sig_type=std_logic lab=vss}
C {dcell.sym} 0 2100 0 0 {name=xd16}
N -80.0 2110.0 -100.0 2110.0 {lab=tap16_p}
C {devices/lab_pin.sym} -100.0 2110.0 0 0 {name=l277 sig_type=std_logic lab=tap16_p}
N -80.0 2130.0 -100.0 2130.0 {lab=tap16_n}
C {devices/lab_pin.sym} -100.0 2130.0 0 0 {name=l278 sig_type=std_logic lab=tap16_n}
N -80.0 2150.0 -100.0 2150.0 {lab=vbn}
C {devices/lab_pin.sym} -100.0 2150.0 0 0 {name=l279 sig_type=std_logic lab=vbn}
N -80.0 2170.0 -100.0 2170.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 2170.0 0 0 {name=l280 sig_type=std_logic lab=vctl}
N 80.0 2110.0 100.0 2110.0 {lab=d16p}
C {devices/lab_pin.sym} 100.0 2110.0 0 1 {name=l281 sig_type=std_logic lab=d16p}
N 80.0 2130.0 100.0 2130.0 {lab=d16n}
C {devices/lab_pin.sym} 100.0 2130.0 0 1 {name=l282 sig_type=std_logic lab=d16n}
N 80.0 2150.0 100.0 2150.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 2150.0 0 1 {name=l283 sig_type=std_logic lab=vdd}
N 80.0 2170.0 100.0 2170.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 2170.0 0 1 {name=l284 sig_type=std_logic lab=vss}
