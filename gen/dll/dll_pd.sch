v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_pd: bang-bang phase detector (paper Fig. 10 / Table 1): two flip-flops and the 1-1 filter} -200 -250 0 0 0.3 0.3 {}
T {p1first = phi1 sampled at phi2 rise (phi1 rose first); p2first = phi2 sampled at phi1 rise.} -200 -230 0 0 0.3 0.3 {}
T {Each clock reaches the flip-flop D pins through four inverters and the clock pins through two} -200 -210 0 0 0.3 0.3 {}
T {(loaded by a small MOS gate); the difference cancels most of the flip-flop setup time, so the} -200 -190 0 0 0.3 0.3 {}
T {'together' window (setup + setup) shrinks to a few ps.} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=phi1}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=phi2}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 60 0 1 {name=p3 lab=p1first}
C {devices/opin.sym} -200 80 0 1 {name=p4 lab=p2first}
C {devices/opin.sym} -200 100 0 1 {name=p5 lab=add}
C {devices/opin.sym} -200 120 0 1 {name=p6 lab=rmv}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vss}
C {dll_inv.sym} 0 0 0 0 {name=xd1a}
N -80 0 -100 0 {lab=phi1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=phi1}
N 80 0 100 0 {lab=c1b}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=c1b}
N -80 20 -100 20 {lab=vdd}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -80 40 -100 40 {lab=vss}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 0 0 0 {name=xd1b}
N 320 0 300 0 {lab=c1b}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=c1b}
N 480 0 500 0 {lab=c1d}
C {devices/lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=c1d}
N 320 20 300 20 {lab=vdd}
C {devices/lab_pin.sym} 300 20 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 320 40 300 40 {lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=d1x L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -30 840 -30 {lab=vss}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=vss}
N 780 0 760 0 {lab=c1d}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=c1d}
N 820 30 840 30 {lab=vss}
C {devices/lab_pin.sym} 840 30 0 1 {name=l11 sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 0 0 0 {name=xd2a}
N 1120 0 1100 0 {lab=phi2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l13 sig_type=std_logic lab=phi2}
N 1280 0 1300 0 {lab=c2b}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l14 sig_type=std_logic lab=c2b}
N 1120 20 1100 20 {lab=vdd}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 1120 40 1100 40 {lab=vss}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 0 0 0 {name=xd2b}
N 1520 0 1500 0 {lab=c2b}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l17 sig_type=std_logic lab=c2b}
N 1680 0 1700 0 {lab=c2d}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=c2d}
N 1520 20 1500 20 {lab=vdd}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1520 40 1500 40 {lab=vss}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=d2x L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 270 40 270 {lab=vss}
C {devices/lab_pin.sym} 40 270 0 1 {name=l21 sig_type=std_logic lab=vss}
N -20 300 -40 300 {lab=c2d}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=c2d}
N 20 330 40 330 {lab=vss}
C {devices/lab_pin.sym} 40 330 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 300 0 0 {name=xe1a}
N 320 300 300 300 {lab=phi1}
C {devices/lab_pin.sym} 300 300 0 0 {name=l25 sig_type=std_logic lab=phi1}
N 480 300 500 300 {lab=d1b}
C {devices/lab_pin.sym} 500 300 0 1 {name=l26 sig_type=std_logic lab=d1b}
N 320 320 300 320 {lab=vdd}
C {devices/lab_pin.sym} 300 320 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 320 340 300 340 {lab=vss}
C {devices/lab_pin.sym} 300 340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 300 0 0 {name=xe1b}
N 720 300 700 300 {lab=d1b}
C {devices/lab_pin.sym} 700 300 0 0 {name=l29 sig_type=std_logic lab=d1b}
N 880 300 900 300 {lab=d1c}
C {devices/lab_pin.sym} 900 300 0 1 {name=l30 sig_type=std_logic lab=d1c}
N 720 320 700 320 {lab=vdd}
C {devices/lab_pin.sym} 700 320 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 720 340 700 340 {lab=vss}
C {devices/lab_pin.sym} 700 340 0 0 {name=l32 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 300 0 0 {name=xe1c}
N 1120 300 1100 300 {lab=d1c}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l33 sig_type=std_logic lab=d1c}
N 1280 300 1300 300 {lab=d1e}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l34 sig_type=std_logic lab=d1e}
N 1120 320 1100 320 {lab=vdd}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1120 340 1100 340 {lab=vss}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l36 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 300 0 0 {name=xe1d}
N 1520 300 1500 300 {lab=d1e}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l37 sig_type=std_logic lab=d1e}
N 1680 300 1700 300 {lab=d1d}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l38 sig_type=std_logic lab=d1d}
N 1520 320 1500 320 {lab=vdd}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 1520 340 1500 340 {lab=vss}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l40 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 600 0 0 {name=xe2a}
N -80 600 -100 600 {lab=phi2}
C {devices/lab_pin.sym} -100 600 0 0 {name=l41 sig_type=std_logic lab=phi2}
N 80 600 100 600 {lab=d2b}
C {devices/lab_pin.sym} 100 600 0 1 {name=l42 sig_type=std_logic lab=d2b}
N -80 620 -100 620 {lab=vdd}
C {devices/lab_pin.sym} -100 620 0 0 {name=l43 sig_type=std_logic lab=vdd}
N -80 640 -100 640 {lab=vss}
C {devices/lab_pin.sym} -100 640 0 0 {name=l44 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 600 0 0 {name=xe2b}
N 320 600 300 600 {lab=d2b}
C {devices/lab_pin.sym} 300 600 0 0 {name=l45 sig_type=std_logic lab=d2b}
N 480 600 500 600 {lab=d2c}
C {devices/lab_pin.sym} 500 600 0 1 {name=l46 sig_type=std_logic lab=d2c}
N 320 620 300 620 {lab=vdd}
C {devices/lab_pin.sym} 300 620 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 320 640 300 640 {lab=vss}
C {devices/lab_pin.sym} 300 640 0 0 {name=l48 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 600 0 0 {name=xe2c}
N 720 600 700 600 {lab=d2c}
C {devices/lab_pin.sym} 700 600 0 0 {name=l49 sig_type=std_logic lab=d2c}
N 880 600 900 600 {lab=d2e}
C {devices/lab_pin.sym} 900 600 0 1 {name=l50 sig_type=std_logic lab=d2e}
N 720 620 700 620 {lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l51 sig_type=std_logic lab=vdd}
N 720 640 700 640 {lab=vss}
C {devices/lab_pin.sym} 700 640 0 0 {name=l52 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 600 0 0 {name=xe2d}
N 1120 600 1100 600 {lab=d2e}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l53 sig_type=std_logic lab=d2e}
N 1280 600 1300 600 {lab=d2d}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l54 sig_type=std_logic lab=d2d}
N 1120 620 1100 620 {lab=vdd}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 1120 640 1100 640 {lab=vss}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l56 sig_type=std_logic lab=vss}
C {dll_ff.sym} 1600 600 0 0 {name=xfa}
N 1520 600 1500 600 {lab=d1d}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l57 sig_type=std_logic lab=d1d}
N 1520 620 1500 620 {lab=c2d}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l58 sig_type=std_logic lab=c2d}
N 1680 600 1700 600 {lab=p1first}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l59 sig_type=std_logic lab=p1first}
N 1520 640 1500 640 {lab=vdd}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l60 sig_type=std_logic lab=vdd}
N 1520 660 1500 660 {lab=vss}
C {devices/lab_pin.sym} 1500 660 0 0 {name=l61 sig_type=std_logic lab=vss}
C {dll_ff.sym} 0 900 0 0 {name=xfb}
N -80 900 -100 900 {lab=d2d}
C {devices/lab_pin.sym} -100 900 0 0 {name=l62 sig_type=std_logic lab=d2d}
N -80 920 -100 920 {lab=c1d}
C {devices/lab_pin.sym} -100 920 0 0 {name=l63 sig_type=std_logic lab=c1d}
N 80 900 100 900 {lab=p2first}
C {devices/lab_pin.sym} 100 900 0 1 {name=l64 sig_type=std_logic lab=p2first}
N -80 940 -100 940 {lab=vdd}
C {devices/lab_pin.sym} -100 940 0 0 {name=l65 sig_type=std_logic lab=vdd}
N -80 960 -100 960 {lab=vss}
C {devices/lab_pin.sym} -100 960 0 0 {name=l66 sig_type=std_logic lab=vss}
C {dll_pdlogic.sym} 400 900 0 0 {name=xl}
N 320 900 300 900 {lab=p1first}
C {devices/lab_pin.sym} 300 900 0 0 {name=l67 sig_type=std_logic lab=p1first}
N 320 920 300 920 {lab=p2first}
C {devices/lab_pin.sym} 300 920 0 0 {name=l68 sig_type=std_logic lab=p2first}
N 320 940 300 940 {lab=en}
C {devices/lab_pin.sym} 300 940 0 0 {name=l69 sig_type=std_logic lab=en}
N 480 900 500 900 {lab=add}
C {devices/lab_pin.sym} 500 900 0 1 {name=l70 sig_type=std_logic lab=add}
N 480 920 500 920 {lab=rmv}
C {devices/lab_pin.sym} 500 920 0 1 {name=l71 sig_type=std_logic lab=rmv}
N 320 960 300 960 {lab=vdd}
C {devices/lab_pin.sym} 300 960 0 0 {name=l72 sig_type=std_logic lab=vdd}
N 320 980 300 980 {lab=vss}
C {devices/lab_pin.sym} 300 980 0 0 {name=l73 sig_type=std_logic lab=vss}
