v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outlatch: output latch: NAND SR latch set by the sense amplifier's outn falling (data 1), reset by outp falling (data 0), holds while both are high (SA reset); dout buffered} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=sp}
C {ipin.sym} -100 30 0 0 {name=p2 lab=sn}
C {opin.sym} -100 60 0 0 {name=p3 lab=dout}
C {iopin.sym} -100 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 120 0 0 {name=p5 lab=vss}
C {nand2.sym} 2200 0 0 0 {name=xs}
C {lab_pin.sym} 2120 10 0 1 {name=lxs_0_2120_10 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2280 30 0 0 {name=lxs_1_2280_30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 50 0 1 {name=lxs_2_2120_50 sig_type=std_logic lab=q}
C {lab_pin.sym} 2280 70 0 0 {name=lxs_3_2280_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 90 0 1 {name=lxs_4_2120_90 sig_type=std_logic lab=vss}
C {nand2.sym} 2200 200 0 0 {name=xr}
C {lab_pin.sym} 2120 210 0 1 {name=lxr_0_2120_210 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2280 230 0 0 {name=lxr_1_2280_230 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 250 0 1 {name=lxr_2_2120_250 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2280 270 0 0 {name=lxr_3_2280_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 290 0 1 {name=lxr_4_2120_290 sig_type=std_logic lab=vss}
C {inv_x2.sym} 2200 400 0 0 {name=xo}
C {lab_pin.sym} 2120 410 0 1 {name=lxo_0_2120_410 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2280 430 0 0 {name=lxo_1_2280_430 sig_type=std_logic lab=dout}
C {lab_pin.sym} 2120 450 0 1 {name=lxo_2_2120_450 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 470 0 0 {name=lxo_3_2280_470 sig_type=std_logic lab=vss}
