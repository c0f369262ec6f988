* tb_macro_read: write ~X, X, ~X (X = 5555) at rows 4, 5, 6, which start as their complement (every write flips all 16 cells); read row 4 then row 5. t_access = clk rising (50 %) to the last dout bit crossing vdd/2; dv_min = smallest |bl - blb| over the 16 columns when se crosses vdd/2; word4/word5 = words read; t_w1/t_w0 = clk rising (50 %) to the last cell of rows 4 and 5 going 0->1 / 1->0 whose q and qb cross; t_write = the larger.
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
vclk clk 0 pwl(0.0000n '0*vdd' 4.9750n '0*vdd' 5.0250n '1*vdd' 9.9750n '1*vdd' 10.0250n '0*vdd' 14.9750n '0*vdd' 15.0250n '1*vdd' 19.9750n '1*vdd' 20.0250n '0*vdd' 24.9750n '0*vdd' 25.0250n '1*vdd' 29.9750n '1*vdd' 30.0250n '0*vdd' 34.9750n '0*vdd' 35.0250n '1*vdd' 39.9750n '1*vdd' 40.0250n '0*vdd' 44.9750n '0*vdd' 45.0250n '1*vdd' 49.9750n '1*vdd' 50.0250n '0*vdd' 54.9750n '0*vdd' 55.0250n '1*vdd' 59.9750n '1*vdd' 60.0250n '0*vdd')
vcsb csb 0 pwl(0.0000n '1*vdd' 0.0250n '1*vdd' 0.0750n '0*vdd' 5.9750n '0*vdd' 6.0250n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 15.9750n '0*vdd' 16.0250n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd' 25.9750n '0*vdd' 26.0250n '1*vdd' 30.0250n '1*vdd' 30.0750n '0*vdd' 35.9750n '0*vdd' 36.0250n '1*vdd' 40.0250n '1*vdd' 40.0750n '0*vdd' 45.9750n '0*vdd' 46.0250n '1*vdd')
vweb web 0 pwl(0.0000n '1*vdd' 0.0250n '1*vdd' 0.0750n '0*vdd' 30.0250n '0*vdd' 30.0750n '1*vdd')
va0 addr0 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd' 40.0250n '0*vdd' 40.0750n '1*vdd')
va1 addr1 0 pwl(0.0000n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd' 30.0250n '1*vdd' 30.0750n '0*vdd')
va2 addr2 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd')
va3 addr3 0 pwl(0.0000n '0*vdd')
vd0 din0 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd1 din1 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd2 din2 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd3 din3 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd4 din4 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd5 din5 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd6 din6 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd7 din7 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd8 din8 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd9 din9 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd10 din10 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd11 din11 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd12 din12 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd13 din13 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
vd14 din14 0 pwl(0.0000n '0*vdd' 10.0250n '0*vdd' 10.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd')
vd15 din15 0 pwl(0.0000n '0*vdd' 0.0250n '0*vdd' 0.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd')
.ic v(xm.xarr.q0_0)={0*vdd} v(xm.xarr.qb0_0)={1*vdd} v(xm.xarr.q0_1)={1*vdd} v(xm.xarr.qb0_1)={0*vdd} v(xm.xarr.q0_2)={0*vdd} v(xm.xarr.qb0_2)={1*vdd} v(xm.xarr.q0_3)={1*vdd} v(xm.xarr.qb0_3)={0*vdd} v(xm.xarr.q0_4)={0*vdd} v(xm.xarr.qb0_4)={1*vdd} v(xm.xarr.q0_5)={1*vdd} v(xm.xarr.qb0_5)={0*vdd} v(xm.xarr.q0_6)={0*vdd} v(xm.xarr.qb0_6)={1*vdd} v(xm.xarr.q0_7)={1*vdd} v(xm.xarr.qb0_7)={0*vdd} v(xm.xarr.q0_8)={0*vdd} v(xm.xarr.qb0_8)={1*vdd} v(xm.xarr.q0_9)={1*vdd} v(xm.xarr.qb0_9)={0*vdd} v(xm.xarr.q0_10)={0*vdd} v(xm.xarr.qb0_10)={1*vdd} v(xm.xarr.q0_11)={1*vdd} v(xm.xarr.qb0_11)={0*vdd} v(xm.xarr.q0_12)={0*vdd} v(xm.xarr.qb0_12)={1*vdd} v(xm.xarr.q0_13)={1*vdd} v(xm.xarr.qb0_13)={0*vdd} v(xm.xarr.q0_14)={0*vdd} v(xm.xarr.qb0_14)={1*vdd} v(xm.xarr.q0_15)={1*vdd} v(xm.xarr.qb0_15)={0*vdd}
.ic v(xm.xarr.q1_0)={1*vdd} v(xm.xarr.qb1_0)={0*vdd} v(xm.xarr.q1_1)={0*vdd} v(xm.xarr.qb1_1)={1*vdd} v(xm.xarr.q1_2)={1*vdd} v(xm.xarr.qb1_2)={0*vdd} v(xm.xarr.q1_3)={0*vdd} v(xm.xarr.qb1_3)={1*vdd} v(xm.xarr.q1_4)={1*vdd} v(xm.xarr.qb1_4)={0*vdd} v(xm.xarr.q1_5)={0*vdd} v(xm.xarr.qb1_5)={1*vdd} v(xm.xarr.q1_6)={1*vdd} v(xm.xarr.qb1_6)={0*vdd} v(xm.xarr.q1_7)={0*vdd} v(xm.xarr.qb1_7)={1*vdd} v(xm.xarr.q1_8)={1*vdd} v(xm.xarr.qb1_8)={0*vdd} v(xm.xarr.q1_9)={0*vdd} v(xm.xarr.qb1_9)={1*vdd} v(xm.xarr.q1_10)={1*vdd} v(xm.xarr.qb1_10)={0*vdd} v(xm.xarr.q1_11)={0*vdd} v(xm.xarr.qb1_11)={1*vdd} v(xm.xarr.q1_12)={1*vdd} v(xm.xarr.qb1_12)={0*vdd} v(xm.xarr.q1_13)={0*vdd} v(xm.xarr.qb1_13)={1*vdd} v(xm.xarr.q1_14)={1*vdd} v(xm.xarr.qb1_14)={0*vdd} v(xm.xarr.q1_15)={0*vdd} v(xm.xarr.qb1_15)={1*vdd}
.ic v(xm.xarr.q2_0)={0*vdd} v(xm.xarr.qb2_0)={1*vdd} v(xm.xarr.q2_1)={1*vdd} v(xm.xarr.qb2_1)={0*vdd} v(xm.xarr.q2_2)={0*vdd} v(xm.xarr.qb2_2)={1*vdd} v(xm.xarr.q2_3)={1*vdd} v(xm.xarr.qb2_3)={0*vdd} v(xm.xarr.q2_4)={0*vdd} v(xm.xarr.qb2_4)={1*vdd} v(xm.xarr.q2_5)={1*vdd} v(xm.xarr.qb2_5)={0*vdd} v(xm.xarr.q2_6)={0*vdd} v(xm.xarr.qb2_6)={1*vdd} v(xm.xarr.q2_7)={1*vdd} v(xm.xarr.qb2_7)={0*vdd} v(xm.xarr.q2_8)={0*vdd} v(xm.xarr.qb2_8)={1*vdd} v(xm.xarr.q2_9)={1*vdd} v(xm.xarr.qb2_9)={0*vdd} v(xm.xarr.q2_10)={0*vdd} v(xm.xarr.qb2_10)={1*vdd} v(xm.xarr.q2_11)={1*vdd} v(xm.xarr.qb2_11)={0*vdd} v(xm.xarr.q2_12)={0*vdd} v(xm.xarr.qb2_12)={1*vdd} v(xm.xarr.q2_13)={1*vdd} v(xm.xarr.qb2_13)={0*vdd} v(xm.xarr.q2_14)={0*vdd} v(xm.xarr.qb2_14)={1*vdd} v(xm.xarr.q2_15)={1*vdd} v(xm.xarr.qb2_15)={0*vdd}
.ic v(xm.xarr.q3_0)={1*vdd} v(xm.xarr.qb3_0)={0*vdd} v(xm.xarr.q3_1)={0*vdd} v(xm.xarr.qb3_1)={1*vdd} v(xm.xarr.q3_2)={1*vdd} v(xm.xarr.qb3_2)={0*vdd} v(xm.xarr.q3_3)={0*vdd} v(xm.xarr.qb3_3)={1*vdd} v(xm.xarr.q3_4)={1*vdd} v(xm.xarr.qb3_4)={0*vdd} v(xm.xarr.q3_5)={0*vdd} v(xm.xarr.qb3_5)={1*vdd} v(xm.xarr.q3_6)={1*vdd} v(xm.xarr.qb3_6)={0*vdd} v(xm.xarr.q3_7)={0*vdd} v(xm.xarr.qb3_7)={1*vdd} v(xm.xarr.q3_8)={1*vdd} v(xm.xarr.qb3_8)={0*vdd} v(xm.xarr.q3_9)={0*vdd} v(xm.xarr.qb3_9)={1*vdd} v(xm.xarr.q3_10)={1*vdd} v(xm.xarr.qb3_10)={0*vdd} v(xm.xarr.q3_11)={0*vdd} v(xm.xarr.qb3_11)={1*vdd} v(xm.xarr.q3_12)={1*vdd} v(xm.xarr.qb3_12)={0*vdd} v(xm.xarr.q3_13)={0*vdd} v(xm.xarr.qb3_13)={1*vdd} v(xm.xarr.q3_14)={1*vdd} v(xm.xarr.qb3_14)={0*vdd} v(xm.xarr.q3_15)={0*vdd} v(xm.xarr.qb3_15)={1*vdd}
.ic v(xm.xarr.q4_0)={1*vdd} v(xm.xarr.qb4_0)={0*vdd} v(xm.xarr.q4_1)={0*vdd} v(xm.xarr.qb4_1)={1*vdd} v(xm.xarr.q4_2)={1*vdd} v(xm.xarr.qb4_2)={0*vdd} v(xm.xarr.q4_3)={0*vdd} v(xm.xarr.qb4_3)={1*vdd} v(xm.xarr.q4_4)={1*vdd} v(xm.xarr.qb4_4)={0*vdd} v(xm.xarr.q4_5)={0*vdd} v(xm.xarr.qb4_5)={1*vdd} v(xm.xarr.q4_6)={1*vdd} v(xm.xarr.qb4_6)={0*vdd} v(xm.xarr.q4_7)={0*vdd} v(xm.xarr.qb4_7)={1*vdd} v(xm.xarr.q4_8)={1*vdd} v(xm.xarr.qb4_8)={0*vdd} v(xm.xarr.q4_9)={0*vdd} v(xm.xarr.qb4_9)={1*vdd} v(xm.xarr.q4_10)={1*vdd} v(xm.xarr.qb4_10)={0*vdd} v(xm.xarr.q4_11)={0*vdd} v(xm.xarr.qb4_11)={1*vdd} v(xm.xarr.q4_12)={1*vdd} v(xm.xarr.qb4_12)={0*vdd} v(xm.xarr.q4_13)={0*vdd} v(xm.xarr.qb4_13)={1*vdd} v(xm.xarr.q4_14)={1*vdd} v(xm.xarr.qb4_14)={0*vdd} v(xm.xarr.q4_15)={0*vdd} v(xm.xarr.qb4_15)={1*vdd}
.ic v(xm.xarr.q5_0)={0*vdd} v(xm.xarr.qb5_0)={1*vdd} v(xm.xarr.q5_1)={1*vdd} v(xm.xarr.qb5_1)={0*vdd} v(xm.xarr.q5_2)={0*vdd} v(xm.xarr.qb5_2)={1*vdd} v(xm.xarr.q5_3)={1*vdd} v(xm.xarr.qb5_3)={0*vdd} v(xm.xarr.q5_4)={0*vdd} v(xm.xarr.qb5_4)={1*vdd} v(xm.xarr.q5_5)={1*vdd} v(xm.xarr.qb5_5)={0*vdd} v(xm.xarr.q5_6)={0*vdd} v(xm.xarr.qb5_6)={1*vdd} v(xm.xarr.q5_7)={1*vdd} v(xm.xarr.qb5_7)={0*vdd} v(xm.xarr.q5_8)={0*vdd} v(xm.xarr.qb5_8)={1*vdd} v(xm.xarr.q5_9)={1*vdd} v(xm.xarr.qb5_9)={0*vdd} v(xm.xarr.q5_10)={0*vdd} v(xm.xarr.qb5_10)={1*vdd} v(xm.xarr.q5_11)={1*vdd} v(xm.xarr.qb5_11)={0*vdd} v(xm.xarr.q5_12)={0*vdd} v(xm.xarr.qb5_12)={1*vdd} v(xm.xarr.q5_13)={1*vdd} v(xm.xarr.qb5_13)={0*vdd} v(xm.xarr.q5_14)={0*vdd} v(xm.xarr.qb5_14)={1*vdd} v(xm.xarr.q5_15)={1*vdd} v(xm.xarr.qb5_15)={0*vdd}
.ic v(xm.xarr.q6_0)={1*vdd} v(xm.xarr.qb6_0)={0*vdd} v(xm.xarr.q6_1)={0*vdd} v(xm.xarr.qb6_1)={1*vdd} v(xm.xarr.q6_2)={1*vdd} v(xm.xarr.qb6_2)={0*vdd} v(xm.xarr.q6_3)={0*vdd} v(xm.xarr.qb6_3)={1*vdd} v(xm.xarr.q6_4)={1*vdd} v(xm.xarr.qb6_4)={0*vdd} v(xm.xarr.q6_5)={0*vdd} v(xm.xarr.qb6_5)={1*vdd} v(xm.xarr.q6_6)={1*vdd} v(xm.xarr.qb6_6)={0*vdd} v(xm.xarr.q6_7)={0*vdd} v(xm.xarr.qb6_7)={1*vdd} v(xm.xarr.q6_8)={1*vdd} v(xm.xarr.qb6_8)={0*vdd} v(xm.xarr.q6_9)={0*vdd} v(xm.xarr.qb6_9)={1*vdd} v(xm.xarr.q6_10)={1*vdd} v(xm.xarr.qb6_10)={0*vdd} v(xm.xarr.q6_11)={0*vdd} v(xm.xarr.qb6_11)={1*vdd} v(xm.xarr.q6_12)={1*vdd} v(xm.xarr.qb6_12)={0*vdd} v(xm.xarr.q6_13)={0*vdd} v(xm.xarr.qb6_13)={1*vdd} v(xm.xarr.q6_14)={1*vdd} v(xm.xarr.qb6_14)={0*vdd} v(xm.xarr.q6_15)={0*vdd} v(xm.xarr.qb6_15)={1*vdd}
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
  save clk xm.se xm.wl5 xm.rbl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xm.bl0 xm.bl1 xm.bl2 xm.bl3 xm.bl4 xm.bl5 xm.bl6 xm.bl7 xm.bl8 xm.bl9 xm.bl10 xm.bl11 xm.bl12 xm.bl13 xm.bl14 xm.bl15 xm.blb0 xm.blb1 xm.blb2 xm.blb3 xm.blb4 xm.blb5 xm.blb6 xm.blb7 xm.blb8 xm.blb9 xm.blb10 xm.blb11 xm.blb12 xm.blb13 xm.blb14 xm.blb15 xm.xarr.q4_0 xm.xarr.q4_1 xm.xarr.q4_2 xm.xarr.q4_3 xm.xarr.q4_4 xm.xarr.q4_5 xm.xarr.q4_6 xm.xarr.q4_7 xm.xarr.q4_8 xm.xarr.q4_9 xm.xarr.q4_10 xm.xarr.q4_11 xm.xarr.q4_12 xm.xarr.q4_13 xm.xarr.q4_14 xm.xarr.q4_15 xm.xarr.qb4_0 xm.xarr.qb4_1 xm.xarr.qb4_2 xm.xarr.qb4_3 xm.xarr.qb4_4 xm.xarr.qb4_5 xm.xarr.qb4_6 xm.xarr.qb4_7 xm.xarr.qb4_8 xm.xarr.qb4_9 xm.xarr.qb4_10 xm.xarr.qb4_11 xm.xarr.qb4_12 xm.xarr.qb4_13 xm.xarr.qb4_14 xm.xarr.qb4_15 xm.xarr.q5_0 xm.xarr.q5_1 xm.xarr.q5_2 xm.xarr.q5_3 xm.xarr.q5_4 xm.xarr.q5_5 xm.xarr.q5_6 xm.xarr.q5_7 xm.xarr.q5_8 xm.xarr.q5_9 xm.xarr.q5_10 xm.xarr.q5_11 xm.xarr.q5_12 xm.xarr.q5_13 xm.xarr.q5_14 xm.xarr.q5_15 xm.xarr.qb5_0 xm.xarr.qb5_1 xm.xarr.qb5_2 xm.xarr.qb5_3 xm.xarr.qb5_4 xm.xarr.qb5_5 xm.xarr.qb5_6 xm.xarr.qb5_7 xm.xarr.qb5_8 xm.xarr.qb5_9 xm.xarr.qb5_10 xm.xarr.qb5_11 xm.xarr.qb5_12 xm.xarr.qb5_13 xm.xarr.qb5_14 xm.xarr.qb5_15 vdd#branch
  tran 10p 55.0n 0 100p
  meas tran q_read integ i(vdd) from=43.0n to=53.0n
  let q_read_c = -q_read
  echo q_read = $&q_read_c
  meas tran ileak_q avg i(vdd) from=2n to=4.8n
  let ileak = -ileak_q
  echo ileak = $&ileak
  meas tran tse when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran td0 when v(dout0)='vdd/2' cross=1 td=45.0n
  let dbl0 = abs(v(xm.bl0)-v(xm.blb0))
  meas tran b0 find dbl0 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_0 find v(dout0) at=44.8n
  meas tran r5_0 find v(dout0) at=49.5n
  meas tran td1 when v(dout1)='vdd/2' cross=1 td=45.0n
  let dbl1 = abs(v(xm.bl1)-v(xm.blb1))
  meas tran b1 find dbl1 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_1 find v(dout1) at=44.8n
  meas tran r5_1 find v(dout1) at=49.5n
  meas tran td2 when v(dout2)='vdd/2' cross=1 td=45.0n
  let dbl2 = abs(v(xm.bl2)-v(xm.blb2))
  meas tran b2 find dbl2 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_2 find v(dout2) at=44.8n
  meas tran r5_2 find v(dout2) at=49.5n
  meas tran td3 when v(dout3)='vdd/2' cross=1 td=45.0n
  let dbl3 = abs(v(xm.bl3)-v(xm.blb3))
  meas tran b3 find dbl3 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_3 find v(dout3) at=44.8n
  meas tran r5_3 find v(dout3) at=49.5n
  meas tran td4 when v(dout4)='vdd/2' cross=1 td=45.0n
  let dbl4 = abs(v(xm.bl4)-v(xm.blb4))
  meas tran b4 find dbl4 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_4 find v(dout4) at=44.8n
  meas tran r5_4 find v(dout4) at=49.5n
  meas tran td5 when v(dout5)='vdd/2' cross=1 td=45.0n
  let dbl5 = abs(v(xm.bl5)-v(xm.blb5))
  meas tran b5 find dbl5 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_5 find v(dout5) at=44.8n
  meas tran r5_5 find v(dout5) at=49.5n
  meas tran td6 when v(dout6)='vdd/2' cross=1 td=45.0n
  let dbl6 = abs(v(xm.bl6)-v(xm.blb6))
  meas tran b6 find dbl6 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_6 find v(dout6) at=44.8n
  meas tran r5_6 find v(dout6) at=49.5n
  meas tran td7 when v(dout7)='vdd/2' cross=1 td=45.0n
  let dbl7 = abs(v(xm.bl7)-v(xm.blb7))
  meas tran b7 find dbl7 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_7 find v(dout7) at=44.8n
  meas tran r5_7 find v(dout7) at=49.5n
  meas tran td8 when v(dout8)='vdd/2' cross=1 td=45.0n
  let dbl8 = abs(v(xm.bl8)-v(xm.blb8))
  meas tran b8 find dbl8 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_8 find v(dout8) at=44.8n
  meas tran r5_8 find v(dout8) at=49.5n
  meas tran td9 when v(dout9)='vdd/2' cross=1 td=45.0n
  let dbl9 = abs(v(xm.bl9)-v(xm.blb9))
  meas tran b9 find dbl9 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_9 find v(dout9) at=44.8n
  meas tran r5_9 find v(dout9) at=49.5n
  meas tran td10 when v(dout10)='vdd/2' cross=1 td=45.0n
  let dbl10 = abs(v(xm.bl10)-v(xm.blb10))
  meas tran b10 find dbl10 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_10 find v(dout10) at=44.8n
  meas tran r5_10 find v(dout10) at=49.5n
  meas tran td11 when v(dout11)='vdd/2' cross=1 td=45.0n
  let dbl11 = abs(v(xm.bl11)-v(xm.blb11))
  meas tran b11 find dbl11 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_11 find v(dout11) at=44.8n
  meas tran r5_11 find v(dout11) at=49.5n
  meas tran td12 when v(dout12)='vdd/2' cross=1 td=45.0n
  let dbl12 = abs(v(xm.bl12)-v(xm.blb12))
  meas tran b12 find dbl12 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_12 find v(dout12) at=44.8n
  meas tran r5_12 find v(dout12) at=49.5n
  meas tran td13 when v(dout13)='vdd/2' cross=1 td=45.0n
  let dbl13 = abs(v(xm.bl13)-v(xm.blb13))
  meas tran b13 find dbl13 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_13 find v(dout13) at=44.8n
  meas tran r5_13 find v(dout13) at=49.5n
  meas tran td14 when v(dout14)='vdd/2' cross=1 td=45.0n
  let dbl14 = abs(v(xm.bl14)-v(xm.blb14))
  meas tran b14 find dbl14 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_14 find v(dout14) at=44.8n
  meas tran r5_14 find v(dout14) at=49.5n
  meas tran td15 when v(dout15)='vdd/2' cross=1 td=45.0n
  let dbl15 = abs(v(xm.bl15)-v(xm.blb15))
  meas tran b15 find dbl15 when v(xm.se)='vdd/2' rise=1 td=45.0n
  meas tran r4_15 find v(dout15) at=44.8n
  meas tran r5_15 find v(dout15) at=49.5n
  let tmax = td0
  if td1 gt tmax
    let tmax = td1
  end
  if td2 gt tmax
    let tmax = td2
  end
  if td3 gt tmax
    let tmax = td3
  end
  if td4 gt tmax
    let tmax = td4
  end
  if td5 gt tmax
    let tmax = td5
  end
  if td6 gt tmax
    let tmax = td6
  end
  if td7 gt tmax
    let tmax = td7
  end
  if td8 gt tmax
    let tmax = td8
  end
  if td9 gt tmax
    let tmax = td9
  end
  if td10 gt tmax
    let tmax = td10
  end
  if td11 gt tmax
    let tmax = td11
  end
  if td12 gt tmax
    let tmax = td12
  end
  if td13 gt tmax
    let tmax = td13
  end
  if td14 gt tmax
    let tmax = td14
  end
  if td15 gt tmax
    let tmax = td15
  end
  let dvmin = b0
  if b1 lt dvmin
    let dvmin = b1
  end
  if b2 lt dvmin
    let dvmin = b2
  end
  if b3 lt dvmin
    let dvmin = b3
  end
  if b4 lt dvmin
    let dvmin = b4
  end
  if b5 lt dvmin
    let dvmin = b5
  end
  if b6 lt dvmin
    let dvmin = b6
  end
  if b7 lt dvmin
    let dvmin = b7
  end
  if b8 lt dvmin
    let dvmin = b8
  end
  if b9 lt dvmin
    let dvmin = b9
  end
  if b10 lt dvmin
    let dvmin = b10
  end
  if b11 lt dvmin
    let dvmin = b11
  end
  if b12 lt dvmin
    let dvmin = b12
  end
  if b13 lt dvmin
    let dvmin = b13
  end
  if b14 lt dvmin
    let dvmin = b14
  end
  if b15 lt dvmin
    let dvmin = b15
  end
  let t_access = tmax - 45.0e-9
  let t_se = tse - 45.0e-9
  let word4 = (r4_0 gt vdd/2)*1 + (r4_1 gt vdd/2)*2 + (r4_2 gt vdd/2)*4 + (r4_3 gt vdd/2)*8 + (r4_4 gt vdd/2)*16 + (r4_5 gt vdd/2)*32 + (r4_6 gt vdd/2)*64 + (r4_7 gt vdd/2)*128 + (r4_8 gt vdd/2)*256 + (r4_9 gt vdd/2)*512 + (r4_10 gt vdd/2)*1024 + (r4_11 gt vdd/2)*2048 + (r4_12 gt vdd/2)*4096 + (r4_13 gt vdd/2)*8192 + (r4_14 gt vdd/2)*16384 + (r4_15 gt vdd/2)*32768
  let word5 = (r5_0 gt vdd/2)*1 + (r5_1 gt vdd/2)*2 + (r5_2 gt vdd/2)*4 + (r5_3 gt vdd/2)*8 + (r5_4 gt vdd/2)*16 + (r5_5 gt vdd/2)*32 + (r5_6 gt vdd/2)*64 + (r5_7 gt vdd/2)*128 + (r5_8 gt vdd/2)*256 + (r5_9 gt vdd/2)*512 + (r5_10 gt vdd/2)*1024 + (r5_11 gt vdd/2)*2048 + (r5_12 gt vdd/2)*4096 + (r5_13 gt vdd/2)*8192 + (r5_14 gt vdd/2)*16384 + (r5_15 gt vdd/2)*32768
  meas tran w4_0_at when v(xm.xarr.q4_0)=v(xm.xarr.qb4_0) cross=1 td=5.0n
  let w4_0 = w4_0_at - 5.0e-9
  meas tran w4_1_at when v(xm.xarr.q4_1)=v(xm.xarr.qb4_1) cross=1 td=5.0n
  let w4_1 = w4_1_at - 5.0e-9
  meas tran w4_2_at when v(xm.xarr.q4_2)=v(xm.xarr.qb4_2) cross=1 td=5.0n
  let w4_2 = w4_2_at - 5.0e-9
  meas tran w4_3_at when v(xm.xarr.q4_3)=v(xm.xarr.qb4_3) cross=1 td=5.0n
  let w4_3 = w4_3_at - 5.0e-9
  meas tran w4_4_at when v(xm.xarr.q4_4)=v(xm.xarr.qb4_4) cross=1 td=5.0n
  let w4_4 = w4_4_at - 5.0e-9
  meas tran w4_5_at when v(xm.xarr.q4_5)=v(xm.xarr.qb4_5) cross=1 td=5.0n
  let w4_5 = w4_5_at - 5.0e-9
  meas tran w4_6_at when v(xm.xarr.q4_6)=v(xm.xarr.qb4_6) cross=1 td=5.0n
  let w4_6 = w4_6_at - 5.0e-9
  meas tran w4_7_at when v(xm.xarr.q4_7)=v(xm.xarr.qb4_7) cross=1 td=5.0n
  let w4_7 = w4_7_at - 5.0e-9
  meas tran w4_8_at when v(xm.xarr.q4_8)=v(xm.xarr.qb4_8) cross=1 td=5.0n
  let w4_8 = w4_8_at - 5.0e-9
  meas tran w4_9_at when v(xm.xarr.q4_9)=v(xm.xarr.qb4_9) cross=1 td=5.0n
  let w4_9 = w4_9_at - 5.0e-9
  meas tran w4_10_at when v(xm.xarr.q4_10)=v(xm.xarr.qb4_10) cross=1 td=5.0n
  let w4_10 = w4_10_at - 5.0e-9
  meas tran w4_11_at when v(xm.xarr.q4_11)=v(xm.xarr.qb4_11) cross=1 td=5.0n
  let w4_11 = w4_11_at - 5.0e-9
  meas tran w4_12_at when v(xm.xarr.q4_12)=v(xm.xarr.qb4_12) cross=1 td=5.0n
  let w4_12 = w4_12_at - 5.0e-9
  meas tran w4_13_at when v(xm.xarr.q4_13)=v(xm.xarr.qb4_13) cross=1 td=5.0n
  let w4_13 = w4_13_at - 5.0e-9
  meas tran w4_14_at when v(xm.xarr.q4_14)=v(xm.xarr.qb4_14) cross=1 td=5.0n
  let w4_14 = w4_14_at - 5.0e-9
  meas tran w4_15_at when v(xm.xarr.q4_15)=v(xm.xarr.qb4_15) cross=1 td=5.0n
  let w4_15 = w4_15_at - 5.0e-9
  meas tran w5_0_at when v(xm.xarr.q5_0)=v(xm.xarr.qb5_0) cross=1 td=15.0n
  let w5_0 = w5_0_at - 15.0e-9
  meas tran w5_1_at when v(xm.xarr.q5_1)=v(xm.xarr.qb5_1) cross=1 td=15.0n
  let w5_1 = w5_1_at - 15.0e-9
  meas tran w5_2_at when v(xm.xarr.q5_2)=v(xm.xarr.qb5_2) cross=1 td=15.0n
  let w5_2 = w5_2_at - 15.0e-9
  meas tran w5_3_at when v(xm.xarr.q5_3)=v(xm.xarr.qb5_3) cross=1 td=15.0n
  let w5_3 = w5_3_at - 15.0e-9
  meas tran w5_4_at when v(xm.xarr.q5_4)=v(xm.xarr.qb5_4) cross=1 td=15.0n
  let w5_4 = w5_4_at - 15.0e-9
  meas tran w5_5_at when v(xm.xarr.q5_5)=v(xm.xarr.qb5_5) cross=1 td=15.0n
  let w5_5 = w5_5_at - 15.0e-9
  meas tran w5_6_at when v(xm.xarr.q5_6)=v(xm.xarr.qb5_6) cross=1 td=15.0n
  let w5_6 = w5_6_at - 15.0e-9
  meas tran w5_7_at when v(xm.xarr.q5_7)=v(xm.xarr.qb5_7) cross=1 td=15.0n
  let w5_7 = w5_7_at - 15.0e-9
  meas tran w5_8_at when v(xm.xarr.q5_8)=v(xm.xarr.qb5_8) cross=1 td=15.0n
  let w5_8 = w5_8_at - 15.0e-9
  meas tran w5_9_at when v(xm.xarr.q5_9)=v(xm.xarr.qb5_9) cross=1 td=15.0n
  let w5_9 = w5_9_at - 15.0e-9
  meas tran w5_10_at when v(xm.xarr.q5_10)=v(xm.xarr.qb5_10) cross=1 td=15.0n
  let w5_10 = w5_10_at - 15.0e-9
  meas tran w5_11_at when v(xm.xarr.q5_11)=v(xm.xarr.qb5_11) cross=1 td=15.0n
  let w5_11 = w5_11_at - 15.0e-9
  meas tran w5_12_at when v(xm.xarr.q5_12)=v(xm.xarr.qb5_12) cross=1 td=15.0n
  let w5_12 = w5_12_at - 15.0e-9
  meas tran w5_13_at when v(xm.xarr.q5_13)=v(xm.xarr.qb5_13) cross=1 td=15.0n
  let w5_13 = w5_13_at - 15.0e-9
  meas tran w5_14_at when v(xm.xarr.q5_14)=v(xm.xarr.qb5_14) cross=1 td=15.0n
  let w5_14 = w5_14_at - 15.0e-9
  meas tran w5_15_at when v(xm.xarr.q5_15)=v(xm.xarr.qb5_15) cross=1 td=15.0n
  let w5_15 = w5_15_at - 15.0e-9
  let t_w1 = w4_1
  if w4_3 gt t_w1
    let t_w1 = w4_3
  end
  if w4_5 gt t_w1
    let t_w1 = w4_5
  end
  if w4_7 gt t_w1
    let t_w1 = w4_7
  end
  if w4_9 gt t_w1
    let t_w1 = w4_9
  end
  if w4_11 gt t_w1
    let t_w1 = w4_11
  end
  if w4_13 gt t_w1
    let t_w1 = w4_13
  end
  if w4_15 gt t_w1
    let t_w1 = w4_15
  end
  if w5_0 gt t_w1
    let t_w1 = w5_0
  end
  if w5_2 gt t_w1
    let t_w1 = w5_2
  end
  if w5_4 gt t_w1
    let t_w1 = w5_4
  end
  if w5_6 gt t_w1
    let t_w1 = w5_6
  end
  if w5_8 gt t_w1
    let t_w1 = w5_8
  end
  if w5_10 gt t_w1
    let t_w1 = w5_10
  end
  if w5_12 gt t_w1
    let t_w1 = w5_12
  end
  if w5_14 gt t_w1
    let t_w1 = w5_14
  end
  let t_w0 = w4_0
  if w4_2 gt t_w0
    let t_w0 = w4_2
  end
  if w4_4 gt t_w0
    let t_w0 = w4_4
  end
  if w4_6 gt t_w0
    let t_w0 = w4_6
  end
  if w4_8 gt t_w0
    let t_w0 = w4_8
  end
  if w4_10 gt t_w0
    let t_w0 = w4_10
  end
  if w4_12 gt t_w0
    let t_w0 = w4_12
  end
  if w4_14 gt t_w0
    let t_w0 = w4_14
  end
  if w5_1 gt t_w0
    let t_w0 = w5_1
  end
  if w5_3 gt t_w0
    let t_w0 = w5_3
  end
  if w5_5 gt t_w0
    let t_w0 = w5_5
  end
  if w5_7 gt t_w0
    let t_w0 = w5_7
  end
  if w5_9 gt t_w0
    let t_w0 = w5_9
  end
  if w5_11 gt t_w0
    let t_w0 = w5_11
  end
  if w5_13 gt t_w0
    let t_w0 = w5_13
  end
  if w5_15 gt t_w0
    let t_w0 = w5_15
  end
  let t_write = t_w1
  if t_w0 gt t_write
    let t_write = t_w0
  end
  meas tran q_write integ i(vdd) from=13.0n to=23.0n
  let q_write_c = -q_write
  echo q_write = $&q_write_c
  echo t_access = $&t_access
  echo t_se = $&t_se
  echo dvmin = $&dvmin
  echo word4 = $&word4
  echo word5 = $&word5
  echo t_w1 = $&t_w1
  echo t_w0 = $&t_w0
  echo t_write = $&t_write
  wrdata tb_macro_read.dat v(clk) v(xm.wl5) v(xm.bl0) v(xm.blb0) v(xm.rbl) v(xm.se) v(dout0) v(dout1)
.endc
.end
