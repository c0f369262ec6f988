* tb_core_edges: the 16-stage core loads a pattern through its load interface, then generates.
* Circuit and sources: core_bench.cir. Writes wave<run> (run = mc_run) (time, out_p, out_n, tap0, tap16, ck_in,
* supply currents by block) and probe<run> (TFF q1..q16, TFF inputs t1..t16, ck, ckb, col1); the driver gen/core/measure.py finds the edges and compares them with the
* event model. prints points (number of saved time points) and tstop_ns.
.include core_bench.cir
.control
  save v(out_p) v(out_n) v(xcore.tap0_p) v(xcore.tap0_n) v(tap16_p) v(tap16_n) v(ck_in) i(vsa) i(vsc) i(vsd) i(vso)
  save v(xcore.q1) v(xcore.q2) v(xcore.q3) v(xcore.q4) v(xcore.q5) v(xcore.q6) v(xcore.q7) v(xcore.q8) v(xcore.q9) v(xcore.q10) v(xcore.q11) v(xcore.q12) v(xcore.q13) v(xcore.q14) v(xcore.q15) v(xcore.q16) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8) v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(xcore.ck) v(xcore.ckb) v(xcore.col1)
  tran $&tstep $&tstop
  wrdata wave$&mc_run v(out_p) v(out_n) v(xcore.tap0_p) v(xcore.tap0_n) v(tap16_p) v(tap16_n) v(ck_in) i(vsa) i(vsc) i(vsd) i(vso)
  wrdata probe$&mc_run v(xcore.q1) v(xcore.q2) v(xcore.q3) v(xcore.q4) v(xcore.q5) v(xcore.q6) v(xcore.q7) v(xcore.q8) v(xcore.q9) v(xcore.q10) v(xcore.q11) v(xcore.q12) v(xcore.q13) v(xcore.q14) v(xcore.q15) v(xcore.q16) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8) v(xcore.t9) v(xcore.t10) v(xcore.t11) v(xcore.t12) v(xcore.t13) v(xcore.t14) v(xcore.t15) v(xcore.t16) v(xcore.ck) v(xcore.ckb) v(xcore.col1)
  let points = length(time)
  echo points = $&points
.endc
