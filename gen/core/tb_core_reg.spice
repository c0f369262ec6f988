* tb_core_reg: the pattern registers and their pointer alone, as in core.sch (gen/core/mksch.py): the Johnson
* counter xj on an ideal full-rate clock pck (rising at (n + 1/2) T, 40 ps edges; ck in the core), its 16 select lines on all 16
* registers (each loaded through load_data<m> / load_we<k> by core_sources.cir), and each register's column
* into its stage's first load (a skew flop or the enable gate). Writes wave<run>: pck, col1..col16, q0 of the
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
xg1 enb col1 t1 vddd 0 nor2
xr2 dl14 dlb14 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col2 vddd 0 preg
xg2 enb col2 t2 vddd 0 nor2
xr3 dl13 dlb13 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col3 vddd 0 preg
xs3 col3 ckx col3_q col3_qb vddd 0 tspc_dff
xr4 dl12 dlb12 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col4 vddd 0 preg
xs4 col4 ckx col4_q col4_qb vddd 0 tspc_dff
xr5 dl11 dlb11 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col5 vddd 0 preg
xs5 col5 ckx col5_q col5_qb vddd 0 tspc_dff
xr6 dl10 dlb10 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col6 vddd 0 preg
xs6 col6 ckx col6_q col6_qb vddd 0 tspc_dff
xr7 dl9 dlb9 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col7 vddd 0 preg
xs7 col7 ckx col7_q col7_qb vddd 0 tspc_dff
xr8 dl8 dlb8 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col8 vddd 0 preg
xs8 col8 ckx col8_q col8_qb vddd 0 tspc_dff
xr9 dl7 dlb7 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col9 vddd 0 preg
xs9 col9 ckx col9_q col9_qb vddd 0 tspc_dff
xr10 dl6 dlb6 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col10 vddd 0 preg
xs10 col10 ckx col10_q col10_qb vddd 0 tspc_dff
xr11 dl5 dlb5 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col11 vddd 0 preg
xs11 col11 ckx col11_q col11_qb vddd 0 tspc_dff
xr12 dl4 dlb4 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col12 vddd 0 preg
xs12 col12 ckx col12_q col12_qb vddd 0 tspc_dff
xr13 dl3 dlb3 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col13 vddd 0 preg
xs13 col13 ckx col13_q col13_qb vddd 0 tspc_dff
xr14 dl2 dlb2 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col14 vddd 0 preg
xs14 col14 ckx col14_q col14_qb vddd 0 tspc_dff
xr15 dl1 dlb1 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col15 vddd 0 preg
xs15 col15 ckx col15_q col15_qb vddd 0 tspc_dff
xr16 dl0 dlb0 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7 load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 col16 vddd 0 preg
xs16 col16 ckx col16_q col16_qb vddd 0 tspc_dff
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
