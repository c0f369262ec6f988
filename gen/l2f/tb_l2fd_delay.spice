* tb_l2fd_delay: low-swing differential half-rate tap (vlo..vdd, 2.56 ns period, 80 ps edges) -> l2fd -> load
* load: the clock inputs of a detff (what the stage's converter drives) plus 2 fF of wire on ck and on ckb; 8 fF on
*   the detff's q and qb stand for the XOR select it drives
* params: vlo (low level of the differential swing = Vctl of the corner)
* prints (ps): ckr_r, ckbr_r (rising tap event: input differential 0-crossing -> ck rising 50 %, ckb falling 50 %),
*   ckr_f, ckbr_f (falling tap event: -> ck falling 50 %, ckb rising 50 %), xr, xf (-> ck - ckb crossing at the
*   rising / falling event); iavg (uA, converter supply current averaged over one 2.56 ns period; t = 1, the load
*   flip-flop toggles), istat (uA, converter supply current 1 ns after an event, both clocks settled)
.param per=2.56n tr=80p
.include ../../build/net/l2fd.spice
.include ../../build/net/detff.spice
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vip ip 0 pulse({vlo} {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
vin in 0 pulse({vdd} {vlo} 0.2n {tr} {tr} {per/2-tr} {per})
xdut ip in ck ckb vddd 0 l2fd
xload vdd ck ckb q qb vdd 0 detff
cw1 ck 0 2f
cw2 ckb 0 2f
cq q 0 8f
cqb qb 0 8f
.control
  let per = 2.56n
  let t0 = 0.2n + 2*per - 0.1n
  let t1 = t0 + per
  tran 1p $&t1
  let din = v(ip) - v(in)
  let ckd = v(ck) - v(ckb)
  let vh = vdd/2
  meas tran ti_r when din=0 rise=1 td=$&t0
  meas tran ti_f when din=0 fall=1 td=$&t0
  meas tran a1 when v(ck)=vh rise=1 td=$&t0
  meas tran a2 when v(ckb)=vh fall=1 td=$&t0
  meas tran a3 when v(ck)=vh fall=1 td=$&t0
  meas tran a4 when v(ckb)=vh rise=1 td=$&t0
  meas tran a5 when ckd=0 rise=1 td=$&t0
  meas tran a6 when ckd=0 fall=1 td=$&t0
  let ts = ti_r + 1n
  meas tran is find i(vdut) at=$&ts
  meas tran ia avg i(vdut) from=$&t0 to=$&t1
  let ckr_r = (a1 - ti_r)*1e12
  let ckbr_r = (a2 - ti_r)*1e12
  let ckr_f = (a3 - ti_f)*1e12
  let ckbr_f = (a4 - ti_f)*1e12
  let xr = (a5 - ti_r)*1e12
  let xf = (a6 - ti_f)*1e12
  let iavg = -ia*1e6
  let istat = -is*1e6
  print ckr_r ckbr_r ckr_f ckbr_f xr xf iavg istat
.endc
.end
