* tb_dll_lock: the DLL (gen/dll/dll.sch) closing the loop over the clkchain16 fixture (16 elements of
* 2 dcells, own replica bias on vctl) driven by an ideal half-rate differential clock (period 2T = 2.56 ns)
* through the fixture's input element. vctl starts at v0 (.ic: a rail, or a point favouring a false lock);
* rst is high for trst (the clamp), then the coarse, medium and fine loops run until tstop.
* The driver reads wave.txt (vctl, locked, tap0/tap16/tap4 differential, the gear latches fine1 and fine)
* and computes per clock period T (every tap0 edge) tauC = (t(tap16) - t(tap0)) / 16, periods to lock,
* dither and static phase error.
* params from the driver: v0, trst, tstop, tmax (max time step)
.include ../../build/netlist/dll/dll.spice
.include ../../build/netlist/dll/clkchain16.spice
.option method=gear
vdd vdd 0 {vdd}
vss vss 0 0
* half-rate clock without breakpoints (a pulse source made ngspice abort near 130 ns, 'timestep too small'
* at one of its edges): tanh of a sine, ~45 ps 10-90 % edges, first rise at 0.2 ns; ckn = vdd - ckp exactly
bckp ckp 0 v = {vdd} / 2 * (1 + tanh(20 * sin(2 * 3.141592653589793 * (time - 0.2e-9) / 2.56e-9)))
bckn ckn 0 v = {vdd} - v(ckp)
vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+0.05n} 0)
xdll vdd vss rst tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vctl locked dll
xch ckp ckn vctl tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vdd vss clkchain16
.ic v(vctl)={v0}
.control
  save v(vctl) v(locked) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(tap4_p) v(tap4_n) v(xdll.fine1) v(xdll.fine)
  tran 5p $&tstop 0 $&tmax
  wrdata wave.txt v(vctl) v(locked) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(tap4_p) v(tap4_n) v(xdll.fine1) v(xdll.fine)
  meas tran vctl_end find v(vctl) at=$&tstop
  meas tran locked_end find v(locked) at=$&tstop
.endc
.end
