* core_sources.cir: the core's input sources for a bench: ck_in (T = 1.28 ns, rises at j*T), trim0..2,
* rst, gen_en and the load sequence (word k on load_data at 0.2n + k*0.25n, load_we<k> high 0.05n..0.2n
* later; rst falls at 4.25 T; gen_en rises at 5 T), and the output load. params: trim0..2 (gen/stage data trim), b<m>_<k>.
* Included by core_bench.cir (core alone) and gen/top/tb_top_lock.spice (core + DLL).
.param tper=1.28n tr=10p
vtr0 trim0 0 {vdd*trim0}
vtr1 trim1 0 {vdd*trim1}
vtr2 trim2 0 {vdd*trim2}
vck ck_in 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
vrst rst 0 pwl(0 {vdd} {4.25*tper} {vdd} {4.25*tper+tr} 0)
ven gen_en 0 pwl(0 0 {5*tper} 0 {5*tper+tr} {vdd})
vwe0 load_we0 0 pwl(0 0 0.25n 0 0.27n {vdd} 0.38n {vdd} 0.40n 0)
vwe1 load_we1 0 pwl(0 0 0.50n 0 0.52n {vdd} 0.63n {vdd} 0.65n 0)
vwe2 load_we2 0 pwl(0 0 0.75n 0 0.77n {vdd} 0.88n {vdd} 0.90n 0)
vwe3 load_we3 0 pwl(0 0 1.00n 0 1.02n {vdd} 1.13n {vdd} 1.15n 0)
vwe4 load_we4 0 pwl(0 0 1.25n 0 1.27n {vdd} 1.38n {vdd} 1.40n 0)
vwe5 load_we5 0 pwl(0 0 1.50n 0 1.52n {vdd} 1.63n {vdd} 1.65n 0)
vwe6 load_we6 0 pwl(0 0 1.75n 0 1.77n {vdd} 1.88n {vdd} 1.90n 0)
vwe7 load_we7 0 pwl(0 0 2.00n 0 2.02n {vdd} 2.13n {vdd} 2.15n 0)
vwe8 load_we8 0 pwl(0 0 2.25n 0 2.27n {vdd} 2.38n {vdd} 2.40n 0)
vwe9 load_we9 0 pwl(0 0 2.50n 0 2.52n {vdd} 2.63n {vdd} 2.65n 0)
vwe10 load_we10 0 pwl(0 0 2.75n 0 2.77n {vdd} 2.88n {vdd} 2.90n 0)
vwe11 load_we11 0 pwl(0 0 3.00n 0 3.02n {vdd} 3.13n {vdd} 3.15n 0)
vwe12 load_we12 0 pwl(0 0 3.25n 0 3.27n {vdd} 3.38n {vdd} 3.40n 0)
vwe13 load_we13 0 pwl(0 0 3.50n 0 3.52n {vdd} 3.63n {vdd} 3.65n 0)
vwe14 load_we14 0 pwl(0 0 3.75n 0 3.77n {vdd} 3.88n {vdd} 3.90n 0)
vwe15 load_we15 0 pwl(0 0 4.00n 0 4.02n {vdd} 4.13n {vdd} 4.15n 0)
vld0 load_data0 0 pwl(0 {vdd*b0_0} 0.43n {vdd*b0_0} 0.45n {vdd*b0_1} 0.68n {vdd*b0_1} 0.70n {vdd*b0_2} 0.93n {vdd*b0_2} 0.95n {vdd*b0_3} 1.18n {vdd*b0_3} 1.20n {vdd*b0_4} 1.43n {vdd*b0_4} 1.45n {vdd*b0_5} 1.68n {vdd*b0_5} 1.70n {vdd*b0_6} 1.93n {vdd*b0_6} 1.95n {vdd*b0_7} 2.18n {vdd*b0_7} 2.20n {vdd*b0_8} 2.43n {vdd*b0_8} 2.45n {vdd*b0_9} 2.68n {vdd*b0_9} 2.70n {vdd*b0_10} 2.93n {vdd*b0_10} 2.95n {vdd*b0_11} 3.18n {vdd*b0_11} 3.20n {vdd*b0_12} 3.43n {vdd*b0_12} 3.45n {vdd*b0_13} 3.68n {vdd*b0_13} 3.70n {vdd*b0_14} 3.93n {vdd*b0_14} 3.95n {vdd*b0_15})
vld1 load_data1 0 pwl(0 {vdd*b1_0} 0.43n {vdd*b1_0} 0.45n {vdd*b1_1} 0.68n {vdd*b1_1} 0.70n {vdd*b1_2} 0.93n {vdd*b1_2} 0.95n {vdd*b1_3} 1.18n {vdd*b1_3} 1.20n {vdd*b1_4} 1.43n {vdd*b1_4} 1.45n {vdd*b1_5} 1.68n {vdd*b1_5} 1.70n {vdd*b1_6} 1.93n {vdd*b1_6} 1.95n {vdd*b1_7} 2.18n {vdd*b1_7} 2.20n {vdd*b1_8} 2.43n {vdd*b1_8} 2.45n {vdd*b1_9} 2.68n {vdd*b1_9} 2.70n {vdd*b1_10} 2.93n {vdd*b1_10} 2.95n {vdd*b1_11} 3.18n {vdd*b1_11} 3.20n {vdd*b1_12} 3.43n {vdd*b1_12} 3.45n {vdd*b1_13} 3.68n {vdd*b1_13} 3.70n {vdd*b1_14} 3.93n {vdd*b1_14} 3.95n {vdd*b1_15})
vld2 load_data2 0 pwl(0 {vdd*b2_0} 0.43n {vdd*b2_0} 0.45n {vdd*b2_1} 0.68n {vdd*b2_1} 0.70n {vdd*b2_2} 0.93n {vdd*b2_2} 0.95n {vdd*b2_3} 1.18n {vdd*b2_3} 1.20n {vdd*b2_4} 1.43n {vdd*b2_4} 1.45n {vdd*b2_5} 1.68n {vdd*b2_5} 1.70n {vdd*b2_6} 1.93n {vdd*b2_6} 1.95n {vdd*b2_7} 2.18n {vdd*b2_7} 2.20n {vdd*b2_8} 2.43n {vdd*b2_8} 2.45n {vdd*b2_9} 2.68n {vdd*b2_9} 2.70n {vdd*b2_10} 2.93n {vdd*b2_10} 2.95n {vdd*b2_11} 3.18n {vdd*b2_11} 3.20n {vdd*b2_12} 3.43n {vdd*b2_12} 3.45n {vdd*b2_13} 3.68n {vdd*b2_13} 3.70n {vdd*b2_14} 3.93n {vdd*b2_14} 3.95n {vdd*b2_15})
vld3 load_data3 0 pwl(0 {vdd*b3_0} 0.43n {vdd*b3_0} 0.45n {vdd*b3_1} 0.68n {vdd*b3_1} 0.70n {vdd*b3_2} 0.93n {vdd*b3_2} 0.95n {vdd*b3_3} 1.18n {vdd*b3_3} 1.20n {vdd*b3_4} 1.43n {vdd*b3_4} 1.45n {vdd*b3_5} 1.68n {vdd*b3_5} 1.70n {vdd*b3_6} 1.93n {vdd*b3_6} 1.95n {vdd*b3_7} 2.18n {vdd*b3_7} 2.20n {vdd*b3_8} 2.43n {vdd*b3_8} 2.45n {vdd*b3_9} 2.68n {vdd*b3_9} 2.70n {vdd*b3_10} 2.93n {vdd*b3_10} 2.95n {vdd*b3_11} 3.18n {vdd*b3_11} 3.20n {vdd*b3_12} 3.43n {vdd*b3_12} 3.45n {vdd*b3_13} 3.68n {vdd*b3_13} 3.70n {vdd*b3_14} 3.93n {vdd*b3_14} 3.95n {vdd*b3_15})
vld4 load_data4 0 pwl(0 {vdd*b4_0} 0.43n {vdd*b4_0} 0.45n {vdd*b4_1} 0.68n {vdd*b4_1} 0.70n {vdd*b4_2} 0.93n {vdd*b4_2} 0.95n {vdd*b4_3} 1.18n {vdd*b4_3} 1.20n {vdd*b4_4} 1.43n {vdd*b4_4} 1.45n {vdd*b4_5} 1.68n {vdd*b4_5} 1.70n {vdd*b4_6} 1.93n {vdd*b4_6} 1.95n {vdd*b4_7} 2.18n {vdd*b4_7} 2.20n {vdd*b4_8} 2.43n {vdd*b4_8} 2.45n {vdd*b4_9} 2.68n {vdd*b4_9} 2.70n {vdd*b4_10} 2.93n {vdd*b4_10} 2.95n {vdd*b4_11} 3.18n {vdd*b4_11} 3.20n {vdd*b4_12} 3.43n {vdd*b4_12} 3.45n {vdd*b4_13} 3.68n {vdd*b4_13} 3.70n {vdd*b4_14} 3.93n {vdd*b4_14} 3.95n {vdd*b4_15})
vld5 load_data5 0 pwl(0 {vdd*b5_0} 0.43n {vdd*b5_0} 0.45n {vdd*b5_1} 0.68n {vdd*b5_1} 0.70n {vdd*b5_2} 0.93n {vdd*b5_2} 0.95n {vdd*b5_3} 1.18n {vdd*b5_3} 1.20n {vdd*b5_4} 1.43n {vdd*b5_4} 1.45n {vdd*b5_5} 1.68n {vdd*b5_5} 1.70n {vdd*b5_6} 1.93n {vdd*b5_6} 1.95n {vdd*b5_7} 2.18n {vdd*b5_7} 2.20n {vdd*b5_8} 2.43n {vdd*b5_8} 2.45n {vdd*b5_9} 2.68n {vdd*b5_9} 2.70n {vdd*b5_10} 2.93n {vdd*b5_10} 2.95n {vdd*b5_11} 3.18n {vdd*b5_11} 3.20n {vdd*b5_12} 3.43n {vdd*b5_12} 3.45n {vdd*b5_13} 3.68n {vdd*b5_13} 3.70n {vdd*b5_14} 3.93n {vdd*b5_14} 3.95n {vdd*b5_15})
vld6 load_data6 0 pwl(0 {vdd*b6_0} 0.43n {vdd*b6_0} 0.45n {vdd*b6_1} 0.68n {vdd*b6_1} 0.70n {vdd*b6_2} 0.93n {vdd*b6_2} 0.95n {vdd*b6_3} 1.18n {vdd*b6_3} 1.20n {vdd*b6_4} 1.43n {vdd*b6_4} 1.45n {vdd*b6_5} 1.68n {vdd*b6_5} 1.70n {vdd*b6_6} 1.93n {vdd*b6_6} 1.95n {vdd*b6_7} 2.18n {vdd*b6_7} 2.20n {vdd*b6_8} 2.43n {vdd*b6_8} 2.45n {vdd*b6_9} 2.68n {vdd*b6_9} 2.70n {vdd*b6_10} 2.93n {vdd*b6_10} 2.95n {vdd*b6_11} 3.18n {vdd*b6_11} 3.20n {vdd*b6_12} 3.43n {vdd*b6_12} 3.45n {vdd*b6_13} 3.68n {vdd*b6_13} 3.70n {vdd*b6_14} 3.93n {vdd*b6_14} 3.95n {vdd*b6_15})
vld7 load_data7 0 pwl(0 {vdd*b7_0} 0.43n {vdd*b7_0} 0.45n {vdd*b7_1} 0.68n {vdd*b7_1} 0.70n {vdd*b7_2} 0.93n {vdd*b7_2} 0.95n {vdd*b7_3} 1.18n {vdd*b7_3} 1.20n {vdd*b7_4} 1.43n {vdd*b7_4} 1.45n {vdd*b7_5} 1.68n {vdd*b7_5} 1.70n {vdd*b7_6} 1.93n {vdd*b7_6} 1.95n {vdd*b7_7} 2.18n {vdd*b7_7} 2.20n {vdd*b7_8} 2.43n {vdd*b7_8} 2.45n {vdd*b7_9} 2.68n {vdd*b7_9} 2.70n {vdd*b7_10} 2.93n {vdd*b7_10} 2.95n {vdd*b7_11} 3.18n {vdd*b7_11} 3.20n {vdd*b7_12} 3.43n {vdd*b7_12} 3.45n {vdd*b7_13} 3.68n {vdd*b7_13} 3.70n {vdd*b7_14} 3.93n {vdd*b7_14} 3.95n {vdd*b7_15})
vld8 load_data8 0 pwl(0 {vdd*b8_0} 0.43n {vdd*b8_0} 0.45n {vdd*b8_1} 0.68n {vdd*b8_1} 0.70n {vdd*b8_2} 0.93n {vdd*b8_2} 0.95n {vdd*b8_3} 1.18n {vdd*b8_3} 1.20n {vdd*b8_4} 1.43n {vdd*b8_4} 1.45n {vdd*b8_5} 1.68n {vdd*b8_5} 1.70n {vdd*b8_6} 1.93n {vdd*b8_6} 1.95n {vdd*b8_7} 2.18n {vdd*b8_7} 2.20n {vdd*b8_8} 2.43n {vdd*b8_8} 2.45n {vdd*b8_9} 2.68n {vdd*b8_9} 2.70n {vdd*b8_10} 2.93n {vdd*b8_10} 2.95n {vdd*b8_11} 3.18n {vdd*b8_11} 3.20n {vdd*b8_12} 3.43n {vdd*b8_12} 3.45n {vdd*b8_13} 3.68n {vdd*b8_13} 3.70n {vdd*b8_14} 3.93n {vdd*b8_14} 3.95n {vdd*b8_15})
vld9 load_data9 0 pwl(0 {vdd*b9_0} 0.43n {vdd*b9_0} 0.45n {vdd*b9_1} 0.68n {vdd*b9_1} 0.70n {vdd*b9_2} 0.93n {vdd*b9_2} 0.95n {vdd*b9_3} 1.18n {vdd*b9_3} 1.20n {vdd*b9_4} 1.43n {vdd*b9_4} 1.45n {vdd*b9_5} 1.68n {vdd*b9_5} 1.70n {vdd*b9_6} 1.93n {vdd*b9_6} 1.95n {vdd*b9_7} 2.18n {vdd*b9_7} 2.20n {vdd*b9_8} 2.43n {vdd*b9_8} 2.45n {vdd*b9_9} 2.68n {vdd*b9_9} 2.70n {vdd*b9_10} 2.93n {vdd*b9_10} 2.95n {vdd*b9_11} 3.18n {vdd*b9_11} 3.20n {vdd*b9_12} 3.43n {vdd*b9_12} 3.45n {vdd*b9_13} 3.68n {vdd*b9_13} 3.70n {vdd*b9_14} 3.93n {vdd*b9_14} 3.95n {vdd*b9_15})
vld10 load_data10 0 pwl(0 {vdd*b10_0} 0.43n {vdd*b10_0} 0.45n {vdd*b10_1} 0.68n {vdd*b10_1} 0.70n {vdd*b10_2} 0.93n {vdd*b10_2} 0.95n {vdd*b10_3} 1.18n {vdd*b10_3} 1.20n {vdd*b10_4} 1.43n {vdd*b10_4} 1.45n {vdd*b10_5} 1.68n {vdd*b10_5} 1.70n {vdd*b10_6} 1.93n {vdd*b10_6} 1.95n {vdd*b10_7} 2.18n {vdd*b10_7} 2.20n {vdd*b10_8} 2.43n {vdd*b10_8} 2.45n {vdd*b10_9} 2.68n {vdd*b10_9} 2.70n {vdd*b10_10} 2.93n {vdd*b10_10} 2.95n {vdd*b10_11} 3.18n {vdd*b10_11} 3.20n {vdd*b10_12} 3.43n {vdd*b10_12} 3.45n {vdd*b10_13} 3.68n {vdd*b10_13} 3.70n {vdd*b10_14} 3.93n {vdd*b10_14} 3.95n {vdd*b10_15})
vld11 load_data11 0 pwl(0 {vdd*b11_0} 0.43n {vdd*b11_0} 0.45n {vdd*b11_1} 0.68n {vdd*b11_1} 0.70n {vdd*b11_2} 0.93n {vdd*b11_2} 0.95n {vdd*b11_3} 1.18n {vdd*b11_3} 1.20n {vdd*b11_4} 1.43n {vdd*b11_4} 1.45n {vdd*b11_5} 1.68n {vdd*b11_5} 1.70n {vdd*b11_6} 1.93n {vdd*b11_6} 1.95n {vdd*b11_7} 2.18n {vdd*b11_7} 2.20n {vdd*b11_8} 2.43n {vdd*b11_8} 2.45n {vdd*b11_9} 2.68n {vdd*b11_9} 2.70n {vdd*b11_10} 2.93n {vdd*b11_10} 2.95n {vdd*b11_11} 3.18n {vdd*b11_11} 3.20n {vdd*b11_12} 3.43n {vdd*b11_12} 3.45n {vdd*b11_13} 3.68n {vdd*b11_13} 3.70n {vdd*b11_14} 3.93n {vdd*b11_14} 3.95n {vdd*b11_15})
vld12 load_data12 0 pwl(0 {vdd*b12_0} 0.43n {vdd*b12_0} 0.45n {vdd*b12_1} 0.68n {vdd*b12_1} 0.70n {vdd*b12_2} 0.93n {vdd*b12_2} 0.95n {vdd*b12_3} 1.18n {vdd*b12_3} 1.20n {vdd*b12_4} 1.43n {vdd*b12_4} 1.45n {vdd*b12_5} 1.68n {vdd*b12_5} 1.70n {vdd*b12_6} 1.93n {vdd*b12_6} 1.95n {vdd*b12_7} 2.18n {vdd*b12_7} 2.20n {vdd*b12_8} 2.43n {vdd*b12_8} 2.45n {vdd*b12_9} 2.68n {vdd*b12_9} 2.70n {vdd*b12_10} 2.93n {vdd*b12_10} 2.95n {vdd*b12_11} 3.18n {vdd*b12_11} 3.20n {vdd*b12_12} 3.43n {vdd*b12_12} 3.45n {vdd*b12_13} 3.68n {vdd*b12_13} 3.70n {vdd*b12_14} 3.93n {vdd*b12_14} 3.95n {vdd*b12_15})
vld13 load_data13 0 pwl(0 {vdd*b13_0} 0.43n {vdd*b13_0} 0.45n {vdd*b13_1} 0.68n {vdd*b13_1} 0.70n {vdd*b13_2} 0.93n {vdd*b13_2} 0.95n {vdd*b13_3} 1.18n {vdd*b13_3} 1.20n {vdd*b13_4} 1.43n {vdd*b13_4} 1.45n {vdd*b13_5} 1.68n {vdd*b13_5} 1.70n {vdd*b13_6} 1.93n {vdd*b13_6} 1.95n {vdd*b13_7} 2.18n {vdd*b13_7} 2.20n {vdd*b13_8} 2.43n {vdd*b13_8} 2.45n {vdd*b13_9} 2.68n {vdd*b13_9} 2.70n {vdd*b13_10} 2.93n {vdd*b13_10} 2.95n {vdd*b13_11} 3.18n {vdd*b13_11} 3.20n {vdd*b13_12} 3.43n {vdd*b13_12} 3.45n {vdd*b13_13} 3.68n {vdd*b13_13} 3.70n {vdd*b13_14} 3.93n {vdd*b13_14} 3.95n {vdd*b13_15})
vld14 load_data14 0 pwl(0 {vdd*b14_0} 0.43n {vdd*b14_0} 0.45n {vdd*b14_1} 0.68n {vdd*b14_1} 0.70n {vdd*b14_2} 0.93n {vdd*b14_2} 0.95n {vdd*b14_3} 1.18n {vdd*b14_3} 1.20n {vdd*b14_4} 1.43n {vdd*b14_4} 1.45n {vdd*b14_5} 1.68n {vdd*b14_5} 1.70n {vdd*b14_6} 1.93n {vdd*b14_6} 1.95n {vdd*b14_7} 2.18n {vdd*b14_7} 2.20n {vdd*b14_8} 2.43n {vdd*b14_8} 2.45n {vdd*b14_9} 2.68n {vdd*b14_9} 2.70n {vdd*b14_10} 2.93n {vdd*b14_10} 2.95n {vdd*b14_11} 3.18n {vdd*b14_11} 3.20n {vdd*b14_12} 3.43n {vdd*b14_12} 3.45n {vdd*b14_13} 3.68n {vdd*b14_13} 3.70n {vdd*b14_14} 3.93n {vdd*b14_14} 3.95n {vdd*b14_15})
vld15 load_data15 0 pwl(0 {vdd*b15_0} 0.43n {vdd*b15_0} 0.45n {vdd*b15_1} 0.68n {vdd*b15_1} 0.70n {vdd*b15_2} 0.93n {vdd*b15_2} 0.95n {vdd*b15_3} 1.18n {vdd*b15_3} 1.20n {vdd*b15_4} 1.43n {vdd*b15_4} 1.45n {vdd*b15_5} 1.68n {vdd*b15_5} 1.70n {vdd*b15_6} 1.93n {vdd*b15_6} 1.95n {vdd*b15_7} 2.18n {vdd*b15_7} 2.20n {vdd*b15_8} 2.43n {vdd*b15_8} 2.45n {vdd*b15_9} 2.68n {vdd*b15_9} 2.70n {vdd*b15_10} 2.93n {vdd*b15_10} 2.95n {vdd*b15_11} 3.18n {vdd*b15_11} 3.20n {vdd*b15_12} 3.43n {vdd*b15_12} 3.45n {vdd*b15_13} 3.68n {vdd*b15_13} 3.70n {vdd*b15_14} 3.93n {vdd*b15_14} 3.95n {vdd*b15_15})
* output load: a few fF of wire and the next block's input
cop out_p 0 5f
con out_n 0 5f
