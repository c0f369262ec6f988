* tb_l2f_delay: low-swing differential clock (vlo..vdd, 781.25 MHz, 80 ps edges) -> l2f -> load
* load: the clock input of a tff (what one clock tap drives) plus 2 fF of wire (bench-only C)
* params: vlo (low level of the differential swing = Vctl of the corner)
* prints: tpd_r, tpd_f (ps, input differential zero crossing -> out 50 %), tpd (mean), dcd (ps, output high
*         time - T/2), idd_hi, idd_lo (uA, static supply current with inp high / low), iavg (uA, mean over a period)
.param per=1.28n tr=80p
.include ../../build/net/l2f.spice
.include ../../build/net/tff.spice
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vip ip 0 pulse({vlo} {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
vin in 0 pulse({vdd} {vlo} 0.2n {tr} {tr} {per/2-tr} {per})
xdut ip in ck vddd 0 l2f
xload 0 ck q qb vdd 0 tff
cw ck 0 2f
.control
  let per = 1.28n
  let t0 = 0.2n + 2*per - 0.1n
  let t1 = t0 + per
  let tr_h = t0 + per/2 - 0.05n
  let tr_l = t0 + per - 0.05n
  tran 1p $&t1
  let din = v(ip) - v(in)
  let vh = vdd/2
  meas tran ti_r when din=0 rise=1 td=$&t0
  meas tran to_r when v(ck)=vh rise=1 td=$&t0
  meas tran ti_f when din=0 fall=1 td=$&t0
  meas tran to_f when v(ck)=vh fall=1 td=$&t0
  meas tran ih find i(vdut) at=$&tr_h
  meas tran il find i(vdut) at=$&tr_l
  meas tran ia avg i(vdut) from=$&t0 to=$&t1
  let tpd_r = (to_r - ti_r)*1e12
  let tpd_f = (to_f - ti_f)*1e12
  let tpd = (tpd_r + tpd_f)/2
  let dcd = (to_f - to_r)*1e12 - 640
  let idd_hi = -ih*1e6
  let idd_lo = -il*1e6
  let iavg = -ia*1e6
  let ti_rp = ti_r*1e12
  let to_rp = to_r*1e12
  let ti_fp = ti_f*1e12
  let to_fp = to_f*1e12
  print tpd_r tpd_f tpd dcd idd_hi idd_lo iavg ti_rp to_rp ti_fp to_fp
.endc
.end
