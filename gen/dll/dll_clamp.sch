v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_clamp: start-up reset of vctl to the fast end of the delay range. While rst is high two switches} -200 -250 0 0 0.3 0.3 {}
T {connect a poly-resistor divider (xhigh_po, two in parallel each: about 3k / 2.3k) across the supply with its} -200 -230 0 0 0.3 0.3 {}
T {tap on vctl: vctl settles near 0.6 V from either rail whatever the corner (a resistor ratio; tauC ~240 ps} -200 -210 0 0 0.3 0.3 {}
T {there at ss_m20, less at tt and ff_85: below every corner's coarse hand-over point), and no current flows} -200 -190 0 0 0.3 0.3 {}
T {once rst is low. (A diode-connected nfet_lvt gave 0.49-0.58 V; vctl = 0 stops the replica bias and the chain.)} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=rst}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vctl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {dll_inv.sym} 0 0 0 0 {name=xi}
N -80 0 -100 0 {lab=rst}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=rst}
N 80 0 100 0 {lab=rstb}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=rstb}
N -80 20 -100 20 {lab=vdd}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -80 40 -100 40 {lab=vss}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=sp L=0.15 W=4 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 30 440 30 {lab=na}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=na}
N 380 0 360 0 {lab=rstb}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
N 420 -30 440 -30 {lab=vdd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 800 0 0 0 {name=r1 L=2.4 mult=2 model=res_xhigh_po_0p69 spiceprefix=X}
N 800 30 820 30 {lab=na}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=na}
N 800 -30 820 -30 {lab=vctl}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 sig_type=std_logic lab=vctl}
N 780 0 760 0 {lab=vss}
C {devices/lab_pin.sym} 760 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=r2 L=1.8 mult=2 model=res_xhigh_po_0p69 spiceprefix=X}
N 1200 30 1220 30 {lab=vctl}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 sig_type=std_logic lab=vctl}
N 1200 -30 1220 -30 {lab=nb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=nb}
N 1180 0 1160 0 {lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=sn L=0.15 W=2 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -30 1640 -30 {lab=nb}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l15 sig_type=std_logic lab=nb}
N 1580 0 1560 0 {lab=rst}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l16 sig_type=std_logic lab=rst}
N 1620 30 1640 30 {lab=vss}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l17 sig_type=std_logic lab=vss}
N 1620 0 1640 0 {lab=vss}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l18 sig_type=std_logic lab=vss}
