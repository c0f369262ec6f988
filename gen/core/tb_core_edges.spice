* tb_core_edges: the 16-stage core loads a pattern through its load interface, then generates.
* Circuit and sources: core_bench.cir. Writes wave<run> (run = mc_run): out_p, out_n, tap0, tap16, ck_in and the
* supply currents by block; probe<run>: TFF q1..q16, TFF inputs t1..t16, ck, ckb, col1, stage 1's TFF clock,
* every clock tap tap0..tap16 (p, n) and every section skew flop's q (s<stage>_<layer>, in the order of
* gen.core.measure.PROBE_COLS); the driver gen/core/measure.py finds the edges and compares them with the event
* model. prints points (number of saved time points).
.include core_bench.cir
.control
  save v(out_p) v(out_n) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(ck_in) i(vsa) i(vsc) i(vsd) i(vso)
  save v(xcore.q1) v(xcore.q2) v(xcore.q3) v(xcore.q4) v(xcore.q5) v(xcore.q6) v(xcore.q7) v(xcore.q8) v(xcore.q9) v(xcore.q10) v(xcore.q11) v(xcore.q12) v(xcore.q13) v(xcore.q14) v(xcore.q15) v(xcore.q16) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8) v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(xcore.ck) v(xcore.ckb) v(xcore.col1) v(xcore.xst1.ck) v(xcore.xst1.ckb) v(tap0_p) v(tap0_n) v(xcore.tap1_p) v(xcore.tap1_n) v(xcore.tap2_p) v(xcore.tap2_n) v(xcore.tap3_p) v(xcore.tap3_n) v(tap4_p) v(tap4_n) v(xcore.tap5_p) v(xcore.tap5_n) v(xcore.tap6_p) v(xcore.tap6_n) v(xcore.tap7_p) v(xcore.tap7_n) v(xcore.tap8_p) v(xcore.tap8_n) v(xcore.tap9_p) v(xcore.tap9_n) v(xcore.tap10_p) v(xcore.tap10_n) v(xcore.tap11_p) v(xcore.tap11_n) v(xcore.tap12_p) v(xcore.tap12_n) v(xcore.tap13_p) v(xcore.tap13_n) v(xcore.tap14_p) v(xcore.tap14_n) v(xcore.tap15_p) v(xcore.tap15_n) v(tap16_p) v(tap16_n) v(xcore.s3_1) v(xcore.s4_1) v(xcore.s5_1) v(xcore.s6_1) v(xcore.s7_1) v(xcore.s7_2) v(xcore.s8_1) v(xcore.s8_2) v(xcore.s9_1) v(xcore.s9_2) v(xcore.s10_1) v(xcore.s10_2) v(xcore.s11_1) v(xcore.s11_2) v(xcore.s11_3) v(xcore.s12_1) v(xcore.s12_2) v(xcore.s12_3) v(xcore.s13_1) v(xcore.s13_2) v(xcore.s13_3) v(xcore.s14_1) v(xcore.s14_2) v(xcore.s14_3) v(xcore.s15_1) v(xcore.s15_2) v(xcore.s15_3) v(xcore.s15_4) v(xcore.s16_1) v(xcore.s16_2) v(xcore.s16_3) v(xcore.s16_4)
  tran $&tstep $&tstop
  wrdata wave$&mc_run v(out_p) v(out_n) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(ck_in) i(vsa) i(vsc) i(vsd) i(vso)
  wrdata probe$&mc_run v(xcore.q1) v(xcore.q2) v(xcore.q3) v(xcore.q4) v(xcore.q5) v(xcore.q6) v(xcore.q7) v(xcore.q8) v(xcore.q9) v(xcore.q10) v(xcore.q11) v(xcore.q12) v(xcore.q13) v(xcore.q14) v(xcore.q15) v(xcore.q16) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8) v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(xcore.ck) v(xcore.ckb) v(xcore.col1) v(xcore.xst1.ck) v(xcore.xst1.ckb) v(tap0_p) v(tap0_n) v(xcore.tap1_p) v(xcore.tap1_n) v(xcore.tap2_p) v(xcore.tap2_n) v(xcore.tap3_p) v(xcore.tap3_n) v(tap4_p) v(tap4_n) v(xcore.tap5_p) v(xcore.tap5_n) v(xcore.tap6_p) v(xcore.tap6_n) v(xcore.tap7_p) v(xcore.tap7_n) v(xcore.tap8_p) v(xcore.tap8_n) v(xcore.tap9_p) v(xcore.tap9_n) v(xcore.tap10_p) v(xcore.tap10_n) v(xcore.tap11_p) v(xcore.tap11_n) v(xcore.tap12_p) v(xcore.tap12_n) v(xcore.tap13_p) v(xcore.tap13_n) v(xcore.tap14_p) v(xcore.tap14_n) v(xcore.tap15_p) v(xcore.tap15_n) v(tap16_p) v(tap16_n) v(xcore.s3_1) v(xcore.s4_1) v(xcore.s5_1) v(xcore.s6_1) v(xcore.s7_1) v(xcore.s7_2) v(xcore.s8_1) v(xcore.s8_2) v(xcore.s9_1) v(xcore.s9_2) v(xcore.s10_1) v(xcore.s10_2) v(xcore.s11_1) v(xcore.s11_2) v(xcore.s11_3) v(xcore.s12_1) v(xcore.s12_2) v(xcore.s12_3) v(xcore.s13_1) v(xcore.s13_2) v(xcore.s13_3) v(xcore.s14_1) v(xcore.s14_2) v(xcore.s14_3) v(xcore.s15_1) v(xcore.s15_2) v(xcore.s15_3) v(xcore.s15_4) v(xcore.s16_1) v(xcore.s16_2) v(xcore.s16_3) v(xcore.s16_4)
  let points = length(time)
  echo points = $&points
.endc
