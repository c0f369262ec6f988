* tb_stage_timing: timing of one generator stage at T = 1.28 ns (xschem netlists in build/net)
* clock: ideal full-swing half-rate pulse (2T = 2.56 ns; every tap edge is an event) -> four dcells (the last two stand for the previous stage's clock element) -> s2 (DUT)
* -> one dcell (all on vbn, vbp = Vctl); the DUT's data output drives an XOR input (the next stage's load)
* the DUT's toggle input t comes from a skew flop (tspc_dff) clocked by an ideal full-swing clock sk whose rising
* edge sits L before the DUT's tap edge tc (the first rising (pol = 1) or falling (pol = -1) 0-crossing of ckip - ckin
* after 3.2 ns; the skew flop's clock is full rate, period T), d of the skew flop is high for
* exactly the one sk period launched at tc - L, so a correct stage toggles q at tc and at no other edge.
* data chain: DUT data input from two driver dcells (static data: the XOR loads the select only).
* params: sl2f (V, settled converter tail node), vctl, code (data trim), nbis (bisection steps), pol (event polarity)
* event-model offsets (docs/hand-analysis.md sec. 6): L = T/2 (section positions 1 and 3), 3T/4 (positions 2, 4)
* prints (ps): tc (ns), tcq_r, tcq_f (tap 0-crossing -> q - qb crossing (the XOR select), q rising / falling, t high
*        at every other event, i.e. at the events of polarity pol), tl2f (tap -> ck - ckb crossing),
*        lmin (smallest passing L), lmax (largest passing L),
*        ok_half, ok_3q (1 if L = T/2 and L = 3T/4 pass)
* pass: q at tc - T equals q at tc - 30 ps (no early toggle), q at tc + T - 30 ps differs (toggled at tc),
*       q at tc + 2T - 30 ps equals it (no late toggle), and clock-to-q <= 1.1 x its value at L = T/2
.include ../../build/net/stage.spice
.include ../../build/net/dcell_bias.spice
.include ../../build/net/tspc_dff.spice
.param per=1.28n perc=2.56n tr=60p
vsup vdd 0 {vdd}
vbp vbp 0 {vctl}
vtr0 tr0 0 {vdd*(code-2*floor(code/2))}
vtr1 tr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtr2 tr2 0 {vdd*floor(code/4)}
xb vbp vbn vdd 0 dcell_bias
vcp cp 0 pulse(0 {vdd} 0.3n {tr} {tr} {perc/2-tr} {perc})
vcn cn 0 pulse({vdd} 0 0.3n {tr} {tr} {perc/2-tr} {perc})
xk1 cp cn vbn vbp k1p k1n vdd 0 dcell
xk2 k1p k1n vbn vbp k2p k2n vdd 0 dcell
xj1 vdd 0 vbn vbp j1p j1n vdd 0 dcell
xj2 j1p j1n vbn vbp j2p j2n vdd 0 dcell
vsk sk 0 pulse(0 {vdd} 0.1n 50p 50p {per/2-50p} {per})
vd d 0 pulse(0 0 0.1n 50p 50p {per} 100n)
xsf d sk t tb vdd 0 tspc_dff
xk3 k2p k2n vbn vbp k3p k3n vdd 0 dcell
xk4 k3p k3n vbn vbp c1p c1n vdd 0 dcell
xs2 c1p c1n j2p j2n t tr0 tr1 tr2 vbn vbp c2p c2n d2p d2n q qb vdd 0 stage
xl1 c2p c2n vbn vbp c3p c3n vdd 0 dcell
xl2 d2p d2n 0 vdd vbn vbp x3p x3n vdd 0 xor
* converter tail nodes start at their settled value (tb_stage_l2fs), not at the DC value
* the converter's SR latch starts in a defined state (its DC point is the metastable one)
.ic v(xs2.xl.s)={sl2f} v(xs2.xl.la)=0 v(xs2.xl.lb)={vdd}
.control
  let per = 1.28n
  let vh = vdd/2
  let tc = 0
  let tcq_r = 0
  let tcq_f = 0
  let tl2f = 0
  let ok_half = 0
  let ok_3q = 0
  let lmin = 0
  let lmax = 0
  let kk = 0
  let nk = 1
  let mode = 0
  let tend2 = 0
  let tf2 = 0
  let d1 = 0
  let d2 = 0
  let lnom = 0
  save v(c1p) v(c1n) v(q) v(qb) v(xs2.ck) v(xs2.ckb)
  tran 5p 6.0n
  let ci = v(c1p) - v(c1n)
  if pol > 0
    meas tran tcm when ci=0 rise=1 from=3.2n
  else
    meas tran tcm when ci=0 fall=1 from=3.2n
  end
  let tc = tcm
  destroy all
  let tend = tc + 2*per + 50p
  let res = vector(4)
  let nom = 0
  let lo = 0
  let hi = 0
  let mid = 0
  let ok = 0
  let tsk = 0
  let tdd = 0
  let m = 0
  let tq = 0
  let tqx = 0
  let q0 = 0
  let qa = 0
  let qb1 = 0
  let qc = 0
  let t0 = 0
  let ta = 0
  let tb1 = 0
  let tcc = 0
  let tfrom = tc - 100p
  * nominal, L = T/2, d high every other period: q rises and falls; tcq and l2f delay
  let lnom = per/2
  let m = floor((tc - lnom)/per) - 1
  let tsk = tc - lnom - m*per - 25p
  let tdd = tc - lnom - per/2 - 2*per
  alter @vsk[pulse] = [ 0 $&vdd $&tsk 50p 50p 590p $&per ]
  alter @vd[pulse] = [ 0 $&vdd $&tdd 50p 50p 1.23n 2.56n ]
  let tend2 = tc + 2*per + 1n
  save v(c1p) v(c1n) v(q) v(qb) v(xs2.ck) v(xs2.ckb)
  tran 5p $&tend2
  let ci = v(c1p) - v(c1n)
  let qd = v(q) - v(qb)
  let ckd = v(xs2.ck) - v(xs2.ckb)
  meas tran tq1 when qd=0 cross=1 from=$&tfrom
  meas tran tk1 when ckd=0 cross=1 from=$&tfrom
  let tf2 = tc + 2*per - 100p
  if pol > 0
    meas tran tc2 when ci=0 rise=1 from=$&tf2
  else
    meas tran tc2 when ci=0 fall=1 from=$&tf2
  end
  meas tran tq2 when qd=0 cross=1 from=$&tf2
  meas tran qs1 find v(q) at=$&tfrom
  let d1 = (tq1 - tc)*1e12
  let d2 = (tq2 - tc2)*1e12
  if qs1 < vh
    let tcq_r = d1
    let tcq_f = d2
  else
    let tcq_r = d2
    let tcq_f = d1
  end
  let tl2f = (tk1 - tc)*1e12
  echo tc = $&tc
  echo tcq_r = $&tcq_r
  echo tcq_f = $&tcq_f
  echo tl2f = $&tl2f
  destroy all
  * trials: one d pulse launched at tc - L
  let mode = 0
  * mode 0: check T/2, 1: check 3T/4, 2: bisect lmin, 3: bisect lmax
  while mode < 4
    if mode = 2
      let lo = -300p
      let hi = per/2
    end
    if mode = 3
      let lo = 3*per/4
      let hi = per + 500p
    end
    let kk = 0
    let nk = 1
    if mode > 1
      let nk = nbis
    end
    while kk < nk
      if mode = 0
        let mid = per/2
      end
      if mode = 1
        let mid = 3*per/4
      end
      if mode > 1
        let mid = (lo + hi)/2
      end
      let m = floor((tc - mid)/per) - 1
      let tsk = tc - mid - m*per - 25p
      let tdd = tc - mid - per/2
      alter @vsk[pulse] = [ 0 $&vdd $&tsk 50p 50p 590p $&per ]
      alter @vd[pulse] = [ 0 $&vdd $&tdd 50p 50p 1.23n 100n ]
      echo trial mode $&mode L $&mid tsk $&tsk tdd $&tdd
      save v(q) v(qb)
      tran 5p $&tend
      let qd = v(q) - v(qb)
      let t0 = tc - per - 30p
      let ta = tc - 30p
      let tb1 = tc + per - 30p
      let tcc = tc + 2*per - 30p
      meas tran q0 find v(q) at=$&t0
      meas tran qa find v(q) at=$&ta
      meas tran qb1 find v(q) at=$&tb1
      meas tran qc find v(q) at=$&tcc
      let tqx = -1
      meas tran tqx when qd=0 cross=1 from=$&ta
      let tq = (tqx - tc)*1e12
      let ok = 0
      if abs(q0 - qa) < 0.3*vdd and abs(qb1 - qa) > 0.7*vdd and abs(qc - qb1) < 0.3*vdd
        if tq <= 1.1*max(tcq_r, tcq_f)
          let ok = 1
        end
      end
      if mode = 0
        let ok_half = ok
      end
      if mode = 1
        let ok_3q = ok
      end
      if mode = 2
        if ok = 1
          let hi = mid
        else
          let lo = mid
        end
      end
      if mode = 3
        if ok = 1
          let lo = mid
        else
          let hi = mid
        end
      end
      destroy all
      let kk = kk + 1
    end
    if mode = 2
      let lmin = hi*1e12
    end
    if mode = 3
      let lmax = lo*1e12
    end
    let mode = mode + 1
  end
  echo ok_half = $&ok_half
  echo ok_3q = $&ok_3q
  echo lmin = $&lmin
  echo lmax = $&lmax
.endc
.end
