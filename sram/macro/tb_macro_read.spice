* tb_macro_read: write ~X, X, ~X (X = 5555) at rows 4, 5, 6; read row 4 then row 5. t_access = clk rising (50 %) to the last dout bit crossing vdd/2; dv_min = smallest |bl - blb| over the 16 columns when se crosses vdd/2; word4/word5 = words read.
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
.option method=gear reltol=2e-3 klu
.control
  op
  let ileak = -i(vdd)
  echo ileak = $&ileak
  save clk xm.se xm.wl5 xm.rbl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xm.bl0 xm.bl1 xm.bl2 xm.bl3 xm.bl4 xm.bl5 xm.bl6 xm.bl7 xm.bl8 xm.bl9 xm.bl10 xm.bl11 xm.bl12 xm.bl13 xm.bl14 xm.bl15 xm.blb0 xm.blb1 xm.blb2 xm.blb3 xm.blb4 xm.blb5 xm.blb6 xm.blb7 xm.blb8 xm.blb9 xm.blb10 xm.blb11 xm.blb12 xm.blb13 xm.blb14 xm.blb15 vdd#branch
  tran 10p 55.0n 0 100p
  meas tran q_read integ i(vdd) from=42.0n to=52.0n
  let q_read_c = -q_read
  echo q_read = $&q_read_c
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
  echo t_access = $&t_access
  echo t_se = $&t_se
  echo dvmin = $&dvmin
  echo word4 = $&word4
  echo word5 = $&word5
  wrdata tb_macro_read.dat v(clk) v(xm.wl5) v(xm.bl0) v(xm.blb0) v(xm.rbl) v(xm.se) v(dout0) v(dout1)
.endc
.end
