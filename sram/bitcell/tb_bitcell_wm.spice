* tb_bitcell_wm: write margin of the 6T bitcell (build/netlist/bitcell.spice from bitcell.sch),
* bitline-sweep write-trip definition: word line at vdd, one bitline at vdd, the other lowered from vdd to 0;
* write margin = the bitline voltage at which the cell flips (q and qb cross).  Larger = easier to write.
* One quasi-static transient writes the same cell both ways: 1.4 V in 200 ns (7 mV/ns; the cell settles
* in < 0.2 ns, so the error is < 2 mV).
*   0-10n hold q=1 (.ic); 10-210n bl ramps vdd -> 0 (writes q=0); 230n bl back at vdd;
*   250-450n blb ramps vdd -> 0 (writes q=1).  wm = min(wm_q0, wm_q1).
.include ../../build/netlist/bitcell.spice
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl  bl  0 pwl(0 {vdd} 10n {vdd} 210n 0 220n 0 230n {vdd})
vblb blb 0 pwl(0 {vdd} 250n {vdd} 450n 0)
xc q qb bl blb wl vdd 0 bitcell
.ic v(q)={vdd} v(qb)=0
.control
  tran 0.2n 460n
  let dq = v(q) - v(qb)
  meas tran wm_q0 find v(bl) when dq = 0 fall = 1
  meas tran wm_q1 find v(blb) when dq = 0 rise = 1
  let wm = min(wm_q0, wm_q1)
  echo wm = $&wm
.endc
.end
