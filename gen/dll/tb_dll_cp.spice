* tb_dll_cp: charge per decision and up/down mismatch of dll_cp. Vctl held by a source at each output
* voltage; one 0.5 ns add pulse then one 0.5 ns rmv pulse, fine (crs=0) then coarse (crs=1);
* charge = integral of the source current over 2 ns from each pulse minus the idle leakage.
* The idle pump current flows into vrep (dll_vrep, as in the DLL), not into the vctl source.
* sub-blocks as xschem netlists them from gen/dll/*.sch (python -m gen.dll.measure netlists first; dll.spice
* holds dll_cp, dll_vrep and dcell_bias)
.include ../../build/netlist/dll/dll.spice
.param vo=0.7
vdd vdd 0 {vdd}
vss vss 0 0
ibp vbp 0 1u
ibn vdd vbn 1u
vo vctl 0 {vo}
vadd add 0 pwl(0 0 2n 0 2.03n {vdd} 2.5n {vdd} 2.53n 0 12n 0 12.03n {vdd} 12.5n {vdd} 12.53n 0)
vrmv rmv 0 pwl(0 0 7n 0 7.03n {vdd} 7.5n {vdd} 7.53n 0 17n 0 17.03n {vdd} 17.5n {vdd} 17.53n 0)
vcrs crs 0 pwl(0 0 9.9n 0 9.93n {vdd})
* vrep from the DLL's replica (dll_vrep on a dcell_bias driven by the held vctl)
xbias vctl vbnc vdd vss dcell_bias
xvr vctl vbnc vrep vdd vss dll_vrep
xcp add rmv crs vbp vbn vctl vrep vdd vss dll_cp
.control
  foreach v 0.43 0.55 0.65 0.75 0.85 0.95 1.05
    alter vo dc = $v
    tran 5p 20n
    * positive = charge into vctl (source current i(vo) flows into the + node from outside)
    * i(vo) > 0 while the pump adds charge to vctl
    meas tran q0 integ i(vo) from=0.5n to=1.9n
    meas tran quf integ i(vo) from=1.9n to=3.9n
    meas tran qdf integ i(vo) from=6.9n to=8.9n
    meas tran quc integ i(vo) from=11.9n to=13.9n
    meas tran qdc integ i(vo) from=16.9n to=18.9n
    let lk = q0 / 1.4e-9 * 2e-9
    let a = (quf - lk) * 1e15
    let b = (lk - qdf) * 1e15
    let c = (quc - lk) * 1e15
    let d = (lk - qdc) * 1e15
    echo qup_fine_$v = $&a
    echo qdn_fine_$v = $&b
    echo qup_coarse_$v = $&c
    echo qdn_coarse_$v = $&d
    destroy all
  end
.endc
.end
