* tb_div2_duty: the divide-by-2 (gen/div2) driving a 16-element half-rate clock chain.
* ck_in (full swing, T = 1.28 ns, 50 %) -> div2 -> buffer dcell -> tap0 -> 16 clock elements (two dcells each,
* as gen/stage's) -> tap16, on one replica bias (vctl = the cells' 320 ps point per corner from the driver).
* cw: wiring estimate on every dcell output (0 as in the core schematic). Writes wave<run>: ck_in, the divider
* output, tap0, tap16 (p and n) and the supply current; gen/div2/measure.py finds the crossings.
* params: vctl, cw, tstop, tstep.
.include ../../build/net/div2.spice
.include ../../build/net/dcell.spice
.include ../../build/net/dcell_bias.spice
.include ../../build/net/l2f.spice
.param tper=1.28n tr=10p
vdd vdd 0 {vdd}
vdiv vddv 0 {vdd}
vctl vctl 0 {vctl}
vck ck_in 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
xbc vctl vbn vdd 0 dcell_bias
xdiv ck_in vbn vctl dp dn dmp dmn vddv 0 div2
* start the divider in one state (from a balanced DC point it leaves metastability late, ~4 ns at ff_85)
.ic v(dp)={vdd} v(dn)={vctl}
xbuf dp dn vbn vctl tap0_p tap0_n vdd 0 dcell
* the core's other loads on the divider: its ck/ckb generator's converters (gen/core ckgen: two l2f, straight
* and crossed, on each output)
xlsr dp dn ls_r vdd 0 l2f
xlsf dn dp ls_f vdd 0 l2f
xlmr dmp dmn lm_r vdd 0 l2f
xlmf dmn dmp lm_f vdd 0 l2f
cw_bp tap0_p 0 {cw}
cw_bn tap0_n 0 {cw}
xe1a tap0_p tap0_n vbn vctl m1_p m1_n vdd 0 dcell
xe1b m1_p m1_n vbn vctl tap1_p tap1_n vdd 0 dcell
cw1mp m1_p 0 {cw}
cw1mn m1_n 0 {cw}
cw1p tap1_p 0 {cw}
cw1n tap1_n 0 {cw}
xe2a tap1_p tap1_n vbn vctl m2_p m2_n vdd 0 dcell
xe2b m2_p m2_n vbn vctl tap2_p tap2_n vdd 0 dcell
cw2mp m2_p 0 {cw}
cw2mn m2_n 0 {cw}
cw2p tap2_p 0 {cw}
cw2n tap2_n 0 {cw}
xe3a tap2_p tap2_n vbn vctl m3_p m3_n vdd 0 dcell
xe3b m3_p m3_n vbn vctl tap3_p tap3_n vdd 0 dcell
cw3mp m3_p 0 {cw}
cw3mn m3_n 0 {cw}
cw3p tap3_p 0 {cw}
cw3n tap3_n 0 {cw}
xe4a tap3_p tap3_n vbn vctl m4_p m4_n vdd 0 dcell
xe4b m4_p m4_n vbn vctl tap4_p tap4_n vdd 0 dcell
cw4mp m4_p 0 {cw}
cw4mn m4_n 0 {cw}
cw4p tap4_p 0 {cw}
cw4n tap4_n 0 {cw}
xe5a tap4_p tap4_n vbn vctl m5_p m5_n vdd 0 dcell
xe5b m5_p m5_n vbn vctl tap5_p tap5_n vdd 0 dcell
cw5mp m5_p 0 {cw}
cw5mn m5_n 0 {cw}
cw5p tap5_p 0 {cw}
cw5n tap5_n 0 {cw}
xe6a tap5_p tap5_n vbn vctl m6_p m6_n vdd 0 dcell
xe6b m6_p m6_n vbn vctl tap6_p tap6_n vdd 0 dcell
cw6mp m6_p 0 {cw}
cw6mn m6_n 0 {cw}
cw6p tap6_p 0 {cw}
cw6n tap6_n 0 {cw}
xe7a tap6_p tap6_n vbn vctl m7_p m7_n vdd 0 dcell
xe7b m7_p m7_n vbn vctl tap7_p tap7_n vdd 0 dcell
cw7mp m7_p 0 {cw}
cw7mn m7_n 0 {cw}
cw7p tap7_p 0 {cw}
cw7n tap7_n 0 {cw}
xe8a tap7_p tap7_n vbn vctl m8_p m8_n vdd 0 dcell
xe8b m8_p m8_n vbn vctl tap8_p tap8_n vdd 0 dcell
cw8mp m8_p 0 {cw}
cw8mn m8_n 0 {cw}
cw8p tap8_p 0 {cw}
cw8n tap8_n 0 {cw}
xe9a tap8_p tap8_n vbn vctl m9_p m9_n vdd 0 dcell
xe9b m9_p m9_n vbn vctl tap9_p tap9_n vdd 0 dcell
cw9mp m9_p 0 {cw}
cw9mn m9_n 0 {cw}
cw9p tap9_p 0 {cw}
cw9n tap9_n 0 {cw}
xe10a tap9_p tap9_n vbn vctl m10_p m10_n vdd 0 dcell
xe10b m10_p m10_n vbn vctl tap10_p tap10_n vdd 0 dcell
cw10mp m10_p 0 {cw}
cw10mn m10_n 0 {cw}
cw10p tap10_p 0 {cw}
cw10n tap10_n 0 {cw}
xe11a tap10_p tap10_n vbn vctl m11_p m11_n vdd 0 dcell
xe11b m11_p m11_n vbn vctl tap11_p tap11_n vdd 0 dcell
cw11mp m11_p 0 {cw}
cw11mn m11_n 0 {cw}
cw11p tap11_p 0 {cw}
cw11n tap11_n 0 {cw}
xe12a tap11_p tap11_n vbn vctl m12_p m12_n vdd 0 dcell
xe12b m12_p m12_n vbn vctl tap12_p tap12_n vdd 0 dcell
cw12mp m12_p 0 {cw}
cw12mn m12_n 0 {cw}
cw12p tap12_p 0 {cw}
cw12n tap12_n 0 {cw}
xe13a tap12_p tap12_n vbn vctl m13_p m13_n vdd 0 dcell
xe13b m13_p m13_n vbn vctl tap13_p tap13_n vdd 0 dcell
cw13mp m13_p 0 {cw}
cw13mn m13_n 0 {cw}
cw13p tap13_p 0 {cw}
cw13n tap13_n 0 {cw}
xe14a tap13_p tap13_n vbn vctl m14_p m14_n vdd 0 dcell
xe14b m14_p m14_n vbn vctl tap14_p tap14_n vdd 0 dcell
cw14mp m14_p 0 {cw}
cw14mn m14_n 0 {cw}
cw14p tap14_p 0 {cw}
cw14n tap14_n 0 {cw}
xe15a tap14_p tap14_n vbn vctl m15_p m15_n vdd 0 dcell
xe15b m15_p m15_n vbn vctl tap15_p tap15_n vdd 0 dcell
cw15mp m15_p 0 {cw}
cw15mn m15_n 0 {cw}
cw15p tap15_p 0 {cw}
cw15n tap15_n 0 {cw}
xe16a tap15_p tap15_n vbn vctl m16_p m16_n vdd 0 dcell
xe16b m16_p m16_n vbn vctl tap16_p tap16_n vdd 0 dcell
cw16mp m16_p 0 {cw}
cw16mn m16_n 0 {cw}
cw16p tap16_p 0 {cw}
cw16n tap16_n 0 {cw}
* tap16's next element (the DLL's detector input stands for it)
xe17 tap16_p tap16_n vbn vctl m17_p m17_n vdd 0 dcell
.control
  save v(ck_in) v(dp) v(dn) v(dmp) v(dmn) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) i(vdiv)
  tran $&tstep $&tstop
  wrdata wave$&mc_run v(ck_in) v(dp) v(dn) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) i(vdiv) v(dmp) v(dmn)
  let points = length(time)
  echo points = $&points
.endc
