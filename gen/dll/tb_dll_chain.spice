* tb_dll_chain: the clkchain16 fixture at fixed vctl (ideal source), driven by the half-rate differential
* clock (period 2T = 2.56 ns): prints for each vctl of the list: a tap0 rising crossing t0, the next tap4
* rising crossing t4 (4 tauC < 2T picks the edge) and the first two tap16 rising crossings after t0 + 3T (the
* driver takes the one that matches 4 (t4 - t0)), and the differential swing left at tap16. A crossing not
* found prints 0.
* params from the driver: v0 (first vctl), dv (step), npts
.include ../../build/netlist/dll/clkchain16.spice
vdd vdd 0 {vdd}
vss vss 0 0
* half-rate clock without breakpoints (a pulse source made ngspice abort near 130 ns, 'timestep too small'
* at one of its edges): tanh of a sine, ~45 ps 10-90 % edges, first rise at 0.2 ns; ckn = vdd - ckp exactly
bckp ckp 0 v = {vdd} / 2 * (1 + tanh(20 * sin(2 * 3.141592653589793 * (time - 0.2e-9) / 2.56e-9)))
bckn ckn 0 v = {vdd} - v(ckp)
vc vctl 0 {v0}
xch ckp ckn vctl tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vdd vss clkchain16
.control
  save v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n) v(tap16_p) v(tap16_n)
  let k = 0
  dowhile k < npts
    let vc = v0 + k * dv
    alter vc dc = $&vc
    tran 5p 16n 0 20p
    let d0 = v(tap0_p) - v(tap0_n)
    let d16 = v(tap16_p) - v(tap16_n)
    let d4 = v(tap4_p) - v(tap4_n)
    let t0 = 0
    let t4 = 0
    let t16a = 0
    let t16b = 0
    meas tran t0 when d0=0 rise=2
    meas tran t4 when d4=0 rise=1 td=$&t0
    let tw = t0 + 3 * 1.28e-9
    meas tran t16a when d16=0 rise=1 td=$&tw
    meas tran t16b when d16=0 rise=2 td=$&tw
    meas tran swp max d16 from=11n to=16n
    meas tran swn min d16 from=11n to=16n
    let sw = (swp - swn) / 2
    echo vctl_$&k = $&vc
    echo t0_$&k = $&t0
    echo t4_$&k = $&t4
    echo t16a_$&k = $&t16a
    echo t16b_$&k = $&t16b
    echo swing16_$&k = $&sw
    let k = k + 1
  end
.endc
.end
