* tb_dcell_tune: delay of a two-cell clock element vs Vctl (one ngspice run, control-loop sweep)
* ideal full-swing pulse -> two driver cells -> DUT element (xd1, xd2) -> two load cells
* cells and replica bias are the xschem netlists of dcell.sch / dcell_bias.sch (build/net)
* params: vctl (unused start value), v0, dv, npts: the loop sets vbp = v0 + k*dv, k = 0..npts-1
* prints per point k: tau_k (ps, mean of rise/fall differential 50 % delay a2 -> a4),
*   vhi_k vlo_k (V, max and min of a3p over the last two periods), vbn_k (V), icell_k (uA, supply current of cell xd1)
.include ../../build/net/dcell.spice
.include ../../build/net/dcell_bias.spice
.param per=3n tr=60p cw=3.2f
vsup vdd 0 {vdd}
vcur vddd 0 {vdd}
vbp vbp 0 {vctl}
xb vbp vbn vdd 0 dcell_bias
vip ip 0 pulse(0 {vdd} 1n {tr} {tr} {per/2-tr} {per})
vin in 0 pulse({vdd} 0 1n {tr} {tr} {per/2-tr} {per})
x1 ip in vbn vbp a1p a1n vdd 0 dcell
x2 a1p a1n vbn vbp a2p a2n vdd 0 dcell
xd1 a2p a2n vbn vbp a3p a3n vddd 0 dcell
xd2 a3p a3n vbn vbp a4p a4n vdd 0 dcell
x5 a4p a4n vbn vbp a5p a5n vdd 0 dcell
x6 a5p a5n vbn vbp a6p a6n vdd 0 dcell
* wiring estimate of each cell output (its own output net and the next cell's input net in the
* extracted layout, see the datasheet); the extracted view sets cw=0 (gen.dcell.layout)
cw1p a1p 0 {cw}
cw1n a1n 0 {cw}
cw2p a2p 0 {cw}
cw2n a2n 0 {cw}
cw3p a3p 0 {cw}
cw3n a3n 0 {cw}
cw4p a4p 0 {cw}
cw4n a4n 0 {cw}
cw5p a5p 0 {cw}
cw5n a5n 0 {cw}
cw6p a6p 0 {cw}
cw6n a6n 0 {cw}
.control
  let per = 3n
  let t0 = 1n + per
  let t2 = t0 + per
  let tsw1 = t0 + per/2 - 0.1n
  let tpd_r = -1
  let tpd_f = -1
  let vhi = -1
  let vlo = -1
  let ic = -1
  let vbnm = -1
  let k = 0
  save v(a2p) v(a2n) v(a3p) v(a4p) v(a4n) v(vbn) i(vcur)
  dowhile k < npts
    let vc = v0 + k*dv
    alter vbp dc = $&vc
    echo vctl_$&k = $&vc
    tran 2p $&t2
    let din = v(a2p) - v(a2n)
    let dout = v(a4p) - v(a4n)
    meas tran tpd_r trig din val=0 rise=2 targ dout val=0 rise=2
    meas tran tpd_f trig din val=0 fall=2 targ dout val=0 fall=2
    let tau = (tpd_r + tpd_f) / 2 * 1e12
    meas tran vhi max v(a3p) from=$&t0 to=$&t2
    meas tran vlo min v(a3p) from=$&t0 to=$&t2
    let idut = -i(vcur)
    meas tran ic avg idut from=$&t0 to=$&t2
    meas tran vbnm find v(vbn) at=$&tsw1
    let icu = ic * 1e6
    let vh = vhi
    let vl = vlo
    let vb = vbnm
    echo tau_$&k = $&tau
    echo vhi_$&k = $&vh
    echo vlo_$&k = $&vl
    echo vbn_$&k = $&vb
    echo icell_$&k = $&icu
    let k = k + 1
  end
.endc
.end
