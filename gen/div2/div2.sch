v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML master-slave divide-by-2 (xm tracks on ck_in low, xs on ck_in high; master d = slave q crossed)} -400 -300 0 0 0.3 0.3 {}
T {both output transitions at ck_in's rising edge through the same latch: 50 % duty by symmetry} -400 -340 0 0 0.3 0.3 {}
T {select clocks: inverter xci (ckb) and always-on transmission gate xct (ck) from ck_in;} -400 -380 0 0 0.3 0.3 {}
T {midp/midn: the master's output, a half-rate clock whose events fall at ck_in's falling edges (T/2 after out's)} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ck_in}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 160 0 0 {name=p4 lab=outn}
C {opin.sym} -400 200 0 0 {name=p5 lab=midp}
C {opin.sym} -400 240 0 0 {name=p6 lab=midn}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {inv.sym} 0 50 0 0 {name=xci}
C {lab_pin.sym} -80 60 0 1 {name=l_xci_-80_10 lab=ck_in}
C {lab_pin.sym} 80 60 0 0 {name=l_xci_80_10 lab=ckb}
C {lab_pin.sym} 80 80 0 0 {name=l_xci_80_30 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l_xci_80_50 lab=vss}
C {tgon.sym} 0 210 0 0 {name=xct}
C {lab_pin.sym} -80 220 0 1 {name=l_xct_-80_10 lab=ck_in}
C {lab_pin.sym} 80 220 0 0 {name=l_xct_80_10 lab=ck}
C {lab_pin.sym} 80 240 0 0 {name=l_xct_80_30 lab=vdd}
C {lab_pin.sym} 80 260 0 0 {name=l_xct_80_50 lab=vss}
C {cml_latch.sym} 0 370 0 0 {name=xm}
C {lab_pin.sym} -80 380 0 1 {name=l_xm_-80_10 lab=outn}
C {lab_pin.sym} -80 400 0 1 {name=l_xm_-80_30 lab=outp}
C {lab_pin.sym} -80 420 0 1 {name=l_xm_-80_50 lab=ckb}
C {lab_pin.sym} -80 440 0 1 {name=l_xm_-80_70 lab=ck}
C {lab_pin.sym} -80 460 0 1 {name=l_xm_-80_90 lab=vbn}
C {lab_pin.sym} -80 480 0 1 {name=l_xm_-80_110 lab=vbp}
C {lab_pin.sym} 80 380 0 0 {name=l_xm_80_10 lab=midp}
C {lab_pin.sym} 80 400 0 0 {name=l_xm_80_30 lab=midn}
C {lab_pin.sym} 80 420 0 0 {name=l_xm_80_50 lab=vdd}
C {lab_pin.sym} 80 440 0 0 {name=l_xm_80_70 lab=vss}
C {cml_latch.sym} 0 590 0 0 {name=xs}
C {lab_pin.sym} -80 600 0 1 {name=l_xs_-80_10 lab=midp}
C {lab_pin.sym} -80 620 0 1 {name=l_xs_-80_30 lab=midn}
C {lab_pin.sym} -80 640 0 1 {name=l_xs_-80_50 lab=ck}
C {lab_pin.sym} -80 660 0 1 {name=l_xs_-80_70 lab=ckb}
C {lab_pin.sym} -80 680 0 1 {name=l_xs_-80_90 lab=vbn}
C {lab_pin.sym} -80 700 0 1 {name=l_xs_-80_110 lab=vbp}
C {lab_pin.sym} 80 600 0 0 {name=l_xs_80_10 lab=outp}
C {lab_pin.sym} 80 620 0 0 {name=l_xs_80_30 lab=outn}
C {lab_pin.sym} 80 640 0 0 {name=l_xs_80_50 lab=vdd}
C {lab_pin.sym} 80 660 0 0 {name=l_xs_80_70 lab=vss}
