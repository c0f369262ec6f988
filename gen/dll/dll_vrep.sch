v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_vrep: a copy of vctl that can take the pump's steered current (the node the idle pump current flows} -200 -250 0 0 0.3 0.3 {}
T {into). It is the replica half-cell of dcell_bias (input nfet on, tail at the chain's vbn, pfet loads: a} -200 -230 0 0 0.3 0.3 {}
T {diode and one gated by vctl): the replica bias loop sets vbn so that this node sits at vctl, the} -200 -210 0 0 0.3 0.3 {}
T {delay cell's low level. Sized at a quarter of a dcell half (dcell 9e8664d: tail 2.4, loads 1.6; here 0.6 and} -200 -190 0 0 0.3 0.3 {}
T {0.42) for ~1/4 of a cell's current; its diode load (~1/gm) keeps the pump's idle up - down current to mV.} -200 -170 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p0 lab=vctl}
C {devices/iopin.sym} -200 20 0 0 {name=p1 lab=vbn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vrep}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=r1 L=0.35 W=0.42 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 40 -30 {lab=vrep}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l1 sig_type=std_logic lab=vrep}
N -20 0 -40 0 {lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 40 30 {lab=rt}
C {devices/lab_pin.sym} 40 30 0 1 {name=l3 sig_type=std_logic lab=rt}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=rt L=0.35 W=0.6 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -30 440 -30 {lab=rt}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=rt}
N 380 0 360 0 {lab=vbn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 420 30 440 30 {lab=vss}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=l1 L=0.35 W=0.42 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 820 30 840 30 {lab=vrep}
C {devices/lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=vrep}
N 780 0 760 0 {lab=vrep}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=vrep}
N 820 -30 840 -30 {lab=vdd}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 820 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=l2 L=0.35 W=0.42 nf=1 mult=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 30 1240 30 {lab=vrep}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l13 sig_type=std_logic lab=vrep}
N 1180 0 1160 0 {lab=vctl}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=vctl}
N 1220 -30 1240 -30 {lab=vdd}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1220 0 1240 0 {lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
