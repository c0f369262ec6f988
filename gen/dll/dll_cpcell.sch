v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_cpcell: one up/down pump pair with adjustable current, current-steering. M1/M2 sit at the bias gate} -200 -370 0 0 0.3 0.3 {}
T {voltages (Vadd_bias = vbp, Vrmv_bias = vbn, from the bias diodes in dll_cp) and conduct all the time;} -200 -350 0 0 0.3 0.3 {}
T {M3 (gate addb, on when add = 1) steers M1's current into vctl, M4 (gate add) into vrep otherwise;} -200 -330 0 0 0.3 0.3 {}
T {M5 (gate rmv) pulls from vctl, M6 (gate rmvb) from vrep otherwise. vrep is a replica of vctl} -200 -310 0 0 0.3 0.3 {}
T {(dll_vrep), so the nodes n1/n2 stay near vctl and share no charge with it when a switch closes.} -200 -290 0 0 0.3 0.3 {}
T {(Rev 1 switched the sources off: n1 rose to VDD and n2 fell to 0 between decisions and dumped} -200 -270 0 0 0.3 0.3 {}
T {C(n1)(VDD - vctl) / C(n2) vctl into vctl at every decision, more than the 0.25 fC fine charge:} -200 -250 0 0 0.3 0.3 {}
T {fine up/down mismatch +36 % at 0.43 V to -94 % at 1.05 V.)} -200 -230 0 0 0.3 0.3 {}
T {(The paper's gate-switching M1-M6 form was simulated first and was too slow for 0.5 ns decisions.)} -200 -210 0 0 0.3 0.3 {}
T {One unit = half a bias diode (0.5 uA at a 1 uA reference). Device order M6, M5, M2 in the n row: the} -200 -190 0 0 0.3 0.3 {}
T {row generator finds a track assignment for the pump with it (not with M2, M5, M6).} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=addb}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=add}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=rmv}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=rmvb}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vctl}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vrep}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=m4 L=0.15 W=0.5 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 30 840 30 {lab=vrep}
C {devices/lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=vrep}
N 780 0 760 0 {lab=add}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=add}
N 820 -30 840 -30 {lab=n1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l11 sig_type=std_logic lab=n1}
N 820 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=m6 L=0.15 W=0.5 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -30 1240 -30 {lab=vrep}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 sig_type=std_logic lab=vrep}
N 1180 0 1160 0 {lab=rmvb}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=rmvb}
N 1220 30 1240 30 {lab=n2}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 sig_type=std_logic lab=n2}
N 1220 0 1240 0 {lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=m5 L=0.15 W=0.5 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -30 1640 -30 {lab=vctl}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l17 sig_type=std_logic lab=vctl}
N 1580 0 1560 0 {lab=rmv}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 sig_type=std_logic lab=rmv}
N 1620 30 1640 30 {lab=n2}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l19 sig_type=std_logic lab=n2}
N 1620 0 1640 0 {lab=vss}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=m2 L=0.5 W=0.42 nf=1 mult=\{mu\} ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 270 40 270 {lab=n2}
C {devices/lab_pin.sym} 40 270 0 1 {name=l21 sig_type=std_logic lab=n2}
N -20 300 -40 300 {lab=vbn}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=vbn}
N 20 330 40 330 {lab=vss}
C {devices/lab_pin.sym} 40 330 0 1 {name=l23 sig_type=std_logic lab=vss}
N 20 300 40 300 {lab=vss}
C {devices/lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vss}
