* tb_dll_pd: phase-detector dead zone by vernier: phi1 period T, phi2 period T+dstep, so the phase
* difference dt = t(phi2 rise) - t(phi1 rise) steps by dstep each cycle from dt0 (781.25 MHz clocks).
* Both clocks pass through the same two-inverter full-swing buffer. add/rmv sampled 0.6 T after each decision.
* sub-blocks as xschem netlists them from gen/dll/*.sch (python -m gen.dll.measure netlists first)
.include ../../build/netlist/dll/dll_pd.spice
.param tper=1.28n toff=0.3n
* gear integration and a 2 ps step: trap or a 20 ps step moved the window by up to 4 ps at ff_85
.option method=gear
* dstep (s), dt0 (s), ncyc come from the driver (Job params)
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
v1 c1 0 pulse(0 {vdd} {toff+100p} 30p 30p {tper/2-30p} {tper})
v2 c2 0 pulse(0 {vdd} {toff+100p+dt0} 30p 30p {tper/2-30p} {tper+dstep})
xb1a c1 c1b vdd vss dll_inv
xb1b c1b phi1 vdd vss dll_inv
xb2a c2 c2b vdd vss dll_inv
xb2b c2b phi2 vdd vss dll_inv
xpd phi1 phi2 en p1 p2 add rmv vdd vss dll_pd
* output loads
cl1 add 0 5f
cl2 rmv 0 5f
.control
  let tp = 1.28e-9
  let tstop = 0.3e-9 + (ncyc + 1) * tp
  tran 2p $&tstop
  let k = 0
  dowhile k < ncyc
    let ts = 0.4e-9 + k * tp + 0.6 * tp
    meas tran va find v(add) at=$&ts
    meas tran vr find v(rmv) at=$&ts
    echo add_$&k = $&va
    echo rmv_$&k = $&vr
    meas tran vp1 find v(p1) at=$&ts
    meas tran vp2 find v(p2) at=$&ts
    echo p1_$&k = $&vp1
    echo p2_$&k = $&vp2
    let k = k + 1
  end
.endc
.end
