* tb_trial: half-rate tap (ideal 2.56 ns differential source -> four dcells) -> trial_l2fd -> trial_detff -> XOR select
* the tap also drives the stage's clock element (two dcells) and 3.2 fF of wire per side; q/qb drive a gen/xor
* select (its a input from a static dcell) plus 2 fF each; ck/ckb carry 2 fF each.
* t: high except for the one event near tlow (so the four cases rising/falling event x q up/down all occur).
* params: vctl (the stage's 320 ps Vctl of the corner), tlow (s)
* prints per event k (tap differential 0-crossing k = 5..12): te_k (ns), pol_k (+1 rising, -1 falling event),
*   qup_k (+1 q rises, -1 q falls, 0 no toggle), dq_k (ps, tap crossing -> q/qb crossing), dk_k (ps, -> ck/ckb
*   crossing); il2f, iff (uA, average supply current of the converter and of the flip-flop over 8 events)
.include trial_cells.spice
.include ../../../build/net/dcell.spice
.include ../../../build/net/dcell_bias.spice
.include ../../../build/net/xor.spice
.param per=2.56n tr=60p
vsup vdd 0 {vdd}
vdl vddl 0 {vdd}
vdf vddf 0 {vdd}
vbp vbp 0 {vctl}
xb vbp vbn vdd 0 dcell_bias
vcp cp 0 pulse(0 {vdd} 0.5n {tr} {tr} {per/2-tr} {per})
vcn cn 0 pulse({vdd} 0 0.5n {tr} {tr} {per/2-tr} {per})
xk1 cp cn vbn vbp k1p k1n vdd 0 dcell
xk2 k1p k1n vbn vbp k2p k2n vdd 0 dcell
xk3 k2p k2n vbn vbp k3p k3n vdd 0 dcell
xk4 k3p k3n vbn vbp c1p c1n vdd 0 dcell
xc1 c1p c1n vbn vbp c2p c2n vdd 0 dcell
xc2 c2p c2n vbn vbp c3p c3n vdd 0 dcell
cw1 c1p 0 3.2f
cw2 c1n 0 3.2f
xl c1p c1n ck ckb vddl 0 trial_l2fd
xf t ck ckb q qb vddf 0 trial_detff
xj1 vdd 0 vbn vbp j1p j1n vdd 0 dcell
xx j1p j1n q qb vbn vbp xp xn vdd 0 xor
xd xp xn vbn vbp dp dn vdd 0 dcell
cwq q 0 2f
cwqb qb 0 2f
cwk ck 0 2f
cwkb ckb 0 2f
vt t 0 pwl(0 {vdd} {tlow} {vdd} {tlow+50p} 0 {tlow+1.28n} 0 {tlow+1.33n} {vdd})
.control
  save v(c1p) v(c1n) v(q) v(qb) v(ck) v(ckb) i(vdl) i(vdf)
  tran 2p 17n
  let ci = v(c1p) - v(c1n)
  let qd = v(q) - v(qb)
  let ckd = v(ck) - v(ckb)
  let k = 5
  while k <= 12
    meas tran te when ci=0 cross=$&k
    let tf = te - 150p
    let tn = te + 1.1n
    meas tran cs find ci at=$&tf
    meas tran q0 find qd at=$&tf
    meas tran q1 find qd at=$&tn
    let tq = -1
    let tk = -1
    meas tran tq when qd=0 cross=1 from=$&tf
    meas tran tk when ckd=0 cross=1 from=$&tf
    let pol = -1
    if cs < 0
      let pol = 1
    end
    let qup = 0
    if q0 < 0 and q1 > 0
      let qup = 1
    end
    if q0 > 0 and q1 < 0
      let qup = -1
    end
    let dq = (tq - te)*1e12
    let dk = (tk - te)*1e12
    let tep = te*1e9
    echo te_$&k = $&tep
    echo pol_$&k = $&pol
    echo qup_$&k = $&qup
    echo dq_$&k = $&dq
    echo dk_$&k = $&dk
    let k = k + 1
  end
  meas tran t5 when ci=0 cross=5
  meas tran t13 when ci=0 cross=13
  meas tran il avg i(vdl) from=$&t5 to=$&t13
  meas tran if avg i(vdf) from=$&t5 to=$&t13
  let il2f = -il*1e6
  let iff = -if*1e6
  echo il2f = $&il2f
  echo iff = $&iff
.endc
.end
