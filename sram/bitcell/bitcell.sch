v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell: 6T SRAM cell, two cross-coupled sram_half (half a drives q onto bl, half b drives qb onto blb)} 0 -120 0 0 0.3 0.3 {}
C {sram_half.sym} 200 0 0 0 {name=xa}
C {lab_pin.sym} 120 10 0 1 {name=l_xa_in sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 30 0 0 {name=l_xa_out sig_type=std_logic lab=q}
C {lab_pin.sym} 120 50 0 1 {name=l_xa_bl sig_type=std_logic lab=bl}
C {lab_pin.sym} 280 70 0 0 {name=l_xa_wl sig_type=std_logic lab=wl}
C {lab_pin.sym} 120 90 0 1 {name=l_xa_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 110 0 0 {name=l_xa_vss sig_type=std_logic lab=vss}
C {sram_half.sym} 500 0 0 0 {name=xb}
C {lab_pin.sym} 420 10 0 1 {name=l_xb_in sig_type=std_logic lab=q}
C {lab_pin.sym} 580 30 0 0 {name=l_xb_out sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 50 0 1 {name=l_xb_bl sig_type=std_logic lab=blb}
C {lab_pin.sym} 580 70 0 0 {name=l_xb_wl sig_type=std_logic lab=wl}
C {lab_pin.sym} 420 90 0 1 {name=l_xb_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 110 0 0 {name=l_xb_vss sig_type=std_logic lab=vss}
C {iopin.sym} -100 0 0 0 {name=p1 lab=q}
C {iopin.sym} -100 30 0 0 {name=p2 lab=qb}
C {iopin.sym} -100 60 0 0 {name=p3 lab=bl}
C {iopin.sym} -100 90 0 0 {name=p4 lab=blb}
C {ipin.sym} -100 120 0 0 {name=p5 lab=wl}
C {iopin.sym} -100 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 180 0 0 {name=p7 lab=vss}
