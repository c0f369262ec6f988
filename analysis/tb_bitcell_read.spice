* tb_bitcell_read: read current of one selected 6T cell and the load of a 16-cell bitline.
* Read current: cell storing q=0, word line and both bitlines at vdd; iread = current the cell sinks
* from bitline bl (the start of bitline development).
* Bitline load: a separate bitline blc with 16 unselected cells (word line 0), every cell storing q=0
* (worst-case leakage pulls blc down); cbl_dev = device (junction + PG gate-drain overlap) capacitance
* of the 16 cells from a 1 MHz AC current at blc = vdd; ileak16 = DC leakage of the 16 cells.
* Sizing params wpd lpd wpg lpg wpu lpu come from the runner (Job params).
.include bitcell.spice
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xc q qb bl blb wl vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
vwl0 wl0 0 0
vblc blc 0 dc {vdd} ac 1
vblcb blcb 0 {vdd}
xu1 q1 qb1 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu2 q2 qb2 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu3 q3 qb3 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu4 q4 qb4 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu5 q5 qb5 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu6 q6 qb6 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu7 q7 qb7 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu8 q8 qb8 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu9 q9 qb9 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu10 q10 qb10 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu11 q11 qb11 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu12 q12 qb12 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu13 q13 qb13 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu14 q14 qb14 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu15 q15 qb15 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
xu16 q16 qb16 blc blcb wl0 vdd 0 sram6t wpd={wpd} lpd={lpd} wpg={wpg} lpg={lpg} wpu={wpu} lpu={lpu}
.nodeset v(q)=0 v(qb)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd} v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd} v(q16)=0 v(qb16)={vdd}
.control
  op
  let iread = -i(vbl)
  let ileak16 = -i(vblc)
  let vq = v(q)
  echo iread = $&iread
  echo ileak16 = $&ileak16
  echo vq_read = $&vq
  ac lin 1 1e6 1e6
  let cbl_dev = imag(-i(vblc)) / (2 * 3.14159265 * 1e6)
  let cbl_dev_r = real(cbl_dev)
  echo cbl_dev = $&cbl_dev_r
.endc
.end
