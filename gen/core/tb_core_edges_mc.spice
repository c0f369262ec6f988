* tb_core_edges_mc: tb_core_edges under mismatch (the runner loads tt_mm and repeats with mc_source;
* one wave<run> file per run). The driver compares each run with the event model at nominal tauC, tauX.
* Circuit and sources: core_bench.cir. Writes wave<run> (run = mc_run): out_p, out_n, tap0, tap16, ck_in and the
* supply currents by block (the columns of tb_core_edges' wave file). prints points (number of saved time points).
.include core_bench.cir
.control
  save v(out_p) v(out_n) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(ck_in) i(vsa) i(vsc) i(vsd) i(vso)
  tran $&tstep $&tstop
  wrdata wave$&mc_run v(out_p) v(out_n) v(tap0_p) v(tap0_n) v(tap16_p) v(tap16_n) v(ck_in) i(vsa) i(vsc) i(vsd) i(vso)
  let points = length(time)
  echo points = $&points
.endc
