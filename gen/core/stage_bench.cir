* stage_bench.cir: five core_stage cells in a chain with the core's biases (dcell_bias for the clock
* chain, dbias_trim for the data chain) and the core's clock input (inverter and transmission gate into a driver dcell), so each
* clock element sees the core's load (next element + l2f) and each data element the core's (next XOR).
* Clock: ideal ck (T = 1.28 ns). Data chain: ideal pulse a (period 2.56 ns) through a dcell. enb = 1: no toggles.
* Included by tb_core_tauc.spice (tauC against vctl) and tb_core_taux.spice (tauX against trim code).
.include ../../build/net/core.spice
.param tper=1.28n tr=10p
vsa vdda 0 {vdd}
vsc vddc 0 {vdd}
vctl vctl 0 {vctl}
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vtr4 trim4 0 0
xbc vctl vbnc vdda 0 dcell_bias
xbx vctl trim0 trim1 trim2 trim3 trim4 vbnx vdda 0 dbias_trim
vck ck 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
xi1 ck ckb vdda 0 inv
xi2 ck ckx vdda 0 tgon
xcd ckx ckb vbnc vctl t0p t0n vdda 0 dcell
va a 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper-tr} {2*tper})
xa1 a ab vdda 0 inv
xa2 a ax vdda 0 tgon
xad ax ab vbnx vctl a0p a0n vdda 0 dcell
xs1 t0p t0n a0p a0n vdd vdd vbnc vbnx vctl t1p t1n a1p a1n vdda vddc 0 core_stage
xs2 t1p t1n a1p a1n vdd vdd vbnc vbnx vctl t2p t2n a2p a2n vdda vddc 0 core_stage
xs3 t2p t2n a2p a2n vdd vdd vbnc vbnx vctl t3p t3n a3p a3n vdda vddc 0 core_stage
xs4 t3p t3n a3p a3n vdd vdd vbnc vbnx vctl t4p t4n a4p a4n vdda vddc 0 core_stage
xs5 t4p t4n a4p a4n vdd vdd vbnc vbnx vctl t5p t5n a5p a5n vdda vddc 0 core_stage
vdd vdd 0 {vdd}
