* tb_bitcell_wm: write margin of the 6T cell (analysis/bitcell.spice), bitline-sweep write-trip definition.
* Word line at vdd, one bitline held at vdd, the other lowered from vdd to 0; write margin = the bitline
* voltage at which the cell flips (q and qb cross).  Larger is easier to write.
* Done quasi-statically in one transient so the same cell is written both ways (a DC sweep cannot set the
* starting state twice): ramp 1.4 V in 200 ns (7 mV/ns, the cell settles in < 0.2 ns, error < 2 mV).
*   0-10n: hold q=1 (.ic); 10-210n: bl ramps vdd -> 0 (writes q=0); 230n: bl back at vdd;
*   250-450n: blb ramps vdd -> 0 (writes q=1).
* wm_q0: bl voltage at which q=1 -> 0; wm_q1: blb voltage at which q=0 -> 1; wm = the smaller.
* Sizing params wpd lpd wpg lpg wpu lpu come from the runner (Job params).
.include bitcell.spice
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl  bl  0 pwl(0 {vdd} 10n {vdd} 210n 0 220n 0 230n {vdd})
vblb blb 0 pwl(0 {vdd} 250n {vdd} 450n 0)
xc q qb bl blb wl vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
.ic v(q)={vdd} v(qb)=0
.control
  tran 0.2n 460n
  let dq = v(q) - v(qb)
  meas tran t_flip0 when dq = 0 fall = 1
  meas tran wm_q0 find v(bl) when dq = 0 fall = 1
  meas tran wm_q1 find v(blb) when dq = 0 rise = 1
  let wm = min(wm_q0, wm_q1)
  echo wm = $&wm
.endc
.end
