v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_cpcell: one up/down pump pair with adjustable current. M1/M2 sit at the bias gate voltages} -200 -250 0 0 0.3 0.3 {}
T {(Vadd_bias = vbp, Vrmv_bias = vbn, from the bias diodes in dll_cp) all the time; the series switches} -200 -230 0 0 0.3 0.3 {}
T {M3 (on when add = 1, gate addb) and M5 (on when rmv = 1) steer their current into / out of vctl.} -200 -210 0 0 0.3 0.3 {}
T {(The paper's gate-switching M1-M6 form was simulated first and was too slow for 0.5 ns decisions.)} -200 -190 0 0 0.3 0.3 {}
T {One unit = half a bias diode (0.5 uA at a 1 uA reference); the coarse pump is mu=31 units.} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=addb}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=rmv}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vctl}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=m1 L=0.5 W=0.42 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 30 40 30 {lab=n1}
C {devices/lab_pin.sym} 40 30 0 1 {name=l1 sig_type=std_logic lab=n1}
N -20 0 -40 0 {lab=vbp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 20 -30 40 -30 {lab=vdd}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=m3 L=0.15 W=0.5 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 30 440 30 {lab=vctl}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=vctl}
N 380 0 360 0 {lab=addb}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=addb}
N 420 -30 440 -30 {lab=n1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=n1}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=m2 L=0.5 W=0.42 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 820 -30 840 -30 {lab=n2}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=n2}
N 780 0 760 0 {lab=vbn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 820 30 840 30 {lab=vss}
C {devices/lab_pin.sym} 840 30 0 1 {name=l11 sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=m5 L=0.15 W=0.5 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -30 1240 -30 {lab=vctl}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 sig_type=std_logic lab=vctl}
N 1180 0 1160 0 {lab=rmv}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=rmv}
N 1220 30 1240 30 {lab=n2}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 sig_type=std_logic lab=n2}
N 1220 0 1240 0 {lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vss}
