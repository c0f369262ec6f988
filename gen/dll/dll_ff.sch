v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_ff: positive-edge TSPC flip-flop with two output inverters (metastability filter), q = d at clk rise} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=d}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -200 40 0 1 {name=p2 lab=q}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=p1 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 30 40 30 {lab=n1}
C {devices/lab_pin.sym} 40 30 0 1 {name=l1 sig_type=std_logic lab=n1}
N -20 0 -40 0 {lab=d}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=d}
N 20 -30 40 -30 {lab=vdd}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=p2 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 30 440 30 {lab=x}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=x}
N 380 0 360 0 {lab=clk}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=clk}
N 420 -30 440 -30 {lab=n1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=n1}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=n1 L=0.15 W=0.5 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -30 840 -30 {lab=x}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=x}
N 780 0 760 0 {lab=d}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=d}
N 820 30 840 30 {lab=vss}
C {devices/lab_pin.sym} 840 30 0 1 {name=l11 sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=p3 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 30 1240 30 {lab=y}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l13 sig_type=std_logic lab=y}
N 1180 0 1160 0 {lab=clk}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=clk}
N 1220 -30 1240 -30 {lab=vdd}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1220 0 1240 0 {lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=n2 L=0.15 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -30 1640 -30 {lab=y}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l17 sig_type=std_logic lab=y}
N 1580 0 1560 0 {lab=x}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 sig_type=std_logic lab=x}
N 1620 30 1640 30 {lab=n2}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l19 sig_type=std_logic lab=n2}
N 1620 0 1640 0 {lab=vss}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=n3 L=0.15 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 270 40 270 {lab=n2}
C {devices/lab_pin.sym} 40 270 0 1 {name=l21 sig_type=std_logic lab=n2}
N -20 300 -40 300 {lab=clk}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=clk}
N 20 330 40 330 {lab=vss}
C {devices/lab_pin.sym} 40 330 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=p4 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 330 440 330 {lab=qb}
C {devices/lab_pin.sym} 440 330 0 1 {name=l25 sig_type=std_logic lab=qb}
N 380 300 360 300 {lab=y}
C {devices/lab_pin.sym} 360 300 0 0 {name=l26 sig_type=std_logic lab=y}
N 420 270 440 270 {lab=vdd}
C {devices/lab_pin.sym} 440 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 420 300 440 300 {lab=vdd}
C {devices/lab_pin.sym} 440 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=n4 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 270 840 270 {lab=qb}
C {devices/lab_pin.sym} 840 270 0 1 {name=l29 sig_type=std_logic lab=qb}
N 780 300 760 300 {lab=clk}
C {devices/lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=clk}
N 820 330 840 330 {lab=n3}
C {devices/lab_pin.sym} 840 330 0 1 {name=l31 sig_type=std_logic lab=n3}
N 820 300 840 300 {lab=vss}
C {devices/lab_pin.sym} 840 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=n5 L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 270 1240 270 {lab=n3}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l33 sig_type=std_logic lab=n3}
N 1180 300 1160 300 {lab=y}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l34 sig_type=std_logic lab=y}
N 1220 330 1240 330 {lab=vss}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1220 300 1240 300 {lab=vss}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 300 0 0 {name=xi1}
N 1520 300 1500 300 {lab=qb}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l37 sig_type=std_logic lab=qb}
N 1680 300 1700 300 {lab=q1}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l38 sig_type=std_logic lab=q1}
N 1520 320 1500 320 {lab=vdd}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l39 sig_type=std_logic lab=vdd}
N 1520 340 1500 340 {lab=vss}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l40 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 600 0 0 {name=xi2}
N -80 600 -100 600 {lab=q1}
C {devices/lab_pin.sym} -100 600 0 0 {name=l41 sig_type=std_logic lab=q1}
N 80 600 100 600 {lab=qbf}
C {devices/lab_pin.sym} 100 600 0 1 {name=l42 sig_type=std_logic lab=qbf}
N -80 620 -100 620 {lab=vdd}
C {devices/lab_pin.sym} -100 620 0 0 {name=l43 sig_type=std_logic lab=vdd}
N -80 640 -100 640 {lab=vss}
C {devices/lab_pin.sym} -100 640 0 0 {name=l44 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 600 0 0 {name=xi3}
N 320 600 300 600 {lab=qbf}
C {devices/lab_pin.sym} 300 600 0 0 {name=l45 sig_type=std_logic lab=qbf}
N 480 600 500 600 {lab=q}
C {devices/lab_pin.sym} 500 600 0 1 {name=l46 sig_type=std_logic lab=q}
N 320 620 300 620 {lab=vdd}
C {devices/lab_pin.sym} 300 620 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 320 640 300 640 {lab=vss}
C {devices/lab_pin.sym} 300 640 0 0 {name=l48 sig_type=std_logic lab=vss}
