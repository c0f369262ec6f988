* tb_macro_race: decoder race (address registers + predecoders vs clock delay chain + wlen), read cycles over the addresses 0 15 0 5 10 3 12
.include ../../build/netlist/sram16x16.spice
vdd vdd 0 {vdd}
xrcsb csb clki csbq csbqb vdd 0 dff_x2
xrweb web clki webq webqb vdd 0 dff_x2
xra0 addr0 clki a0 a0b vdd 0 dff_x2
xra1 addr1 clki a1 a1b vdd 0 dff_x2
xra2 addr2 clki a2 a2b vdd 0 dff_x2
xra3 addr3 clki a3 a3b vdd 0 dff_x2
xrd0 din0 clki dq0 dqb0 vdd 0 dff
xrd1 din1 clki dq1 dqb1 vdd 0 dff
xrd2 din2 clki dq2 dqb2 vdd 0 dff
xrd3 din3 clki dq3 dqb3 vdd 0 dff
xrd4 din4 clki dq4 dqb4 vdd 0 dff
xrd5 din5 clki dq5 dqb5 vdd 0 dff
xrd6 din6 clki dq6 dqb6 vdd 0 dff
xrd7 din7 clki dq7 dqb7 vdd 0 dff
xrd8 din8 clki dq8 dqb8 vdd 0 dff
xrd9 din9 clki dq9 dqb9 vdd 0 dff
xrd10 din10 clki dq10 dqb10 vdd 0 dff
xrd11 din11 clki dq11 dqb11 vdd 0 dff
xrd12 din12 clki dq12 dqb12 vdd 0 dff
xrd13 din13 clki dq13 dqb13 vdd 0 dff
xrd14 din14 clki dq14 dqb14 vdd 0 dff
xrd15 din15 clki dq15 dqb15 vdd 0 dff
xctl clk csbq csbqb webq webqb vdd clki pre_b wlen rwl se wen vdd 0 ctrl
xdec a0 a0b a1 a1b a2 a2b a3 a3b wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec
xarr wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 array16x16
vclk clk 0 pwl(0.0000n '0*vdd' 2.4750n '0*vdd' 2.5250n '1*vdd' 4.9750n '1*vdd' 5.0250n '0*vdd' 7.4750n '0*vdd' 7.5250n '1*vdd' 9.9750n '1*vdd' 10.0250n '0*vdd' 12.4750n '0*vdd' 12.5250n '1*vdd' 14.9750n '1*vdd' 15.0250n '0*vdd' 17.4750n '0*vdd' 17.5250n '1*vdd' 19.9750n '1*vdd' 20.0250n '0*vdd' 22.4750n '0*vdd' 22.5250n '1*vdd' 24.9750n '1*vdd' 25.0250n '0*vdd' 27.4750n '0*vdd' 27.5250n '1*vdd' 29.9750n '1*vdd' 30.0250n '0*vdd' 32.4750n '0*vdd' 32.5250n '1*vdd' 34.9750n '1*vdd' 35.0250n '0*vdd' 37.4750n '0*vdd' 37.5250n '1*vdd' 39.9750n '1*vdd' 40.0250n '0*vdd')
vcsb csb 0 pwl(0.0000n '1*vdd' 0.0250n '1*vdd' 0.0750n '0*vdd' 2.9750n '0*vdd' 3.0250n '1*vdd' 5.0250n '1*vdd' 5.0750n '0*vdd' 7.9750n '0*vdd' 8.0250n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 12.9750n '0*vdd' 13.0250n '1*vdd' 15.0250n '1*vdd' 15.0750n '0*vdd' 17.9750n '0*vdd' 18.0250n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd' 22.9750n '0*vdd' 23.0250n '1*vdd' 25.0250n '1*vdd' 25.0750n '0*vdd' 27.9750n '0*vdd' 28.0250n '1*vdd' 30.0250n '1*vdd' 30.0750n '0*vdd' 32.9750n '0*vdd' 33.0250n '1*vdd')
vweb web 0 pwl(0.0000n '1*vdd')
va0 addr0 0 pwl(0.0000n '0*vdd' 5.0250n '0*vdd' 5.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 15.0250n '0*vdd' 15.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd' 25.0250n '0*vdd' 25.0750n '1*vdd' 30.0250n '1*vdd' 30.0750n '0*vdd')
va1 addr1 0 pwl(0.0000n '0*vdd' 5.0250n '0*vdd' 5.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd' 30.0250n '1*vdd' 30.0750n '0*vdd')
va2 addr2 0 pwl(0.0000n '0*vdd' 5.0250n '0*vdd' 5.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 15.0250n '0*vdd' 15.0750n '1*vdd' 20.0250n '1*vdd' 20.0750n '0*vdd' 30.0250n '0*vdd' 30.0750n '1*vdd')
va3 addr3 0 pwl(0.0000n '0*vdd' 5.0250n '0*vdd' 5.0750n '1*vdd' 10.0250n '1*vdd' 10.0750n '0*vdd' 20.0250n '0*vdd' 20.0750n '1*vdd' 25.0250n '1*vdd' 25.0750n '0*vdd' 30.0250n '0*vdd' 30.0750n '1*vdd')
vd0 din0 0 pwl(0.0000n '0*vdd')
vd1 din1 0 pwl(0.0000n '0*vdd')
vd2 din2 0 pwl(0.0000n '0*vdd')
vd3 din3 0 pwl(0.0000n '0*vdd')
vd4 din4 0 pwl(0.0000n '0*vdd')
vd5 din5 0 pwl(0.0000n '0*vdd')
vd6 din6 0 pwl(0.0000n '0*vdd')
vd7 din7 0 pwl(0.0000n '0*vdd')
vd8 din8 0 pwl(0.0000n '0*vdd')
vd9 din9 0 pwl(0.0000n '0*vdd')
vd10 din10 0 pwl(0.0000n '0*vdd')
vd11 din11 0 pwl(0.0000n '0*vdd')
vd12 din12 0 pwl(0.0000n '0*vdd')
vd13 din13 0 pwl(0.0000n '0*vdd')
vd14 din14 0 pwl(0.0000n '0*vdd')
vd15 din15 0 pwl(0.0000n '0*vdd')
.option method=gear reltol=2e-3 klu
.control
  save clk wlen xdec.pa0 xdec.pb0 xdec.pa1 xdec.pb1 xdec.pa2 xdec.pb2 xdec.pa3 xdec.pb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  tran 5p 37.5n 0 10p
  meas tran twl1 when v(wlen)='vdd/2' rise=1 td=7.5n
  meas tran tp1_0 when v(xdec.pa0)='vdd/2' cross=1 td=7.5n
  meas tran tp1_1 when v(xdec.pa3)='vdd/2' cross=1 td=7.5n
  meas tran tp1_2 when v(xdec.pb0)='vdd/2' cross=1 td=7.5n
  meas tran tp1_3 when v(xdec.pb3)='vdd/2' cross=1 td=7.5n
  let tp1 = tp1_0
  if tp1_1 gt tp1
    let tp1 = tp1_1
  end
  if tp1_2 gt tp1
    let tp1 = tp1_2
  end
  if tp1_3 gt tp1
    let tp1 = tp1_3
  end
  let race1 = twl1 - tp1
  echo race1 = $&race1
  meas tran glitch1 max v(wl0) from=7.5n to=10.0n
  echo glitch1 = $&glitch1
  meas tran twl2 when v(wlen)='vdd/2' rise=1 td=12.5n
  meas tran tp2_0 when v(xdec.pa3)='vdd/2' cross=1 td=12.5n
  meas tran tp2_1 when v(xdec.pa0)='vdd/2' cross=1 td=12.5n
  meas tran tp2_2 when v(xdec.pb3)='vdd/2' cross=1 td=12.5n
  meas tran tp2_3 when v(xdec.pb0)='vdd/2' cross=1 td=12.5n
  let tp2 = tp2_0
  if tp2_1 gt tp2
    let tp2 = tp2_1
  end
  if tp2_2 gt tp2
    let tp2 = tp2_2
  end
  if tp2_3 gt tp2
    let tp2 = tp2_3
  end
  let race2 = twl2 - tp2
  echo race2 = $&race2
  meas tran glitch2 max v(wl15) from=12.5n to=15.0n
  echo glitch2 = $&glitch2
  meas tran twl3 when v(wlen)='vdd/2' rise=1 td=17.5n
  meas tran tp3_0 when v(xdec.pa0)='vdd/2' cross=1 td=17.5n
  meas tran tp3_1 when v(xdec.pa1)='vdd/2' cross=1 td=17.5n
  meas tran tp3_2 when v(xdec.pb0)='vdd/2' cross=1 td=17.5n
  meas tran tp3_3 when v(xdec.pb1)='vdd/2' cross=1 td=17.5n
  let tp3 = tp3_0
  if tp3_1 gt tp3
    let tp3 = tp3_1
  end
  if tp3_2 gt tp3
    let tp3 = tp3_2
  end
  if tp3_3 gt tp3
    let tp3 = tp3_3
  end
  let race3 = twl3 - tp3
  echo race3 = $&race3
  meas tran glitch3 max v(wl0) from=17.5n to=20.0n
  echo glitch3 = $&glitch3
  meas tran twl4 when v(wlen)='vdd/2' rise=1 td=22.5n
  meas tran tp4_0 when v(xdec.pa1)='vdd/2' cross=1 td=22.5n
  meas tran tp4_1 when v(xdec.pa2)='vdd/2' cross=1 td=22.5n
  meas tran tp4_2 when v(xdec.pb1)='vdd/2' cross=1 td=22.5n
  meas tran tp4_3 when v(xdec.pb2)='vdd/2' cross=1 td=22.5n
  let tp4 = tp4_0
  if tp4_1 gt tp4
    let tp4 = tp4_1
  end
  if tp4_2 gt tp4
    let tp4 = tp4_2
  end
  if tp4_3 gt tp4
    let tp4 = tp4_3
  end
  let race4 = twl4 - tp4
  echo race4 = $&race4
  meas tran glitch4 max v(wl5) from=22.5n to=25.0n
  echo glitch4 = $&glitch4
  meas tran twl5 when v(wlen)='vdd/2' rise=1 td=27.5n
  meas tran tp5_0 when v(xdec.pa2)='vdd/2' cross=1 td=27.5n
  meas tran tp5_1 when v(xdec.pa3)='vdd/2' cross=1 td=27.5n
  meas tran tp5_2 when v(xdec.pb2)='vdd/2' cross=1 td=27.5n
  meas tran tp5_3 when v(xdec.pb0)='vdd/2' cross=1 td=27.5n
  let tp5 = tp5_0
  if tp5_1 gt tp5
    let tp5 = tp5_1
  end
  if tp5_2 gt tp5
    let tp5 = tp5_2
  end
  if tp5_3 gt tp5
    let tp5 = tp5_3
  end
  let race5 = twl5 - tp5
  echo race5 = $&race5
  meas tran glitch5 max v(wl10) from=27.5n to=30.0n
  echo glitch5 = $&glitch5
  meas tran twl6 when v(wlen)='vdd/2' rise=1 td=32.5n
  meas tran tp6_0 when v(xdec.pa3)='vdd/2' cross=1 td=32.5n
  meas tran tp6_1 when v(xdec.pa0)='vdd/2' cross=1 td=32.5n
  meas tran tp6_2 when v(xdec.pb0)='vdd/2' cross=1 td=32.5n
  meas tran tp6_3 when v(xdec.pb3)='vdd/2' cross=1 td=32.5n
  let tp6 = tp6_0
  if tp6_1 gt tp6
    let tp6 = tp6_1
  end
  if tp6_2 gt tp6
    let tp6 = tp6_2
  end
  if tp6_3 gt tp6
    let tp6 = tp6_3
  end
  let race6 = twl6 - tp6
  echo race6 = $&race6
  meas tran glitch6 max v(wl3) from=32.5n to=35.0n
  echo glitch6 = $&glitch6
.endc
.end
