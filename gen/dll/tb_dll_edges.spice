* tb_dll_edges: the DLL and the clkchain16 fixture with vctl held by a bench source (the loop open), so the
* time of every edge along the two compared paths can be read: ck -> chain tap0 -> tap2 -> a2 dcell -> lsbuf
* -> l2f -> dll_cvt q (t2_r), and ck -> reference twin -> a0 dcell -> lsbuf -> l2f -> dll_cvt qb (ref_f).
* Writes edges.txt; the driver (docs/analysis/dll-coarse-offset.md) takes the crossings.
* params: v0 (held vctl), v1 and tstep (an optional vctl step to v1 at tstep, 1 ns edge: the bias settling), tstop
.include ../../build/netlist/dll/dll.spice
.include ../../build/netlist/dll/clkchain16.spice
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0.2n 30p 30p 610p 1.28n)
vrst rst 0 0
vc vctl 0 pwl(0 {v0} {tstep} {v0} {tstep+1n} {v1})
xdll vdd vss ck rst tap2_p tap2_n tap16_p tap16_n vctl locked dll
xch ck vctl tap0_p tap0_n tap2_p tap2_n tap16_p tap16_n vdd vss clkchain16
.control
  save v(xch.vbn) v(xdll.vbn) v(ck) v(tap0_p) v(tap0_n) v(tap2_p) v(tap2_n) v(tap16_p) v(tap16_n)
+ v(xdll.refp) v(xdll.refn) v(xdll.a0p) v(xdll.a0n) v(xdll.a2p) v(xdll.a2n)
+ v(xdll.b0p) v(xdll.b0n) v(xdll.b2p) v(xdll.b2n)
+ v(xdll.xc0.a) v(xdll.xc0.b) v(xdll.xc2.a) v(xdll.xc2.b)
+ v(xdll.ref_r) v(xdll.ref_f) v(xdll.t2_r) v(xdll.t2_f) v(xdll.df10) v(xdll.dr6) v(xdll.en_c)
  tran 5p $&tstop 0 10p
  wrdata edges.txt v(xch.vbn) v(xdll.vbn) v(ck) v(tap0_p) v(tap0_n) v(tap2_p) v(tap2_n) v(tap16_p) v(tap16_n)
+ v(xdll.refp) v(xdll.refn) v(xdll.a0p) v(xdll.a0n) v(xdll.a2p) v(xdll.a2n)
+ v(xdll.b0p) v(xdll.b0n) v(xdll.b2p) v(xdll.b2n)
+ v(xdll.xc0.a) v(xdll.xc0.b) v(xdll.xc2.a) v(xdll.xc2.b)
+ v(xdll.ref_r) v(xdll.ref_f) v(xdll.t2_r) v(xdll.t2_f) v(xdll.df10) v(xdll.dr6) v(xdll.en_c)
  echo done = 1
.endc
.end
