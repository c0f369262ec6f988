* tb_stage_mc: one Monte Carlo sample (runner mc, tt_mm) of a generator stage's delays (xschem netlists in build/net)
* chain as tb_stage_taux: clock = ideal half-rate pulse (2T = 2.56 ns, every edge an event) -> four dcells -> s2 (DUT)
* -> s3 -> one dcell; data = ideal pulse (3 ns) -> two dcells -> s2 -> s3. s2: t = 0 (XOR select holds), s3: t = 1
* (its dual-edge toggle flip-flop toggles at every tap edge). Every device (cells, XORs, converters, flip-flops,
* replica bias) carries its mismatch.
* params: sl2f (V, settled converter tail node), vctl, code (data trim)
* prints (ps): tauc (s2 ckip -> ckop), taux (s2 dip -> dop), txor (s2 dip -> XOR output), each the mean of the
*        rising and falling 50 % differential crossings (third data edge: s2's select settles from its DC state at
*        the first clock edges and may add an early output edge); tff_r, tff_f (s3 tap ckip - ckin 0-crossing -> q3 - qb3
*        crossing, q3 rising / falling: with t = 1 at a half-rate clock q3 rises at the events of one polarity and
*        falls at the other; mean over the two events of each; -1 when q3 missed a toggle);
*        toggles (1 if q3 toggled after each of 6 consecutive tap edges), ck3_lo, ck3_hi (V, s3's ck range)
.include ../../build/net/stage.spice
.include ../../build/net/dcell_bias.spice
.param perc=2.56n tr=60p
vsup vdd 0 {vdd}
vbp vbp 0 {vctl}
vtr0 tr0 0 {vdd*(code-2*floor(code/2))}
vtr1 tr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtr2 tr2 0 {vdd*floor(code/4)}
xb vbp vbn vdd 0 dcell_bias
vcp cp 0 pulse(0 {vdd} 0.5n {tr} {tr} {perc/2-tr} {perc})
vcn cn 0 pulse({vdd} 0 0.5n {tr} {tr} {perc/2-tr} {perc})
xk1 cp cn vbn vbp k1p k1n vdd 0 dcell
xk2 k1p k1n vbn vbp k2p k2n vdd 0 dcell
xk3 k2p k2n vbn vbp k3p k3n vdd 0 dcell
xk4 k3p k3n vbn vbp c1p c1n vdd 0 dcell
vdp dp 0 pulse(0 {vdd} 1n {tr} {tr} {1.5n-tr} 3n)
vdn dn 0 pulse({vdd} 0 1n {tr} {tr} {1.5n-tr} 3n)
xj1 dp dn vbn vbp j1p j1n vdd 0 dcell
xj2 j1p j1n vbn vbp d1p d1n vdd 0 dcell
xs2 c1p c1n d1p d1n 0 tr0 tr1 tr2 vbn vbp c2p c2n d2p d2n q2 qb2 vdd 0 stage
xs3 c2p c2n d2p d2n vdd tr0 tr1 tr2 vbn vbp c3p c3n d3p d3n q3 qb3 vdd 0 stage
xl3 c3p c3n vbn vbp c4p c4n vdd 0 dcell
* converter tail nodes start at their settled value (tb_stage_l2fs), not at the DC value
* the converter's SR latch starts in a defined state (its DC point is the metastable one)
.ic v(xs2.xl.s)={sl2f} v(xs3.xl.s)={sl2f} v(xs2.xl.la)=0 v(xs2.xl.lb)={vdd} v(xs3.xl.la)=0 v(xs3.xl.lb)={vdd}
.control
  let tr_r = -1
  let tr_f = -1
  let tx_r = -1
  let tx_f = -1
  let to_r = -1
  let to_f = -1
  save v(c1p) v(c1n) v(c2p) v(c2n) v(d1p) v(d1n) v(d2p) v(d2n) v(xs2.xp) v(xs2.xn) v(q3) v(qb3) v(xs3.ck)
  tran 5p 12.5n
  let ci = v(c1p) - v(c1n)
  let co = v(c2p) - v(c2n)
  let di = v(d1p) - v(d1n)
  let do = v(d2p) - v(d2n)
  let dx = v(xs2.xp) - v(xs2.xn)
  let qd = v(q3) - v(qb3)
  meas tran tr_r trig ci val=0 rise=3 targ co val=0 rise=3
  meas tran tr_f trig ci val=0 fall=3 targ co val=0 fall=3
  meas tran tx_r trig di val=0 rise=3 targ do val=0 rise=3
  meas tran tx_f trig di val=0 fall=3 targ do val=0 fall=3
  meas tran to_r trig di val=0 rise=3 targ dx val=0 rise=3
  meas tran to_f trig di val=0 fall=3 targ dx val=0 fall=3
  * s3's tap is co; with t = 1, q3 toggles after every crossing of co; tap crossings 3..8 (both polarities)
  meas tran e3 when co=0 cross=3
  meas tran e9 when co=0 cross=9
  meas tran ck3_lo min v(xs3.ck) from=$&e3 to=$&e9
  meas tran ck3_hi max v(xs3.ck) from=$&e3 to=$&e9
  let toggles = 1
  let nup = 0
  let ndn = 0
  let sup = 0
  let sdn = 0
  let k = 3
  while k <= 8
    meas tran ek when co=0 cross=$&k
    let ta = ek - 50p
    let kn = k + 1
    meas tran en when co=0 cross=$&kn
    let tb = en - 50p
    meas tran qa find qd at=$&ta
    meas tran qz find qd at=$&tb
    if qa*qz > 0 or abs(qa) < 0.7*vdd or abs(qz) < 0.7*vdd
      let toggles = 0
    else
      meas tran tq when qd=0 cross=1 from=$&ta
      if qa < 0
        let sup = sup + (tq - ek)*1e12
        let nup = nup + 1
      else
        let sdn = sdn + (tq - ek)*1e12
        let ndn = ndn + 1
      end
    end
    let k = k + 1
  end
  let tff_r = -1
  let tff_f = -1
  if toggles = 1
    let tff_r = sup / nup
    let tff_f = sdn / ndn
  end
  let tauc = (tr_r + tr_f) / 2 * 1e12
  let taux = (tx_r + tx_f) / 2 * 1e12
  let txor = (to_r + to_f) / 2 * 1e12
  echo tauc = $&tauc
  echo taux = $&taux
  echo txor = $&txor
  echo tff_r = $&tff_r
  echo tff_f = $&tff_f
  echo toggles = $&toggles
  echo ck3_lo = $&ck3_lo
  echo ck3_hi = $&ck3_hi
.endc
.end
