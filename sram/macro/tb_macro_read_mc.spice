* tb_macro_read_mc (= liberty clkq bench, slew 50 ps, 10 fF): read of address 5 (word 5555) over output latches holding its complement; clock slew 0.05 ns
.include ../../build/netlist/sram16x16.spice
vdd vdd 0 {vdd}
xm clk csb web addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sram16x16
cl0 dout0 0 0.01p
cl1 dout1 0 0.01p
cl2 dout2 0 0.01p
cl3 dout3 0 0.01p
cl4 dout4 0 0.01p
cl5 dout5 0 0.01p
cl6 dout6 0 0.01p
cl7 dout7 0 0.01p
cl8 dout8 0 0.01p
cl9 dout9 0 0.01p
cl10 dout10 0 0.01p
cl11 dout11 0 0.01p
cl12 dout12 0 0.01p
cl13 dout13 0 0.01p
cl14 dout14 0 0.01p
cl15 dout15 0 0.01p
vclk clk 0 pwl(0.00000n '0' 0.30000n '0*vdd' 0.36250n '1*vdd')
vcsb csb 0 0
vweb web 0 {vdd}
va0 addr0 0 {1*vdd}
va1 addr1 0 {0*vdd}
va2 addr2 0 {1*vdd}
va3 addr3 0 {0*vdd}
vd0 din0 0 0
vd1 din1 0 0
vd2 din2 0 0
vd3 din3 0 0
vd4 din4 0 0
vd5 din5 0 0
vd6 din6 0 0
vd7 din7 0 0
vd8 din8 0 0
vd9 din9 0 0
vd10 din10 0 0
vd11 din11 0 0
vd12 din12 0 0
vd13 din13 0 0
vd14 din14 0 0
vd15 din15 0 0
.ic v(xm.xarr.q5_0)={1*vdd} v(xm.xarr.qb5_0)={0*vdd}
.ic v(xm.xcol0.xol.qb)={1*vdd} v(xm.xcol0.xol.q)={0*vdd}
.ic v(xm.xarr.q5_1)={0*vdd} v(xm.xarr.qb5_1)={1*vdd}
.ic v(xm.xcol1.xol.qb)={0*vdd} v(xm.xcol1.xol.q)={1*vdd}
.ic v(xm.xarr.q5_2)={1*vdd} v(xm.xarr.qb5_2)={0*vdd}
.ic v(xm.xcol2.xol.qb)={1*vdd} v(xm.xcol2.xol.q)={0*vdd}
.ic v(xm.xarr.q5_3)={0*vdd} v(xm.xarr.qb5_3)={1*vdd}
.ic v(xm.xcol3.xol.qb)={0*vdd} v(xm.xcol3.xol.q)={1*vdd}
.ic v(xm.xarr.q5_4)={1*vdd} v(xm.xarr.qb5_4)={0*vdd}
.ic v(xm.xcol4.xol.qb)={1*vdd} v(xm.xcol4.xol.q)={0*vdd}
.ic v(xm.xarr.q5_5)={0*vdd} v(xm.xarr.qb5_5)={1*vdd}
.ic v(xm.xcol5.xol.qb)={0*vdd} v(xm.xcol5.xol.q)={1*vdd}
.ic v(xm.xarr.q5_6)={1*vdd} v(xm.xarr.qb5_6)={0*vdd}
.ic v(xm.xcol6.xol.qb)={1*vdd} v(xm.xcol6.xol.q)={0*vdd}
.ic v(xm.xarr.q5_7)={0*vdd} v(xm.xarr.qb5_7)={1*vdd}
.ic v(xm.xcol7.xol.qb)={0*vdd} v(xm.xcol7.xol.q)={1*vdd}
.ic v(xm.xarr.q5_8)={1*vdd} v(xm.xarr.qb5_8)={0*vdd}
.ic v(xm.xcol8.xol.qb)={1*vdd} v(xm.xcol8.xol.q)={0*vdd}
.ic v(xm.xarr.q5_9)={0*vdd} v(xm.xarr.qb5_9)={1*vdd}
.ic v(xm.xcol9.xol.qb)={0*vdd} v(xm.xcol9.xol.q)={1*vdd}
.ic v(xm.xarr.q5_10)={1*vdd} v(xm.xarr.qb5_10)={0*vdd}
.ic v(xm.xcol10.xol.qb)={1*vdd} v(xm.xcol10.xol.q)={0*vdd}
.ic v(xm.xarr.q5_11)={0*vdd} v(xm.xarr.qb5_11)={1*vdd}
.ic v(xm.xcol11.xol.qb)={0*vdd} v(xm.xcol11.xol.q)={1*vdd}
.ic v(xm.xarr.q5_12)={1*vdd} v(xm.xarr.qb5_12)={0*vdd}
.ic v(xm.xcol12.xol.qb)={1*vdd} v(xm.xcol12.xol.q)={0*vdd}
.ic v(xm.xarr.q5_13)={0*vdd} v(xm.xarr.qb5_13)={1*vdd}
.ic v(xm.xcol13.xol.qb)={0*vdd} v(xm.xcol13.xol.q)={1*vdd}
.ic v(xm.xarr.q5_14)={1*vdd} v(xm.xarr.qb5_14)={0*vdd}
.ic v(xm.xcol14.xol.qb)={1*vdd} v(xm.xcol14.xol.q)={0*vdd}
.ic v(xm.xarr.q5_15)={0*vdd} v(xm.xarr.qb5_15)={1*vdd}
.ic v(xm.xcol15.xol.qb)={0*vdd} v(xm.xcol15.xol.q)={1*vdd}
.option method=gear reltol=2e-3 klu
.control
  save clk xm.se dout0 xm.bl0 xm.blb0 dout1 xm.bl1 xm.blb1 dout2 xm.bl2 xm.blb2 dout3 xm.bl3 xm.blb3 dout4 xm.bl4 xm.blb4 dout5 xm.bl5 xm.blb5 dout6 xm.bl6 xm.blb6 dout7 xm.bl7 xm.blb7 dout8 xm.bl8 xm.blb8 dout9 xm.bl9 xm.blb9 dout10 xm.bl10 xm.blb10 dout11 xm.bl11 xm.blb11 dout12 xm.bl12 xm.blb12 dout13 xm.bl13 xm.blb13 dout14 xm.bl14 xm.blb14 dout15 xm.bl15 xm.blb15
  tran 5p 5.831n 0 20p
  meas tran tse when v(xm.se)='vdd/2' rise=1 td=0.33125n
  let t_se = tse - 0.33125e-9
  echo t_se = $&t_se
  meas tran td0 when v(dout0)='vdd/2' rise=1 td=0.33125n
  let dly0 = td0 - 0.33125e-9
  meas tran ta0 when v(dout0)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb0 when v(dout0)='0.9*vdd' rise=1 td=0.33125n
  let tran0 = tb0 - ta0
  let dbl0 = abs(v(xm.bl0)-v(xm.blb0))
  meas tran dv0 find dbl0 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend0 find v(dout0) at=5.811n
  echo dly0 = $&dly0
  echo tran0 = $&tran0
  echo dv0 = $&dv0
  echo vend0 = $&vend0
  meas tran td1 when v(dout1)='vdd/2' fall=1 td=0.33125n
  let dly1 = td1 - 0.33125e-9
  meas tran ta1 when v(dout1)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb1 when v(dout1)='0.1*vdd' fall=1 td=0.33125n
  let tran1 = tb1 - ta1
  let dbl1 = abs(v(xm.bl1)-v(xm.blb1))
  meas tran dv1 find dbl1 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend1 find v(dout1) at=5.811n
  echo dly1 = $&dly1
  echo tran1 = $&tran1
  echo dv1 = $&dv1
  echo vend1 = $&vend1
  meas tran td2 when v(dout2)='vdd/2' rise=1 td=0.33125n
  let dly2 = td2 - 0.33125e-9
  meas tran ta2 when v(dout2)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb2 when v(dout2)='0.9*vdd' rise=1 td=0.33125n
  let tran2 = tb2 - ta2
  let dbl2 = abs(v(xm.bl2)-v(xm.blb2))
  meas tran dv2 find dbl2 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend2 find v(dout2) at=5.811n
  echo dly2 = $&dly2
  echo tran2 = $&tran2
  echo dv2 = $&dv2
  echo vend2 = $&vend2
  meas tran td3 when v(dout3)='vdd/2' fall=1 td=0.33125n
  let dly3 = td3 - 0.33125e-9
  meas tran ta3 when v(dout3)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb3 when v(dout3)='0.1*vdd' fall=1 td=0.33125n
  let tran3 = tb3 - ta3
  let dbl3 = abs(v(xm.bl3)-v(xm.blb3))
  meas tran dv3 find dbl3 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend3 find v(dout3) at=5.811n
  echo dly3 = $&dly3
  echo tran3 = $&tran3
  echo dv3 = $&dv3
  echo vend3 = $&vend3
  meas tran td4 when v(dout4)='vdd/2' rise=1 td=0.33125n
  let dly4 = td4 - 0.33125e-9
  meas tran ta4 when v(dout4)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb4 when v(dout4)='0.9*vdd' rise=1 td=0.33125n
  let tran4 = tb4 - ta4
  let dbl4 = abs(v(xm.bl4)-v(xm.blb4))
  meas tran dv4 find dbl4 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend4 find v(dout4) at=5.811n
  echo dly4 = $&dly4
  echo tran4 = $&tran4
  echo dv4 = $&dv4
  echo vend4 = $&vend4
  meas tran td5 when v(dout5)='vdd/2' fall=1 td=0.33125n
  let dly5 = td5 - 0.33125e-9
  meas tran ta5 when v(dout5)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb5 when v(dout5)='0.1*vdd' fall=1 td=0.33125n
  let tran5 = tb5 - ta5
  let dbl5 = abs(v(xm.bl5)-v(xm.blb5))
  meas tran dv5 find dbl5 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend5 find v(dout5) at=5.811n
  echo dly5 = $&dly5
  echo tran5 = $&tran5
  echo dv5 = $&dv5
  echo vend5 = $&vend5
  meas tran td6 when v(dout6)='vdd/2' rise=1 td=0.33125n
  let dly6 = td6 - 0.33125e-9
  meas tran ta6 when v(dout6)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb6 when v(dout6)='0.9*vdd' rise=1 td=0.33125n
  let tran6 = tb6 - ta6
  let dbl6 = abs(v(xm.bl6)-v(xm.blb6))
  meas tran dv6 find dbl6 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend6 find v(dout6) at=5.811n
  echo dly6 = $&dly6
  echo tran6 = $&tran6
  echo dv6 = $&dv6
  echo vend6 = $&vend6
  meas tran td7 when v(dout7)='vdd/2' fall=1 td=0.33125n
  let dly7 = td7 - 0.33125e-9
  meas tran ta7 when v(dout7)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb7 when v(dout7)='0.1*vdd' fall=1 td=0.33125n
  let tran7 = tb7 - ta7
  let dbl7 = abs(v(xm.bl7)-v(xm.blb7))
  meas tran dv7 find dbl7 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend7 find v(dout7) at=5.811n
  echo dly7 = $&dly7
  echo tran7 = $&tran7
  echo dv7 = $&dv7
  echo vend7 = $&vend7
  meas tran td8 when v(dout8)='vdd/2' rise=1 td=0.33125n
  let dly8 = td8 - 0.33125e-9
  meas tran ta8 when v(dout8)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb8 when v(dout8)='0.9*vdd' rise=1 td=0.33125n
  let tran8 = tb8 - ta8
  let dbl8 = abs(v(xm.bl8)-v(xm.blb8))
  meas tran dv8 find dbl8 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend8 find v(dout8) at=5.811n
  echo dly8 = $&dly8
  echo tran8 = $&tran8
  echo dv8 = $&dv8
  echo vend8 = $&vend8
  meas tran td9 when v(dout9)='vdd/2' fall=1 td=0.33125n
  let dly9 = td9 - 0.33125e-9
  meas tran ta9 when v(dout9)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb9 when v(dout9)='0.1*vdd' fall=1 td=0.33125n
  let tran9 = tb9 - ta9
  let dbl9 = abs(v(xm.bl9)-v(xm.blb9))
  meas tran dv9 find dbl9 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend9 find v(dout9) at=5.811n
  echo dly9 = $&dly9
  echo tran9 = $&tran9
  echo dv9 = $&dv9
  echo vend9 = $&vend9
  meas tran td10 when v(dout10)='vdd/2' rise=1 td=0.33125n
  let dly10 = td10 - 0.33125e-9
  meas tran ta10 when v(dout10)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb10 when v(dout10)='0.9*vdd' rise=1 td=0.33125n
  let tran10 = tb10 - ta10
  let dbl10 = abs(v(xm.bl10)-v(xm.blb10))
  meas tran dv10 find dbl10 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend10 find v(dout10) at=5.811n
  echo dly10 = $&dly10
  echo tran10 = $&tran10
  echo dv10 = $&dv10
  echo vend10 = $&vend10
  meas tran td11 when v(dout11)='vdd/2' fall=1 td=0.33125n
  let dly11 = td11 - 0.33125e-9
  meas tran ta11 when v(dout11)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb11 when v(dout11)='0.1*vdd' fall=1 td=0.33125n
  let tran11 = tb11 - ta11
  let dbl11 = abs(v(xm.bl11)-v(xm.blb11))
  meas tran dv11 find dbl11 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend11 find v(dout11) at=5.811n
  echo dly11 = $&dly11
  echo tran11 = $&tran11
  echo dv11 = $&dv11
  echo vend11 = $&vend11
  meas tran td12 when v(dout12)='vdd/2' rise=1 td=0.33125n
  let dly12 = td12 - 0.33125e-9
  meas tran ta12 when v(dout12)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb12 when v(dout12)='0.9*vdd' rise=1 td=0.33125n
  let tran12 = tb12 - ta12
  let dbl12 = abs(v(xm.bl12)-v(xm.blb12))
  meas tran dv12 find dbl12 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend12 find v(dout12) at=5.811n
  echo dly12 = $&dly12
  echo tran12 = $&tran12
  echo dv12 = $&dv12
  echo vend12 = $&vend12
  meas tran td13 when v(dout13)='vdd/2' fall=1 td=0.33125n
  let dly13 = td13 - 0.33125e-9
  meas tran ta13 when v(dout13)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb13 when v(dout13)='0.1*vdd' fall=1 td=0.33125n
  let tran13 = tb13 - ta13
  let dbl13 = abs(v(xm.bl13)-v(xm.blb13))
  meas tran dv13 find dbl13 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend13 find v(dout13) at=5.811n
  echo dly13 = $&dly13
  echo tran13 = $&tran13
  echo dv13 = $&dv13
  echo vend13 = $&vend13
  meas tran td14 when v(dout14)='vdd/2' rise=1 td=0.33125n
  let dly14 = td14 - 0.33125e-9
  meas tran ta14 when v(dout14)='0.1*vdd' rise=1 td=0.33125n
  meas tran tb14 when v(dout14)='0.9*vdd' rise=1 td=0.33125n
  let tran14 = tb14 - ta14
  let dbl14 = abs(v(xm.bl14)-v(xm.blb14))
  meas tran dv14 find dbl14 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend14 find v(dout14) at=5.811n
  echo dly14 = $&dly14
  echo tran14 = $&tran14
  echo dv14 = $&dv14
  echo vend14 = $&vend14
  meas tran td15 when v(dout15)='vdd/2' fall=1 td=0.33125n
  let dly15 = td15 - 0.33125e-9
  meas tran ta15 when v(dout15)='0.9*vdd' fall=1 td=0.33125n
  meas tran tb15 when v(dout15)='0.1*vdd' fall=1 td=0.33125n
  let tran15 = tb15 - ta15
  let dbl15 = abs(v(xm.bl15)-v(xm.blb15))
  meas tran dv15 find dbl15 when v(xm.se)='vdd/2' rise=1 td=0.33125n
  meas tran vend15 find v(dout15) at=5.811n
  echo dly15 = $&dly15
  echo tran15 = $&tran15
  echo dv15 = $&dv15
  echo vend15 = $&vend15
.endc
.end
