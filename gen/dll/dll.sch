v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll: the bang-bang DLL (hand analysis sec. 5) for the half-rate clock chain (period 2T = 2.56 ns, every} -200 -530 0 0 0.3 0.3 {}
T {edge an event T apart, tauC = 320 ps). tap0/tap4/tap16: low-swing taps of the core's chain; vctl drives} -200 -510 0 0 0.3 0.3 {}
T {the chain's replica bias (and the loop cap). Each tap sees one dcell input here.} -200 -490 0 0 0.3 0.3 {}
T {dcell + lsbuf + cvt: each compared tap through the same buffers and converter (q rises at the tap's} -200 -470 0 0 0.3 0.3 {}
T {rise, qb at its fall); every used converter output drives one detector input and one inverter.} -200 -450 0 0 0.3 0.3 {}
T {start-up: rst clamps vctl to the fast end and clears the mode latches. Three gears:} -200 -430 0 0 0.3 0.3 {}
T {coarse: tap4's rise (t4_d: delayed ~50-90 ps by 2 inverters, so the hand-over comes early) against} -200 -410 0 0 0.3 0.3 {}
T {tap0's FALL (4 tauC = T, the only such point for 0 < tauC < 640 ps), strobed 'add' on the medium pump;} -200 -390 0 0 0.3 0.3 {}
T {while tap4 is early by more than ~0.15-0.35 ns more (t4_y, 8 more inverters, sampled by a flip-flop at} -200 -370 0 0 0.3 0.3 {}
T {tap0's fall: 'far') the large coarse pump adds too. The slow approach over the last 40-90 ps of tauC} -200 -350 0 0 0.3 0.3 {}
T {lets the chain's lagging replica bias catch up before the hand-over (a fast ramp to the hand-over} -200 -330 0 0 0.3 0.3 {}
T {left vctl 40-75 ps of tauC past it at ss_m20; a pump proportional to the phase error stalled at} -200 -310 0 0 0.3 0.3 {}
T {ff_85 on the coarse switches' charge injection). The first strobed coarse decision that is not 'add'} -200 -290 0 0 0.3 0.3 {}
T {sets 'fine1';} -200 -270 0 0 0.3 0.3 {}
T {medium: tap16's rise against tap0's rise (16 tauC = 4T) on the medium pump until the detector has said} -200 -250 0 0 0.3 0.3 {}
T {both 'add' and 'rmv' (latches sa, sr), then} -200 -230 0 0 0.3 0.3 {}
T {fine: same detector on the fine pump alone; locked = fine.} -200 -210 0 0 0.3 0.3 {}
T {strobes: a detector acts from 6 inverters after its reference edge until the opposite reference edge} -200 -190 0 0 0.3 0.3 {}
T {(~1 ns of the 1.28 ns half period), once per 2T.} -200 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=tap0_p}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=tap0_n}
C {devices/ipin.sym} -200 100 0 0 {name=p5 lab=tap4_p}
C {devices/ipin.sym} -200 120 0 0 {name=p6 lab=tap4_n}
C {devices/ipin.sym} -200 140 0 0 {name=p7 lab=tap16_p}
C {devices/ipin.sym} -200 160 0 0 {name=p8 lab=tap16_n}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vctl}
C {devices/opin.sym} -200 200 0 1 {name=p10 lab=locked}
C {dcell_bias.sym} 0 0 0 0 {name=xbias}
N -80.0 10.0 -100.0 10.0 {lab=vctl}
C {devices/lab_pin.sym} -100.0 10.0 0 0 {name=l1 sig_type=std_logic lab=vctl}
N 80.0 10.0 100.0 10.0 {lab=vbn}
C {devices/lab_pin.sym} 100.0 10.0 0 1 {name=l2 sig_type=std_logic lab=vbn}
N 80.0 30.0 100.0 30.0 {lab=vdd}
C {devices/lab_pin.sym} 100.0 30.0 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 80.0 50.0 100.0 50.0 {lab=vss}
C {devices/lab_pin.sym} 100.0 50.0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {dcell.sym} 400 0 0 0 {name=xa0}
N 320.0 10.0 300.0 10.0 {lab=tap0_p}
C {devices/lab_pin.sym} 300.0 10.0 0 0 {name=l5 sig_type=std_logic lab=tap0_p}
N 320.0 30.0 300.0 30.0 {lab=tap0_n}
C {devices/lab_pin.sym} 300.0 30.0 0 0 {name=l6 sig_type=std_logic lab=tap0_n}
N 320.0 50.0 300.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 300.0 50.0 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 320.0 70.0 300.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 300.0 70.0 0 0 {name=l8 sig_type=std_logic lab=vctl}
N 480.0 10.0 500.0 10.0 {lab=a0p}
C {devices/lab_pin.sym} 500.0 10.0 0 1 {name=l9 sig_type=std_logic lab=a0p}
N 480.0 30.0 500.0 30.0 {lab=a0n}
C {devices/lab_pin.sym} 500.0 30.0 0 1 {name=l10 sig_type=std_logic lab=a0n}
N 480.0 50.0 500.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 500.0 50.0 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 480.0 70.0 500.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 500.0 70.0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {dcell.sym} 800 0 0 0 {name=xa4}
N 720.0 10.0 700.0 10.0 {lab=tap4_p}
C {devices/lab_pin.sym} 700.0 10.0 0 0 {name=l13 sig_type=std_logic lab=tap4_p}
N 720.0 30.0 700.0 30.0 {lab=tap4_n}
C {devices/lab_pin.sym} 700.0 30.0 0 0 {name=l14 sig_type=std_logic lab=tap4_n}
N 720.0 50.0 700.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 700.0 50.0 0 0 {name=l15 sig_type=std_logic lab=vbn}
N 720.0 70.0 700.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 700.0 70.0 0 0 {name=l16 sig_type=std_logic lab=vctl}
N 880.0 10.0 900.0 10.0 {lab=a4p}
C {devices/lab_pin.sym} 900.0 10.0 0 1 {name=l17 sig_type=std_logic lab=a4p}
N 880.0 30.0 900.0 30.0 {lab=a4n}
C {devices/lab_pin.sym} 900.0 30.0 0 1 {name=l18 sig_type=std_logic lab=a4n}
N 880.0 50.0 900.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 900.0 50.0 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 880.0 70.0 900.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 900.0 70.0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {dcell.sym} 1200 0 0 0 {name=xa16}
N 1120.0 10.0 1100.0 10.0 {lab=tap16_p}
C {devices/lab_pin.sym} 1100.0 10.0 0 0 {name=l21 sig_type=std_logic lab=tap16_p}
N 1120.0 30.0 1100.0 30.0 {lab=tap16_n}
C {devices/lab_pin.sym} 1100.0 30.0 0 0 {name=l22 sig_type=std_logic lab=tap16_n}
N 1120.0 50.0 1100.0 50.0 {lab=vbn}
C {devices/lab_pin.sym} 1100.0 50.0 0 0 {name=l23 sig_type=std_logic lab=vbn}
N 1120.0 70.0 1100.0 70.0 {lab=vctl}
C {devices/lab_pin.sym} 1100.0 70.0 0 0 {name=l24 sig_type=std_logic lab=vctl}
N 1280.0 10.0 1300.0 10.0 {lab=a16p}
C {devices/lab_pin.sym} 1300.0 10.0 0 1 {name=l25 sig_type=std_logic lab=a16p}
N 1280.0 30.0 1300.0 30.0 {lab=a16n}
C {devices/lab_pin.sym} 1300.0 30.0 0 1 {name=l26 sig_type=std_logic lab=a16n}
N 1280.0 50.0 1300.0 50.0 {lab=vdd}
C {devices/lab_pin.sym} 1300.0 50.0 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 1280.0 70.0 1300.0 70.0 {lab=vss}
C {devices/lab_pin.sym} 1300.0 70.0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {dll_lsbuf.sym} 1600 0 0 0 {name=xb0}
N 1520 0 1500 0 {lab=a0p}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l29 sig_type=std_logic lab=a0p}
N 1520 20 1500 20 {lab=a0n}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l30 sig_type=std_logic lab=a0n}
N 1520 40 1500 40 {lab=vbn}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l31 sig_type=std_logic lab=vbn}
N 1520 60 1500 60 {lab=vctl}
C {devices/lab_pin.sym} 1500 60 0 0 {name=l32 sig_type=std_logic lab=vctl}
N 1680 0 1700 0 {lab=b0p}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l33 sig_type=std_logic lab=b0p}
N 1680 20 1700 20 {lab=b0n}
C {devices/lab_pin.sym} 1700 20 0 1 {name=l34 sig_type=std_logic lab=b0n}
N 1520 80 1500 80 {lab=vdd}
C {devices/lab_pin.sym} 1500 80 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1520 100 1500 100 {lab=vss}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l36 sig_type=std_logic lab=vss}
C {dll_lsbuf.sym} 0 300 0 0 {name=xb4}
N -80 300 -100 300 {lab=a4p}
C {devices/lab_pin.sym} -100 300 0 0 {name=l37 sig_type=std_logic lab=a4p}
N -80 320 -100 320 {lab=a4n}
C {devices/lab_pin.sym} -100 320 0 0 {name=l38 sig_type=std_logic lab=a4n}
N -80 340 -100 340 {lab=vbn}
C {devices/lab_pin.sym} -100 340 0 0 {name=l39 sig_type=std_logic lab=vbn}
N -80 360 -100 360 {lab=vctl}
C {devices/lab_pin.sym} -100 360 0 0 {name=l40 sig_type=std_logic lab=vctl}
N 80 300 100 300 {lab=b4p}
C {devices/lab_pin.sym} 100 300 0 1 {name=l41 sig_type=std_logic lab=b4p}
N 80 320 100 320 {lab=b4n}
C {devices/lab_pin.sym} 100 320 0 1 {name=l42 sig_type=std_logic lab=b4n}
N -80 380 -100 380 {lab=vdd}
C {devices/lab_pin.sym} -100 380 0 0 {name=l43 sig_type=std_logic lab=vdd}
N -80 400 -100 400 {lab=vss}
C {devices/lab_pin.sym} -100 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {dll_lsbuf.sym} 400 300 0 0 {name=xb16}
N 320 300 300 300 {lab=a16p}
C {devices/lab_pin.sym} 300 300 0 0 {name=l45 sig_type=std_logic lab=a16p}
N 320 320 300 320 {lab=a16n}
C {devices/lab_pin.sym} 300 320 0 0 {name=l46 sig_type=std_logic lab=a16n}
N 320 340 300 340 {lab=vbn}
C {devices/lab_pin.sym} 300 340 0 0 {name=l47 sig_type=std_logic lab=vbn}
N 320 360 300 360 {lab=vctl}
C {devices/lab_pin.sym} 300 360 0 0 {name=l48 sig_type=std_logic lab=vctl}
N 480 300 500 300 {lab=b16p}
C {devices/lab_pin.sym} 500 300 0 1 {name=l49 sig_type=std_logic lab=b16p}
N 480 320 500 320 {lab=b16n}
C {devices/lab_pin.sym} 500 320 0 1 {name=l50 sig_type=std_logic lab=b16n}
N 320 380 300 380 {lab=vdd}
C {devices/lab_pin.sym} 300 380 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 320 400 300 400 {lab=vss}
C {devices/lab_pin.sym} 300 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {dll_cvt.sym} 800 300 0 0 {name=xc0}
N 720 300 700 300 {lab=b0p}
C {devices/lab_pin.sym} 700 300 0 0 {name=l53 sig_type=std_logic lab=b0p}
N 720 320 700 320 {lab=b0n}
C {devices/lab_pin.sym} 700 320 0 0 {name=l54 sig_type=std_logic lab=b0n}
N 880 300 900 300 {lab=ref_r}
C {devices/lab_pin.sym} 900 300 0 1 {name=l55 sig_type=std_logic lab=ref_r}
N 880 320 900 320 {lab=ref_f}
C {devices/lab_pin.sym} 900 320 0 1 {name=l56 sig_type=std_logic lab=ref_f}
N 720 340 700 340 {lab=vdd}
C {devices/lab_pin.sym} 700 340 0 0 {name=l57 sig_type=std_logic lab=vdd}
N 720 360 700 360 {lab=vss}
C {devices/lab_pin.sym} 700 360 0 0 {name=l58 sig_type=std_logic lab=vss}
C {dll_cvt.sym} 1200 300 0 0 {name=xc4}
N 1120 300 1100 300 {lab=b4p}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l59 sig_type=std_logic lab=b4p}
N 1120 320 1100 320 {lab=b4n}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l60 sig_type=std_logic lab=b4n}
N 1280 300 1300 300 {lab=t4_r}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l61 sig_type=std_logic lab=t4_r}
N 1280 320 1300 320 {lab=t4_f}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l62 sig_type=std_logic lab=t4_f}
N 1120 340 1100 340 {lab=vdd}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 1120 360 1100 360 {lab=vss}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l64 sig_type=std_logic lab=vss}
C {dll_cvt.sym} 1600 300 0 0 {name=xc16}
N 1520 300 1500 300 {lab=b16p}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l65 sig_type=std_logic lab=b16p}
N 1520 320 1500 320 {lab=b16n}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l66 sig_type=std_logic lab=b16n}
N 1680 300 1700 300 {lab=t16_r}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l67 sig_type=std_logic lab=t16_r}
N 1680 320 1700 320 {lab=t16_f}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l68 sig_type=std_logic lab=t16_f}
N 1520 340 1500 340 {lab=vdd}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 1520 360 1500 360 {lab=vss}
C {devices/lab_pin.sym} 1500 360 0 0 {name=l70 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 600 0 0 {name=xd41}
N -80 600 -100 600 {lab=t4_r}
C {devices/lab_pin.sym} -100 600 0 0 {name=l71 sig_type=std_logic lab=t4_r}
N 80 600 100 600 {lab=d41}
C {devices/lab_pin.sym} 100 600 0 1 {name=l72 sig_type=std_logic lab=d41}
N -80 620 -100 620 {lab=vdd}
C {devices/lab_pin.sym} -100 620 0 0 {name=l73 sig_type=std_logic lab=vdd}
N -80 640 -100 640 {lab=vss}
C {devices/lab_pin.sym} -100 640 0 0 {name=l74 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 600 0 0 {name=xd42}
N 320 600 300 600 {lab=d41}
C {devices/lab_pin.sym} 300 600 0 0 {name=l75 sig_type=std_logic lab=d41}
N 480 600 500 600 {lab=t4_d}
C {devices/lab_pin.sym} 500 600 0 1 {name=l76 sig_type=std_logic lab=t4_d}
N 320 620 300 620 {lab=vdd}
C {devices/lab_pin.sym} 300 620 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 320 640 300 640 {lab=vss}
C {devices/lab_pin.sym} 300 640 0 0 {name=l78 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 600 0 0 {name=xl16}
N 720 600 700 600 {lab=t16_r}
C {devices/lab_pin.sym} 700 600 0 0 {name=l79 sig_type=std_logic lab=t16_r}
N 880 600 900 600 {lab=l16x}
C {devices/lab_pin.sym} 900 600 0 1 {name=l80 sig_type=std_logic lab=l16x}
N 720 620 700 620 {lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 720 640 700 640 {lab=vss}
C {devices/lab_pin.sym} 700 640 0 0 {name=l82 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 600 0 0 {name=xrfb}
N 1120 600 1100 600 {lab=ref_f}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l83 sig_type=std_logic lab=ref_f}
N 1280 600 1300 600 {lab=ref_fb}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l84 sig_type=std_logic lab=ref_fb}
N 1120 620 1100 620 {lab=vdd}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l85 sig_type=std_logic lab=vdd}
N 1120 640 1100 640 {lab=vss}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l86 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 600 0 0 {name=xy1}
N 1520 600 1500 600 {lab=t4_d}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l87 sig_type=std_logic lab=t4_d}
N 1680 600 1700 600 {lab=y1}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l88 sig_type=std_logic lab=y1}
N 1520 620 1500 620 {lab=vdd}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l89 sig_type=std_logic lab=vdd}
N 1520 640 1500 640 {lab=vss}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l90 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 900 0 0 {name=xy2}
N -80 900 -100 900 {lab=y1}
C {devices/lab_pin.sym} -100 900 0 0 {name=l91 sig_type=std_logic lab=y1}
N 80 900 100 900 {lab=y2}
C {devices/lab_pin.sym} 100 900 0 1 {name=l92 sig_type=std_logic lab=y2}
N -80 920 -100 920 {lab=vdd}
C {devices/lab_pin.sym} -100 920 0 0 {name=l93 sig_type=std_logic lab=vdd}
N -80 940 -100 940 {lab=vss}
C {devices/lab_pin.sym} -100 940 0 0 {name=l94 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 900 0 0 {name=xy3}
N 320 900 300 900 {lab=y2}
C {devices/lab_pin.sym} 300 900 0 0 {name=l95 sig_type=std_logic lab=y2}
N 480 900 500 900 {lab=y3}
C {devices/lab_pin.sym} 500 900 0 1 {name=l96 sig_type=std_logic lab=y3}
N 320 920 300 920 {lab=vdd}
C {devices/lab_pin.sym} 300 920 0 0 {name=l97 sig_type=std_logic lab=vdd}
N 320 940 300 940 {lab=vss}
C {devices/lab_pin.sym} 300 940 0 0 {name=l98 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 900 0 0 {name=xy4}
N 720 900 700 900 {lab=y3}
C {devices/lab_pin.sym} 700 900 0 0 {name=l99 sig_type=std_logic lab=y3}
N 880 900 900 900 {lab=y4}
C {devices/lab_pin.sym} 900 900 0 1 {name=l100 sig_type=std_logic lab=y4}
N 720 920 700 920 {lab=vdd}
C {devices/lab_pin.sym} 700 920 0 0 {name=l101 sig_type=std_logic lab=vdd}
N 720 940 700 940 {lab=vss}
C {devices/lab_pin.sym} 700 940 0 0 {name=l102 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 900 0 0 {name=xy5}
N 1120 900 1100 900 {lab=y4}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l103 sig_type=std_logic lab=y4}
N 1280 900 1300 900 {lab=y5}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l104 sig_type=std_logic lab=y5}
N 1120 920 1100 920 {lab=vdd}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l105 sig_type=std_logic lab=vdd}
N 1120 940 1100 940 {lab=vss}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l106 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 900 0 0 {name=xy6}
N 1520 900 1500 900 {lab=y5}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l107 sig_type=std_logic lab=y5}
N 1680 900 1700 900 {lab=y6}
C {devices/lab_pin.sym} 1700 900 0 1 {name=l108 sig_type=std_logic lab=y6}
N 1520 920 1500 920 {lab=vdd}
C {devices/lab_pin.sym} 1500 920 0 0 {name=l109 sig_type=std_logic lab=vdd}
N 1520 940 1500 940 {lab=vss}
C {devices/lab_pin.sym} 1500 940 0 0 {name=l110 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 1200 0 0 {name=xy7}
N -80 1200 -100 1200 {lab=y6}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l111 sig_type=std_logic lab=y6}
N 80 1200 100 1200 {lab=y7}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l112 sig_type=std_logic lab=y7}
N -80 1220 -100 1220 {lab=vdd}
C {devices/lab_pin.sym} -100 1220 0 0 {name=l113 sig_type=std_logic lab=vdd}
N -80 1240 -100 1240 {lab=vss}
C {devices/lab_pin.sym} -100 1240 0 0 {name=l114 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 1200 0 0 {name=xy8}
N 320 1200 300 1200 {lab=y7}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l115 sig_type=std_logic lab=y7}
N 480 1200 500 1200 {lab=t4_y}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l116 sig_type=std_logic lab=t4_y}
N 320 1220 300 1220 {lab=vdd}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l117 sig_type=std_logic lab=vdd}
N 320 1240 300 1240 {lab=vss}
C {devices/lab_pin.sym} 300 1240 0 0 {name=l118 sig_type=std_logic lab=vss}
C {dll_ff.sym} 800 1200 0 0 {name=xfar}
N 720 1200 700 1200 {lab=t4_y}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l119 sig_type=std_logic lab=t4_y}
N 720 1220 700 1220 {lab=ref_f}
C {devices/lab_pin.sym} 700 1220 0 0 {name=l120 sig_type=std_logic lab=ref_f}
N 880 1200 900 1200 {lab=far}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l121 sig_type=std_logic lab=far}
N 720 1240 700 1240 {lab=vdd}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l122 sig_type=std_logic lab=vdd}
N 720 1260 700 1260 {lab=vss}
C {devices/lab_pin.sym} 700 1260 0 0 {name=l123 sig_type=std_logic lab=vss}
C {dll_and3.sym} 1200 1200 0 0 {name=xpe}
N 1120 1200 1100 1200 {lab=far}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l124 sig_type=std_logic lab=far}
N 1120 1220 1100 1220 {lab=en_c}
C {devices/lab_pin.sym} 1100 1220 0 0 {name=l125 sig_type=std_logic lab=en_c}
N 1120 1240 1100 1240 {lab=vdd}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l126 sig_type=std_logic lab=vdd}
N 1280 1200 1300 1200 {lab=addp}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l127 sig_type=std_logic lab=addp}
N 1120 1260 1100 1260 {lab=vdd}
C {devices/lab_pin.sym} 1100 1260 0 0 {name=l128 sig_type=std_logic lab=vdd}
N 1120 1280 1100 1280 {lab=vss}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l129 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 1200 0 0 {name=xdr1}
N 1520 1200 1500 1200 {lab=ref_r}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l130 sig_type=std_logic lab=ref_r}
N 1680 1200 1700 1200 {lab=dr1}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l131 sig_type=std_logic lab=dr1}
N 1520 1220 1500 1220 {lab=vdd}
C {devices/lab_pin.sym} 1500 1220 0 0 {name=l132 sig_type=std_logic lab=vdd}
N 1520 1240 1500 1240 {lab=vss}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l133 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 1500 0 0 {name=xdr2}
N -80 1500 -100 1500 {lab=dr1}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l134 sig_type=std_logic lab=dr1}
N 80 1500 100 1500 {lab=dr2}
C {devices/lab_pin.sym} 100 1500 0 1 {name=l135 sig_type=std_logic lab=dr2}
N -80 1520 -100 1520 {lab=vdd}
C {devices/lab_pin.sym} -100 1520 0 0 {name=l136 sig_type=std_logic lab=vdd}
N -80 1540 -100 1540 {lab=vss}
C {devices/lab_pin.sym} -100 1540 0 0 {name=l137 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 1500 0 0 {name=xdr3}
N 320 1500 300 1500 {lab=dr2}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l138 sig_type=std_logic lab=dr2}
N 480 1500 500 1500 {lab=dr3}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l139 sig_type=std_logic lab=dr3}
N 320 1520 300 1520 {lab=vdd}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l140 sig_type=std_logic lab=vdd}
N 320 1540 300 1540 {lab=vss}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l141 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 1500 0 0 {name=xdr4}
N 720 1500 700 1500 {lab=dr3}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l142 sig_type=std_logic lab=dr3}
N 880 1500 900 1500 {lab=dr4}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l143 sig_type=std_logic lab=dr4}
N 720 1520 700 1520 {lab=vdd}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l144 sig_type=std_logic lab=vdd}
N 720 1540 700 1540 {lab=vss}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l145 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 1500 0 0 {name=xdr5}
N 1120 1500 1100 1500 {lab=dr4}
C {devices/lab_pin.sym} 1100 1500 0 0 {name=l146 sig_type=std_logic lab=dr4}
N 1280 1500 1300 1500 {lab=dr5}
C {devices/lab_pin.sym} 1300 1500 0 1 {name=l147 sig_type=std_logic lab=dr5}
N 1120 1520 1100 1520 {lab=vdd}
C {devices/lab_pin.sym} 1100 1520 0 0 {name=l148 sig_type=std_logic lab=vdd}
N 1120 1540 1100 1540 {lab=vss}
C {devices/lab_pin.sym} 1100 1540 0 0 {name=l149 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 1500 0 0 {name=xdr6}
N 1520 1500 1500 1500 {lab=dr5}
C {devices/lab_pin.sym} 1500 1500 0 0 {name=l150 sig_type=std_logic lab=dr5}
N 1680 1500 1700 1500 {lab=dr6}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=l151 sig_type=std_logic lab=dr6}
N 1520 1520 1500 1520 {lab=vdd}
C {devices/lab_pin.sym} 1500 1520 0 0 {name=l152 sig_type=std_logic lab=vdd}
N 1520 1540 1500 1540 {lab=vss}
C {devices/lab_pin.sym} 1500 1540 0 0 {name=l153 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 1800 0 0 {name=xdf2}
N -80 1800 -100 1800 {lab=ref_fb}
C {devices/lab_pin.sym} -100 1800 0 0 {name=l154 sig_type=std_logic lab=ref_fb}
N 80 1800 100 1800 {lab=df2}
C {devices/lab_pin.sym} 100 1800 0 1 {name=l155 sig_type=std_logic lab=df2}
N -80 1820 -100 1820 {lab=vdd}
C {devices/lab_pin.sym} -100 1820 0 0 {name=l156 sig_type=std_logic lab=vdd}
N -80 1840 -100 1840 {lab=vss}
C {devices/lab_pin.sym} -100 1840 0 0 {name=l157 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 1800 0 0 {name=xdf3}
N 320 1800 300 1800 {lab=df2}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l158 sig_type=std_logic lab=df2}
N 480 1800 500 1800 {lab=df3}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l159 sig_type=std_logic lab=df3}
N 320 1820 300 1820 {lab=vdd}
C {devices/lab_pin.sym} 300 1820 0 0 {name=l160 sig_type=std_logic lab=vdd}
N 320 1840 300 1840 {lab=vss}
C {devices/lab_pin.sym} 300 1840 0 0 {name=l161 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 1800 0 0 {name=xdf4}
N 720 1800 700 1800 {lab=df3}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l162 sig_type=std_logic lab=df3}
N 880 1800 900 1800 {lab=df4}
C {devices/lab_pin.sym} 900 1800 0 1 {name=l163 sig_type=std_logic lab=df4}
N 720 1820 700 1820 {lab=vdd}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l164 sig_type=std_logic lab=vdd}
N 720 1840 700 1840 {lab=vss}
C {devices/lab_pin.sym} 700 1840 0 0 {name=l165 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 1800 0 0 {name=xdf5}
N 1120 1800 1100 1800 {lab=df4}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l166 sig_type=std_logic lab=df4}
N 1280 1800 1300 1800 {lab=df5}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l167 sig_type=std_logic lab=df5}
N 1120 1820 1100 1820 {lab=vdd}
C {devices/lab_pin.sym} 1100 1820 0 0 {name=l168 sig_type=std_logic lab=vdd}
N 1120 1840 1100 1840 {lab=vss}
C {devices/lab_pin.sym} 1100 1840 0 0 {name=l169 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 1800 0 0 {name=xdf6}
N 1520 1800 1500 1800 {lab=df5}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l170 sig_type=std_logic lab=df5}
N 1680 1800 1700 1800 {lab=df6}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l171 sig_type=std_logic lab=df6}
N 1520 1820 1500 1820 {lab=vdd}
C {devices/lab_pin.sym} 1500 1820 0 0 {name=l172 sig_type=std_logic lab=vdd}
N 1520 1840 1500 1840 {lab=vss}
C {devices/lab_pin.sym} 1500 1840 0 0 {name=l173 sig_type=std_logic lab=vss}
C {dll_and3.sym} 0 2100 0 0 {name=xenf}
N -80 2100 -100 2100 {lab=ref_r}
C {devices/lab_pin.sym} -100 2100 0 0 {name=l174 sig_type=std_logic lab=ref_r}
N -80 2120 -100 2120 {lab=dr6}
C {devices/lab_pin.sym} -100 2120 0 0 {name=l175 sig_type=std_logic lab=dr6}
N -80 2140 -100 2140 {lab=fine1}
C {devices/lab_pin.sym} -100 2140 0 0 {name=l176 sig_type=std_logic lab=fine1}
N 80 2100 100 2100 {lab=en_f}
C {devices/lab_pin.sym} 100 2100 0 1 {name=l177 sig_type=std_logic lab=en_f}
N -80 2160 -100 2160 {lab=vdd}
C {devices/lab_pin.sym} -100 2160 0 0 {name=l178 sig_type=std_logic lab=vdd}
N -80 2180 -100 2180 {lab=vss}
C {devices/lab_pin.sym} -100 2180 0 0 {name=l179 sig_type=std_logic lab=vss}
C {dll_and3.sym} 400 2100 0 0 {name=xenc}
N 320 2100 300 2100 {lab=ref_f}
C {devices/lab_pin.sym} 300 2100 0 0 {name=l180 sig_type=std_logic lab=ref_f}
N 320 2120 300 2120 {lab=df6}
C {devices/lab_pin.sym} 300 2120 0 0 {name=l181 sig_type=std_logic lab=df6}
N 320 2140 300 2140 {lab=crs}
C {devices/lab_pin.sym} 300 2140 0 0 {name=l182 sig_type=std_logic lab=crs}
N 480 2100 500 2100 {lab=en_c}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l183 sig_type=std_logic lab=en_c}
N 320 2160 300 2160 {lab=vdd}
C {devices/lab_pin.sym} 300 2160 0 0 {name=l184 sig_type=std_logic lab=vdd}
N 320 2180 300 2180 {lab=vss}
C {devices/lab_pin.sym} 300 2180 0 0 {name=l185 sig_type=std_logic lab=vss}
C {dll_pd.sym} 800 2100 0 0 {name=xpdc}
N 720 2100 700 2100 {lab=t4_d}
C {devices/lab_pin.sym} 700 2100 0 0 {name=l186 sig_type=std_logic lab=t4_d}
N 720 2120 700 2120 {lab=ref_f}
C {devices/lab_pin.sym} 700 2120 0 0 {name=l187 sig_type=std_logic lab=ref_f}
N 720 2140 700 2140 {lab=en_c}
C {devices/lab_pin.sym} 700 2140 0 0 {name=l188 sig_type=std_logic lab=en_c}
N 880 2100 900 2100 {lab=p1c}
C {devices/lab_pin.sym} 900 2100 0 1 {name=l189 sig_type=std_logic lab=p1c}
N 880 2120 900 2120 {lab=p2c}
C {devices/lab_pin.sym} 900 2120 0 1 {name=l190 sig_type=std_logic lab=p2c}
N 880 2140 900 2140 {lab=add_c}
C {devices/lab_pin.sym} 900 2140 0 1 {name=l191 sig_type=std_logic lab=add_c}
N 880 2160 900 2160 {lab=rmv_c}
C {devices/lab_pin.sym} 900 2160 0 1 {name=l192 sig_type=std_logic lab=rmv_c}
N 720 2160 700 2160 {lab=vdd}
C {devices/lab_pin.sym} 700 2160 0 0 {name=l193 sig_type=std_logic lab=vdd}
N 720 2180 700 2180 {lab=vss}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l194 sig_type=std_logic lab=vss}
C {dll_pd.sym} 1200 2100 0 0 {name=xpdf}
N 1120 2100 1100 2100 {lab=t16_r}
C {devices/lab_pin.sym} 1100 2100 0 0 {name=l195 sig_type=std_logic lab=t16_r}
N 1120 2120 1100 2120 {lab=ref_r}
C {devices/lab_pin.sym} 1100 2120 0 0 {name=l196 sig_type=std_logic lab=ref_r}
N 1120 2140 1100 2140 {lab=en_f}
C {devices/lab_pin.sym} 1100 2140 0 0 {name=l197 sig_type=std_logic lab=en_f}
N 1280 2100 1300 2100 {lab=p1f}
C {devices/lab_pin.sym} 1300 2100 0 1 {name=l198 sig_type=std_logic lab=p1f}
N 1280 2120 1300 2120 {lab=p2f}
C {devices/lab_pin.sym} 1300 2120 0 1 {name=l199 sig_type=std_logic lab=p2f}
N 1280 2140 1300 2140 {lab=add_f}
C {devices/lab_pin.sym} 1300 2140 0 1 {name=l200 sig_type=std_logic lab=add_f}
N 1280 2160 1300 2160 {lab=rmv_f}
C {devices/lab_pin.sym} 1300 2160 0 1 {name=l201 sig_type=std_logic lab=rmv_f}
N 1120 2160 1100 2160 {lab=vdd}
C {devices/lab_pin.sym} 1100 2160 0 0 {name=l202 sig_type=std_logic lab=vdd}
N 1120 2180 1100 2180 {lab=vss}
C {devices/lab_pin.sym} 1100 2180 0 0 {name=l203 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 1600 2100 0 0 {name=xs1}
N 1520 2100 1500 2100 {lab=rst}
C {devices/lab_pin.sym} 1500 2100 0 0 {name=l204 sig_type=std_logic lab=rst}
N 1520 2120 1500 2120 {lab=fine1b}
C {devices/lab_pin.sym} 1500 2120 0 0 {name=l205 sig_type=std_logic lab=fine1b}
N 1680 2100 1700 2100 {lab=fine1}
C {devices/lab_pin.sym} 1700 2100 0 1 {name=l206 sig_type=std_logic lab=fine1}
N 1520 2140 1500 2140 {lab=vdd}
C {devices/lab_pin.sym} 1500 2140 0 0 {name=l207 sig_type=std_logic lab=vdd}
N 1520 2160 1500 2160 {lab=vss}
C {devices/lab_pin.sym} 1500 2160 0 0 {name=l208 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 2400 0 0 {name=xna1}
N -80 2400 -100 2400 {lab=p2c}
C {devices/lab_pin.sym} -100 2400 0 0 {name=l209 sig_type=std_logic lab=p2c}
N 80 2400 100 2400 {lab=p2cb}
C {devices/lab_pin.sym} 100 2400 0 1 {name=l210 sig_type=std_logic lab=p2cb}
N -80 2420 -100 2420 {lab=vdd}
C {devices/lab_pin.sym} -100 2420 0 0 {name=l211 sig_type=std_logic lab=vdd}
N -80 2440 -100 2440 {lab=vss}
C {devices/lab_pin.sym} -100 2440 0 0 {name=l212 sig_type=std_logic lab=vss}
C {dll_nand2.sym} 400 2400 0 0 {name=xna2}
N 320 2400 300 2400 {lab=p1c}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l213 sig_type=std_logic lab=p1c}
N 320 2420 300 2420 {lab=p2cb}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l214 sig_type=std_logic lab=p2cb}
N 480 2400 500 2400 {lab=notadd_c}
C {devices/lab_pin.sym} 500 2400 0 1 {name=l215 sig_type=std_logic lab=notadd_c}
N 320 2440 300 2440 {lab=vdd}
C {devices/lab_pin.sym} 300 2440 0 0 {name=l216 sig_type=std_logic lab=vdd}
N 320 2460 300 2460 {lab=vss}
C {devices/lab_pin.sym} 300 2460 0 0 {name=l217 sig_type=std_logic lab=vss}
C {dll_and3.sym} 800 2400 0 0 {name=xna3}
N 720 2400 700 2400 {lab=en_c}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l218 sig_type=std_logic lab=en_c}
N 720 2420 700 2420 {lab=notadd_c}
C {devices/lab_pin.sym} 700 2420 0 0 {name=l219 sig_type=std_logic lab=notadd_c}
N 720 2440 700 2440 {lab=vdd}
C {devices/lab_pin.sym} 700 2440 0 0 {name=l220 sig_type=std_logic lab=vdd}
N 880 2400 900 2400 {lab=setf}
C {devices/lab_pin.sym} 900 2400 0 1 {name=l221 sig_type=std_logic lab=setf}
N 720 2460 700 2460 {lab=vdd}
C {devices/lab_pin.sym} 700 2460 0 0 {name=l222 sig_type=std_logic lab=vdd}
N 720 2480 700 2480 {lab=vss}
C {devices/lab_pin.sym} 700 2480 0 0 {name=l223 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 1200 2400 0 0 {name=xs2}
N 1120 2400 1100 2400 {lab=setf}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l224 sig_type=std_logic lab=setf}
N 1120 2420 1100 2420 {lab=fine1}
C {devices/lab_pin.sym} 1100 2420 0 0 {name=l225 sig_type=std_logic lab=fine1}
N 1280 2400 1300 2400 {lab=fine1b}
C {devices/lab_pin.sym} 1300 2400 0 1 {name=l226 sig_type=std_logic lab=fine1b}
N 1120 2440 1100 2440 {lab=vdd}
C {devices/lab_pin.sym} 1100 2440 0 0 {name=l227 sig_type=std_logic lab=vdd}
N 1120 2460 1100 2460 {lab=vss}
C {devices/lab_pin.sym} 1100 2460 0 0 {name=l228 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 1600 2400 0 0 {name=xs3}
N 1520 2400 1500 2400 {lab=fine1}
C {devices/lab_pin.sym} 1500 2400 0 0 {name=l229 sig_type=std_logic lab=fine1}
N 1520 2420 1500 2420 {lab=rst}
C {devices/lab_pin.sym} 1500 2420 0 0 {name=l230 sig_type=std_logic lab=rst}
N 1680 2400 1700 2400 {lab=crs}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l231 sig_type=std_logic lab=crs}
N 1520 2440 1500 2440 {lab=vdd}
C {devices/lab_pin.sym} 1500 2440 0 0 {name=l232 sig_type=std_logic lab=vdd}
N 1520 2460 1500 2460 {lab=vss}
C {devices/lab_pin.sym} 1500 2460 0 0 {name=l233 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 0 2700 0 0 {name=xsa1}
N -80 2700 -100 2700 {lab=rst}
C {devices/lab_pin.sym} -100 2700 0 0 {name=l234 sig_type=std_logic lab=rst}
N -80 2720 -100 2720 {lab=sab}
C {devices/lab_pin.sym} -100 2720 0 0 {name=l235 sig_type=std_logic lab=sab}
N 80 2700 100 2700 {lab=sa}
C {devices/lab_pin.sym} 100 2700 0 1 {name=l236 sig_type=std_logic lab=sa}
N -80 2740 -100 2740 {lab=vdd}
C {devices/lab_pin.sym} -100 2740 0 0 {name=l237 sig_type=std_logic lab=vdd}
N -80 2760 -100 2760 {lab=vss}
C {devices/lab_pin.sym} -100 2760 0 0 {name=l238 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 400 2700 0 0 {name=xsa2}
N 320 2700 300 2700 {lab=add_f}
C {devices/lab_pin.sym} 300 2700 0 0 {name=l239 sig_type=std_logic lab=add_f}
N 320 2720 300 2720 {lab=sa}
C {devices/lab_pin.sym} 300 2720 0 0 {name=l240 sig_type=std_logic lab=sa}
N 480 2700 500 2700 {lab=sab}
C {devices/lab_pin.sym} 500 2700 0 1 {name=l241 sig_type=std_logic lab=sab}
N 320 2740 300 2740 {lab=vdd}
C {devices/lab_pin.sym} 300 2740 0 0 {name=l242 sig_type=std_logic lab=vdd}
N 320 2760 300 2760 {lab=vss}
C {devices/lab_pin.sym} 300 2760 0 0 {name=l243 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 800 2700 0 0 {name=xsr1}
N 720 2700 700 2700 {lab=rst}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l244 sig_type=std_logic lab=rst}
N 720 2720 700 2720 {lab=srb}
C {devices/lab_pin.sym} 700 2720 0 0 {name=l245 sig_type=std_logic lab=srb}
N 880 2700 900 2700 {lab=sr}
C {devices/lab_pin.sym} 900 2700 0 1 {name=l246 sig_type=std_logic lab=sr}
N 720 2740 700 2740 {lab=vdd}
C {devices/lab_pin.sym} 700 2740 0 0 {name=l247 sig_type=std_logic lab=vdd}
N 720 2760 700 2760 {lab=vss}
C {devices/lab_pin.sym} 700 2760 0 0 {name=l248 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 1200 2700 0 0 {name=xsr2}
N 1120 2700 1100 2700 {lab=rmv_f}
C {devices/lab_pin.sym} 1100 2700 0 0 {name=l249 sig_type=std_logic lab=rmv_f}
N 1120 2720 1100 2720 {lab=sr}
C {devices/lab_pin.sym} 1100 2720 0 0 {name=l250 sig_type=std_logic lab=sr}
N 1280 2700 1300 2700 {lab=srb}
C {devices/lab_pin.sym} 1300 2700 0 1 {name=l251 sig_type=std_logic lab=srb}
N 1120 2740 1100 2740 {lab=vdd}
C {devices/lab_pin.sym} 1100 2740 0 0 {name=l252 sig_type=std_logic lab=vdd}
N 1120 2760 1100 2760 {lab=vss}
C {devices/lab_pin.sym} 1100 2760 0 0 {name=l253 sig_type=std_logic lab=vss}
C {dll_nand2.sym} 1600 2700 0 0 {name=xfn}
N 1520 2700 1500 2700 {lab=sa}
C {devices/lab_pin.sym} 1500 2700 0 0 {name=l254 sig_type=std_logic lab=sa}
N 1520 2720 1500 2720 {lab=sr}
C {devices/lab_pin.sym} 1500 2720 0 0 {name=l255 sig_type=std_logic lab=sr}
N 1680 2700 1700 2700 {lab=fineb}
C {devices/lab_pin.sym} 1700 2700 0 1 {name=l256 sig_type=std_logic lab=fineb}
N 1520 2740 1500 2740 {lab=vdd}
C {devices/lab_pin.sym} 1500 2740 0 0 {name=l257 sig_type=std_logic lab=vdd}
N 1520 2760 1500 2760 {lab=vss}
C {devices/lab_pin.sym} 1500 2760 0 0 {name=l258 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 3000 0 0 {name=xfi}
N -80 3000 -100 3000 {lab=fineb}
C {devices/lab_pin.sym} -100 3000 0 0 {name=l259 sig_type=std_logic lab=fineb}
N 80 3000 100 3000 {lab=fine}
C {devices/lab_pin.sym} 100 3000 0 1 {name=l260 sig_type=std_logic lab=fine}
N -80 3020 -100 3020 {lab=vdd}
C {devices/lab_pin.sym} -100 3020 0 0 {name=l261 sig_type=std_logic lab=vdd}
N -80 3040 -100 3040 {lab=vss}
C {devices/lab_pin.sym} -100 3040 0 0 {name=l262 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 400 3000 0 0 {name=xmd}
N 320 3000 300 3000 {lab=rst}
C {devices/lab_pin.sym} 300 3000 0 0 {name=l263 sig_type=std_logic lab=rst}
N 320 3020 300 3020 {lab=fine}
C {devices/lab_pin.sym} 300 3020 0 0 {name=l264 sig_type=std_logic lab=fine}
N 480 3000 500 3000 {lab=medx}
C {devices/lab_pin.sym} 500 3000 0 1 {name=l265 sig_type=std_logic lab=medx}
N 320 3040 300 3040 {lab=vdd}
C {devices/lab_pin.sym} 300 3040 0 0 {name=l266 sig_type=std_logic lab=vdd}
N 320 3060 300 3060 {lab=vss}
C {devices/lab_pin.sym} 300 3060 0 0 {name=l267 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 800 3000 0 0 {name=xoa}
N 720 3000 700 3000 {lab=add_c}
C {devices/lab_pin.sym} 700 3000 0 0 {name=l268 sig_type=std_logic lab=add_c}
N 720 3020 700 3020 {lab=add_f}
C {devices/lab_pin.sym} 700 3020 0 0 {name=l269 sig_type=std_logic lab=add_f}
N 880 3000 900 3000 {lab=addb}
C {devices/lab_pin.sym} 900 3000 0 1 {name=l270 sig_type=std_logic lab=addb}
N 720 3040 700 3040 {lab=vdd}
C {devices/lab_pin.sym} 700 3040 0 0 {name=l271 sig_type=std_logic lab=vdd}
N 720 3060 700 3060 {lab=vss}
C {devices/lab_pin.sym} 700 3060 0 0 {name=l272 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 3000 0 0 {name=xoa2}
N 1120 3000 1100 3000 {lab=addb}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=l273 sig_type=std_logic lab=addb}
N 1280 3000 1300 3000 {lab=add}
C {devices/lab_pin.sym} 1300 3000 0 1 {name=l274 sig_type=std_logic lab=add}
N 1120 3020 1100 3020 {lab=vdd}
C {devices/lab_pin.sym} 1100 3020 0 0 {name=l275 sig_type=std_logic lab=vdd}
N 1120 3040 1100 3040 {lab=vss}
C {devices/lab_pin.sym} 1100 3040 0 0 {name=l276 sig_type=std_logic lab=vss}
C {dll_nor2.sym} 1600 3000 0 0 {name=xor}
N 1520 3000 1500 3000 {lab=rmv_c}
C {devices/lab_pin.sym} 1500 3000 0 0 {name=l277 sig_type=std_logic lab=rmv_c}
N 1520 3020 1500 3020 {lab=rmv_f}
C {devices/lab_pin.sym} 1500 3020 0 0 {name=l278 sig_type=std_logic lab=rmv_f}
N 1680 3000 1700 3000 {lab=rmvb}
C {devices/lab_pin.sym} 1700 3000 0 1 {name=l279 sig_type=std_logic lab=rmvb}
N 1520 3040 1500 3040 {lab=vdd}
C {devices/lab_pin.sym} 1500 3040 0 0 {name=l280 sig_type=std_logic lab=vdd}
N 1520 3060 1500 3060 {lab=vss}
C {devices/lab_pin.sym} 1500 3060 0 0 {name=l281 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 3300 0 0 {name=xor2}
N -80 3300 -100 3300 {lab=rmvb}
C {devices/lab_pin.sym} -100 3300 0 0 {name=l282 sig_type=std_logic lab=rmvb}
N 80 3300 100 3300 {lab=rmv}
C {devices/lab_pin.sym} 100 3300 0 1 {name=l283 sig_type=std_logic lab=rmv}
N -80 3320 -100 3320 {lab=vdd}
C {devices/lab_pin.sym} -100 3320 0 0 {name=l284 sig_type=std_logic lab=vdd}
N -80 3340 -100 3340 {lab=vss}
C {devices/lab_pin.sym} -100 3340 0 0 {name=l285 sig_type=std_logic lab=vss}
C {dll_pbias.sym} 400 3300 0 0 {name=xpb}
N 320 3300 300 3300 {lab=vbp}
C {devices/lab_pin.sym} 300 3300 0 0 {name=l286 sig_type=std_logic lab=vbp}
N 320 3320 300 3320 {lab=vbn_cp}
C {devices/lab_pin.sym} 300 3320 0 0 {name=l287 sig_type=std_logic lab=vbn_cp}
N 320 3340 300 3340 {lab=vdd}
C {devices/lab_pin.sym} 300 3340 0 0 {name=l288 sig_type=std_logic lab=vdd}
N 320 3360 300 3360 {lab=vss}
C {devices/lab_pin.sym} 300 3360 0 0 {name=l289 sig_type=std_logic lab=vss}
C {dll_vrep.sym} 800 3300 0 0 {name=xvr}
N 720 3300 700 3300 {lab=vctl}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l290 sig_type=std_logic lab=vctl}
N 720 3320 700 3320 {lab=vbn}
C {devices/lab_pin.sym} 700 3320 0 0 {name=l291 sig_type=std_logic lab=vbn}
N 720 3340 700 3340 {lab=vrep}
C {devices/lab_pin.sym} 700 3340 0 0 {name=l292 sig_type=std_logic lab=vrep}
N 720 3360 700 3360 {lab=vdd}
C {devices/lab_pin.sym} 700 3360 0 0 {name=l293 sig_type=std_logic lab=vdd}
N 720 3380 700 3380 {lab=vss}
C {devices/lab_pin.sym} 700 3380 0 0 {name=l294 sig_type=std_logic lab=vss}
C {dll_cp.sym} 1200 3300 0 0 {name=xcp}
N 1120 3300 1100 3300 {lab=add}
C {devices/lab_pin.sym} 1100 3300 0 0 {name=l295 sig_type=std_logic lab=add}
N 1120 3320 1100 3320 {lab=rmv}
C {devices/lab_pin.sym} 1100 3320 0 0 {name=l296 sig_type=std_logic lab=rmv}
N 1120 3340 1100 3340 {lab=addp}
C {devices/lab_pin.sym} 1100 3340 0 0 {name=l297 sig_type=std_logic lab=addp}
N 1120 3360 1100 3360 {lab=medx}
C {devices/lab_pin.sym} 1100 3360 0 0 {name=l298 sig_type=std_logic lab=medx}
N 1120 3380 1100 3380 {lab=vbp}
C {devices/lab_pin.sym} 1100 3380 0 0 {name=l299 sig_type=std_logic lab=vbp}
N 1120 3400 1100 3400 {lab=vbn_cp}
C {devices/lab_pin.sym} 1100 3400 0 0 {name=l300 sig_type=std_logic lab=vbn_cp}
N 1120 3420 1100 3420 {lab=vctl}
C {devices/lab_pin.sym} 1100 3420 0 0 {name=l301 sig_type=std_logic lab=vctl}
N 1120 3440 1100 3440 {lab=vrep}
C {devices/lab_pin.sym} 1100 3440 0 0 {name=l302 sig_type=std_logic lab=vrep}
N 1120 3460 1100 3460 {lab=vdd}
C {devices/lab_pin.sym} 1100 3460 0 0 {name=l303 sig_type=std_logic lab=vdd}
N 1120 3480 1100 3480 {lab=vss}
C {devices/lab_pin.sym} 1100 3480 0 0 {name=l304 sig_type=std_logic lab=vss}
C {dll_loopcap.sym} 1600 3300 0 0 {name=xlc}
N 1520 3300 1500 3300 {lab=vctl}
C {devices/lab_pin.sym} 1500 3300 0 0 {name=l305 sig_type=std_logic lab=vctl}
N 1520 3320 1500 3320 {lab=vdd}
C {devices/lab_pin.sym} 1500 3320 0 0 {name=l306 sig_type=std_logic lab=vdd}
N 1520 3340 1500 3340 {lab=vss}
C {devices/lab_pin.sym} 1500 3340 0 0 {name=l307 sig_type=std_logic lab=vss}
C {dll_clamp.sym} 0 3600 0 0 {name=xcl}
N -80 3600 -100 3600 {lab=rst}
C {devices/lab_pin.sym} -100 3600 0 0 {name=l308 sig_type=std_logic lab=rst}
N -80 3620 -100 3620 {lab=vctl}
C {devices/lab_pin.sym} -100 3620 0 0 {name=l309 sig_type=std_logic lab=vctl}
N -80 3640 -100 3640 {lab=vdd}
C {devices/lab_pin.sym} -100 3640 0 0 {name=l310 sig_type=std_logic lab=vdd}
N -80 3660 -100 3660 {lab=vss}
C {devices/lab_pin.sym} -100 3660 0 0 {name=l311 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 3600 0 0 {name=xk1}
N 320 3600 300 3600 {lab=fine}
C {devices/lab_pin.sym} 300 3600 0 0 {name=l312 sig_type=std_logic lab=fine}
N 480 3600 500 3600 {lab=lkb}
C {devices/lab_pin.sym} 500 3600 0 1 {name=l313 sig_type=std_logic lab=lkb}
N 320 3620 300 3620 {lab=vdd}
C {devices/lab_pin.sym} 300 3620 0 0 {name=l314 sig_type=std_logic lab=vdd}
N 320 3640 300 3640 {lab=vss}
C {devices/lab_pin.sym} 300 3640 0 0 {name=l315 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 3600 0 0 {name=xk2}
N 720 3600 700 3600 {lab=lkb}
C {devices/lab_pin.sym} 700 3600 0 0 {name=l316 sig_type=std_logic lab=lkb}
N 880 3600 900 3600 {lab=locked}
C {devices/lab_pin.sym} 900 3600 0 1 {name=l317 sig_type=std_logic lab=locked}
N 720 3620 700 3620 {lab=vdd}
C {devices/lab_pin.sym} 700 3620 0 0 {name=l318 sig_type=std_logic lab=vdd}
N 720 3640 700 3640 {lab=vss}
C {devices/lab_pin.sym} 700 3640 0 0 {name=l319 sig_type=std_logic lab=vss}
