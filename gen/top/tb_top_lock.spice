* tb_top_lock: the core with its DLL (gen/top/top.sch): dll_rst high for 2 ns (the DLL's clamp and start-up),
* then the loop runs; the core loads the pattern and generates as in gen/core (core_sources.cir).
* Writes wave<run>: out_p, out_n, tap0, tap16, ck_in, vctl, locked. params: trim0..2, b<m>_<k>, tstep, tstop.
.include ../../build/net/top.spice
.options klu
vsup vdd 0 {vdd}
vdr dll_rst 0 pwl(0 {vdd} 2n {vdd} 2.01n 0)
.include ../core/core_sources.cir
xtop ck_in dll_rst rst gen_en trim0 trim1 trim2 load_data0 load_data1 load_data2 load_data3
+ load_data4 load_data5 load_data6 load_data7 load_data8 load_data9 load_data10 load_data11 load_data12
+ load_data13 load_data14 load_data15 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7
+ load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 out_p out_n locked vctl vdd 0
+ top
.control
  save v(out_p) v(out_n) v(xtop.xcore.tap0_p) v(xtop.xcore.tap0_n) v(xtop.tap16_p) v(xtop.tap16_n) v(ck_in) v(vctl) v(locked)
  tran $&tstep $&tstop
  wrdata wave$&mc_run v(out_p) v(out_n) v(xtop.xcore.tap0_p) v(xtop.xcore.tap0_n) v(xtop.tap16_p) v(xtop.tap16_n) v(ck_in) v(vctl) v(locked)
  let points = length(time)
  echo points = $&points
.endc
