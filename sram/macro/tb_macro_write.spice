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
.option method=gear reltol=2e-3 klu
.control
  save clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 xm.xarr.q5_0 xm.xarr.q5_1 xm.xarr.q5_2 xm.xarr.q5_3 xm.xarr.q5_4 xm.xarr.q5_5 xm.xarr.q5_6 xm.xarr.q5_7 xm.xarr.q5_8 xm.xarr.q5_9 xm.xarr.q5_10 xm.xarr.q5_11 xm.xarr.q5_12 xm.xarr.q5_13 xm.xarr.q5_14 xm.xarr.q5_15 xm.xarr.qb5_0 xm.xarr.qb5_1 xm.xarr.qb5_2 xm.xarr.qb5_3 xm.xarr.qb5_4 xm.xarr.qb5_5 xm.xarr.qb5_6 xm.xarr.qb5_7 xm.xarr.qb5_8 xm.xarr.qb5_9 xm.xarr.qb5_10 xm.xarr.qb5_11 xm.xarr.qb5_12 xm.xarr.qb5_13 xm.xarr.qb5_14 xm.xarr.qb5_15 vdd#branch
  tran 10p 45.0n 0 100p
  meas tran q_write integ i(vdd) from=22.0n to=32.0n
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
