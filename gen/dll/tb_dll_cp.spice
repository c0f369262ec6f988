* tb_dll_cp: charge per decision and up/down mismatch of dll_cp. Vctl held by a source at each output
* voltage; one 1 ns add pulse then one 1 ns rmv pulse (the loop's strobe window is ~1 ns), fine (med = 0),
* then medium (med = 1), then one 1 ns pulse of the whole coarse pump (addp and addq, 60 units; it only
* adds); charge = integral of the source current over 3 ns from each pulse minus the idle leakage. The idle
* pump current flows into vrep (dll_vrep, as in the DLL).
* sub-blocks as xschem netlists them from gen/dll/*.sch (python -m gen.dll.measure netlists first; dll.spice
* holds dll_cp, dll_vrep and dcell_bias)
.include ../../build/netlist/dll/dll.spice
.param vo=0.7
vdd vdd 0 {vdd}
vss vss 0 0
ibp vbp 0 1u
ibn vdd vbn 1u
vo vctl 0 {vo}
vadd add 0 pwl(0 0 2n 0 2.03n {vdd} 3n {vdd} 3.03n 0 12n 0 12.03n {vdd} 13n {vdd} 13.03n 0)
vrmv rmv 0 pwl(0 0 7n 0 7.03n {vdd} 8n {vdd} 8.03n 0 17n 0 17.03n {vdd} 18n {vdd} 18.03n 0)
vmed med 0 pwl(0 0 9.9n 0 9.93n {vdd} 19.9n {vdd} 19.93n 0)
vaddp addp 0 pwl(0 0 22n 0 22.03n {vdd} 23n {vdd} 23.03n 0)
* vrep from the DLL's replica (dll_vrep on a dcell_bias driven by the held vctl)
xbias vctl vbnc vdd vss dcell_bias
xvr vctl vbnc vrep vdd vss dll_vrep
xcp add rmv addp addp med vbp vbn vctl vrep vdd vss dll_cp
.control
  foreach v 0.55 0.65 0.75 0.85 0.95 1.05
    alter vo dc = $v
    tran 5p 25n
    * i(vo) > 0 while the pump adds charge to vctl
    meas tran q0 integ i(vo) from=0.5n to=1.9n
    meas tran quf integ i(vo) from=1.9n to=4.9n
    meas tran qdf integ i(vo) from=6.9n to=9.9n
    meas tran qum integ i(vo) from=11.9n to=14.9n
    meas tran qdm integ i(vo) from=16.9n to=19.9n
    meas tran quc integ i(vo) from=21.9n to=24.9n
    let lk = q0 / 1.4e-9 * 3e-9
    let a = (quf - lk) * 1e15
    let b = (lk - qdf) * 1e15
    let c = (qum - lk) * 1e15
    let d = (lk - qdm) * 1e15
    let e = (quc - lk) * 1e15
    echo qup_fine_$v = $&a
    echo qdn_fine_$v = $&b
    echo qup_medium_$v = $&c
    echo qdn_medium_$v = $&d
    echo qup_coarse_$v = $&e
    destroy all
  end
.endc
.end
