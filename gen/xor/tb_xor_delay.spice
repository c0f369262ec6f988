* tb_xor_delay: current-steered differential XOR with real input slopes and a real load
* a: ideal full-swing pulse -> two dcells (low swing, real slope) -> xor a input
* b/bb: complementary ideal pulses (as a flip-flop Q/QB) -> two CMOS inverters each drawn here (pfet_01v8 2/0.15, nfet_01v8 0.5/0.15:
*      matched rise/fall, so b and bb cross together) -> full-swing select
* out -> one dcell load -> one more dcell. Cells, bias and XOR are the xschem netlists (build/net).
* param: vctl (V, ground referred)
* a edges at the source 2.0 r, 3.5 f, 5.0 r, 6.5 f, 8.0 r ns; b source edges 4.5 r, 7.5 f ns
* expected output: e1 up (a r, b=0), e2 down (a f), e3 up (b r), e4 down (a r, b=1), e5 up (a f, b=1), e6 down (b f), e7 up
* prints d_ar d_af (a->out, b=0), d_ar1 d_af1 (a->out, b=1), d_br d_bf (b - bb crossing -> out, the select's differential
*        50 % as a's), d_brs d_bfs (b alone at Vdd/2 -> out), tcell (ps, cell x2 delay),
*        lost (edges missing or below half swing over e1..e7), swing (V, settled out single-ended swing)
.include ../../build/net/dcell.spice
.include ../../build/net/dcell_bias.spice
.include ../../build/net/xor.spice
.param tr=60p cw=3.2f
* wiring estimate on every cell and XOR output (as gen/dcell's benches); the extracted view sets cw=0
cw1p a1p 0 {cw}
cw1n a1n 0 {cw}
cw2p a2p 0 {cw}
cw2n a2n 0 {cw}
cwxp op 0 {cw}
cwxn on 0 {cw}
cw3p o3p 0 {cw}
cw3n o3n 0 {cw}
vsup vdd 0 {vdd}
vbp vbp 0 {vctl}
xb vbp vbn vdd 0 dcell_bias
vip ip 0 pulse(0 {vdd} 2n {tr} {tr} {1.5n-tr} 3n)
vin in 0 pulse({vdd} 0 2n {tr} {tr} {1.5n-tr} 3n)
x1 ip in vbn vbp a1p a1n vdd 0 dcell
x2 a1p a1n vbn vbp a2p a2n vdd 0 dcell
vbs bs 0 pulse(0 {vdd} 4.5n {tr} {tr} {3n-tr} 6n)
xp1 bsb bs vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn1 bsb bs 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xp2 b bsb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn2 b bsb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
vbsn bsn 0 pulse({vdd} 0 4.5n {tr} {tr} {3n-tr} 6n)
xp3 bsnb bsn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn3 bsnb bsn 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xp4 bb bsnb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
xn4 bb bsnb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
xx a2p a2n b bb vbn vbp op on vdd 0 xor
x3 op on vbn vbp o3p o3n vdd 0 dcell
x4 o3p o3n vbn vbp o4p o4n vdd 0 dcell
.control
  let d_ar = -1
  let d_af = -1
  let d_ar1 = -1
  let d_af1 = -1
  let d_br = -1
  let d_bf = -1
  let d_brs = -1
  let d_bfs = -1
  let c_r = -1
  let c_f = -1
  let s1 = 0
  let s2 = 0
  let s3 = 0
  let s4 = 0
  let s5 = 0
  let s6 = 0
  let s7 = 0
  let vh = vdd / 2
  save v(a1p) v(a1n) v(a2p) v(a2n) v(b) v(bb) v(op) v(on)
  tran 2p 9.5n
  let da = v(a2p) - v(a2n)
  let d1 = v(a1p) - v(a1n)
  let dout = v(op) - v(on)
  meas tran d_ar trig da val=0 rise=1 td=2n targ dout val=0 rise=1 td=2n
  meas tran d_af trig da val=0 fall=1 td=3.5n targ dout val=0 fall=1 td=3.5n
  let db = v(b) - v(bb)
  meas tran d_br trig db val=0 rise=1 td=4.4n targ dout val=0 rise=1 td=4.4n
  meas tran d_brs trig v(b) val=$&vh rise=1 td=4.4n targ dout val=0 rise=1 td=4.4n
  meas tran d_ar1 trig da val=0 rise=1 td=5n targ dout val=0 fall=1 td=5n
  meas tran d_af1 trig da val=0 fall=1 td=6.5n targ dout val=0 rise=1 td=6.5n
  meas tran d_bf trig db val=0 fall=1 td=7.4n targ dout val=0 fall=1 td=7.4n
  meas tran d_bfs trig v(b) val=$&vh fall=1 td=7.4n targ dout val=0 fall=1 td=7.4n
  meas tran c_r trig d1 val=0 rise=1 td=2n targ da val=0 rise=1 td=2n
  meas tran c_f trig d1 val=0 fall=1 td=3.5n targ da val=0 fall=1 td=3.5n
  meas tran s1 find dout at=3.7n
  meas tran s2 find dout at=4.45n
  meas tran s3 find dout at=5.25n
  meas tran s4 find dout at=6.75n
  meas tran s5 find dout at=7.45n
  meas tran s6 find dout at=8.25n
  meas tran s7 find dout at=9.4n
  let half = 0.5 * (vdd - vctl)
  let lost = 0
  if s1 < half
    let lost = lost + 1
  end
  if s2 > -half
    let lost = lost + 1
  end
  if s3 < half
    let lost = lost + 1
  end
  if s4 > -half
    let lost = lost + 1
  end
  if s5 < half
    let lost = lost + 1
  end
  if s6 > -half
    let lost = lost + 1
  end
  if s7 < half
    let lost = lost + 1
  end
  let r_ar = d_ar * 1e12
  let r_af = d_af * 1e12
  let r_ar1 = d_ar1 * 1e12
  let r_af1 = d_af1 * 1e12
  let r_br = d_br * 1e12
  let r_bf = d_bf * 1e12
  let r_brs = d_brs * 1e12
  let r_bfs = d_bfs * 1e12
  let tcell = (c_r + c_f) / 2 * 1e12
  let swing = (s7 - s6) / 2
  echo d_ar = $&r_ar
  echo d_af = $&r_af
  echo d_ar1 = $&r_ar1
  echo d_af1 = $&r_af1
  echo d_br = $&r_br
  echo d_bf = $&r_bf
  echo d_brs = $&r_brs
  echo d_bfs = $&r_bfs
  echo tcell = $&tcell
  echo lost = $&lost
  echo swing = $&swing
.endc
.end
