v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_lsbuf: low-swing buffer, the dcell topology (4 fingers a device) on the same replica bias (same swing),} -200 -230 0 0 0.3 0.3 {}
T {driven by a dcell, so a tap sees one cell input of load while the buffer drives the converter's two l2f inputs.} -200 -210 0 0 0.3 0.3 {}
T {Tail 2.4 um and loads 1.68 um (4 x 0.42) keep the ratio of the re-sized dcell (9e8664d: tail 2.4, loads 1.6),} -200 -190 0 0 0.3 0.3 {}
T {so the buffer's low level stays at vctl like the chain's (the old 4x-of-0.6 loads swung ~1.5x less).} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -200 80 0 1 {name=p4 lab=outp}
C {devices/opin.sym} -200 100 0 1 {name=p5 lab=outn}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=m1 L=0.35 W=0.42 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 40 -30 {lab=outn}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
N -20 0 -40 0 {lab=inp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=inp}
N 20 30 40 30 {lab=tail}
C {devices/lab_pin.sym} 40 30 0 1 {name=l3 sig_type=std_logic lab=tail}
N 20 0 40 0 {lab=vss}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=m2 L=0.35 W=0.42 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -30 440 -30 {lab=outp}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
N 380 0 360 0 {lab=inn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=inn}
N 420 30 440 30 {lab=tail}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=tail}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=mt L=0.35 W=0.6 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 820 -30 840 -30 {lab=tail}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
N 780 0 760 0 {lab=vbn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
N 820 30 840 30 {lab=vss}
C {devices/lab_pin.sym} 840 30 0 1 {name=l11 sig_type=std_logic lab=vss}
N 820 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=l1 L=0.35 W=0.42 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 30 1240 30 {lab=outn}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l13 sig_type=std_logic lab=outn}
N 1180 0 1160 0 {lab=outn}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=outn}
N 1220 -30 1240 -30 {lab=vdd}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1220 0 1240 0 {lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=l2 L=0.35 W=0.42 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1620 30 1640 30 {lab=outn}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l17 sig_type=std_logic lab=outn}
N 1580 0 1560 0 {lab=vbp}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 1620 -30 1640 -30 {lab=vdd}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1620 0 1640 0 {lab=vdd}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=l3 L=0.35 W=0.42 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 330 40 330 {lab=outp}
C {devices/lab_pin.sym} 40 330 0 1 {name=l21 sig_type=std_logic lab=outp}
N -20 300 -40 300 {lab=outp}
C {devices/lab_pin.sym} -40 300 0 0 {name=l22 sig_type=std_logic lab=outp}
N 20 270 40 270 {lab=vdd}
C {devices/lab_pin.sym} 40 270 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 20 300 40 300 {lab=vdd}
C {devices/lab_pin.sym} 40 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=l4 L=0.35 W=0.42 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 330 440 330 {lab=outp}
C {devices/lab_pin.sym} 440 330 0 1 {name=l25 sig_type=std_logic lab=outp}
N 380 300 360 300 {lab=vbp}
C {devices/lab_pin.sym} 360 300 0 0 {name=l26 sig_type=std_logic lab=vbp}
N 420 270 440 270 {lab=vdd}
C {devices/lab_pin.sym} 440 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 420 300 440 300 {lab=vdd}
C {devices/lab_pin.sym} 440 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
