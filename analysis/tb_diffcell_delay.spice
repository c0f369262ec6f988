* tb_diffcell_delay: driver -> DUT -> load cell chain of symmetric-load diff cells, bias from replica
* params (fF / um / V): cl extra ideal C per output (bench only), wpair, wl, wt, lt, vctl (= vbp), dvdd supply step
* measures: tpd (mean of rise/fall 50 % differential crossing delay of the DUT), tpd_r, tpd_f, vhi, vlo, swing,
*           icell (DUT supply current), vbn
* (cl wpair wl wt lt vctl dvdd have no defaults here: a bench .param would override the runner's; pass all of them)
.param tr=60p per=3n
.include diffcell.spice
vsup vdd 0 {vdd+dvdd}
vdut vddd 0 {vdd+dvdd}
vbp vbp 0 {vctl}
xrep vbn vbp vdd 0 replica wpair={wpair} wl={wl} wt={wt} lt={lt}
* stimulus: differential, low level vctl, high level vdd, finite slope
vip ip 0 pulse({vctl} {vdd+dvdd} 0.3n {tr} {tr} {per/2-tr} {per})
vin in 0 pulse({vdd+dvdd} {vctl} 0.3n {tr} {tr} {per/2-tr} {per})
x1 ip in a1p a1n vbn vbp vdd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
c1p a1p 0 {cl*1f}
c1n a1n 0 {cl*1f}
xdut a1p a1n a2p a2n vbn vbp vddd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
c2p a2p 0 {cl*1f}
c2n a2n 0 {cl*1f}
x3 a2p a2n a3p a3n vbn vbp vdd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
c3p a3p 0 {cl*1f}
c3n a3n 0 {cl*1f}
x4 a3p a3n a4p a4n vbn vbp vdd 0 diffcell wpair={wpair} wl={wl} wt={wt} lt={lt}
.control
  let per = 3n
  let t0 = per + 0.3n
  let t1 = t0 + per/2
  let t2 = t0 + per
  let tsw1 = t1 - 0.1n
  let tsw2 = t2 - 0.1n
  * defaults in the const plot: a failed meas leaves these (-1) visible instead of an invalid RHS
  let tpd_r = -1
  let tpd_f = -1
  let vhi = -1
  let vlo = -1
  let icell_m = -1
  let vbn_m = -1
  tran 2p $&t2
  let din = v(a1p) - v(a1n)
  let dout = v(a2p) - v(a2n)
  meas tran tpd_r trig din val=0 rise=2 targ dout val=0 rise=2
  meas tran tpd_f trig din val=0 fall=2 targ dout val=0 fall=2
  let tpd = (tpd_r + tpd_f) / 2
  let tpdr = tpd_r
  let tpdf = tpd_f
  echo tpd = $&tpd
  echo tpdr = $&tpdr
  echo tpdf = $&tpdf
  meas tran vhi find v(a2p) at=$&tsw1
  meas tran vlo find v(a2p) at=$&tsw2
  let swing = vhi - vlo
  echo swing = $&swing
  let idut = -i(vdut)
  meas tran icell_m avg idut from=$&t0 to=$&t2
  let icell = icell_m
  echo icell = $&icell
  meas tran vbn_m find v(vbn) at=$&tsw1
  let vbn_v = vbn_m
  echo vbn = $&vbn_v
.endc
.end
