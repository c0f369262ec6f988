v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dll_pdlogic: Table-1 filter; add = p1first & !p2first & en, rmv = p2first & !p1first & en (1-1 and 0-0 give no action)} -200 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p0 lab=p1}
C {devices/ipin.sym} -200 20 0 0 {name=p1 lab=p2}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 60 0 1 {name=p3 lab=add}
C {devices/opin.sym} -200 80 0 1 {name=p4 lab=rmv}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p6 lab=vss}
C {dll_inv.sym} 0 0 0 0 {name=xi1}
N -80 0 -100 0 {lab=p1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=p1}
N 80 0 100 0 {lab=p1b}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=p1b}
N -80 20 -100 20 {lab=vdd}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -80 40 -100 40 {lab=vss}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {dll_inv.sym} 400 0 0 0 {name=xi2}
N 320 0 300 0 {lab=p2}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=p2}
N 480 0 500 0 {lab=p2b}
C {devices/lab_pin.sym} 500 0 0 1 {name=l6 sig_type=std_logic lab=p2b}
N 320 20 300 20 {lab=vdd}
C {devices/lab_pin.sym} 300 20 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 320 40 300 40 {lab=vss}
C {devices/lab_pin.sym} 300 40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {dll_and3.sym} 800 0 0 0 {name=xa}
N 720 0 700 0 {lab=p1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=p1}
N 720 20 700 20 {lab=p2b}
C {devices/lab_pin.sym} 700 20 0 0 {name=l10 sig_type=std_logic lab=p2b}
N 720 40 700 40 {lab=en}
C {devices/lab_pin.sym} 700 40 0 0 {name=l11 sig_type=std_logic lab=en}
N 880 0 900 0 {lab=add}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=add}
N 720 60 700 60 {lab=vdd}
C {devices/lab_pin.sym} 700 60 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 720 80 700 80 {lab=vss}
C {devices/lab_pin.sym} 700 80 0 0 {name=l14 sig_type=std_logic lab=vss}
C {dll_and3.sym} 1200 0 0 0 {name=xr}
N 1120 0 1100 0 {lab=p2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l15 sig_type=std_logic lab=p2}
N 1120 20 1100 20 {lab=p1b}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l16 sig_type=std_logic lab=p1b}
N 1120 40 1100 40 {lab=en}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l17 sig_type=std_logic lab=en}
N 1280 0 1300 0 {lab=rmv}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l18 sig_type=std_logic lab=rmv}
N 1120 60 1100 60 {lab=vdd}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 1120 80 1100 80 {lab=vss}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l20 sig_type=std_logic lab=vss}
