v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_rbias: replica bias of the DLL's replica line (gen/dcell dcell_bias topology and replica sizes: a half} -200 -230 0 0 0.3 0.3 {}
T {cell at 2x, 5-transistor OTA with pfet lvt input) made faster: OTA tail 4x (W 1.68) and a quarter of the} -200 -210 0 0 0.3 0.3 {}
T {compensation cap (2 x 2 um), so vbn follows a vctl ramp within a few ns and the line's delay is the} -200 -190 0 0 0.3 0.3 {}
T {settled tauC; the chain's own dcell_bias (34 tails, 4 x 4 um cap) lags a ramp by 10-20 ns.} -200 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vbp}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=mr1 L=0.35 W=1.2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 40 -30 {lab=rep}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l1 sig_type=std_logic lab=rep}
N -20 0 -40 0 {lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 40 30 {lab=rtail}
C {devices/lab_pin.sym} 40 30 0 1 {name=l3 sig_type=std_logic lab=rtail}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=mrt L=0.35 W=4.8 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -30 440 -30 {lab=rtail}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=rtail}
N 380 0 360 0 {lab=vbn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 420 30 440 30 {lab=vss}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=mrl1 L=0.35 W=3.2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 30 840 30 {lab=rep}
C {devices/lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=rep}
N 780 0 760 0 {lab=rep}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=rep}
N 820 -30 840 -30 {lab=vdd}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 820 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=mrl2 L=0.35 W=3.2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 30 1240 30 {lab=rep}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l13 sig_type=std_logic lab=rep}
N 1180 0 1160 0 {lab=vbp}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 1220 -30 1240 -30 {lab=vdd}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1220 0 1240 0 {lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=ma0 L=1 W=1.68 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 30 1640 30 {lab=atail}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l17 sig_type=std_logic lab=atail}
N 1580 0 1560 0 {lab=vss}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1620 -30 1640 -30 {lab=vdd}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1620 0 1640 0 {lab=vdd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=ma1 L=2 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 330 40 330 {lab=ax}
C {devices/lab_pin.sym} 40 330 0 1 {name=l21 sig_type=std_logic lab=ax}
N -20 300 -40 300 {lab=rep}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=rep}
N 20 270 40 270 {lab=atail}
C {devices/lab_pin.sym} 40 270 0 1 {name=l23 sig_type=std_logic lab=atail}
N 20 300 40 300 {lab=vdd}
C {devices/lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=ma2 L=2 W=4 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 330 440 330 {lab=vbn}
C {devices/lab_pin.sym} 440 330 0 1 {name=l25 sig_type=std_logic lab=vbn}
N 380 300 360 300 {lab=vbp}
C {devices/lab_pin.sym} 360 300 0 0 {name=l26 sig_type=std_logic lab=vbp}
N 420 270 440 270 {lab=atail}
C {devices/lab_pin.sym} 440 270 0 1 {name=l27 sig_type=std_logic lab=atail}
N 420 300 440 300 {lab=vdd}
C {devices/lab_pin.sym} 440 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=ma3 L=2 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 270 840 270 {lab=ax}
C {devices/lab_pin.sym} 840 270 0 1 {name=l29 sig_type=std_logic lab=ax}
N 780 300 760 300 {lab=ax}
C {devices/lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=ax}
N 820 330 840 330 {lab=vss}
C {devices/lab_pin.sym} 840 330 0 1 {name=l31 sig_type=std_logic lab=vss}
N 820 300 840 300 {lab=vss}
C {devices/lab_pin.sym} 840 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=ma4 L=2 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 270 1240 270 {lab=vbn}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l33 sig_type=std_logic lab=vbn}
N 1180 300 1160 300 {lab=ax}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l34 sig_type=std_logic lab=ax}
N 1220 330 1240 330 {lab=vss}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1220 300 1240 300 {lab=vss}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=mcb L=2 W=2 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 270 1640 270 {lab=vss}
C {devices/lab_pin.sym} 1640 270 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1580 300 1560 300 {lab=vbn}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l38 sig_type=std_logic lab=vbn}
N 1620 330 1640 330 {lab=vss}
C {devices/lab_pin.sym} 1640 330 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1620 300 1640 300 {lab=vss}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l40 sig_type=std_logic lab=vss}
