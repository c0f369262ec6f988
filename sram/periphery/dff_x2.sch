v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff_x2: positive-edge D flip-flop, q/qb drivers n 1.68/0.15: TG master (open while clk low) and slave (open while clk high), clocked-inverter keepers, local clock inverters; q = d at the last rising edge, qb = not q} 0 -160 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=d}
C {ipin.sym} -100 30 0 0 {name=p2 lab=clk}
C {opin.sym} -100 60 0 0 {name=p3 lab=q}
C {opin.sym} -100 90 0 0 {name=p4 lab=qb}
C {iopin.sym} -100 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -100 150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=xc1n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=lxc1n_220_70 sig_type=std_logic lab=cn}
C {lab_pin.sym} 220 130 0 1 {name=lxc1n_220_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=lxc1n_220_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=lxc1n_180_100 sig_type=std_logic lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=xc1p
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=lxc1p_520_130 sig_type=std_logic lab=cn}
C {lab_pin.sym} 520 70 0 1 {name=lxc1p_520_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=lxc1p_520_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=lxc1p_480_100 sig_type=std_logic lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=xc2n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=lxc2n_820_70 sig_type=std_logic lab=cp}
C {lab_pin.sym} 820 130 0 1 {name=lxc2n_820_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=lxc2n_820_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=lxc2n_780_100 sig_type=std_logic lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=xc2p
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 130 0 1 {name=lxc2p_1120_130 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1120 70 0 1 {name=lxc2p_1120_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=lxc2p_1120_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=lxc2p_1080_100 sig_type=std_logic lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=xt1n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 70 0 1 {name=lxt1n_1420_70 sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 130 0 1 {name=lxt1n_1420_130 sig_type=std_logic lab=d}
C {lab_pin.sym} 1420 100 0 1 {name=lxt1n_1420_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=lxt1n_1380_100 sig_type=std_logic lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=xt1p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 130 0 1 {name=lxt1p_1720_130 sig_type=std_logic lab=m}
C {lab_pin.sym} 1720 70 0 1 {name=lxt1p_1720_70 sig_type=std_logic lab=d}
C {lab_pin.sym} 1720 100 0 1 {name=lxt1p_1720_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=lxt1p_1680_100 sig_type=std_logic lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=xi1n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 70 0 1 {name=lxi1n_2020_70 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2020 130 0 1 {name=lxi1n_2020_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=lxi1n_2020_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=lxi1n_1980_100 sig_type=std_logic lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=xi1p
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 130 0 1 {name=lxi1p_2320_130 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2320 70 0 1 {name=lxi1p_2320_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 100 0 1 {name=lxi1p_2320_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 100 0 0 {name=lxi1p_2280_100 sig_type=std_logic lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=xf1n1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 70 0 1 {name=lxf1n1_2620_70 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2620 130 0 1 {name=lxf1n1_2620_130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 100 0 1 {name=lxf1n1_2620_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 100 0 0 {name=lxf1n1_2580_100 sig_type=std_logic lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=xf1n2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 70 0 1 {name=lxf1n2_2920_70 sig_type=std_logic lab=m}
C {lab_pin.sym} 2920 130 0 1 {name=lxf1n2_2920_130 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2920 100 0 1 {name=lxf1n2_2920_100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 100 0 0 {name=lxf1n2_2880_100 sig_type=std_logic lab=cp}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=xf1p1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 130 0 1 {name=lxf1p1_3220_130 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 3220 70 0 1 {name=lxf1p1_3220_70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 100 0 1 {name=lxf1p1_3220_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 100 0 0 {name=lxf1p1_3180_100 sig_type=std_logic lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=xf1p2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 130 0 1 {name=lxf1p2_3520_130 sig_type=std_logic lab=m}
C {lab_pin.sym} 3520 70 0 1 {name=lxf1p2_3520_70 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 3520 100 0 1 {name=lxf1p2_3520_100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 100 0 0 {name=lxf1p2_3480_100 sig_type=std_logic lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=xt2n
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=lxt2n_220_270 sig_type=std_logic lab=s}
C {lab_pin.sym} 220 330 0 1 {name=lxt2n_220_330 sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 300 0 1 {name=lxt2n_220_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=lxt2n_180_300 sig_type=std_logic lab=cp}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=xt2p
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 330 0 1 {name=lxt2p_520_330 sig_type=std_logic lab=s}
C {lab_pin.sym} 520 270 0 1 {name=lxt2p_520_270 sig_type=std_logic lab=mb}
C {lab_pin.sym} 520 300 0 1 {name=lxt2p_520_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=lxt2p_480_300 sig_type=std_logic lab=cn}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=xi2n
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=lxi2n_820_270 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 330 0 1 {name=lxi2n_820_330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=lxi2n_820_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=lxi2n_780_300 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=xi2p
W=3.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 330 0 1 {name=lxi2p_1120_330 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 270 0 1 {name=lxi2p_1120_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=lxi2p_1120_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=lxi2p_1080_300 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=xf2n1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 1 {name=lxf2n1_1420_270 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 1420 330 0 1 {name=lxf2n1_1420_330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=lxf2n1_1420_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=lxf2n1_1380_300 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=xf2n2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 270 0 1 {name=lxf2n2_1720_270 sig_type=std_logic lab=s}
C {lab_pin.sym} 1720 330 0 1 {name=lxf2n2_1720_330 sig_type=std_logic lab=f2n}
C {lab_pin.sym} 1720 300 0 1 {name=lxf2n2_1720_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=lxf2n2_1680_300 sig_type=std_logic lab=cn}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=xf2p1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 330 0 1 {name=lxf2p1_2020_330 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 2020 270 0 1 {name=lxf2p1_2020_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=lxf2p1_2020_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=lxf2p1_1980_300 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=xf2p2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2320 330 0 1 {name=lxf2p2_2320_330 sig_type=std_logic lab=s}
C {lab_pin.sym} 2320 270 0 1 {name=lxf2p2_2320_270 sig_type=std_logic lab=f2p}
C {lab_pin.sym} 2320 300 0 1 {name=lxf2p2_2320_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 300 0 0 {name=lxf2p2_2280_300 sig_type=std_logic lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=xi3n
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 270 0 1 {name=lxi3n_2620_270 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 330 0 1 {name=lxi3n_2620_330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=lxi3n_2620_300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 300 0 0 {name=lxi3n_2580_300 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 2900 300 0 0 {name=xi3p
W=3.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2920 330 0 1 {name=lxi3p_2920_330 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2920 270 0 1 {name=lxi3p_2920_270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 300 0 1 {name=lxi3p_2920_300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 300 0 0 {name=lxi3p_2880_300 sig_type=std_logic lab=q}
