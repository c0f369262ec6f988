v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_loopcap: loop capacitor in two parts, each 9 x 5 um x 5 um = 225 um2 of gate: a pfet_01v8_lvt MOS cap} -200 -210 0 0 0.3 0.3 {}
T {from Vctl (gate) to VDD (source, drain, n-well; supply rejection) and an nfet_01v8_lvt MOS cap from Vctl} -200 -190 0 0 0.3 0.3 {}
T {to VSS, which is in inversion where the pfet part nears its collapse (Vctl above ~0.8 V).} -200 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vctl}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=c L=5 W=5 nf=1 mult=9 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 30 40 30 {lab=vdd}
C {devices/lab_pin.sym} 40 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 0 -40 0 {lab=vctl}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vctl}
N 20 -30 40 -30 {lab=vdd}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=n L=5 W=5 nf=1 mult=9 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -30 440 -30 {lab=vss}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=vss}
N 380 0 360 0 {lab=vctl}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vctl}
N 420 30 440 30 {lab=vss}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
