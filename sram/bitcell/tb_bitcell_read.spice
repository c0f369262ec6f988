* tb_bitcell_read: read current of one 6T bitcell (build/netlist/bitcell.spice from bitcell.sch).
* Cell storing q=0, word line and both bitlines at vdd; iread = the current the cell sinks from bl
* (the start of bitline development).  vq_read = the read disturb level on q.
.include ../../build/netlist/bitcell.spice
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xc q qb bl blb wl vdd 0 bitcell
.nodeset v(q)=0 v(qb)={vdd}
.control
  op
  let iread = -i(vbl)
  let vq = v(q)
  echo iread = $&iread
  echo vq_read = $&vq
.endc
.end
