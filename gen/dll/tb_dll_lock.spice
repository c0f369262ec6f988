* tb_dll_lock: the DLL (gen/dll/dll.sch) closing the loop over the clkchain16 fixture (16 elements of
* 2 dcells, own replica bias on vctl). vctl starts at v0 (.ic: a rail, or a point favouring 3T/5T);
* rst is high for trst (the clamp), then the coarse and fine loops run until tstop.
* The driver reads wave.txt (vctl, locked, tap0 and tap16 differential, tap2) and computes per
* period tauC = (t(tap16) - t(tap0)) / 16, periods to lock, dither and static phase error.
* params from the driver: v0, trst, tstop, tmax (max time step)
.include ../../build/netlist/dll/dll.spice
.include ../../build/netlist/dll/clkchain16.spice
.option method=gear
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0.2n 30p 30p 610p 1.28n)
vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+0.05n} 0)
xdll vdd vss ck rst tap2_p tap2_n tap16_p tap16_n vctl locked dll
xch ck vctl tap0_p tap0_n tap2_p tap2_n tap16_p tap16_n vdd vss clkchain16
.ic v(vctl)={v0}
.control
  save v(vctl) v(locked) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(tap2_p) v(tap2_n)
  tran 5p $&tstop 0 $&tmax
  wrdata wave.txt v(vctl) v(locked) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(tap2_p) v(tap2_n)
  meas tran vctl_end find v(vctl) at=$&tstop
  meas tran locked_end find v(locked) at=$&tstop
.endc
.end
