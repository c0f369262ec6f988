* tb_dll_loopcap: loop MOS capacitor (dll_loopcap: 225 um2 pfet_01v8_lvt to VDD + 225 um2 nfet_01v8_lvt to VSS).
* (1) C per um2 of gate (both parts, 450 um2) at the corner's lock voltage vlock (driver param) and over
*     0.3..1.2 V, 1 MHz AC;
* (2) the Vctl step per decision: dll_cp drives the real capacitor from vlock with one 1 ns fine add, one
*     fine rmv, the same at medium, then one 1 ns add of the whole coarse pump (addp and addq).
* sub-blocks as xschem netlists them from gen/dll/*.sch (python -m gen.dll.measure netlists first; dll.spice
* holds dll_cp, dll_loopcap, dll_vrep and dcell_bias). The pump's idle current goes to vrep (dll_vrep on a
* dcell_bias driven by the capacitor's own vctl), as in the DLL.
.include ../../build/netlist/dll/dll.spice
vdd vdd 0 {vdd}
vss vss 0 0
* (1) small-signal capacitance
vg g 0 dc {vlock} ac 1
xca g vdd vss dll_loopcap
* (2) pump into the capacitor
ibp vbp 0 1u
ibn vdd vbn 1u
vadd add 0 pwl(0 0 2n 0 2.03n {vdd} 3n {vdd} 3.03n 0 12n 0 12.03n {vdd} 13n {vdd} 13.03n 0)
vrmv rmv 0 pwl(0 0 7n 0 7.03n {vdd} 8n {vdd} 8.03n 0 17n 0 17.03n {vdd} 18n {vdd} 18.03n 0)
vmed med 0 pwl(0 0 9.9n 0 9.93n {vdd} 19.9n {vdd} 19.93n 0)
vaddp addp 0 pwl(0 0 22n 0 22.03n {vdd} 23n {vdd} 23.03n 0)
xbias vctl vbnc vdd vss dcell_bias
xvr vctl vbnc vrep vdd vss dll_vrep
xcp add rmv addp addp med vbp vbn vctl vrep vdd vss dll_cp
xcl vctl vdd vss dll_loopcap
* DC start near vlock through 200 kohm (time constant about 0.5 us: about 1 % droop over one step;
* the pump leakage moves the start by (leak x 200 kohm), printed as v_start and leak_na)
vhold hold 0 {vlock}
rhold hold vctl 200k
.control
  let area = 450
  let twopif = 2 * 3.14159265 * 1e6
  ac lin 1 1e6 1e6
  let cd = abs(imag(i(vg))) / twopif / area * 1e15
  let ct = abs(imag(i(vg))) / twopif * 1e15
  echo c_density = $&cd
  echo c_total_ff = $&ct
  destroy all
  foreach v 0.3 0.4 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.2
    alter vg dc = $v
    ac lin 1 1e6 1e6
    let cd = abs(imag(i(vg))) / twopif / area * 1e15
    echo cv_$v = $&cd
    destroy all
  end
  tran 5p 25.5n
  meas tran v0 find v(vctl) at=1.9n
  meas tran v1 find v(vctl) at=5n
  meas tran v2 find v(vctl) at=9.8n
  meas tran v3 find v(vctl) at=15n
  meas tran v4 find v(vctl) at=19.8n
  meas tran v5 find v(vctl) at=25n
  let suf = (v1 - v0) * 1e3
  let sdf = (v1 - v2) * 1e3
  let sum = (v3 - v2) * 1e3
  let sdm = (v3 - v4) * 1e3
  let suc = (v5 - v4) * 1e3
  echo step_up_fine_mv = $&suf
  echo step_dn_fine_mv = $&sdf
  echo step_up_medium_mv = $&sum
  echo step_dn_medium_mv = $&sdm
  echo step_up_coarse_mv = $&suc
  echo v_start = $&v0
  let leak = (v0 - vlock) / 200e3 * 1e9
  echo leak_na = $&leak
.endc
.end
