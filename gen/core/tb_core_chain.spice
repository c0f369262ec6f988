* tb_core_chain: the core's half-rate clock path alone, as in core.sch (gen/core/mksch.py): divide-by-2 and
* buffer dcell -> tap0 and ck/ckb (clkgen), 16 gen/stage cells with t = 0 (data chain held),
* one replica bias. Writes wave<run>: ck_in, tap0..tap16 (p, n), ck, ckb, stage 1's TFF clock; the driver
* (gen/core/measure.py chain_check) finds every tap's events, duty, swing and delay per element, and ck/ckb
* against the stage clocks. params: vctl, trim0..2, tstop, tstep.
.include ../../build/net/core.spice
.param tper=1.28n tr=10p
vsa vdda 0 {vdd}
vsc vddc 0 {vdd}
vctl vctl 0 {vctl}
vt0 trim0 0 {vdd*trim0}
vt1 trim1 0 {vdd*trim1}
vt2 trim2 0 {vdd*trim2}
vck ck_in 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
xbc vctl vbn vdda 0 dcell_bias
xclk ck_in vbn vctl tap0_p tap0_n ck ckb vdda vddc 0 clkgen
* the divider starts in one state (gen/div2/tb_div2_duty)
.ic v(xclk.dv_p)={vdd} v(xclk.dv_n)={vctl}
* the flops' clock pins (~7 fF each): ckb 24 skew and 16 register output flops, ck 8 skew and 8 pointer flops
cckb ckb 0 280f
cck ck 0 112f
xds 0 vdda vbn vctl a0_p a0_n vdda 0 dcell
xst1 tap0_p tap0_n a0_p a0_n 0 trim0 trim1 trim2 vbn vctl tap1_p tap1_n a1_p a1_n q1 qb1 vdda 0 stage
xst2 tap1_p tap1_n a1_p a1_n 0 trim0 trim1 trim2 vbn vctl tap2_p tap2_n a2_p a2_n q2 qb2 vdda 0 stage
xst3 tap2_p tap2_n a2_p a2_n 0 trim0 trim1 trim2 vbn vctl tap3_p tap3_n a3_p a3_n q3 qb3 vdda 0 stage
xst4 tap3_p tap3_n a3_p a3_n 0 trim0 trim1 trim2 vbn vctl tap4_p tap4_n a4_p a4_n q4 qb4 vdda 0 stage
xst5 tap4_p tap4_n a4_p a4_n 0 trim0 trim1 trim2 vbn vctl tap5_p tap5_n a5_p a5_n q5 qb5 vdda 0 stage
xst6 tap5_p tap5_n a5_p a5_n 0 trim0 trim1 trim2 vbn vctl tap6_p tap6_n a6_p a6_n q6 qb6 vdda 0 stage
xst7 tap6_p tap6_n a6_p a6_n 0 trim0 trim1 trim2 vbn vctl tap7_p tap7_n a7_p a7_n q7 qb7 vdda 0 stage
xst8 tap7_p tap7_n a7_p a7_n 0 trim0 trim1 trim2 vbn vctl tap8_p tap8_n a8_p a8_n q8 qb8 vdda 0 stage
xst9 tap8_p tap8_n a8_p a8_n 0 trim0 trim1 trim2 vbn vctl tap9_p tap9_n a9_p a9_n q9 qb9 vdda 0 stage
xst10 tap9_p tap9_n a9_p a9_n 0 trim0 trim1 trim2 vbn vctl tap10_p tap10_n a10_p a10_n q10 qb10 vdda 0 stage
xst11 tap10_p tap10_n a10_p a10_n 0 trim0 trim1 trim2 vbn vctl tap11_p tap11_n a11_p a11_n q11 qb11 vdda 0 stage
xst12 tap11_p tap11_n a11_p a11_n 0 trim0 trim1 trim2 vbn vctl tap12_p tap12_n a12_p a12_n q12 qb12 vdda 0 stage
xst13 tap12_p tap12_n a12_p a12_n 0 trim0 trim1 trim2 vbn vctl tap13_p tap13_n a13_p a13_n q13 qb13 vdda 0 stage
xst14 tap13_p tap13_n a13_p a13_n 0 trim0 trim1 trim2 vbn vctl tap14_p tap14_n a14_p a14_n q14 qb14 vdda 0 stage
xst15 tap14_p tap14_n a14_p a14_n 0 trim0 trim1 trim2 vbn vctl tap15_p tap15_n a15_p a15_n q15 qb15 vdda 0 stage
xst16 tap15_p tap15_n a15_p a15_n 0 trim0 trim1 trim2 vbn vctl tap16_p tap16_n a16_p a16_n q16 qb16 vdda 0 stage
* tap16 carries what every other tap carries (core.sch: xdl16, xdc16)
xdl16 tap16_p tap16_n vbn vctl dl16_p dl16_n vdda 0 dcell
xdc16 tap16_p tap16_n dc16 dc16b vdda 0 l2fd
.options klu
.control
  save v(ck_in) v(tap0_p) v(tap0_n) v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n) v(tap3_p) v(tap3_n) v(tap4_p) v(tap4_n) v(tap5_p) v(tap5_n) v(tap6_p) v(tap6_n) v(tap7_p) v(tap7_n) v(tap8_p) v(tap8_n) v(tap9_p) v(tap9_n) v(tap10_p) v(tap10_n) v(tap11_p) v(tap11_n) v(tap12_p) v(tap12_n) v(tap13_p) v(tap13_n) v(tap14_p) v(tap14_n) v(tap15_p) v(tap15_n) v(tap16_p) v(tap16_n) v(ck) v(ckb) v(xst1.ck) v(xst1.ckb)
  tran $&tstep $&tstop
  wrdata wave$&mc_run v(ck_in) v(tap0_p) v(tap0_n) v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n) v(tap3_p) v(tap3_n) v(tap4_p) v(tap4_n) v(tap5_p) v(tap5_n) v(tap6_p) v(tap6_n) v(tap7_p) v(tap7_n) v(tap8_p) v(tap8_n) v(tap9_p) v(tap9_n) v(tap10_p) v(tap10_n) v(tap11_p) v(tap11_n) v(tap12_p) v(tap12_n) v(tap13_p) v(tap13_n) v(tap14_p) v(tap14_n) v(tap15_p) v(tap15_n) v(tap16_p) v(tap16_n) v(ck) v(ckb) v(xst1.ck) v(xst1.ckb)
  let points = length(time)
  echo points = $&points
.endc
