* tb_core_taux: data element delay tauX (XOR a input to the next XOR a input) in the core's stage
* (stage_bench.cir) for trim codes code_lo, code_lo + code_step, .. code_hi at one vctl. prints taux_<code> (ps; mean of rise and
* fall of a1, differential 50 % crossings a1 -> a3 over 2 elements (less than T/2 at every corner); a3 may be inverted: the XORs' b inputs
* hold the TFF states of the operating point) and tauc (ps, rising tap1 -> tap4 / 3).
.include stage_bench.cir
.control
  save v(t1p) v(t1n) v(t4p) v(t4n) v(a1p) v(a1n) v(a3p) v(a3n)
  let code = code_lo
  dowhile code <= code_hi
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8) - 2 * floor(code / 16)
    let b4 = floor(code / 16) - 2 * floor(code / 32)
    let v0 = vdd * b0
    let v1 = vdd * b1
    let v2 = vdd * b2
    let v3 = vdd * b3
    let v4 = vdd * b4
    alter vtr0 dc = $&v0
    alter vtr1 dc = $&v1
    alter vtr2 dc = $&v2
    alter vtr3 dc = $&v3
    alter vtr4 dc = $&v4
    tran 5p 8n
    let d1 = v(a1p) - v(a1n)
    let d4 = v(a3p) - v(a3n)
    let xr0 = 0
    let xr1 = 0
    let xf0 = 0
    let xf1 = 0
    let cr0 = 0
    let cr1 = 0
    let cf0 = 0
    let cf1 = 0
    meas tran xr0 when d1=0 rise=1 td=3n
    meas tran xr1 when d4=0 cross=1 td=$&xr0
    let xr = xr1 - xr0
    meas tran xf0 when d1=0 fall=1 td=3n
    meas tran xf1 when d4=0 cross=1 td=$&xf0
    let xf = xf1 - xf0
    let taux = (xr + xf) / 4 * 1e12
    echo taux_$&code = $&taux
    let c1 = v(t1p) - v(t1n)
    let c4 = v(t4p) - v(t4n)
    meas tran cr0 when c1=0 rise=1 td=3.5n
    meas tran cr1 when c4=0 rise=1 td=$&cr0
    let cr = cr1 - cr0
    meas tran cf0 when c1=0 fall=1 td=3.5n
    meas tran cf1 when c4=0 fall=1 td=$&cf0
    let cf = cf1 - cf0
    let tauc = cr / 3 * 1e12
    echo tauc_$&code = $&tauc
    destroy all
    setplot const
    let code = code + code_step
  end
.endc
