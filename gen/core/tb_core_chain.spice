* tb_core_chain: the core's clock path alone (input element, 16 gen/stage cells with t = 0, the ck/ckb l2f
* l2f on tap1 and tap3) against vctl: does the chain carry the clock to tap16 at the cells' 320 ps vctl, and with what
* duty cycle. Same cells and loads as core.sch (gen/core/mksch.py); data chain held.
* params: vctl_lo, vctl_hi, nv, trim0..2. prints vctl_<k>, duty0_<k> (tap0 high time / T), tauc_<k> (ps, rising differential crossings
* tap0 -> tap16 over 16 elements: the tap16 edge after tap0 + 4.5 ns, so 288..368 ps), duty16_<k> (tap16 high time / T).
.include ../../build/net/core.spice
.param tper=1.28n tr=10p vctl=0.7
vsa vdda 0 {vdd}
vctl vctl 0 {vctl}
vt0 trim0 0 {vdd*trim0}
vt1 trim1 0 {vdd*trim1}
vt2 trim2 0 {vdd*trim2}
vck ck_in 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
xbc vctl vbn vdda 0 dcell_bias
xci1 ck_in cx_b vdda 0 inv
xci2 ck_in cx vdda 0 tgon
xcd1 cx cx_b vbn vctl cm_p cm_n vdda 0 dcell
xcd2 cm_p cm_n vbn vctl tap0_p tap0_n vdda 0 dcell
xlk tap3_p tap3_n ckr vdda 0 l2f
xlkb tap1_p tap1_n ckbr vdda 0 l2f
xk1 ckr ckr_b vdda 0 inv
xk3 ckbr ckbr_b vdda 0 inv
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
.options klu
.control
  save v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n)
  let k = 0
  dowhile k < nv
    let vc = vctl_lo + k * (vctl_hi - vctl_lo) / (nv - 1)
    alter vctl dc = $&vc
    tran 5p 14n
    let d0 = v(tap0_p) - v(tap0_n)
    let d16 = v(tap16_p) - v(tap16_n)
    let r0 = 0
    let f0 = 0
    let r16 = 0
    let f16 = 0
    meas tran r0 when d0=0 rise=1 td=6.5n
    meas tran f0 when d0=0 fall=1 td=$&r0
    let duty0 = (f0 - r0) / 1.28e-9
    let t16 = r0 + 4.5e-9
    meas tran r16 when d16=0 rise=1 td=$&t16
    meas tran f16 when d16=0 fall=1 td=$&r16
    let tc = (r16 - r0) / 16 * 1e12
    let duty = (f16 - r16) / 1.28e-9
    echo vctl_$&k = $&vc
    echo duty0_$&k = $&duty0
    echo tauc_$&k = $&tc
    echo duty16_$&k = $&duty
    destroy all
    setplot const
    let k = k + 1
  end
.endc
