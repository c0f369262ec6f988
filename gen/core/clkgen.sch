v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen: ck_in -> div2 -> buffer dcell -> tap0 (half rate: every tap edge a clock event);} -400 -300 0 0 0.3 0.3 {}
T {ckgen: ckb rises at the divider's slave events (tap0's, one dcell earlier), ck at its master events} -400 -340 0 0 0.3 0.3 {}
T {(T/2 later) after 1 buffer dcell(s): CK_BUFFERS in gen/core/mksch.py places them} -400 -380 0 0 0.3 0.3 {}
T {against the stages' TFF clocks. Supplies: vdda divider and tap0 buffer, vddc ck/ckb generation} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ck_in}
C {ipin.sym} -400 40 0 0 {name=p1 lab=vbn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 120 0 0 {name=p3 lab=tap0_p}
C {opin.sym} -400 160 0 0 {name=p4 lab=tap0_n}
C {opin.sym} -400 200 0 0 {name=p5 lab=ck}
C {opin.sym} -400 240 0 0 {name=p6 lab=ckb}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vddc}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {div2.sym} 0 50 0 0 {name=xdiv}
C {lab_pin.sym} -80 60 0 1 {name=l_xdiv_-80_10 lab=ck_in}
C {lab_pin.sym} 80 60 0 0 {name=l_xdiv_80_10 lab=dv_p}
C {lab_pin.sym} 80 80 0 0 {name=l_xdiv_80_30 lab=dv_n}
C {lab_pin.sym} 80 100 0 0 {name=l_xdiv_80_50 lab=dm_p}
C {lab_pin.sym} 80 120 0 0 {name=l_xdiv_80_70 lab=dm_n}
C {lab_pin.sym} -80 80 0 1 {name=l_xdiv_-80_30 lab=vbn}
C {lab_pin.sym} -80 100 0 1 {name=l_xdiv_-80_50 lab=vbp}
C {lab_pin.sym} 80 140 0 0 {name=l_xdiv_80_90 lab=vdda}
C {lab_pin.sym} 80 160 0 0 {name=l_xdiv_80_110 lab=vss}
C {dcell.sym} 0 270 0 0 {name=xcb}
C {lab_pin.sym} -80 280 0 1 {name=l_xcb_-80_10 lab=dv_p}
C {lab_pin.sym} -80 300 0 1 {name=l_xcb_-80_30 lab=dv_n}
C {lab_pin.sym} 80 280 0 0 {name=l_xcb_80_10 lab=tap0_p}
C {lab_pin.sym} 80 300 0 0 {name=l_xcb_80_30 lab=tap0_n}
C {lab_pin.sym} -80 320 0 1 {name=l_xcb_-80_50 lab=vbn}
C {lab_pin.sym} -80 340 0 1 {name=l_xcb_-80_70 lab=vbp}
C {lab_pin.sym} 80 320 0 0 {name=l_xcb_80_50 lab=vdda}
C {lab_pin.sym} 80 340 0 0 {name=l_xcb_80_70 lab=vss}
C {ckgen.sym} 0 450 0 0 {name=xck}
C {lab_pin.sym} -80 460 0 1 {name=l_xck_-80_10 lab=dv_p}
C {lab_pin.sym} -80 480 0 1 {name=l_xck_-80_30 lab=dv_n}
C {lab_pin.sym} -80 500 0 1 {name=l_xck_-80_50 lab=dm1_p}
C {lab_pin.sym} -80 520 0 1 {name=l_xck_-80_70 lab=dm1_n}
C {lab_pin.sym} 80 460 0 0 {name=l_xck_80_10 lab=ck}
C {lab_pin.sym} 80 480 0 0 {name=l_xck_80_30 lab=ckb}
C {lab_pin.sym} 80 500 0 0 {name=l_xck_80_50 lab=vddc}
C {lab_pin.sym} 80 520 0 0 {name=l_xck_80_70 lab=vss}
C {dcell.sym} 0 630 0 0 {name=xcdb0}
C {lab_pin.sym} -80 640 0 1 {name=l_xcdb0_-80_10 lab=dm_p}
C {lab_pin.sym} -80 660 0 1 {name=l_xcdb0_-80_30 lab=dm_n}
C {lab_pin.sym} 80 640 0 0 {name=l_xcdb0_80_10 lab=dm1_p}
C {lab_pin.sym} 80 660 0 0 {name=l_xcdb0_80_30 lab=dm1_n}
C {lab_pin.sym} -80 680 0 1 {name=l_xcdb0_-80_50 lab=vbn}
C {lab_pin.sym} -80 700 0 1 {name=l_xcdb0_-80_70 lab=vbp}
C {lab_pin.sym} 80 680 0 0 {name=l_xcdb0_80_50 lab=vddc}
C {lab_pin.sym} 80 700 0 0 {name=l_xcdb0_80_70 lab=vss}
