v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_nand2: y = !(a & b)} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=b}
C {devices/opin.sym} -200 40 0 1 {name=p2 lab=y}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=pa L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 30 40 30 {lab=y}
C {devices/lab_pin.sym} 40 30 0 1 {name=l1 sig_type=std_logic lab=y}
N -20 0 -40 0 {lab=a}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 -30 40 -30 {lab=vdd}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=pb L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 30 440 30 {lab=y}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=y}
N 380 0 360 0 {lab=b}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=b}
N 420 -30 440 -30 {lab=vdd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=na L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 -30 840 -30 {lab=y}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=y}
N 780 0 760 0 {lab=a}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=a}
N 820 30 840 30 {lab=s1}
C {devices/lab_pin.sym} 840 30 0 1 {name=l11 sig_type=std_logic lab=s1}
N 820 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=nb L=0.15 W=1 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -30 1240 -30 {lab=s1}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 sig_type=std_logic lab=s1}
N 1180 0 1160 0 {lab=b}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=b}
N 1220 30 1240 30 {lab=vss}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1220 0 1240 0 {lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vss}
