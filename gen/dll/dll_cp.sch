v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_cp: charge pump with adjustable up/down currents. Bias diodes take the reference currents} -200 -290 0 0 0.3 0.3 {}
T {(ibp sunk from vbp, ibn sourced into vbn) and set Vadd_bias / Vrmv_bias; one unit = 0.5 uA at a 1 uA} -200 -270 0 0 0.3 0.3 {}
T {reference. fine = half a unit (dll_cpfine) on add/rmv; medium: 4 more units on add/rmv while med = 1; coarse: 15 units that} -200 -250 0 0 0.3 0.3 {}
T {only add while addp is high and 45 more while addq is high (the DLL's strobed 'far' and 'very far' decisions).} -200 -230 0 0 0.3 0.3 {}
T {The coarse banks' rmv pair is held off by a tie pair (tlo/thi: signal nets, not rails, on the gates).} -200 -210 0 0 0.3 0.3 {}
T {The add/rmv strobe width (~1 ns) sets the charge. Idle current is steered into vrep (a replica of vctl);} -200 -190 0 0 0.3 0.3 {}
T {each steering pair gets its 'off' gate one inverter after its 'on' gate (make before break: n1/n2 never float).} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=add}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=rmv}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=addp}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=addq}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=med}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -200 140 0 0 {name=p7 lab=vctl}
C {devices/iopin.sym} -200 160 0 0 {name=p8 lab=vrep}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=bp L=0.5 W=0.42 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 30 40 30 {lab=vbp}
C {devices/lab_pin.sym} 40 30 0 1 {name=l1 sig_type=std_logic lab=vbp}
N -20 0 -40 0 {lab=vbp}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 20 -30 40 -30 {lab=vdd}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {lab=vdd}
C {devices/lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=bn L=0.5 W=0.42 nf=1 mult=2 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -30 440 -30 {lab=vbn}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=vbn}
N 380 0 360 0 {lab=vbn}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 420 30 440 30 {lab=vss}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
N 420 0 440 0 {lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=dp L=5 W=5 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 30 840 30 {lab=vdd}
C {devices/lab_pin.sym} 840 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 780 0 760 0 {lab=vbp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 820 -30 840 -30 {lab=vdd}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 820 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=dn L=5 W=5 nf=1 mult=4 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -30 1240 -30 {lab=vss}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l13 sig_type=std_logic lab=vss}
N 1180 0 1160 0 {lab=vbn}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
N 1220 30 1240 30 {lab=vss}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1220 0 1240 0 {lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 0 0 0 {name=xia}
N 1520 0 1500 0 {lab=add}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l17 sig_type=std_logic lab=add}
N 1680 0 1700 0 {lab=addb}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=addb}
N 1520 20 1500 20 {lab=vdd}
C {devices/lab_pin.sym} 1500 20 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1520 40 1500 40 {lab=vss}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {dll_inv.sym} 0 300 0 0 {name=xia2}
N -80 300 -100 300 {lab=addb}
C {devices/lab_pin.sym} -100 300 0 0 {name=l21 sig_type=std_logic lab=addb}
N 80 300 100 300 {lab=addf}
C {devices/lab_pin.sym} 100 300 0 1 {name=l22 sig_type=std_logic lab=addf}
N -80 320 -100 320 {lab=vdd}
C {devices/lab_pin.sym} -100 320 0 0 {name=l23 sig_type=std_logic lab=vdd}
N -80 340 -100 340 {lab=vss}
C {devices/lab_pin.sym} -100 340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 300 0 0 {name=xir1}
N 320 300 300 300 {lab=rmv}
C {devices/lab_pin.sym} 300 300 0 0 {name=l25 sig_type=std_logic lab=rmv}
N 480 300 500 300 {lab=rmvb}
C {devices/lab_pin.sym} 500 300 0 1 {name=l26 sig_type=std_logic lab=rmvb}
N 320 320 300 320 {lab=vdd}
C {devices/lab_pin.sym} 300 320 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 320 340 300 340 {lab=vss}
C {devices/lab_pin.sym} 300 340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 300 0 0 {name=xir2}
N 720 300 700 300 {lab=rmvb}
C {devices/lab_pin.sym} 700 300 0 0 {name=l29 sig_type=std_logic lab=rmvb}
N 880 300 900 300 {lab=rmvf}
C {devices/lab_pin.sym} 900 300 0 1 {name=l30 sig_type=std_logic lab=rmvf}
N 720 320 700 320 {lab=vdd}
C {devices/lab_pin.sym} 700 320 0 0 {name=l31 sig_type=std_logic lab=vdd}
N 720 340 700 340 {lab=vss}
C {devices/lab_pin.sym} 700 340 0 0 {name=l32 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 300 0 0 {name=xir3}
N 1120 300 1100 300 {lab=rmvf}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l33 sig_type=std_logic lab=rmvf}
N 1280 300 1300 300 {lab=rmvd}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l34 sig_type=std_logic lab=rmvd}
N 1120 320 1100 320 {lab=vdd}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1120 340 1100 340 {lab=vss}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l36 sig_type=std_logic lab=vss}
C {dll_cpfine.sym} 1600 300 0 0 {name=xf}
N 1520 300 1500 300 {lab=addb}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l37 sig_type=std_logic lab=addb}
N 1520 320 1500 320 {lab=addf}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l38 sig_type=std_logic lab=addf}
N 1520 340 1500 340 {lab=rmvf}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l39 sig_type=std_logic lab=rmvf}
N 1520 360 1500 360 {lab=rmvd}
C {devices/lab_pin.sym} 1500 360 0 0 {name=l40 sig_type=std_logic lab=rmvd}
N 1520 380 1500 380 {lab=vbp}
C {devices/lab_pin.sym} 1500 380 0 0 {name=l41 sig_type=std_logic lab=vbp}
N 1520 400 1500 400 {lab=vbn}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l42 sig_type=std_logic lab=vbn}
N 1520 420 1500 420 {lab=vctl}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l43 sig_type=std_logic lab=vctl}
N 1520 440 1500 440 {lab=vrep}
C {devices/lab_pin.sym} 1500 440 0 0 {name=l44 sig_type=std_logic lab=vrep}
N 1520 460 1500 460 {lab=vdd}
C {devices/lab_pin.sym} 1500 460 0 0 {name=l45 sig_type=std_logic lab=vdd}
N 1520 480 1500 480 {lab=vss}
C {devices/lab_pin.sym} 1500 480 0 0 {name=l46 sig_type=std_logic lab=vss}
C {dll_and3.sym} 0 600 0 0 {name=xam}
N -80 600 -100 600 {lab=add}
C {devices/lab_pin.sym} -100 600 0 0 {name=l47 sig_type=std_logic lab=add}
N -80 620 -100 620 {lab=med}
C {devices/lab_pin.sym} -100 620 0 0 {name=l48 sig_type=std_logic lab=med}
N -80 640 -100 640 {lab=vdd}
C {devices/lab_pin.sym} -100 640 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 80 600 100 600 {lab=addm}
C {devices/lab_pin.sym} 100 600 0 1 {name=l50 sig_type=std_logic lab=addm}
N -80 660 -100 660 {lab=vdd}
C {devices/lab_pin.sym} -100 660 0 0 {name=l51 sig_type=std_logic lab=vdd}
N -80 680 -100 680 {lab=vss}
C {devices/lab_pin.sym} -100 680 0 0 {name=l52 sig_type=std_logic lab=vss}
C {dll_invm.sym} 400 600 0 0 {name=xiam mu=2}
N 320 600 300 600 {lab=addm}
C {devices/lab_pin.sym} 300 600 0 0 {name=l53 sig_type=std_logic lab=addm}
N 480 600 500 600 {lab=addmb}
C {devices/lab_pin.sym} 500 600 0 1 {name=l54 sig_type=std_logic lab=addmb}
N 320 620 300 620 {lab=vdd}
C {devices/lab_pin.sym} 300 620 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 320 640 300 640 {lab=vss}
C {devices/lab_pin.sym} 300 640 0 0 {name=l56 sig_type=std_logic lab=vss}
C {dll_inv.sym} 800 600 0 0 {name=xiam2}
N 720 600 700 600 {lab=addmb}
C {devices/lab_pin.sym} 700 600 0 0 {name=l57 sig_type=std_logic lab=addmb}
N 880 600 900 600 {lab=addmf}
C {devices/lab_pin.sym} 900 600 0 1 {name=l58 sig_type=std_logic lab=addmf}
N 720 620 700 620 {lab=vdd}
C {devices/lab_pin.sym} 700 620 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 720 640 700 640 {lab=vss}
C {devices/lab_pin.sym} 700 640 0 0 {name=l60 sig_type=std_logic lab=vss}
C {dll_and3.sym} 1200 600 0 0 {name=xrm}
N 1120 600 1100 600 {lab=rmv}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l61 sig_type=std_logic lab=rmv}
N 1120 620 1100 620 {lab=med}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l62 sig_type=std_logic lab=med}
N 1120 640 1100 640 {lab=vdd}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l63 sig_type=std_logic lab=vdd}
N 1280 600 1300 600 {lab=rmvm0}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l64 sig_type=std_logic lab=rmvm0}
N 1120 660 1100 660 {lab=vdd}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l65 sig_type=std_logic lab=vdd}
N 1120 680 1100 680 {lab=vss}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l66 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 600 0 0 {name=xirm1}
N 1520 600 1500 600 {lab=rmvm0}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l67 sig_type=std_logic lab=rmvm0}
N 1680 600 1700 600 {lab=rmvmb}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l68 sig_type=std_logic lab=rmvmb}
N 1520 620 1500 620 {lab=vdd}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 1520 640 1500 640 {lab=vss}
C {devices/lab_pin.sym} 1500 640 0 0 {name=l70 sig_type=std_logic lab=vss}
C {dll_invm.sym} 0 900 0 0 {name=xirm2 mu=2}
N -80 900 -100 900 {lab=rmvmb}
C {devices/lab_pin.sym} -100 900 0 0 {name=l71 sig_type=std_logic lab=rmvmb}
N 80 900 100 900 {lab=rmvm}
C {devices/lab_pin.sym} 100 900 0 1 {name=l72 sig_type=std_logic lab=rmvm}
N -80 920 -100 920 {lab=vdd}
C {devices/lab_pin.sym} -100 920 0 0 {name=l73 sig_type=std_logic lab=vdd}
N -80 940 -100 940 {lab=vss}
C {devices/lab_pin.sym} -100 940 0 0 {name=l74 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 900 0 0 {name=xirm3}
N 320 900 300 900 {lab=rmvm}
C {devices/lab_pin.sym} 300 900 0 0 {name=l75 sig_type=std_logic lab=rmvm}
N 480 900 500 900 {lab=rmvmd}
C {devices/lab_pin.sym} 500 900 0 1 {name=l76 sig_type=std_logic lab=rmvmd}
N 320 920 300 920 {lab=vdd}
C {devices/lab_pin.sym} 300 920 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 320 940 300 940 {lab=vss}
C {devices/lab_pin.sym} 300 940 0 0 {name=l78 sig_type=std_logic lab=vss}
C {dll_cpcell.sym} 800 900 0 0 {name=xm mu=4}
N 720 900 700 900 {lab=addmb}
C {devices/lab_pin.sym} 700 900 0 0 {name=l79 sig_type=std_logic lab=addmb}
N 720 920 700 920 {lab=addmf}
C {devices/lab_pin.sym} 700 920 0 0 {name=l80 sig_type=std_logic lab=addmf}
N 720 940 700 940 {lab=rmvm}
C {devices/lab_pin.sym} 700 940 0 0 {name=l81 sig_type=std_logic lab=rmvm}
N 720 960 700 960 {lab=rmvmd}
C {devices/lab_pin.sym} 700 960 0 0 {name=l82 sig_type=std_logic lab=rmvmd}
N 720 980 700 980 {lab=vbp}
C {devices/lab_pin.sym} 700 980 0 0 {name=l83 sig_type=std_logic lab=vbp}
N 720 1000 700 1000 {lab=vbn}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l84 sig_type=std_logic lab=vbn}
N 720 1020 700 1020 {lab=vctl}
C {devices/lab_pin.sym} 700 1020 0 0 {name=l85 sig_type=std_logic lab=vctl}
N 720 1040 700 1040 {lab=vrep}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l86 sig_type=std_logic lab=vrep}
N 720 1060 700 1060 {lab=vdd}
C {devices/lab_pin.sym} 700 1060 0 0 {name=l87 sig_type=std_logic lab=vdd}
N 720 1080 700 1080 {lab=vss}
C {devices/lab_pin.sym} 700 1080 0 0 {name=l88 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1200 900 0 0 {name=xtl}
N 1120 900 1100 900 {lab=vdd}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l89 sig_type=std_logic lab=vdd}
N 1280 900 1300 900 {lab=tlo}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l90 sig_type=std_logic lab=tlo}
N 1120 920 1100 920 {lab=vdd}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l91 sig_type=std_logic lab=vdd}
N 1120 940 1100 940 {lab=vss}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l92 sig_type=std_logic lab=vss}
C {dll_inv.sym} 1600 900 0 0 {name=xth}
N 1520 900 1500 900 {lab=tlo}
C {devices/lab_pin.sym} 1500 900 0 0 {name=l93 sig_type=std_logic lab=tlo}
N 1680 900 1700 900 {lab=thi}
C {devices/lab_pin.sym} 1700 900 0 1 {name=l94 sig_type=std_logic lab=thi}
N 1520 920 1500 920 {lab=vdd}
C {devices/lab_pin.sym} 1500 920 0 0 {name=l95 sig_type=std_logic lab=vdd}
N 1520 940 1500 940 {lab=vss}
C {devices/lab_pin.sym} 1500 940 0 0 {name=l96 sig_type=std_logic lab=vss}
C {dll_invm.sym} 0 1200 0 0 {name=xqa mu=4}
N -80 1200 -100 1200 {lab=addp}
C {devices/lab_pin.sym} -100 1200 0 0 {name=l97 sig_type=std_logic lab=addp}
N 80 1200 100 1200 {lab=addab}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l98 sig_type=std_logic lab=addab}
N -80 1220 -100 1220 {lab=vdd}
C {devices/lab_pin.sym} -100 1220 0 0 {name=l99 sig_type=std_logic lab=vdd}
N -80 1240 -100 1240 {lab=vss}
C {devices/lab_pin.sym} -100 1240 0 0 {name=l100 sig_type=std_logic lab=vss}
C {dll_invm.sym} 400 1200 0 0 {name=xqa2 mu=2}
N 320 1200 300 1200 {lab=addab}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l101 sig_type=std_logic lab=addab}
N 480 1200 500 1200 {lab=addaf}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l102 sig_type=std_logic lab=addaf}
N 320 1220 300 1220 {lab=vdd}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 320 1240 300 1240 {lab=vss}
C {devices/lab_pin.sym} 300 1240 0 0 {name=l104 sig_type=std_logic lab=vss}
C {dll_cpcell.sym} 800 1200 0 0 {name=xca mu=15}
N 720 1200 700 1200 {lab=addab}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l105 sig_type=std_logic lab=addab}
N 720 1220 700 1220 {lab=addaf}
C {devices/lab_pin.sym} 700 1220 0 0 {name=l106 sig_type=std_logic lab=addaf}
N 720 1240 700 1240 {lab=tlo}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l107 sig_type=std_logic lab=tlo}
N 720 1260 700 1260 {lab=thi}
C {devices/lab_pin.sym} 700 1260 0 0 {name=l108 sig_type=std_logic lab=thi}
N 720 1280 700 1280 {lab=vbp}
C {devices/lab_pin.sym} 700 1280 0 0 {name=l109 sig_type=std_logic lab=vbp}
N 720 1300 700 1300 {lab=vbn}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l110 sig_type=std_logic lab=vbn}
N 720 1320 700 1320 {lab=vctl}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l111 sig_type=std_logic lab=vctl}
N 720 1340 700 1340 {lab=vrep}
C {devices/lab_pin.sym} 700 1340 0 0 {name=l112 sig_type=std_logic lab=vrep}
N 720 1360 700 1360 {lab=vdd}
C {devices/lab_pin.sym} 700 1360 0 0 {name=l113 sig_type=std_logic lab=vdd}
N 720 1380 700 1380 {lab=vss}
C {devices/lab_pin.sym} 700 1380 0 0 {name=l114 sig_type=std_logic lab=vss}
C {dll_invm.sym} 1200 1200 0 0 {name=xip1 mu=2}
N 1120 1200 1100 1200 {lab=addq}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l115 sig_type=std_logic lab=addq}
N 1280 1200 1300 1200 {lab=addqb}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l116 sig_type=std_logic lab=addqb}
N 1120 1220 1100 1220 {lab=vdd}
C {devices/lab_pin.sym} 1100 1220 0 0 {name=l117 sig_type=std_logic lab=vdd}
N 1120 1240 1100 1240 {lab=vss}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l118 sig_type=std_logic lab=vss}
C {dll_invm.sym} 1600 1200 0 0 {name=xip2 mu=6}
N 1520 1200 1500 1200 {lab=addqb}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l119 sig_type=std_logic lab=addqb}
N 1680 1200 1700 1200 {lab=addqf}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l120 sig_type=std_logic lab=addqf}
N 1520 1220 1500 1220 {lab=vdd}
C {devices/lab_pin.sym} 1500 1220 0 0 {name=l121 sig_type=std_logic lab=vdd}
N 1520 1240 1500 1240 {lab=vss}
C {devices/lab_pin.sym} 1500 1240 0 0 {name=l122 sig_type=std_logic lab=vss}
C {dll_invm.sym} 0 1500 0 0 {name=xiac mu=12}
N -80 1500 -100 1500 {lab=addqf}
C {devices/lab_pin.sym} -100 1500 0 0 {name=l123 sig_type=std_logic lab=addqf}
N 80 1500 100 1500 {lab=addcb}
C {devices/lab_pin.sym} 100 1500 0 1 {name=l124 sig_type=std_logic lab=addcb}
N -80 1520 -100 1520 {lab=vdd}
C {devices/lab_pin.sym} -100 1520 0 0 {name=l125 sig_type=std_logic lab=vdd}
N -80 1540 -100 1540 {lab=vss}
C {devices/lab_pin.sym} -100 1540 0 0 {name=l126 sig_type=std_logic lab=vss}
C {dll_invm.sym} 400 1500 0 0 {name=xiac2 mu=3}
N 320 1500 300 1500 {lab=addcb}
C {devices/lab_pin.sym} 300 1500 0 0 {name=l127 sig_type=std_logic lab=addcb}
N 480 1500 500 1500 {lab=addcf}
C {devices/lab_pin.sym} 500 1500 0 1 {name=l128 sig_type=std_logic lab=addcf}
N 320 1520 300 1520 {lab=vdd}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l129 sig_type=std_logic lab=vdd}
N 320 1540 300 1540 {lab=vss}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l130 sig_type=std_logic lab=vss}
C {dll_cpcell.sym} 800 1500 0 0 {name=xc mu=45}
N 720 1500 700 1500 {lab=addcb}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l131 sig_type=std_logic lab=addcb}
N 720 1520 700 1520 {lab=addcf}
C {devices/lab_pin.sym} 700 1520 0 0 {name=l132 sig_type=std_logic lab=addcf}
N 720 1540 700 1540 {lab=tlo}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l133 sig_type=std_logic lab=tlo}
N 720 1560 700 1560 {lab=thi}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l134 sig_type=std_logic lab=thi}
N 720 1580 700 1580 {lab=vbp}
C {devices/lab_pin.sym} 700 1580 0 0 {name=l135 sig_type=std_logic lab=vbp}
N 720 1600 700 1600 {lab=vbn}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l136 sig_type=std_logic lab=vbn}
N 720 1620 700 1620 {lab=vctl}
C {devices/lab_pin.sym} 700 1620 0 0 {name=l137 sig_type=std_logic lab=vctl}
N 720 1640 700 1640 {lab=vrep}
C {devices/lab_pin.sym} 700 1640 0 0 {name=l138 sig_type=std_logic lab=vrep}
N 720 1660 700 1660 {lab=vdd}
C {devices/lab_pin.sym} 700 1660 0 0 {name=l139 sig_type=std_logic lab=vdd}
N 720 1680 700 1680 {lab=vss}
C {devices/lab_pin.sym} 700 1680 0 0 {name=l140 sig_type=std_logic lab=vss}
