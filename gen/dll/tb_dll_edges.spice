* tb_dll_edges: the DLL and the clkchain16 fixture with vctl held by a bench source (the loop open), so the
* time of every edge along the compared paths can be read: tap0 -> a0 dcell -> b0 lsbuf -> dll_cvt (ref_r,
* ref_f), tap4 -> ... -> t4_r -> t4_d, tap16 -> ... -> t16_r, and the replica line's q10, q12.
* Writes edges.txt; gen/dll/edges.py takes the crossings.
* params: v0 (held vctl), v1 and tstep (an optional vctl step to v1 at tstep, 1 ns edge: the bias settling), tstop
.include ../../build/netlist/dll/dll.spice
.include ../../build/netlist/dll/clkchain16.spice
vdd vdd 0 {vdd}
vss vss 0 0
bckp ckp 0 v = {vdd} / 2 * (1 + tanh(20 * sin(2 * 3.141592653589793 * (time - 0.2e-9) / 2.56e-9)))
bckn ckn 0 v = {vdd} - v(ckp)
vrst rst 0 0
vc vctl 0 pwl(0 {v0} {tstep} {v0} {tstep+1n} {v1})
xdll vdd vss rst tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vctl locked dll
xch ckp ckn vctl tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vdd vss clkchain16
.control
  save v(xch.vbn) v(xdll.vbn) v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n) v(tap16_p) v(tap16_n)
+ v(xdll.a0p) v(xdll.a0n) v(xdll.a4p) v(xdll.a4n) v(xdll.a16p) v(xdll.a16n)
+ v(xdll.b0p) v(xdll.b0n) v(xdll.b4p) v(xdll.b4n) v(xdll.b16p) v(xdll.b16n)
+ v(xdll.ref_r) v(xdll.ref_f) v(xdll.t4_r) v(xdll.t4_d) v(xdll.t16_r) v(xdll.q10) v(xdll.q12) v(xdll.vbnr)
  tran 5p $&tstop 0 20p
  wrdata edges.txt v(xch.vbn) v(xdll.vbn) v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n) v(tap16_p) v(tap16_n)
+ v(xdll.a0p) v(xdll.a0n) v(xdll.a4p) v(xdll.a4n) v(xdll.a16p) v(xdll.a16n)
+ v(xdll.b0p) v(xdll.b0n) v(xdll.b4p) v(xdll.b4n) v(xdll.b16p) v(xdll.b16n)
+ v(xdll.ref_r) v(xdll.ref_f) v(xdll.t4_r) v(xdll.t4_d) v(xdll.t16_r) v(xdll.q10) v(xdll.q12) v(xdll.vbnr)
  echo done = 1
.endc
.end
