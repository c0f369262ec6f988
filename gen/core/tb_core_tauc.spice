* tb_core_tauc: clock element delay tauC in the core's stage (stage_bench.cir) against vctl.
* params: vctl_lo, vctl_hi, nv (sweep points). prints vctl_<k>, tauc_<k> (ps; rising differential 50 %
* crossings tap1 -> tap4 over 3 elements: the TFFs and the DLL use the rising edge), tauf_<k> (falling).
.param vctl=0.7
.include stage_bench.cir
.control
  save v(t1p) v(t1n) v(t4p) v(t4n)
  let k = 0
  dowhile k < nv
    let vc = vctl_lo + k * (vctl_hi - vctl_lo) / (nv - 1)
    alter vctl dc = $&vc
    tran 5p 7.5n
    let d1 = v(t1p) - v(t1n)
    let d4 = v(t4p) - v(t4n)
    let tr0 = 0
    let tr1 = 0
    let tf0 = 0
    let tf1 = 0
    meas tran tr0 when d1=0 rise=1 td=3.5n
    meas tran tr1 when d4=0 rise=1 td=$&tr0
    let tr = tr1 - tr0
    meas tran tf0 when d1=0 fall=1 td=3.5n
    meas tran tf1 when d4=0 fall=1 td=$&tf0
    let tf = tf1 - tf0
    let tauc = tr / 3 * 1e12
    echo vctl_$&k = $&vc
    echo tauc_$&k = $&tauc
    let tauf = tf / 3 * 1e12
    echo tauf_$&k = $&tauf
    destroy all
    setplot const
    let k = k + 1
  end
.endc
