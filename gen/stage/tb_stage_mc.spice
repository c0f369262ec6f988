* tb_stage_mc: one Monte Carlo sample (runner mc, tt_mm) of a generator stage's delays (xschem netlists in build/net)
* chain as tb_stage_taux: clock = ideal pulse (T = 1.28 ns) -> four dcells -> s2 (DUT) -> s3 -> one dcell;
* data = ideal pulse (3 ns) -> two dcells -> s2 -> s3. s2: t = 0 (XOR select holds), s3: t = 1 (its TFF toggles
* every period). Every device (cells, XORs, converters, flip-flops, replica bias) carries its mismatch.
* params: sl2f (V, settled l2f source node), vctl, code (data trim)
* prints (ps): tauc (s2 ckip -> ckop), taux (s2 dip -> dop), txor (s2 dip -> XOR output), each the mean of the
*        rising and falling 50 % differential crossings; tff_r, tff_f (s3 tap ckip 0-crossing -> q3 50 %, q3 rising /
*        falling; mean over the two toggles of each polarity in the window; -1 when q3 did not toggle every period)
*        toggles (1 if q3 toggled after each of the 4 tap edges), ck3_lo, ck3_hi (V, s3's l2f output range)
.include ../../build/net/stage.spice
.include ../../build/net/dcell_bias.spice
.param per=1.28n tr=60p
vsup vdd 0 {vdd}
vbp vbp 0 {vctl}
vtr0 tr0 0 {vdd*(code-2*floor(code/2))}
vtr1 tr1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtr2 tr2 0 {vdd*floor(code/4)}
xb vbp vbn vdd 0 dcell_bias
vcp cp 0 pulse(0 {vdd} 0.5n {tr} {tr} {per/2-tr} {per})
vcn cn 0 pulse({vdd} 0 0.5n {tr} {tr} {per/2-tr} {per})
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
* l2f source nodes start at their settled value (tb_stage_l2fs), not at the DC value
.ic v(xs2.xl.s)={sl2f} v(xs3.xl.s)={sl2f}
.control
  let tr_r = -1
  let tr_f = -1
  let tx_r = -1
  let tx_f = -1
  let to_r = -1
  let to_f = -1
  let per = 1.28n
  save v(c1p) v(c1n) v(c2p) v(c2n) v(d1p) v(d1n) v(d2p) v(d2n) v(xs2.xp) v(xs2.xn) v(q3) v(xs3.clk)
  tran 5p 8.0n
  let ci = v(c1p) - v(c1n)
  let co = v(c2p) - v(c2n)
  let di = v(d1p) - v(d1n)
  let do = v(d2p) - v(d2n)
  let dx = v(xs2.xp) - v(xs2.xn)
  let vh = vdd/2
  meas tran tr_r trig ci val=0 rise=3 targ co val=0 rise=3
  meas tran tr_f trig ci val=0 fall=3 targ co val=0 fall=3
  meas tran tx_r trig di val=0 rise=2 targ do val=0 rise=2
  meas tran tx_f trig di val=0 fall=2 targ do val=0 fall=2
  meas tran to_r trig di val=0 rise=2 targ dx val=0 rise=2
  meas tran to_f trig di val=0 fall=2 targ dx val=0 fall=2
  * s3's tap is co; q3 toggles after every rising edge of co from the 2nd on
  meas tran c2 when co=0 rise=2
  meas tran c3 when co=0 rise=3
  meas tran c4 when co=0 rise=4
  meas tran c5 when co=0 rise=5
  meas tran ck3_lo min v(xs3.clk) from=$&c2 to=$&c5
  meas tran ck3_hi max v(xs3.clk) from=$&c2 to=$&c5
  let t2 = c2 + per
  let t3 = c3 + per
  let t4 = c4 + per
  let t5 = c5 + per - 300p
  meas tran qa2 find v(q3) at=$&c2
  meas tran qa3 find v(q3) at=$&c3
  meas tran qa4 find v(q3) at=$&c4
  meas tran qa5 find v(q3) at=$&c5
  meas tran qa6 find v(q3) at=$&t5
  let toggles = 0
  let tff_r = -1
  let tff_f = -1
  if abs(qa3 - qa2) > 0.7*vdd and abs(qa4 - qa3) > 0.7*vdd and abs(qa5 - qa4) > 0.7*vdd and abs(qa6 - qa5) > 0.7*vdd
    let toggles = 1
    meas tran q2x when v(q3)=vh cross=1 from=$&c2
    meas tran q3x when v(q3)=vh cross=1 from=$&c3
    meas tran q4x when v(q3)=vh cross=1 from=$&c4
    meas tran q5x when v(q3)=vh cross=1 from=$&c5
    let da = ((q2x - c2) + (q4x - c4)) / 2 * 1e12
    let db = ((q3x - c3) + (q5x - c5)) / 2 * 1e12
    if qa2 < vh
      let tff_r = da
      let tff_f = db
    else
      let tff_r = db
      let tff_f = da
    end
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
