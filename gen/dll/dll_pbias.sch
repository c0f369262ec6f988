v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_pbias: pump reference current without an external source. A long nfet (gate at vdd) sinks the} -200 -210 0 0 0.3 0.3 {}
T {reference from the pump's vbp diode; a pfet mirror (the vbp diode's size) sources the same current} -200 -190 0 0 0.3 0.3 {}
T {into the vbn diode, so the up and down currents come from one reference.} -200 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vbp}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=r L=20 W=0.42 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -30 40 -30 {lab=vbp}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l1 sig_type=std_logic lab=vbp}
N -20 0 -40 0 {lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 40 30 {lab=vss}
C {devices/lab_pin.sym} 40 30 0 1 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=m L=0.5 W=0.42 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 30 440 30 {lab=vbn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=vbn}
N 380 0 360 0 {lab=vbp}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
N 420 -30 440 -30 {lab=vdd}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 420 0 440 0 {lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
