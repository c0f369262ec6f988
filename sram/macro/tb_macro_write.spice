* tb_macro_write: row 5 written 0000, FFFF, 0000, then read. t_w1/t_w0 = clk rising (50 %) to the last of the 16 cells' q and qb crossing, for the 0->1 and 1->0 writes; t_write = the larger.
.include ../../build/netlist/sram16x16.spice
vdd vdd 0 {vdd}
xm clk csb web addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sram16x16
cl0 dout0 0 1e-14
cl1 dout1 0 1e-14
cl2 dout2 0 1e-14
cl3 dout3 0 1e-14
cl4 dout4 0 1e-14
cl5 dout5 0 1e-14
cl6 dout6 0 1e-14
cl7 dout7 0 1e-14
cl8 dout8 0 1e-14
cl9 dout9 0 1e-14
cl10 dout10 0 1e-14
cl11 dout11 0 1e-14
cl12 dout12 0 1e-14
cl13 dout13 0 1e-14
cl14 dout14 0 1e-14
cl15 dout15 0 1e-14
vclk clk 0 pwl(0.0000n '0*vdd' 4.9750n '0*vdd' 5.0250n '1*vdd' 9.9750n '1*vdd' 10.0250n '0*vdd' 14.9750n '0*vdd' 15.0250n '1*vdd' 19.9750n '1*vdd' 20.0250n '0*vdd' 24.9750n '0*vdd' 25.0250n '1*vdd' 29.9750n '1*vdd' 30.0250n '0*vdd' 34.9750n '0*vdd' 35.0250n '1*vdd' 39.9750n '1*vdd' 40.0250n '0*vdd' 44.9750n '0*vdd' 45.0250n '1*vdd' 49.9750n '1*vdd' 50.0250n '0*vdd')
vcsb csb 0 pwl(0.0000n '1*vdd' 0.0250n '1*vdd' 0.0750n '0*vdd' 5.9750n '0*vdd' 6.0250n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 15.9750n '0*vdd' 16.0250n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd' 25.9750n '0*vdd' 26.0250n '1*vdd' 30.0250n '1*vdd' 30.0750n '0*vdd' 35.9750n '0*vdd' 36.0250n '1*vdd')
vweb web 0 pwl(0.0000n '1*vdd' 0.0250n '1*vdd' 0.0750n '0*vdd' 30.0250n '0*vdd' 30.0750n '1*vdd')
va0 addr0 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd')
va1 addr1 0 pwl(0.0000n '0*vdd')
va2 addr2 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd')
va3 addr3 0 pwl(0.0000n '0*vdd')
vd0 din0 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd1 din1 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd2 din2 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd3 din3 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd4 din4 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd5 din5 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd6 din6 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd7 din7 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd8 din8 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd9 din9 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd10 din10 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd11 din11 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd12 din12 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd13 din13 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd14 din14 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd15 din15 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
.ic v(xm.xarr.q0_0)={0*vdd} v(xm.xarr.qb0_0)={1*vdd} v(xm.xarr.q0_1)={1*vdd} v(xm.xarr.qb0_1)={0*vdd} v(xm.xarr.q0_2)={0*vdd} v(xm.xarr.qb0_2)={1*vdd} v(xm.xarr.q0_3)={1*vdd} v(xm.xarr.qb0_3)={0*vdd} v(xm.xarr.q0_4)={0*vdd} v(xm.xarr.qb0_4)={1*vdd} v(xm.xarr.q0_5)={1*vdd} v(xm.xarr.qb0_5)={0*vdd} v(xm.xarr.q0_6)={0*vdd} v(xm.xarr.qb0_6)={1*vdd} v(xm.xarr.q0_7)={1*vdd} v(xm.xarr.qb0_7)={0*vdd} v(xm.xarr.q0_8)={0*vdd} v(xm.xarr.qb0_8)={1*vdd} v(xm.xarr.q0_9)={1*vdd} v(xm.xarr.qb0_9)={0*vdd} v(xm.xarr.q0_10)={0*vdd} v(xm.xarr.qb0_10)={1*vdd} v(xm.xarr.q0_11)={1*vdd} v(xm.xarr.qb0_11)={0*vdd} v(xm.xarr.q0_12)={0*vdd} v(xm.xarr.qb0_12)={1*vdd} v(xm.xarr.q0_13)={1*vdd} v(xm.xarr.qb0_13)={0*vdd} v(xm.xarr.q0_14)={0*vdd} v(xm.xarr.qb0_14)={1*vdd} v(xm.xarr.q0_15)={1*vdd} v(xm.xarr.qb0_15)={0*vdd}
.ic v(xm.xarr.q1_0)={1*vdd} v(xm.xarr.qb1_0)={0*vdd} v(xm.xarr.q1_1)={0*vdd} v(xm.xarr.qb1_1)={1*vdd} v(xm.xarr.q1_2)={1*vdd} v(xm.xarr.qb1_2)={0*vdd} v(xm.xarr.q1_3)={0*vdd} v(xm.xarr.qb1_3)={1*vdd} v(xm.xarr.q1_4)={1*vdd} v(xm.xarr.qb1_4)={0*vdd} v(xm.xarr.q1_5)={0*vdd} v(xm.xarr.qb1_5)={1*vdd} v(xm.xarr.q1_6)={1*vdd} v(xm.xarr.qb1_6)={0*vdd} v(xm.xarr.q1_7)={0*vdd} v(xm.xarr.qb1_7)={1*vdd} v(xm.xarr.q1_8)={1*vdd} v(xm.xarr.qb1_8)={0*vdd} v(xm.xarr.q1_9)={0*vdd} v(xm.xarr.qb1_9)={1*vdd} v(xm.xarr.q1_10)={1*vdd} v(xm.xarr.qb1_10)={0*vdd} v(xm.xarr.q1_11)={0*vdd} v(xm.xarr.qb1_11)={1*vdd} v(xm.xarr.q1_12)={1*vdd} v(xm.xarr.qb1_12)={0*vdd} v(xm.xarr.q1_13)={0*vdd} v(xm.xarr.qb1_13)={1*vdd} v(xm.xarr.q1_14)={1*vdd} v(xm.xarr.qb1_14)={0*vdd} v(xm.xarr.q1_15)={0*vdd} v(xm.xarr.qb1_15)={1*vdd}
.ic v(xm.xarr.q2_0)={0*vdd} v(xm.xarr.qb2_0)={1*vdd} v(xm.xarr.q2_1)={1*vdd} v(xm.xarr.qb2_1)={0*vdd} v(xm.xarr.q2_2)={0*vdd} v(xm.xarr.qb2_2)={1*vdd} v(xm.xarr.q2_3)={1*vdd} v(xm.xarr.qb2_3)={0*vdd} v(xm.xarr.q2_4)={0*vdd} v(xm.xarr.qb2_4)={1*vdd} v(xm.xarr.q2_5)={1*vdd} v(xm.xarr.qb2_5)={0*vdd} v(xm.xarr.q2_6)={0*vdd} v(xm.xarr.qb2_6)={1*vdd} v(xm.xarr.q2_7)={1*vdd} v(xm.xarr.qb2_7)={0*vdd} v(xm.xarr.q2_8)={0*vdd} v(xm.xarr.qb2_8)={1*vdd} v(xm.xarr.q2_9)={1*vdd} v(xm.xarr.qb2_9)={0*vdd} v(xm.xarr.q2_10)={0*vdd} v(xm.xarr.qb2_10)={1*vdd} v(xm.xarr.q2_11)={1*vdd} v(xm.xarr.qb2_11)={0*vdd} v(xm.xarr.q2_12)={0*vdd} v(xm.xarr.qb2_12)={1*vdd} v(xm.xarr.q2_13)={1*vdd} v(xm.xarr.qb2_13)={0*vdd} v(xm.xarr.q2_14)={0*vdd} v(xm.xarr.qb2_14)={1*vdd} v(xm.xarr.q2_15)={1*vdd} v(xm.xarr.qb2_15)={0*vdd}
.ic v(xm.xarr.q3_0)={1*vdd} v(xm.xarr.qb3_0)={0*vdd} v(xm.xarr.q3_1)={0*vdd} v(xm.xarr.qb3_1)={1*vdd} v(xm.xarr.q3_2)={1*vdd} v(xm.xarr.qb3_2)={0*vdd} v(xm.xarr.q3_3)={0*vdd} v(xm.xarr.qb3_3)={1*vdd} v(xm.xarr.q3_4)={1*vdd} v(xm.xarr.qb3_4)={0*vdd} v(xm.xarr.q3_5)={0*vdd} v(xm.xarr.qb3_5)={1*vdd} v(xm.xarr.q3_6)={1*vdd} v(xm.xarr.qb3_6)={0*vdd} v(xm.xarr.q3_7)={0*vdd} v(xm.xarr.qb3_7)={1*vdd} v(xm.xarr.q3_8)={1*vdd} v(xm.xarr.qb3_8)={0*vdd} v(xm.xarr.q3_9)={0*vdd} v(xm.xarr.qb3_9)={1*vdd} v(xm.xarr.q3_10)={1*vdd} v(xm.xarr.qb3_10)={0*vdd} v(xm.xarr.q3_11)={0*vdd} v(xm.xarr.qb3_11)={1*vdd} v(xm.xarr.q3_12)={1*vdd} v(xm.xarr.qb3_12)={0*vdd} v(xm.xarr.q3_13)={0*vdd} v(xm.xarr.qb3_13)={1*vdd} v(xm.xarr.q3_14)={1*vdd} v(xm.xarr.qb3_14)={0*vdd} v(xm.xarr.q3_15)={0*vdd} v(xm.xarr.qb3_15)={1*vdd}
.ic v(xm.xarr.q4_0)={0*vdd} v(xm.xarr.qb4_0)={1*vdd} v(xm.xarr.q4_1)={1*vdd} v(xm.xarr.qb4_1)={0*vdd} v(xm.xarr.q4_2)={0*vdd} v(xm.xarr.qb4_2)={1*vdd} v(xm.xarr.q4_3)={1*vdd} v(xm.xarr.qb4_3)={0*vdd} v(xm.xarr.q4_4)={0*vdd} v(xm.xarr.qb4_4)={1*vdd} v(xm.xarr.q4_5)={1*vdd} v(xm.xarr.qb4_5)={0*vdd} v(xm.xarr.q4_6)={0*vdd} v(xm.xarr.qb4_6)={1*vdd} v(xm.xarr.q4_7)={1*vdd} v(xm.xarr.qb4_7)={0*vdd} v(xm.xarr.q4_8)={0*vdd} v(xm.xarr.qb4_8)={1*vdd} v(xm.xarr.q4_9)={1*vdd} v(xm.xarr.qb4_9)={0*vdd} v(xm.xarr.q4_10)={0*vdd} v(xm.xarr.qb4_10)={1*vdd} v(xm.xarr.q4_11)={1*vdd} v(xm.xarr.qb4_11)={0*vdd} v(xm.xarr.q4_12)={0*vdd} v(xm.xarr.qb4_12)={1*vdd} v(xm.xarr.q4_13)={1*vdd} v(xm.xarr.qb4_13)={0*vdd} v(xm.xarr.q4_14)={0*vdd} v(xm.xarr.qb4_14)={1*vdd} v(xm.xarr.q4_15)={1*vdd} v(xm.xarr.qb4_15)={0*vdd}
.ic v(xm.xarr.q5_0)={1*vdd} v(xm.xarr.qb5_0)={0*vdd} v(xm.xarr.q5_1)={0*vdd} v(xm.xarr.qb5_1)={1*vdd} v(xm.xarr.q5_2)={1*vdd} v(xm.xarr.qb5_2)={0*vdd} v(xm.xarr.q5_3)={0*vdd} v(xm.xarr.qb5_3)={1*vdd} v(xm.xarr.q5_4)={1*vdd} v(xm.xarr.qb5_4)={0*vdd} v(xm.xarr.q5_5)={0*vdd} v(xm.xarr.qb5_5)={1*vdd} v(xm.xarr.q5_6)={1*vdd} v(xm.xarr.qb5_6)={0*vdd} v(xm.xarr.q5_7)={0*vdd} v(xm.xarr.qb5_7)={1*vdd} v(xm.xarr.q5_8)={1*vdd} v(xm.xarr.qb5_8)={0*vdd} v(xm.xarr.q5_9)={0*vdd} v(xm.xarr.qb5_9)={1*vdd} v(xm.xarr.q5_10)={1*vdd} v(xm.xarr.qb5_10)={0*vdd} v(xm.xarr.q5_11)={0*vdd} v(xm.xarr.qb5_11)={1*vdd} v(xm.xarr.q5_12)={1*vdd} v(xm.xarr.qb5_12)={0*vdd} v(xm.xarr.q5_13)={0*vdd} v(xm.xarr.qb5_13)={1*vdd} v(xm.xarr.q5_14)={1*vdd} v(xm.xarr.qb5_14)={0*vdd} v(xm.xarr.q5_15)={0*vdd} v(xm.xarr.qb5_15)={1*vdd}
.ic v(xm.xarr.q6_0)={0*vdd} v(xm.xarr.qb6_0)={1*vdd} v(xm.xarr.q6_1)={1*vdd} v(xm.xarr.qb6_1)={0*vdd} v(xm.xarr.q6_2)={0*vdd} v(xm.xarr.qb6_2)={1*vdd} v(xm.xarr.q6_3)={1*vdd} v(xm.xarr.qb6_3)={0*vdd} v(xm.xarr.q6_4)={0*vdd} v(xm.xarr.qb6_4)={1*vdd} v(xm.xarr.q6_5)={1*vdd} v(xm.xarr.qb6_5)={0*vdd} v(xm.xarr.q6_6)={0*vdd} v(xm.xarr.qb6_6)={1*vdd} v(xm.xarr.q6_7)={1*vdd} v(xm.xarr.qb6_7)={0*vdd} v(xm.xarr.q6_8)={0*vdd} v(xm.xarr.qb6_8)={1*vdd} v(xm.xarr.q6_9)={1*vdd} v(xm.xarr.qb6_9)={0*vdd} v(xm.xarr.q6_10)={0*vdd} v(xm.xarr.qb6_10)={1*vdd} v(xm.xarr.q6_11)={1*vdd} v(xm.xarr.qb6_11)={0*vdd} v(xm.xarr.q6_12)={0*vdd} v(xm.xarr.qb6_12)={1*vdd} v(xm.xarr.q6_13)={1*vdd} v(xm.xarr.qb6_13)={0*vdd} v(xm.xarr.q6_14)={0*vdd} v(xm.xarr.qb6_14)={1*vdd} v(xm.xarr.q6_15)={1*vdd} v(xm.xarr.qb6_15)={0*vdd}
.ic v(xm.xarr.q7_0)={1*vdd} v(xm.xarr.qb7_0)={0*vdd} v(xm.xarr.q7_1)={0*vdd} v(xm.xarr.qb7_1)={1*vdd} v(xm.xarr.q7_2)={1*vdd} v(xm.xarr.qb7_2)={0*vdd} v(xm.xarr.q7_3)={0*vdd} v(xm.xarr.qb7_3)={1*vdd} v(xm.xarr.q7_4)={1*vdd} v(xm.xarr.qb7_4)={0*vdd} v(xm.xarr.q7_5)={0*vdd} v(xm.xarr.qb7_5)={1*vdd} v(xm.xarr.q7_6)={1*vdd} v(xm.xarr.qb7_6)={0*vdd} v(xm.xarr.q7_7)={0*vdd} v(xm.xarr.qb7_7)={1*vdd} v(xm.xarr.q7_8)={1*vdd} v(xm.xarr.qb7_8)={0*vdd} v(xm.xarr.q7_9)={0*vdd} v(xm.xarr.qb7_9)={1*vdd} v(xm.xarr.q7_10)={1*vdd} v(xm.xarr.qb7_10)={0*vdd} v(xm.xarr.q7_11)={0*vdd} v(xm.xarr.qb7_11)={1*vdd} v(xm.xarr.q7_12)={1*vdd} v(xm.xarr.qb7_12)={0*vdd} v(xm.xarr.q7_13)={0*vdd} v(xm.xarr.qb7_13)={1*vdd} v(xm.xarr.q7_14)={1*vdd} v(xm.xarr.qb7_14)={0*vdd} v(xm.xarr.q7_15)={0*vdd} v(xm.xarr.qb7_15)={1*vdd}
.ic v(xm.xarr.q8_0)={0*vdd} v(xm.xarr.qb8_0)={1*vdd} v(xm.xarr.q8_1)={1*vdd} v(xm.xarr.qb8_1)={0*vdd} v(xm.xarr.q8_2)={0*vdd} v(xm.xarr.qb8_2)={1*vdd} v(xm.xarr.q8_3)={1*vdd} v(xm.xarr.qb8_3)={0*vdd} v(xm.xarr.q8_4)={0*vdd} v(xm.xarr.qb8_4)={1*vdd} v(xm.xarr.q8_5)={1*vdd} v(xm.xarr.qb8_5)={0*vdd} v(xm.xarr.q8_6)={0*vdd} v(xm.xarr.qb8_6)={1*vdd} v(xm.xarr.q8_7)={1*vdd} v(xm.xarr.qb8_7)={0*vdd} v(xm.xarr.q8_8)={0*vdd} v(xm.xarr.qb8_8)={1*vdd} v(xm.xarr.q8_9)={1*vdd} v(xm.xarr.qb8_9)={0*vdd} v(xm.xarr.q8_10)={0*vdd} v(xm.xarr.qb8_10)={1*vdd} v(xm.xarr.q8_11)={1*vdd} v(xm.xarr.qb8_11)={0*vdd} v(xm.xarr.q8_12)={0*vdd} v(xm.xarr.qb8_12)={1*vdd} v(xm.xarr.q8_13)={1*vdd} v(xm.xarr.qb8_13)={0*vdd} v(xm.xarr.q8_14)={0*vdd} v(xm.xarr.qb8_14)={1*vdd} v(xm.xarr.q8_15)={1*vdd} v(xm.xarr.qb8_15)={0*vdd}
.ic v(xm.xarr.q9_0)={1*vdd} v(xm.xarr.qb9_0)={0*vdd} v(xm.xarr.q9_1)={0*vdd} v(xm.xarr.qb9_1)={1*vdd} v(xm.xarr.q9_2)={1*vdd} v(xm.xarr.qb9_2)={0*vdd} v(xm.xarr.q9_3)={0*vdd} v(xm.xarr.qb9_3)={1*vdd} v(xm.xarr.q9_4)={1*vdd} v(xm.xarr.qb9_4)={0*vdd} v(xm.xarr.q9_5)={0*vdd} v(xm.xarr.qb9_5)={1*vdd} v(xm.xarr.q9_6)={1*vdd} v(xm.xarr.qb9_6)={0*vdd} v(xm.xarr.q9_7)={0*vdd} v(xm.xarr.qb9_7)={1*vdd} v(xm.xarr.q9_8)={1*vdd} v(xm.xarr.qb9_8)={0*vdd} v(xm.xarr.q9_9)={0*vdd} v(xm.xarr.qb9_9)={1*vdd} v(xm.xarr.q9_10)={1*vdd} v(xm.xarr.qb9_10)={0*vdd} v(xm.xarr.q9_11)={0*vdd} v(xm.xarr.qb9_11)={1*vdd} v(xm.xarr.q9_12)={1*vdd} v(xm.xarr.qb9_12)={0*vdd} v(xm.xarr.q9_13)={0*vdd} v(xm.xarr.qb9_13)={1*vdd} v(xm.xarr.q9_14)={1*vdd} v(xm.xarr.qb9_14)={0*vdd} v(xm.xarr.q9_15)={0*vdd} v(xm.xarr.qb9_15)={1*vdd}
.ic v(xm.xarr.q10_0)={0*vdd} v(xm.xarr.qb10_0)={1*vdd} v(xm.xarr.q10_1)={1*vdd} v(xm.xarr.qb10_1)={0*vdd} v(xm.xarr.q10_2)={0*vdd} v(xm.xarr.qb10_2)={1*vdd} v(xm.xarr.q10_3)={1*vdd} v(xm.xarr.qb10_3)={0*vdd} v(xm.xarr.q10_4)={0*vdd} v(xm.xarr.qb10_4)={1*vdd} v(xm.xarr.q10_5)={1*vdd} v(xm.xarr.qb10_5)={0*vdd} v(xm.xarr.q10_6)={0*vdd} v(xm.xarr.qb10_6)={1*vdd} v(xm.xarr.q10_7)={1*vdd} v(xm.xarr.qb10_7)={0*vdd} v(xm.xarr.q10_8)={0*vdd} v(xm.xarr.qb10_8)={1*vdd} v(xm.xarr.q10_9)={1*vdd} v(xm.xarr.qb10_9)={0*vdd} v(xm.xarr.q10_10)={0*vdd} v(xm.xarr.qb10_10)={1*vdd} v(xm.xarr.q10_11)={1*vdd} v(xm.xarr.qb10_11)={0*vdd} v(xm.xarr.q10_12)={0*vdd} v(xm.xarr.qb10_12)={1*vdd} v(xm.xarr.q10_13)={1*vdd} v(xm.xarr.qb10_13)={0*vdd} v(xm.xarr.q10_14)={0*vdd} v(xm.xarr.qb10_14)={1*vdd} v(xm.xarr.q10_15)={1*vdd} v(xm.xarr.qb10_15)={0*vdd}
.ic v(xm.xarr.q11_0)={1*vdd} v(xm.xarr.qb11_0)={0*vdd} v(xm.xarr.q11_1)={0*vdd} v(xm.xarr.qb11_1)={1*vdd} v(xm.xarr.q11_2)={1*vdd} v(xm.xarr.qb11_2)={0*vdd} v(xm.xarr.q11_3)={0*vdd} v(xm.xarr.qb11_3)={1*vdd} v(xm.xarr.q11_4)={1*vdd} v(xm.xarr.qb11_4)={0*vdd} v(xm.xarr.q11_5)={0*vdd} v(xm.xarr.qb11_5)={1*vdd} v(xm.xarr.q11_6)={1*vdd} v(xm.xarr.qb11_6)={0*vdd} v(xm.xarr.q11_7)={0*vdd} v(xm.xarr.qb11_7)={1*vdd} v(xm.xarr.q11_8)={1*vdd} v(xm.xarr.qb11_8)={0*vdd} v(xm.xarr.q11_9)={0*vdd} v(xm.xarr.qb11_9)={1*vdd} v(xm.xarr.q11_10)={1*vdd} v(xm.xarr.qb11_10)={0*vdd} v(xm.xarr.q11_11)={0*vdd} v(xm.xarr.qb11_11)={1*vdd} v(xm.xarr.q11_12)={1*vdd} v(xm.xarr.qb11_12)={0*vdd} v(xm.xarr.q11_13)={0*vdd} v(xm.xarr.qb11_13)={1*vdd} v(xm.xarr.q11_14)={1*vdd} v(xm.xarr.qb11_14)={0*vdd} v(xm.xarr.q11_15)={0*vdd} v(xm.xarr.qb11_15)={1*vdd}
.ic v(xm.xarr.q12_0)={0*vdd} v(xm.xarr.qb12_0)={1*vdd} v(xm.xarr.q12_1)={1*vdd} v(xm.xarr.qb12_1)={0*vdd} v(xm.xarr.q12_2)={0*vdd} v(xm.xarr.qb12_2)={1*vdd} v(xm.xarr.q12_3)={1*vdd} v(xm.xarr.qb12_3)={0*vdd} v(xm.xarr.q12_4)={0*vdd} v(xm.xarr.qb12_4)={1*vdd} v(xm.xarr.q12_5)={1*vdd} v(xm.xarr.qb12_5)={0*vdd} v(xm.xarr.q12_6)={0*vdd} v(xm.xarr.qb12_6)={1*vdd} v(xm.xarr.q12_7)={1*vdd} v(xm.xarr.qb12_7)={0*vdd} v(xm.xarr.q12_8)={0*vdd} v(xm.xarr.qb12_8)={1*vdd} v(xm.xarr.q12_9)={1*vdd} v(xm.xarr.qb12_9)={0*vdd} v(xm.xarr.q12_10)={0*vdd} v(xm.xarr.qb12_10)={1*vdd} v(xm.xarr.q12_11)={1*vdd} v(xm.xarr.qb12_11)={0*vdd} v(xm.xarr.q12_12)={0*vdd} v(xm.xarr.qb12_12)={1*vdd} v(xm.xarr.q12_13)={1*vdd} v(xm.xarr.qb12_13)={0*vdd} v(xm.xarr.q12_14)={0*vdd} v(xm.xarr.qb12_14)={1*vdd} v(xm.xarr.q12_15)={1*vdd} v(xm.xarr.qb12_15)={0*vdd}
.ic v(xm.xarr.q13_0)={1*vdd} v(xm.xarr.qb13_0)={0*vdd} v(xm.xarr.q13_1)={0*vdd} v(xm.xarr.qb13_1)={1*vdd} v(xm.xarr.q13_2)={1*vdd} v(xm.xarr.qb13_2)={0*vdd} v(xm.xarr.q13_3)={0*vdd} v(xm.xarr.qb13_3)={1*vdd} v(xm.xarr.q13_4)={1*vdd} v(xm.xarr.qb13_4)={0*vdd} v(xm.xarr.q13_5)={0*vdd} v(xm.xarr.qb13_5)={1*vdd} v(xm.xarr.q13_6)={1*vdd} v(xm.xarr.qb13_6)={0*vdd} v(xm.xarr.q13_7)={0*vdd} v(xm.xarr.qb13_7)={1*vdd} v(xm.xarr.q13_8)={1*vdd} v(xm.xarr.qb13_8)={0*vdd} v(xm.xarr.q13_9)={0*vdd} v(xm.xarr.qb13_9)={1*vdd} v(xm.xarr.q13_10)={1*vdd} v(xm.xarr.qb13_10)={0*vdd} v(xm.xarr.q13_11)={0*vdd} v(xm.xarr.qb13_11)={1*vdd} v(xm.xarr.q13_12)={1*vdd} v(xm.xarr.qb13_12)={0*vdd} v(xm.xarr.q13_13)={0*vdd} v(xm.xarr.qb13_13)={1*vdd} v(xm.xarr.q13_14)={1*vdd} v(xm.xarr.qb13_14)={0*vdd} v(xm.xarr.q13_15)={0*vdd} v(xm.xarr.qb13_15)={1*vdd}
.ic v(xm.xarr.q14_0)={0*vdd} v(xm.xarr.qb14_0)={1*vdd} v(xm.xarr.q14_1)={1*vdd} v(xm.xarr.qb14_1)={0*vdd} v(xm.xarr.q14_2)={0*vdd} v(xm.xarr.qb14_2)={1*vdd} v(xm.xarr.q14_3)={1*vdd} v(xm.xarr.qb14_3)={0*vdd} v(xm.xarr.q14_4)={0*vdd} v(xm.xarr.qb14_4)={1*vdd} v(xm.xarr.q14_5)={1*vdd} v(xm.xarr.qb14_5)={0*vdd} v(xm.xarr.q14_6)={0*vdd} v(xm.xarr.qb14_6)={1*vdd} v(xm.xarr.q14_7)={1*vdd} v(xm.xarr.qb14_7)={0*vdd} v(xm.xarr.q14_8)={0*vdd} v(xm.xarr.qb14_8)={1*vdd} v(xm.xarr.q14_9)={1*vdd} v(xm.xarr.qb14_9)={0*vdd} v(xm.xarr.q14_10)={0*vdd} v(xm.xarr.qb14_10)={1*vdd} v(xm.xarr.q14_11)={1*vdd} v(xm.xarr.qb14_11)={0*vdd} v(xm.xarr.q14_12)={0*vdd} v(xm.xarr.qb14_12)={1*vdd} v(xm.xarr.q14_13)={1*vdd} v(xm.xarr.qb14_13)={0*vdd} v(xm.xarr.q14_14)={0*vdd} v(xm.xarr.qb14_14)={1*vdd} v(xm.xarr.q14_15)={1*vdd} v(xm.xarr.qb14_15)={0*vdd}
.ic v(xm.xarr.q15_0)={1*vdd} v(xm.xarr.qb15_0)={0*vdd} v(xm.xarr.q15_1)={0*vdd} v(xm.xarr.qb15_1)={1*vdd} v(xm.xarr.q15_2)={1*vdd} v(xm.xarr.qb15_2)={0*vdd} v(xm.xarr.q15_3)={0*vdd} v(xm.xarr.qb15_3)={1*vdd} v(xm.xarr.q15_4)={1*vdd} v(xm.xarr.qb15_4)={0*vdd} v(xm.xarr.q15_5)={0*vdd} v(xm.xarr.qb15_5)={1*vdd} v(xm.xarr.q15_6)={1*vdd} v(xm.xarr.qb15_6)={0*vdd} v(xm.xarr.q15_7)={0*vdd} v(xm.xarr.qb15_7)={1*vdd} v(xm.xarr.q15_8)={1*vdd} v(xm.xarr.qb15_8)={0*vdd} v(xm.xarr.q15_9)={0*vdd} v(xm.xarr.qb15_9)={1*vdd} v(xm.xarr.q15_10)={1*vdd} v(xm.xarr.qb15_10)={0*vdd} v(xm.xarr.q15_11)={0*vdd} v(xm.xarr.qb15_11)={1*vdd} v(xm.xarr.q15_12)={1*vdd} v(xm.xarr.qb15_12)={0*vdd} v(xm.xarr.q15_13)={0*vdd} v(xm.xarr.qb15_13)={1*vdd} v(xm.xarr.q15_14)={1*vdd} v(xm.xarr.qb15_14)={0*vdd} v(xm.xarr.q15_15)={0*vdd} v(xm.xarr.qb15_15)={1*vdd}
.ic v(xm.xcol0.xol.q)=0 v(xm.xcol0.xol.qb)={vdd} v(xm.xcol1.xol.q)=0 v(xm.xcol1.xol.qb)={vdd} v(xm.xcol2.xol.q)=0 v(xm.xcol2.xol.qb)={vdd} v(xm.xcol3.xol.q)=0 v(xm.xcol3.xol.qb)={vdd} v(xm.xcol4.xol.q)=0 v(xm.xcol4.xol.qb)={vdd} v(xm.xcol5.xol.q)=0 v(xm.xcol5.xol.qb)={vdd} v(xm.xcol6.xol.q)=0 v(xm.xcol6.xol.qb)={vdd} v(xm.xcol7.xol.q)=0 v(xm.xcol7.xol.qb)={vdd} v(xm.xcol8.xol.q)=0 v(xm.xcol8.xol.qb)={vdd} v(xm.xcol9.xol.q)=0 v(xm.xcol9.xol.qb)={vdd} v(xm.xcol10.xol.q)=0 v(xm.xcol10.xol.qb)={vdd} v(xm.xcol11.xol.q)=0 v(xm.xcol11.xol.qb)={vdd} v(xm.xcol12.xol.q)=0 v(xm.xcol12.xol.qb)={vdd} v(xm.xcol13.xol.q)=0 v(xm.xcol13.xol.qb)={vdd} v(xm.xcol14.xol.q)=0 v(xm.xcol14.xol.qb)={vdd} v(xm.xcol15.xol.q)=0 v(xm.xcol15.xol.qb)={vdd}
.option method=gear reltol=2e-3 klu
.control
  save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xm.xarr.q5_0 xm.xarr.q5_1 xm.xarr.q5_2 xm.xarr.q5_3 xm.xarr.q5_4 xm.xarr.q5_5 xm.xarr.q5_6 xm.xarr.q5_7 xm.xarr.q5_8 xm.xarr.q5_9 xm.xarr.q5_10 xm.xarr.q5_11 xm.xarr.q5_12 xm.xarr.q5_13 xm.xarr.q5_14 xm.xarr.q5_15 xm.xarr.qb5_0 xm.xarr.qb5_1 xm.xarr.qb5_2 xm.xarr.qb5_3 xm.xarr.qb5_4 xm.xarr.qb5_5 xm.xarr.qb5_6 xm.xarr.qb5_7 xm.xarr.qb5_8 xm.xarr.qb5_9 xm.xarr.qb5_10 xm.xarr.qb5_11 xm.xarr.qb5_12 xm.xarr.qb5_13 xm.xarr.qb5_14 xm.xarr.qb5_15 vdd#branch
  tran 10p 45.0n 0 100p
  meas tran q_write integ i(vdd) from=23.0n to=33.0n
  let q_write_c = -q_write
  echo q_write = $&q_write_c
  meas tran w1_0 when v(xm.xarr.q5_0)=v(xm.xarr.qb5_0) cross=1 td=15.0n
  meas tran w1_1 when v(xm.xarr.q5_1)=v(xm.xarr.qb5_1) cross=1 td=15.0n
  meas tran w1_2 when v(xm.xarr.q5_2)=v(xm.xarr.qb5_2) cross=1 td=15.0n
  meas tran w1_3 when v(xm.xarr.q5_3)=v(xm.xarr.qb5_3) cross=1 td=15.0n
  meas tran w1_4 when v(xm.xarr.q5_4)=v(xm.xarr.qb5_4) cross=1 td=15.0n
  meas tran w1_5 when v(xm.xarr.q5_5)=v(xm.xarr.qb5_5) cross=1 td=15.0n
  meas tran w1_6 when v(xm.xarr.q5_6)=v(xm.xarr.qb5_6) cross=1 td=15.0n
  meas tran w1_7 when v(xm.xarr.q5_7)=v(xm.xarr.qb5_7) cross=1 td=15.0n
  meas tran w1_8 when v(xm.xarr.q5_8)=v(xm.xarr.qb5_8) cross=1 td=15.0n
  meas tran w1_9 when v(xm.xarr.q5_9)=v(xm.xarr.qb5_9) cross=1 td=15.0n
  meas tran w1_10 when v(xm.xarr.q5_10)=v(xm.xarr.qb5_10) cross=1 td=15.0n
  meas tran w1_11 when v(xm.xarr.q5_11)=v(xm.xarr.qb5_11) cross=1 td=15.0n
  meas tran w1_12 when v(xm.xarr.q5_12)=v(xm.xarr.qb5_12) cross=1 td=15.0n
  meas tran w1_13 when v(xm.xarr.q5_13)=v(xm.xarr.qb5_13) cross=1 td=15.0n
  meas tran w1_14 when v(xm.xarr.q5_14)=v(xm.xarr.qb5_14) cross=1 td=15.0n
  meas tran w1_15 when v(xm.xarr.q5_15)=v(xm.xarr.qb5_15) cross=1 td=15.0n
  let t_w1 = w1_0
  if w1_1 gt t_w1
    let t_w1 = w1_1
  end
  if w1_2 gt t_w1
    let t_w1 = w1_2
  end
  if w1_3 gt t_w1
    let t_w1 = w1_3
  end
  if w1_4 gt t_w1
    let t_w1 = w1_4
  end
  if w1_5 gt t_w1
    let t_w1 = w1_5
  end
  if w1_6 gt t_w1
    let t_w1 = w1_6
  end
  if w1_7 gt t_w1
    let t_w1 = w1_7
  end
  if w1_8 gt t_w1
    let t_w1 = w1_8
  end
  if w1_9 gt t_w1
    let t_w1 = w1_9
  end
  if w1_10 gt t_w1
    let t_w1 = w1_10
  end
  if w1_11 gt t_w1
    let t_w1 = w1_11
  end
  if w1_12 gt t_w1
    let t_w1 = w1_12
  end
  if w1_13 gt t_w1
    let t_w1 = w1_13
  end
  if w1_14 gt t_w1
    let t_w1 = w1_14
  end
  if w1_15 gt t_w1
    let t_w1 = w1_15
  end
  let t_w1 = t_w1 - 15.0e-9
  meas tran w0_0 when v(xm.xarr.q5_0)=v(xm.xarr.qb5_0) cross=1 td=25.0n
  meas tran w0_1 when v(xm.xarr.q5_1)=v(xm.xarr.qb5_1) cross=1 td=25.0n
  meas tran w0_2 when v(xm.xarr.q5_2)=v(xm.xarr.qb5_2) cross=1 td=25.0n
  meas tran w0_3 when v(xm.xarr.q5_3)=v(xm.xarr.qb5_3) cross=1 td=25.0n
  meas tran w0_4 when v(xm.xarr.q5_4)=v(xm.xarr.qb5_4) cross=1 td=25.0n
  meas tran w0_5 when v(xm.xarr.q5_5)=v(xm.xarr.qb5_5) cross=1 td=25.0n
  meas tran w0_6 when v(xm.xarr.q5_6)=v(xm.xarr.qb5_6) cross=1 td=25.0n
  meas tran w0_7 when v(xm.xarr.q5_7)=v(xm.xarr.qb5_7) cross=1 td=25.0n
  meas tran w0_8 when v(xm.xarr.q5_8)=v(xm.xarr.qb5_8) cross=1 td=25.0n
  meas tran w0_9 when v(xm.xarr.q5_9)=v(xm.xarr.qb5_9) cross=1 td=25.0n
  meas tran w0_10 when v(xm.xarr.q5_10)=v(xm.xarr.qb5_10) cross=1 td=25.0n
  meas tran w0_11 when v(xm.xarr.q5_11)=v(xm.xarr.qb5_11) cross=1 td=25.0n
  meas tran w0_12 when v(xm.xarr.q5_12)=v(xm.xarr.qb5_12) cross=1 td=25.0n
  meas tran w0_13 when v(xm.xarr.q5_13)=v(xm.xarr.qb5_13) cross=1 td=25.0n
  meas tran w0_14 when v(xm.xarr.q5_14)=v(xm.xarr.qb5_14) cross=1 td=25.0n
  meas tran w0_15 when v(xm.xarr.q5_15)=v(xm.xarr.qb5_15) cross=1 td=25.0n
  let t_w0 = w0_0
  if w0_1 gt t_w0
    let t_w0 = w0_1
  end
  if w0_2 gt t_w0
    let t_w0 = w0_2
  end
  if w0_3 gt t_w0
    let t_w0 = w0_3
  end
  if w0_4 gt t_w0
    let t_w0 = w0_4
  end
  if w0_5 gt t_w0
    let t_w0 = w0_5
  end
  if w0_6 gt t_w0
    let t_w0 = w0_6
  end
  if w0_7 gt t_w0
    let t_w0 = w0_7
  end
  if w0_8 gt t_w0
    let t_w0 = w0_8
  end
  if w0_9 gt t_w0
    let t_w0 = w0_9
  end
  if w0_10 gt t_w0
    let t_w0 = w0_10
  end
  if w0_11 gt t_w0
    let t_w0 = w0_11
  end
  if w0_12 gt t_w0
    let t_w0 = w0_12
  end
  if w0_13 gt t_w0
    let t_w0 = w0_13
  end
  if w0_14 gt t_w0
    let t_w0 = w0_14
  end
  if w0_15 gt t_w0
    let t_w0 = w0_15
  end
  let t_w0 = t_w0 - 25.0e-9
  meas tran r_0 find v(dout0) at=39.5n
  meas tran r_1 find v(dout1) at=39.5n
  meas tran r_2 find v(dout2) at=39.5n
  meas tran r_3 find v(dout3) at=39.5n
  meas tran r_4 find v(dout4) at=39.5n
  meas tran r_5 find v(dout5) at=39.5n
  meas tran r_6 find v(dout6) at=39.5n
  meas tran r_7 find v(dout7) at=39.5n
  meas tran r_8 find v(dout8) at=39.5n
  meas tran r_9 find v(dout9) at=39.5n
  meas tran r_10 find v(dout10) at=39.5n
  meas tran r_11 find v(dout11) at=39.5n
  meas tran r_12 find v(dout12) at=39.5n
  meas tran r_13 find v(dout13) at=39.5n
  meas tran r_14 find v(dout14) at=39.5n
  meas tran r_15 find v(dout15) at=39.5n
  let word = (r_0 gt vdd/2)*1 + (r_1 gt vdd/2)*2 + (r_2 gt vdd/2)*4 + (r_3 gt vdd/2)*8 + (r_4 gt vdd/2)*16 + (r_5 gt vdd/2)*32 + (r_6 gt vdd/2)*64 + (r_7 gt vdd/2)*128 + (r_8 gt vdd/2)*256 + (r_9 gt vdd/2)*512 + (r_10 gt vdd/2)*1024 + (r_11 gt vdd/2)*2048 + (r_12 gt vdd/2)*4096 + (r_13 gt vdd/2)*8192 + (r_14 gt vdd/2)*16384 + (r_15 gt vdd/2)*32768
  let t_write = t_w1
  if t_w0 gt t_write
    let t_write = t_w0
  end
  echo t_w1 = $&t_w1
  echo t_w0 = $&t_w0
  echo t_write = $&t_write
  echo word = $&word
.endc
.end
