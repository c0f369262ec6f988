* tb_diffxor_delay: differential XOR candidate = full-swing-selected transmission-gate mux + diffcell buffer
*   out = a XOR b.  a: low-swing differential (data chain, from a diffcell driver), b/bb: full-swing CMOS
*   (toggle flip-flop outputs, modelled as one inverter each driven by ideal edges).
*   TG: nfet_01v8_lvt + pfet_01v8 (the lvt pfet has Lmin = 0.35 um), L = 0.15 um.
*   b = 0: x = a (straight);  b = 1: x = a crossed.  x drives a diffcell buffer (the XOR output), loaded by a diffcell.
* params: wpair wl wt lt vctl (cells), wtg (TG nfet and pfet width, um). No defaults here: pass all.
* events: a rises 1 ns, b rises 3 ns, a falls 5 ns, b falls 7 ns.
* measures: ta_rise / ta_fall (a rising / falling -> out), tb_rise / tb_fall (b rising / falling, at vdd/2 -> out), swing of op
.param tr=60p
.include diffcell.spice
vsup vdd 0 {vdd}
vbp vbp 0 {vctl}
xrep vbn vbp vdd 0 replica wpair={wpair} wl={wl} wt={wt} lt={lt}
* a: driver cell fed by an ideal differential low-swing pulse
vip ip 0 pwl(0 {vctl} 1n {vctl} {1n+tr} {vdd} 5n {vdd} {5n+tr} {vctl})
vin in 0 pwl(0 {vdd} 1n {vdd} {1n+tr} {vctl} 5n {vctl} {5n+tr} {vdd})
xa ip in ap an vbn vbp vdd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
* b, bb: full swing, each from one inverter (equal delays)
vbi bi 0 pwl(0 {vdd} 3n {vdd} {3n+tr} 0 7n 0 {7n+tr} {vdd})
vbbi bbi 0 pwl(0 0 3n 0 {3n+tr} {vdd} 7n {vdd} {7n+tr} 0)
xib1 b bi 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xib2 b bi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xibb1 bb bbi 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xibb2 bb bbi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
* TG mux (4 TGs): ap->xp and an->xn when b=0; an->xp and ap->xn when b=1
xt1n ap bb xp 0 sky130_fd_pr__nfet_01v8_lvt W={wtg} L=0.15
xt1p ap b xp vdd sky130_fd_pr__pfet_01v8 W={wtg} L=0.15
xt2n an bb xn 0 sky130_fd_pr__nfet_01v8_lvt W={wtg} L=0.15
xt2p an b xn vdd sky130_fd_pr__pfet_01v8 W={wtg} L=0.15
xt3n an b xp 0 sky130_fd_pr__nfet_01v8_lvt W={wtg} L=0.15
xt3p an bb xp vdd sky130_fd_pr__pfet_01v8 W={wtg} L=0.15
xt4n ap b xn 0 sky130_fd_pr__nfet_01v8_lvt W={wtg} L=0.15
xt4p ap bb xn vdd sky130_fd_pr__pfet_01v8 W={wtg} L=0.15
xbuf xp xn op on vbn vbp vdd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
xld op on lp ln vbn vbp vdd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
.control
  let vh = vdd / 2
  * defaults in the const plot: a failed meas leaves these (-1) visible instead of an invalid RHS
  let ta_rr = -1
  let ta_fr = -1
  let tb_rf = -1
  let tb_ff = -1
  let vhi_m = -1
  let vlo_m = -1
  tran 2p 9n
  let da = v(ap) - v(an)
  let dout = v(op) - v(on)
  let dx = v(xp) - v(xn)
  * a rises (1 ns): b = 0 -> out rises;  a falls (5 ns): b = 1 -> out rises too
  meas tran ta_rr trig da val=0 rise=1 targ dout val=0 rise=1
  meas tran ta_fr trig da val=0 fall=1 targ dout val=0 rise=2
  * b rises (3 ns), a = 1 -> out falls;  b falls (7 ns), a = 0 -> out falls
  meas tran tb_rf trig v(b) val=$&vh rise=1 targ dout val=0 fall=1
  meas tran tb_ff trig v(b) val=$&vh fall=1 targ dout val=0 fall=2
  meas tran vhi_m find v(op) at=2.9n
  meas tran vlo_m find v(op) at=4.9n
  let ta_rise = ta_rr
  let ta_fall = ta_fr
  let tb_rise = tb_rf
  let tb_fall = tb_ff
  let swing = vhi_m - vlo_m
  echo ta_rise = $&ta_rise
  echo ta_fall = $&ta_fall
  echo tb_rise = $&tb_rise
  echo tb_fall = $&tb_fall
  echo swing = $&swing
.endc
.end
