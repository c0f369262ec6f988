* tb_stage_taux: tauC and tauX of one generator stage (s2) in a chain (xschem netlists in build/net)
* clock: ideal full-swing half-rate pulse (period 2T = 2.56 ns: every edge is an event) -> four dcells (vbn; the last two stand for the previous stage's clock
*        element) -> s2 (DUT) -> s3 (a full stage as load) -> one dcell
* data:  ideal full-swing pulse (3 ns) -> two dcells (vbn; the last stands for the previous data cell) -> s2 -> s3
* t = 0 in every stage (no toggle: the XOR select holds); bias: dcell_bias (vbn) on vbp = Vctl (ideal source);
* trim bits tr0..tr2 (data-chain caps) from ideal sources. s2 has its own supply (stage current).
* params: sl2f (V, settled l2f source node), v0 dv npts (Vctl sweep), c0 c1 (trim codes swept, outer loop)
* prints per point k: vctl_k code_k tauc_k taux_k (ps, mean of rise and fall 50 % differential crossings
*        s2 ckip -> ckop and s2 dip -> dop), swc_k swx_k (V, settled single-ended swing of s2 ckop and dop),
*        vbn_k (V), istage_k (uA, s2 supply current averaged over one half-rate period, t = 0)
.include ../../build/net/stage.spice
.include ../../build/net/dcell_bias.spice
.param perc=2.56n tr=60p
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vbp vbp 0 {vctl}
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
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
xs2 c1p c1n d1p d1n 0 tr0 tr1 tr2 vbn vbp c2p c2n d2p d2n q2 qb2 vddd 0 stage
xs3 c2p c2n d2p d2n 0 tr0 tr1 tr2 vbn vbp c3p c3n d3p d3n q3 qb3 vdd 0 stage
xl3 c3p c3n vbn vbp c4p c4n vdd 0 dcell
* l2f source nodes start at their settled value (tb_stage_l2fs), not at the DC value
* the converter's SR latch starts in a defined state (its DC point is the metastable one)
.ic v(xs2.xl.s)={sl2f} v(xs3.xl.s)={sl2f} v(xs2.xl.la)=0 v(xs2.xl.lb)={vdd} v(xs3.xl.la)=0 v(xs3.xl.lb)={vdd}
.control
  let k = 0
  let code = c0
  let tr_r = -1
  let tr_f = -1
  let tx_r = -1
  let tx_f = -1
  while code <= c1
    let b0 = vdd * (code - 2*floor(code/2))
    let b1 = vdd * (floor(code/2) - 2*floor(code/4))
    let b2 = vdd * floor(code/4)
    alter vtr0 dc = $&b0
    alter vtr1 dc = $&b1
    alter vtr2 dc = $&b2
    let j = 0
    while j < npts
      let vc = v0 + j*dv
      alter vbp dc = $&vc
      save v(c1p) v(c1n) v(c2p) v(c2n) v(d1p) v(d1n) v(d2p) v(d2n) v(vbn) i(vdut)
      tran 5p 8.4n
      let ci = v(c1p) - v(c1n)
      let co = v(c2p) - v(c2n)
      let di = v(d1p) - v(d1n)
      let do = v(d2p) - v(d2n)
      meas tran tr_r trig ci val=0 rise=3 targ co val=0 rise=3
      meas tran tr_f trig ci val=0 fall=3 targ co val=0 fall=3
      meas tran tx_r trig di val=0 rise=2 targ do val=0 rise=2
      meas tran tx_f trig di val=0 fall=2 targ do val=0 fall=2
      meas tran chi max v(c2p) from=4.5n to=8.4n
      meas tran clo min v(c2p) from=4.5n to=8.4n
      meas tran xhi max v(d2p) from=4.5n to=8.4n
      meas tran xlo min v(d2p) from=4.5n to=8.4n
      meas tran vbx find v(vbn) at=7n
      meas tran qi integ i(vdut) from=4.34n to=6.9n
      let tauc = (tr_r + tr_f) / 2 * 1e12
      let taux = (tx_r + tx_f) / 2 * 1e12
      let swc = chi - clo
      let swx = xhi - xlo
      let ist = -qi / 2.56n * 1e6
      echo vctl_$&k = $&vc
      echo code_$&k = $&code
      echo tauc_$&k = $&tauc
      echo taux_$&k = $&taux
      echo swc_$&k = $&swc
      echo swx_$&k = $&swx
      echo vbn_$&k = $&vbx
      echo istage_$&k = $&ist
      destroy all
      let k = k + 1
      let j = j + 1
    end
    let code = code + 1
  end
.endc
.end
