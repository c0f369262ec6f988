* tb_stage_l2fs: settling of the converter's (l2fd) tail node s in a running half-rate clock chain
* (rev-3 l2f: a self-biased MOS-cap node that charged up over tens of ns of clocking; l2f rev 5 and l2fd: the tail
* node of a differential amplifier, a DC node.) The timing benches start from the settled value this bench prints
* (a .ic on s), so they measure the steady state instead of a start-up.
* chain: ideal half-rate clock (2T = 2.56 ns) -> four dcells -> stage s2 -> one dcell. params: vctl, tend (s)
* prints s_k (V, s of s2's l2f at k/8 of tend, k = 1..8)
.include ../../build/net/stage.spice
.include ../../build/net/dcell_bias.spice
.param per=2.56n tr=60p
vsup vdd 0 {vdd}
vbp vbp 0 {vctl}
xb vbp vbn vdd 0 dcell_bias
vcp cp 0 pulse(0 {vdd} 0.3n {tr} {tr} {per/2-tr} {per})
vcn cn 0 pulse({vdd} 0 0.3n {tr} {tr} {per/2-tr} {per})
xk1 cp cn vbn vbp k1p k1n vdd 0 dcell
xk2 k1p k1n vbn vbp k2p k2n vdd 0 dcell
xk3 k2p k2n vbn vbp k3p k3n vdd 0 dcell
xk4 k3p k3n vbn vbp c1p c1n vdd 0 dcell
xs2 c1p c1n vdd 0 vdd vdd vdd vdd vbn vbp c2p c2n d2p d2n q qb vdd 0 stage
xl1 c2p c2n vbn vbp c3p c3n vdd 0 dcell
* the converter's SR latch starts in a defined state (its DC point is the metastable one)
.ic v(xs2.xl.la)=0 v(xs2.xl.lb)={vdd}
.control
  save v(xs2.xl.s)
  tran 20p $&tend
  let k = 1
  dowhile k <= 8
    let tk = tend * k / 8
    meas tran sk find v(xs2.xl.s) at=$&tk
    echo s_$&k = $&sk
    let k = k + 1
  end
.endc
.end
