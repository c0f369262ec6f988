* tb_core_reg: the pattern registers and their pointer alone, as in core.sch (gen/core/mksch.py): the Johnson
* counter xj on an ideal full-rate clock pck (rising at (n + 1/2) T, 40 ps edges; ck in the core), its 16 select lines on all 16
* registers (each loaded through load_data<m> / load_we<k> by core_sources.cir), and each register's column
* into its output flop (clock held here: a load). Writes wave<run>: pck, col1..col16, q0 of the
* counter, sel0/selb0; the driver (gen/core/measure.py reg_check) finds pck -> column delays and checks every
* column reads back its register word by word. params: b<m>_<k> (as core_bench.cir), tstop.
.include ../../build/net/core.spice
vsd vddd 0 {vdd}
.include core_sources.cir
vpck pck 0 pulse(0 {vdd} {tper/2-20p} 40p 40p {tper/2-40p} {tper})
xen gen_en enb vddd 0 inv
xj pck rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vddd 0 jcount
xlb0 load_data0 dlb0 vddd 0 invx4
xlt0 dlb0 dl0 vddd 0 invx4
xlb1 load_data1 dlb1 vddd 0 invx4
xlt1 dlb1 dl1 vddd 0 invx4
xlb2 load_data2 dlb2 vddd 0 invx4
xlt2 dlb2 dl2 vddd 0 invx4
xlb3 load_data3 dlb3 vddd 0 invx4
xlt3 dlb3 dl3 vddd 0 invx4
xlb4 load_data4 dlb4 vddd 0 invx4
xlt4 dlb4 dl4 vddd 0 invx4
xlb5 load_data5 dlb5 vddd 0 invx4
xlt5 dlb5 dl5 vddd 0 invx4
xlb6 load_data6 dlb6 vddd 0 invx4
xlt6 dlb6 dl6 vddd 0 invx4
xlb7 load_data7 dlb7 vddd 0 invx4
xlt7 dlb7 dl7 vddd 0 invx4
xlb8 load_data8 dlb8 vddd 0 invx4
xlt8 dlb8 dl8 vddd 0 invx4
xlb9 load_data9 dlb9 vddd 0 invx4
xlt9 dlb9 dl9 vddd 0 invx4
xlb10 load_data10 dlb10 vddd 0 invx4
xlt10 dlb10 dl10 vddd 0 invx4
xlb11 load_data11 dlb11 vddd 0 invx4
xlt11 dlb11 dl11 vddd 0 invx4
xlb12 load_data12 dlb12 vddd 0 invx4
xlt12 dlb12 dl12 vddd 0 invx4
xlb13 load_data13 dlb13 vddd 0 invx4
xlt13 dlb13 dl13 vddd 0 invx4
xlb14 load_data14 dlb14 vddd 0 invx4
xlt14 dlb14 dl14 vddd 0 invx4
xlb15 load_data15 dlb15 vddd 0 invx4
xlt15 dlb15 dl15 vddd 0 invx4
xr1 dl15 dlb15 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col1 vddd 0 preg
xro1 col1 ckx ro1 ro1b vddd 0 tspc_dff
xr2 dl14 dlb14 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col2 vddd 0 preg
xro2 col2 ckx ro2 ro2b vddd 0 tspc_dff
xr3 dl13 dlb13 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col3 vddd 0 preg
xro3 col3 ckx ro3 ro3b vddd 0 tspc_dff
xr4 dl12 dlb12 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col4 vddd 0 preg
xro4 col4 ckx ro4 ro4b vddd 0 tspc_dff
xr5 dl11 dlb11 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col5 vddd 0 preg
xro5 col5 ckx ro5 ro5b vddd 0 tspc_dff
xr6 dl10 dlb10 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col6 vddd 0 preg
xro6 col6 ckx ro6 ro6b vddd 0 tspc_dff
xr7 dl9 dlb9 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col7 vddd 0 preg
xro7 col7 ckx ro7 ro7b vddd 0 tspc_dff
xr8 dl8 dlb8 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col8 vddd 0 preg
xro8 col8 ckx ro8 ro8b vddd 0 tspc_dff
xr9 dl7 dlb7 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col9 vddd 0 preg
xro9 col9 ckx ro9 ro9b vddd 0 tspc_dff
xr10 dl6 dlb6 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col10 vddd 0 preg
xro10 col10 ckx ro10 ro10b vddd 0 tspc_dff
xr11 dl5 dlb5 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col11 vddd 0 preg
xro11 col11 ckx ro11 ro11b vddd 0 tspc_dff
xr12 dl4 dlb4 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col12 vddd 0 preg
xro12 col12 ckx ro12 ro12b vddd 0 tspc_dff
xr13 dl3 dlb3 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col13 vddd 0 preg
xro13 col13 ckx ro13 ro13b vddd 0 tspc_dff
xr14 dl2 dlb2 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col14 vddd 0 preg
xro14 col14 ckx ro14 ro14b vddd 0 tspc_dff
xr15 dl1 dlb1 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col15 vddd 0 preg
xro15 col15 ckx ro15 ro15b vddd 0 tspc_dff
xr16 dl0 dlb0 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col16 vddd 0 preg
xro16 col16 ckx ro16 ro16b vddd 0 tspc_dff
vckx ckx 0 0
* core_sources.cir drives trim0..2 and loads out_p/out_n with caps: DC paths for those bench-only nets
rop out_p 0 1e9
ron out_n 0 1e9
.options klu
.control
  save v(pck) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15) v(col16) v(xj.q0) v(sel0) v(selb0)
  tran 5p $&tstop
  wrdata wave$&mc_run v(pck) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15) v(col16) v(xj.q0) v(sel0) v(selb0)
  let points = length(time)
  echo points = $&points
.endc
