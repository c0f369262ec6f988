* tb_dcell_psrr: two-cell clock element delay at vdd and at vdd + 10 mV, Vctl referred to the vdd node
* ideal full-swing pulse -> two driver cells -> DUT element (xd1, xd2) -> two load cells
* cells and replica bias are the xschem netlists of dcell.sch / dcell_bias.sch (build/net)
* params: vctl (V, the Vctl-to-ground value at the nominal supply; the source vbp holds vdd - vctl
*   across itself from the vdd node, as the Vdd-referred loop capacitor does), dvdd (V, supply step)
* prints tau0, tau1 (ps, mean rise/fall differential delay a2 -> a4) (the driver takes tau1 - tau0)
.include ../../build/net/dcell.spice
.include ../../build/net/dcell_bias.spice
.param per=3n tr=60p cw=3.2f
vsup vdd 0 {vdd}
vcur vddd 0 {vdd}
vbp vdd vbp {vdd-vctl}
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
  let t2 = 1n + 2*per
  let tpd_r = -1
  let tpd_f = -1
  save v(a2p) v(a2n) v(a4p) v(a4n)
  tran 2p $&t2
    let din = v(a2p) - v(a2n)
    let dout = v(a4p) - v(a4n)
    meas tran tpd_r trig din val=0 rise=2 targ dout val=0 rise=2
    meas tran tpd_f trig din val=0 fall=2 targ dout val=0 fall=2
    let tau = (tpd_r + tpd_f) / 2 * 1e12
  let tau0 = tau
  echo tau0 = $&tau0
  let v1 = vdd + dvdd
  alter vsup dc = $&v1
  alter vcur dc = $&v1
  tran 2p $&t2
    let din = v(a2p) - v(a2n)
    let dout = v(a4p) - v(a4n)
    meas tran tpd_r trig din val=0 rise=2 targ dout val=0 rise=2
    meas tran tpd_f trig din val=0 fall=2 targ dout val=0 fall=2
    let tau = (tpd_r + tpd_f) / 2 * 1e12
  let tau1 = tau
  echo tau1 = $&tau1
.endc
.end
