* core_sources.cir: the core's input sources for a bench: ck_in (T = 1.28 ns, rises at j*T), trim0..2,
* rst, gen_en and the load sequence (word k on load_data over k*0.25n .. (k+1)*0.25n, load_we<k> high
* from 0.19n to 0.31n after the slot starts: the data buffers and dl lines lag load_data by ~0.2 ns, so dl holds
* word k over the whole pulse (with data and pulse in the same 0.1-0.35 ns window the last bits missed at tt), the load ends at 4.1 ns; rst falls at 3.25 T; gen_en rises at 3.5 T), and the output load. params: trim0..2 (gen/stage data trim), b<m>_<k>.
* Included by core_bench.cir (core alone) and gen/top/tb_top_lock.spice (core + DLL).
.param tper=1.28n tr=10p
vtr0 trim0 0 {vdd*trim0}
vtr1 trim1 0 {vdd*trim1}
vtr2 trim2 0 {vdd*trim2}
vck ck_in 0 pulse(0 {vdd} {tper-tr/2} {tr} {tr} {tper/2-tr} {tper})
vrst rst 0 pwl(0 {vdd} {3.25*tper} {vdd} {3.25*tper+tr} 0)
ven gen_en 0 pwl(0 0 {3.5*tper} 0 {3.5*tper+tr} {vdd})
vwe0 load_we0 0 pwl(0 0 0.18n 0 0.19n {vdd} 0.31n {vdd} 0.32n 0)
vwe1 load_we1 0 pwl(0 0 0.43n 0 0.44n {vdd} 0.56n {vdd} 0.57n 0)
vwe2 load_we2 0 pwl(0 0 0.68n 0 0.69n {vdd} 0.81n {vdd} 0.82n 0)
vwe3 load_we3 0 pwl(0 0 0.93n 0 0.94n {vdd} 1.06n {vdd} 1.07n 0)
vwe4 load_we4 0 pwl(0 0 1.18n 0 1.19n {vdd} 1.31n {vdd} 1.32n 0)
vwe5 load_we5 0 pwl(0 0 1.43n 0 1.44n {vdd} 1.56n {vdd} 1.57n 0)
vwe6 load_we6 0 pwl(0 0 1.68n 0 1.69n {vdd} 1.81n {vdd} 1.82n 0)
vwe7 load_we7 0 pwl(0 0 1.93n 0 1.94n {vdd} 2.06n {vdd} 2.07n 0)
vwe8 load_we8 0 pwl(0 0 2.18n 0 2.19n {vdd} 2.31n {vdd} 2.32n 0)
vwe9 load_we9 0 pwl(0 0 2.43n 0 2.44n {vdd} 2.56n {vdd} 2.57n 0)
vwe10 load_we10 0 pwl(0 0 2.68n 0 2.69n {vdd} 2.81n {vdd} 2.82n 0)
vwe11 load_we11 0 pwl(0 0 2.93n 0 2.94n {vdd} 3.06n {vdd} 3.07n 0)
vwe12 load_we12 0 pwl(0 0 3.18n 0 3.19n {vdd} 3.31n {vdd} 3.32n 0)
vwe13 load_we13 0 pwl(0 0 3.43n 0 3.44n {vdd} 3.56n {vdd} 3.57n 0)
vwe14 load_we14 0 pwl(0 0 3.68n 0 3.69n {vdd} 3.81n {vdd} 3.82n 0)
vwe15 load_we15 0 pwl(0 0 3.93n 0 3.94n {vdd} 4.06n {vdd} 4.07n 0)
vld0 load_data0 0 pwl(0 {vdd*b0_0} 0.24n {vdd*b0_0} 0.26n {vdd*b0_1} 0.49n {vdd*b0_1} 0.51n {vdd*b0_2} 0.74n {vdd*b0_2} 0.76n {vdd*b0_3} 0.99n {vdd*b0_3} 1.01n {vdd*b0_4} 1.24n {vdd*b0_4} 1.26n {vdd*b0_5} 1.49n {vdd*b0_5} 1.51n {vdd*b0_6} 1.74n {vdd*b0_6} 1.76n {vdd*b0_7} 1.99n {vdd*b0_7} 2.01n {vdd*b0_8} 2.24n {vdd*b0_8} 2.26n {vdd*b0_9} 2.49n {vdd*b0_9} 2.51n {vdd*b0_10} 2.74n {vdd*b0_10} 2.76n {vdd*b0_11} 2.99n {vdd*b0_11} 3.01n {vdd*b0_12} 3.24n {vdd*b0_12} 3.26n {vdd*b0_13} 3.49n {vdd*b0_13} 3.51n {vdd*b0_14} 3.74n {vdd*b0_14} 3.76n {vdd*b0_15})
vld1 load_data1 0 pwl(0 {vdd*b1_0} 0.24n {vdd*b1_0} 0.26n {vdd*b1_1} 0.49n {vdd*b1_1} 0.51n {vdd*b1_2} 0.74n {vdd*b1_2} 0.76n {vdd*b1_3} 0.99n {vdd*b1_3} 1.01n {vdd*b1_4} 1.24n {vdd*b1_4} 1.26n {vdd*b1_5} 1.49n {vdd*b1_5} 1.51n {vdd*b1_6} 1.74n {vdd*b1_6} 1.76n {vdd*b1_7} 1.99n {vdd*b1_7} 2.01n {vdd*b1_8} 2.24n {vdd*b1_8} 2.26n {vdd*b1_9} 2.49n {vdd*b1_9} 2.51n {vdd*b1_10} 2.74n {vdd*b1_10} 2.76n {vdd*b1_11} 2.99n {vdd*b1_11} 3.01n {vdd*b1_12} 3.24n {vdd*b1_12} 3.26n {vdd*b1_13} 3.49n {vdd*b1_13} 3.51n {vdd*b1_14} 3.74n {vdd*b1_14} 3.76n {vdd*b1_15})
vld2 load_data2 0 pwl(0 {vdd*b2_0} 0.24n {vdd*b2_0} 0.26n {vdd*b2_1} 0.49n {vdd*b2_1} 0.51n {vdd*b2_2} 0.74n {vdd*b2_2} 0.76n {vdd*b2_3} 0.99n {vdd*b2_3} 1.01n {vdd*b2_4} 1.24n {vdd*b2_4} 1.26n {vdd*b2_5} 1.49n {vdd*b2_5} 1.51n {vdd*b2_6} 1.74n {vdd*b2_6} 1.76n {vdd*b2_7} 1.99n {vdd*b2_7} 2.01n {vdd*b2_8} 2.24n {vdd*b2_8} 2.26n {vdd*b2_9} 2.49n {vdd*b2_9} 2.51n {vdd*b2_10} 2.74n {vdd*b2_10} 2.76n {vdd*b2_11} 2.99n {vdd*b2_11} 3.01n {vdd*b2_12} 3.24n {vdd*b2_12} 3.26n {vdd*b2_13} 3.49n {vdd*b2_13} 3.51n {vdd*b2_14} 3.74n {vdd*b2_14} 3.76n {vdd*b2_15})
vld3 load_data3 0 pwl(0 {vdd*b3_0} 0.24n {vdd*b3_0} 0.26n {vdd*b3_1} 0.49n {vdd*b3_1} 0.51n {vdd*b3_2} 0.74n {vdd*b3_2} 0.76n {vdd*b3_3} 0.99n {vdd*b3_3} 1.01n {vdd*b3_4} 1.24n {vdd*b3_4} 1.26n {vdd*b3_5} 1.49n {vdd*b3_5} 1.51n {vdd*b3_6} 1.74n {vdd*b3_6} 1.76n {vdd*b3_7} 1.99n {vdd*b3_7} 2.01n {vdd*b3_8} 2.24n {vdd*b3_8} 2.26n {vdd*b3_9} 2.49n {vdd*b3_9} 2.51n {vdd*b3_10} 2.74n {vdd*b3_10} 2.76n {vdd*b3_11} 2.99n {vdd*b3_11} 3.01n {vdd*b3_12} 3.24n {vdd*b3_12} 3.26n {vdd*b3_13} 3.49n {vdd*b3_13} 3.51n {vdd*b3_14} 3.74n {vdd*b3_14} 3.76n {vdd*b3_15})
vld4 load_data4 0 pwl(0 {vdd*b4_0} 0.24n {vdd*b4_0} 0.26n {vdd*b4_1} 0.49n {vdd*b4_1} 0.51n {vdd*b4_2} 0.74n {vdd*b4_2} 0.76n {vdd*b4_3} 0.99n {vdd*b4_3} 1.01n {vdd*b4_4} 1.24n {vdd*b4_4} 1.26n {vdd*b4_5} 1.49n {vdd*b4_5} 1.51n {vdd*b4_6} 1.74n {vdd*b4_6} 1.76n {vdd*b4_7} 1.99n {vdd*b4_7} 2.01n {vdd*b4_8} 2.24n {vdd*b4_8} 2.26n {vdd*b4_9} 2.49n {vdd*b4_9} 2.51n {vdd*b4_10} 2.74n {vdd*b4_10} 2.76n {vdd*b4_11} 2.99n {vdd*b4_11} 3.01n {vdd*b4_12} 3.24n {vdd*b4_12} 3.26n {vdd*b4_13} 3.49n {vdd*b4_13} 3.51n {vdd*b4_14} 3.74n {vdd*b4_14} 3.76n {vdd*b4_15})
vld5 load_data5 0 pwl(0 {vdd*b5_0} 0.24n {vdd*b5_0} 0.26n {vdd*b5_1} 0.49n {vdd*b5_1} 0.51n {vdd*b5_2} 0.74n {vdd*b5_2} 0.76n {vdd*b5_3} 0.99n {vdd*b5_3} 1.01n {vdd*b5_4} 1.24n {vdd*b5_4} 1.26n {vdd*b5_5} 1.49n {vdd*b5_5} 1.51n {vdd*b5_6} 1.74n {vdd*b5_6} 1.76n {vdd*b5_7} 1.99n {vdd*b5_7} 2.01n {vdd*b5_8} 2.24n {vdd*b5_8} 2.26n {vdd*b5_9} 2.49n {vdd*b5_9} 2.51n {vdd*b5_10} 2.74n {vdd*b5_10} 2.76n {vdd*b5_11} 2.99n {vdd*b5_11} 3.01n {vdd*b5_12} 3.24n {vdd*b5_12} 3.26n {vdd*b5_13} 3.49n {vdd*b5_13} 3.51n {vdd*b5_14} 3.74n {vdd*b5_14} 3.76n {vdd*b5_15})
vld6 load_data6 0 pwl(0 {vdd*b6_0} 0.24n {vdd*b6_0} 0.26n {vdd*b6_1} 0.49n {vdd*b6_1} 0.51n {vdd*b6_2} 0.74n {vdd*b6_2} 0.76n {vdd*b6_3} 0.99n {vdd*b6_3} 1.01n {vdd*b6_4} 1.24n {vdd*b6_4} 1.26n {vdd*b6_5} 1.49n {vdd*b6_5} 1.51n {vdd*b6_6} 1.74n {vdd*b6_6} 1.76n {vdd*b6_7} 1.99n {vdd*b6_7} 2.01n {vdd*b6_8} 2.24n {vdd*b6_8} 2.26n {vdd*b6_9} 2.49n {vdd*b6_9} 2.51n {vdd*b6_10} 2.74n {vdd*b6_10} 2.76n {vdd*b6_11} 2.99n {vdd*b6_11} 3.01n {vdd*b6_12} 3.24n {vdd*b6_12} 3.26n {vdd*b6_13} 3.49n {vdd*b6_13} 3.51n {vdd*b6_14} 3.74n {vdd*b6_14} 3.76n {vdd*b6_15})
vld7 load_data7 0 pwl(0 {vdd*b7_0} 0.24n {vdd*b7_0} 0.26n {vdd*b7_1} 0.49n {vdd*b7_1} 0.51n {vdd*b7_2} 0.74n {vdd*b7_2} 0.76n {vdd*b7_3} 0.99n {vdd*b7_3} 1.01n {vdd*b7_4} 1.24n {vdd*b7_4} 1.26n {vdd*b7_5} 1.49n {vdd*b7_5} 1.51n {vdd*b7_6} 1.74n {vdd*b7_6} 1.76n {vdd*b7_7} 1.99n {vdd*b7_7} 2.01n {vdd*b7_8} 2.24n {vdd*b7_8} 2.26n {vdd*b7_9} 2.49n {vdd*b7_9} 2.51n {vdd*b7_10} 2.74n {vdd*b7_10} 2.76n {vdd*b7_11} 2.99n {vdd*b7_11} 3.01n {vdd*b7_12} 3.24n {vdd*b7_12} 3.26n {vdd*b7_13} 3.49n {vdd*b7_13} 3.51n {vdd*b7_14} 3.74n {vdd*b7_14} 3.76n {vdd*b7_15})
vld8 load_data8 0 pwl(0 {vdd*b8_0} 0.24n {vdd*b8_0} 0.26n {vdd*b8_1} 0.49n {vdd*b8_1} 0.51n {vdd*b8_2} 0.74n {vdd*b8_2} 0.76n {vdd*b8_3} 0.99n {vdd*b8_3} 1.01n {vdd*b8_4} 1.24n {vdd*b8_4} 1.26n {vdd*b8_5} 1.49n {vdd*b8_5} 1.51n {vdd*b8_6} 1.74n {vdd*b8_6} 1.76n {vdd*b8_7} 1.99n {vdd*b8_7} 2.01n {vdd*b8_8} 2.24n {vdd*b8_8} 2.26n {vdd*b8_9} 2.49n {vdd*b8_9} 2.51n {vdd*b8_10} 2.74n {vdd*b8_10} 2.76n {vdd*b8_11} 2.99n {vdd*b8_11} 3.01n {vdd*b8_12} 3.24n {vdd*b8_12} 3.26n {vdd*b8_13} 3.49n {vdd*b8_13} 3.51n {vdd*b8_14} 3.74n {vdd*b8_14} 3.76n {vdd*b8_15})
vld9 load_data9 0 pwl(0 {vdd*b9_0} 0.24n {vdd*b9_0} 0.26n {vdd*b9_1} 0.49n {vdd*b9_1} 0.51n {vdd*b9_2} 0.74n {vdd*b9_2} 0.76n {vdd*b9_3} 0.99n {vdd*b9_3} 1.01n {vdd*b9_4} 1.24n {vdd*b9_4} 1.26n {vdd*b9_5} 1.49n {vdd*b9_5} 1.51n {vdd*b9_6} 1.74n {vdd*b9_6} 1.76n {vdd*b9_7} 1.99n {vdd*b9_7} 2.01n {vdd*b9_8} 2.24n {vdd*b9_8} 2.26n {vdd*b9_9} 2.49n {vdd*b9_9} 2.51n {vdd*b9_10} 2.74n {vdd*b9_10} 2.76n {vdd*b9_11} 2.99n {vdd*b9_11} 3.01n {vdd*b9_12} 3.24n {vdd*b9_12} 3.26n {vdd*b9_13} 3.49n {vdd*b9_13} 3.51n {vdd*b9_14} 3.74n {vdd*b9_14} 3.76n {vdd*b9_15})
vld10 load_data10 0 pwl(0 {vdd*b10_0} 0.24n {vdd*b10_0} 0.26n {vdd*b10_1} 0.49n {vdd*b10_1} 0.51n {vdd*b10_2} 0.74n {vdd*b10_2} 0.76n {vdd*b10_3} 0.99n {vdd*b10_3} 1.01n {vdd*b10_4} 1.24n {vdd*b10_4} 1.26n {vdd*b10_5} 1.49n {vdd*b10_5} 1.51n {vdd*b10_6} 1.74n {vdd*b10_6} 1.76n {vdd*b10_7} 1.99n {vdd*b10_7} 2.01n {vdd*b10_8} 2.24n {vdd*b10_8} 2.26n {vdd*b10_9} 2.49n {vdd*b10_9} 2.51n {vdd*b10_10} 2.74n {vdd*b10_10} 2.76n {vdd*b10_11} 2.99n {vdd*b10_11} 3.01n {vdd*b10_12} 3.24n {vdd*b10_12} 3.26n {vdd*b10_13} 3.49n {vdd*b10_13} 3.51n {vdd*b10_14} 3.74n {vdd*b10_14} 3.76n {vdd*b10_15})
vld11 load_data11 0 pwl(0 {vdd*b11_0} 0.24n {vdd*b11_0} 0.26n {vdd*b11_1} 0.49n {vdd*b11_1} 0.51n {vdd*b11_2} 0.74n {vdd*b11_2} 0.76n {vdd*b11_3} 0.99n {vdd*b11_3} 1.01n {vdd*b11_4} 1.24n {vdd*b11_4} 1.26n {vdd*b11_5} 1.49n {vdd*b11_5} 1.51n {vdd*b11_6} 1.74n {vdd*b11_6} 1.76n {vdd*b11_7} 1.99n {vdd*b11_7} 2.01n {vdd*b11_8} 2.24n {vdd*b11_8} 2.26n {vdd*b11_9} 2.49n {vdd*b11_9} 2.51n {vdd*b11_10} 2.74n {vdd*b11_10} 2.76n {vdd*b11_11} 2.99n {vdd*b11_11} 3.01n {vdd*b11_12} 3.24n {vdd*b11_12} 3.26n {vdd*b11_13} 3.49n {vdd*b11_13} 3.51n {vdd*b11_14} 3.74n {vdd*b11_14} 3.76n {vdd*b11_15})
vld12 load_data12 0 pwl(0 {vdd*b12_0} 0.24n {vdd*b12_0} 0.26n {vdd*b12_1} 0.49n {vdd*b12_1} 0.51n {vdd*b12_2} 0.74n {vdd*b12_2} 0.76n {vdd*b12_3} 0.99n {vdd*b12_3} 1.01n {vdd*b12_4} 1.24n {vdd*b12_4} 1.26n {vdd*b12_5} 1.49n {vdd*b12_5} 1.51n {vdd*b12_6} 1.74n {vdd*b12_6} 1.76n {vdd*b12_7} 1.99n {vdd*b12_7} 2.01n {vdd*b12_8} 2.24n {vdd*b12_8} 2.26n {vdd*b12_9} 2.49n {vdd*b12_9} 2.51n {vdd*b12_10} 2.74n {vdd*b12_10} 2.76n {vdd*b12_11} 2.99n {vdd*b12_11} 3.01n {vdd*b12_12} 3.24n {vdd*b12_12} 3.26n {vdd*b12_13} 3.49n {vdd*b12_13} 3.51n {vdd*b12_14} 3.74n {vdd*b12_14} 3.76n {vdd*b12_15})
vld13 load_data13 0 pwl(0 {vdd*b13_0} 0.24n {vdd*b13_0} 0.26n {vdd*b13_1} 0.49n {vdd*b13_1} 0.51n {vdd*b13_2} 0.74n {vdd*b13_2} 0.76n {vdd*b13_3} 0.99n {vdd*b13_3} 1.01n {vdd*b13_4} 1.24n {vdd*b13_4} 1.26n {vdd*b13_5} 1.49n {vdd*b13_5} 1.51n {vdd*b13_6} 1.74n {vdd*b13_6} 1.76n {vdd*b13_7} 1.99n {vdd*b13_7} 2.01n {vdd*b13_8} 2.24n {vdd*b13_8} 2.26n {vdd*b13_9} 2.49n {vdd*b13_9} 2.51n {vdd*b13_10} 2.74n {vdd*b13_10} 2.76n {vdd*b13_11} 2.99n {vdd*b13_11} 3.01n {vdd*b13_12} 3.24n {vdd*b13_12} 3.26n {vdd*b13_13} 3.49n {vdd*b13_13} 3.51n {vdd*b13_14} 3.74n {vdd*b13_14} 3.76n {vdd*b13_15})
vld14 load_data14 0 pwl(0 {vdd*b14_0} 0.24n {vdd*b14_0} 0.26n {vdd*b14_1} 0.49n {vdd*b14_1} 0.51n {vdd*b14_2} 0.74n {vdd*b14_2} 0.76n {vdd*b14_3} 0.99n {vdd*b14_3} 1.01n {vdd*b14_4} 1.24n {vdd*b14_4} 1.26n {vdd*b14_5} 1.49n {vdd*b14_5} 1.51n {vdd*b14_6} 1.74n {vdd*b14_6} 1.76n {vdd*b14_7} 1.99n {vdd*b14_7} 2.01n {vdd*b14_8} 2.24n {vdd*b14_8} 2.26n {vdd*b14_9} 2.49n {vdd*b14_9} 2.51n {vdd*b14_10} 2.74n {vdd*b14_10} 2.76n {vdd*b14_11} 2.99n {vdd*b14_11} 3.01n {vdd*b14_12} 3.24n {vdd*b14_12} 3.26n {vdd*b14_13} 3.49n {vdd*b14_13} 3.51n {vdd*b14_14} 3.74n {vdd*b14_14} 3.76n {vdd*b14_15})
vld15 load_data15 0 pwl(0 {vdd*b15_0} 0.24n {vdd*b15_0} 0.26n {vdd*b15_1} 0.49n {vdd*b15_1} 0.51n {vdd*b15_2} 0.74n {vdd*b15_2} 0.76n {vdd*b15_3} 0.99n {vdd*b15_3} 1.01n {vdd*b15_4} 1.24n {vdd*b15_4} 1.26n {vdd*b15_5} 1.49n {vdd*b15_5} 1.51n {vdd*b15_6} 1.74n {vdd*b15_6} 1.76n {vdd*b15_7} 1.99n {vdd*b15_7} 2.01n {vdd*b15_8} 2.24n {vdd*b15_8} 2.26n {vdd*b15_9} 2.49n {vdd*b15_9} 2.51n {vdd*b15_10} 2.74n {vdd*b15_10} 2.76n {vdd*b15_11} 2.99n {vdd*b15_11} 3.01n {vdd*b15_12} 3.24n {vdd*b15_12} 3.26n {vdd*b15_13} 3.49n {vdd*b15_13} 3.51n {vdd*b15_14} 3.74n {vdd*b15_14} 3.76n {vdd*b15_15})
* output load: a few fF of wire and the next block's input
cop out_p 0 5f
con out_n 0 5f
