* tb_dll_chain: the clkchain16 fixture at fixed vctl (ideal source) with the 781.25 MHz reference:
* prints for each vctl of the list: a tap0 rising crossing t0, the next tap2 rising crossing t2 (2 tauC < T
* picks the edge) and the first two tap16 rising crossings after t0 + 3T (the driver takes the one that
* matches 8 (t2 - t0)), and the differential swing left at tap16. A crossing not found prints 0.
* params from the driver: v0 (first vctl), dv (step), npts
.include ../../build/netlist/dll/clkchain16.spice
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0.2n 30p 30p 610p 1.28n)
vc vctl 0 {v0}
xch ck vctl tap0_p tap0_n tap2_p tap2_n tap16_p tap16_n vdd vss clkchain16
.control
  save v(tap0_p) v(tap0_n) v(tap2_p) v(tap2_n) v(tap16_p) v(tap16_n)
  let k = 0
  dowhile k < npts
    let vc = v0 + k * dv
    alter vc dc = $&vc
    tran 5p 11n 0 10p
    let d0 = v(tap0_p) - v(tap0_n)
    let d16 = v(tap16_p) - v(tap16_n)
    let d2 = v(tap2_p) - v(tap2_n)
    let t0 = 0
    let t2 = 0
    let t16a = 0
    let t16b = 0
    meas tran t0 when d0=0 rise=3
    meas tran t2 when d2=0 rise=1 td=$&t0
    let tw = t0 + 3 * 1.28e-9
    meas tran t16a when d16=0 rise=1 td=$&tw
    meas tran t16b when d16=0 rise=2 td=$&tw
    meas tran swp max d16 from=8.5n to=11n
    meas tran swn min d16 from=8.5n to=11n
    let sw = (swp - swn) / 2
    echo vctl_$&k = $&vc
    echo t0_$&k = $&t0
    echo t2_$&k = $&t2
    echo t16a_$&k = $&t16a
    echo t16b_$&k = $&t16b
    echo swing16_$&k = $&sw
    let k = k + 1
  end
.endc
.end
