v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_stage: clock element (2 dcells, cin -> cout); a tap buffer (3 dcells, xcb0..2) and the l2f make the TFF clock;} -400 -300 0 0 0.3 0.3 {}
T {t = gen_en and bit} -400 -340 0 0 0.3 0.3 {}
T {(nor of enb and tinb = not bit); the TFF's q/qb select the XOR; data element = XOR + dcell (ain -> aout)} -400 -380 0 0 0.3 0.3 {}
T {supplies: vdda delay cells and XOR, vddc l2f, enable gate and TFF} -400 -420 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=cin_p}
C {ipin.sym} -400 40 0 0 {name=p1 lab=cin_n}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ain_p}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ain_n}
C {ipin.sym} -400 160 0 0 {name=p4 lab=tinb}
C {ipin.sym} -400 200 0 0 {name=p5 lab=enb}
C {ipin.sym} -400 240 0 0 {name=p6 lab=vbnc}
C {ipin.sym} -400 280 0 0 {name=p7 lab=vbnx}
C {ipin.sym} -400 320 0 0 {name=p8 lab=vctl}
C {opin.sym} -400 360 0 0 {name=p9 lab=cout_p}
C {opin.sym} -400 400 0 0 {name=p10 lab=cout_n}
C {opin.sym} -400 440 0 0 {name=p11 lab=aout_p}
C {opin.sym} -400 480 0 0 {name=p12 lab=aout_n}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vddc}
C {iopin.sym} -400 600 0 0 {name=p15 lab=vss}
C {dcell.sym} 0 50 0 0 {name=xc1}
C {lab_pin.sym} -80 60 0 1 {name=l_xc1_-80_10 lab=cin_p}
C {lab_pin.sym} -80 80 0 1 {name=l_xc1_-80_30 lab=cin_n}
C {lab_pin.sym} -80 100 0 1 {name=l_xc1_-80_50 lab=vbnc}
C {lab_pin.sym} -80 120 0 1 {name=l_xc1_-80_70 lab=vctl}
C {lab_pin.sym} 80 60 0 0 {name=l_xc1_80_10 lab=m_p}
C {lab_pin.sym} 80 80 0 0 {name=l_xc1_80_30 lab=m_n}
C {lab_pin.sym} 80 100 0 0 {name=l_xc1_80_50 lab=vdda}
C {lab_pin.sym} 80 120 0 0 {name=l_xc1_80_70 lab=vss}
C {dcell.sym} 0 230 0 0 {name=xc2}
C {lab_pin.sym} -80 240 0 1 {name=l_xc2_-80_10 lab=m_p}
C {lab_pin.sym} -80 260 0 1 {name=l_xc2_-80_30 lab=m_n}
C {lab_pin.sym} -80 280 0 1 {name=l_xc2_-80_50 lab=vbnc}
C {lab_pin.sym} -80 300 0 1 {name=l_xc2_-80_70 lab=vctl}
C {lab_pin.sym} 80 240 0 0 {name=l_xc2_80_10 lab=cout_p}
C {lab_pin.sym} 80 260 0 0 {name=l_xc2_80_30 lab=cout_n}
C {lab_pin.sym} 80 280 0 0 {name=l_xc2_80_50 lab=vdda}
C {lab_pin.sym} 80 300 0 0 {name=l_xc2_80_70 lab=vss}
C {dcell.sym} 0 410 0 0 {name=xcb0}
C {lab_pin.sym} -80 420 0 1 {name=l_xcb0_-80_10 lab=cin_p}
C {lab_pin.sym} -80 440 0 1 {name=l_xcb0_-80_30 lab=cin_n}
C {lab_pin.sym} -80 460 0 1 {name=l_xcb0_-80_50 lab=vbnc}
C {lab_pin.sym} -80 480 0 1 {name=l_xcb0_-80_70 lab=vctl}
C {lab_pin.sym} 80 420 0 0 {name=l_xcb0_80_10 lab=b_p}
C {lab_pin.sym} 80 440 0 0 {name=l_xcb0_80_30 lab=b_n}
C {lab_pin.sym} 80 460 0 0 {name=l_xcb0_80_50 lab=vdda}
C {lab_pin.sym} 80 480 0 0 {name=l_xcb0_80_70 lab=vss}
C {dcell.sym} 0 590 0 0 {name=xcb1}
C {lab_pin.sym} -80 600 0 1 {name=l_xcb1_-80_10 lab=cin_p}
C {lab_pin.sym} -80 620 0 1 {name=l_xcb1_-80_30 lab=cin_n}
C {lab_pin.sym} -80 640 0 1 {name=l_xcb1_-80_50 lab=vbnc}
C {lab_pin.sym} -80 660 0 1 {name=l_xcb1_-80_70 lab=vctl}
C {lab_pin.sym} 80 600 0 0 {name=l_xcb1_80_10 lab=b_p}
C {lab_pin.sym} 80 620 0 0 {name=l_xcb1_80_30 lab=b_n}
C {lab_pin.sym} 80 640 0 0 {name=l_xcb1_80_50 lab=vdda}
C {lab_pin.sym} 80 660 0 0 {name=l_xcb1_80_70 lab=vss}
C {dcell.sym} 0 770 0 0 {name=xcb2}
C {lab_pin.sym} -80 780 0 1 {name=l_xcb2_-80_10 lab=cin_p}
C {lab_pin.sym} -80 800 0 1 {name=l_xcb2_-80_30 lab=cin_n}
C {lab_pin.sym} -80 820 0 1 {name=l_xcb2_-80_50 lab=vbnc}
C {lab_pin.sym} -80 840 0 1 {name=l_xcb2_-80_70 lab=vctl}
C {lab_pin.sym} 80 780 0 0 {name=l_xcb2_80_10 lab=b_p}
C {lab_pin.sym} 80 800 0 0 {name=l_xcb2_80_30 lab=b_n}
C {lab_pin.sym} 80 820 0 0 {name=l_xcb2_80_50 lab=vdda}
C {lab_pin.sym} 80 840 0 0 {name=l_xcb2_80_70 lab=vss}
C {l2f.sym} 0 950 0 0 {name=xl}
C {lab_pin.sym} -80 960 0 1 {name=l_xl_-80_10 lab=b_p}
C {lab_pin.sym} -80 980 0 1 {name=l_xl_-80_30 lab=b_n}
C {lab_pin.sym} -80 1000 0 1 {name=l_xl_-80_50 lab=ck}
C {lab_pin.sym} -80 1020 0 1 {name=l_xl_-80_70 lab=vddc}
C {lab_pin.sym} -80 1040 0 1 {name=l_xl_-80_90 lab=vss}
C {nor2.sym} 0 1150 0 0 {name=xg}
C {lab_pin.sym} -80 1160 0 1 {name=l_xg_-80_10 lab=enb}
C {lab_pin.sym} -80 1180 0 1 {name=l_xg_-80_30 lab=tinb}
C {lab_pin.sym} 80 1160 0 0 {name=l_xg_80_10 lab=t}
C {lab_pin.sym} 80 1180 0 0 {name=l_xg_80_30 lab=vddc}
C {lab_pin.sym} 80 1200 0 0 {name=l_xg_80_50 lab=vss}
C {tff.sym} 0 1310 0 0 {name=xt}
C {lab_pin.sym} -80 1320 0 1 {name=l_xt_-80_10 lab=t}
C {lab_pin.sym} -80 1340 0 1 {name=l_xt_-80_30 lab=ck}
C {lab_pin.sym} -80 1360 0 1 {name=l_xt_-80_50 lab=q}
C {lab_pin.sym} -80 1380 0 1 {name=l_xt_-80_70 lab=qb}
C {lab_pin.sym} -80 1400 0 1 {name=l_xt_-80_90 lab=vddc}
C {lab_pin.sym} -80 1420 0 1 {name=l_xt_-80_110 lab=vss}
C {xor.sym} 0 1530 0 0 {name=xx}
C {lab_pin.sym} -80 1540 0 1 {name=l_xx_-80_10 lab=ain_p}
C {lab_pin.sym} -80 1560 0 1 {name=l_xx_-80_30 lab=ain_n}
C {lab_pin.sym} -80 1580 0 1 {name=l_xx_-80_50 lab=q}
C {lab_pin.sym} -80 1600 0 1 {name=l_xx_-80_70 lab=qb}
C {lab_pin.sym} -80 1620 0 1 {name=l_xx_-80_90 lab=vbnx}
C {lab_pin.sym} -80 1640 0 1 {name=l_xx_-80_110 lab=vctl}
C {lab_pin.sym} 80 1540 0 0 {name=l_xx_80_10 lab=x_p}
C {lab_pin.sym} 80 1560 0 0 {name=l_xx_80_30 lab=x_n}
C {lab_pin.sym} 80 1580 0 0 {name=l_xx_80_50 lab=vdda}
C {lab_pin.sym} 80 1600 0 0 {name=l_xx_80_70 lab=vss}
C {dcell.sym} 0 1750 0 0 {name=xd}
C {lab_pin.sym} -80 1760 0 1 {name=l_xd_-80_10 lab=x_p}
C {lab_pin.sym} -80 1780 0 1 {name=l_xd_-80_30 lab=x_n}
C {lab_pin.sym} -80 1800 0 1 {name=l_xd_-80_50 lab=vbnx}
C {lab_pin.sym} -80 1820 0 1 {name=l_xd_-80_70 lab=vctl}
C {lab_pin.sym} 80 1760 0 0 {name=l_xd_80_10 lab=aout_p}
C {lab_pin.sym} 80 1780 0 0 {name=l_xd_80_30 lab=aout_n}
C {lab_pin.sym} 80 1800 0 0 {name=l_xd_80_50 lab=vdda}
C {lab_pin.sym} 80 1820 0 0 {name=l_xd_80_70 lab=vss}
