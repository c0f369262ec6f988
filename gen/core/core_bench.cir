* core_bench.cir: the 16-stage core (build/net/core.spice) with ideal sources: clock, vctl, trim,
* the load sequence and supplies. Included by tb_core_edges.spice and tb_core_edges_mc.spice.
* params: vctl (V, the cells' 320 ps point, as the DLL would set it), trim0..2 (0/1), b<m>_<k> (bit m of load word k = register position k of stage 16-m),
*         tstop (s). T = 1.28 ns; ck_in rises at j*T; the chain runs at half rate (every tap edge an event).
* Sequence: DC operating point (KLU), then rst = 1 and gen_en = 0 from t = 0; the load sequence of core_sources.cir;
* rst falls at 3.25 T (the counter's d inputs are all 0 while rst = 1: one ckb edge
* clears it); gen_en rises at 3.5 T. Edges are compared from pulse 8 on (measure.FIRST_PULSE).
.include ../../build/net/core.spice
* KLU: 2.6x faster on this 4500-device netlist (measured)
.options klu
vsa vdda 0 {vdd}
vsc vddc 0 {vdd}
vsd vddd 0 {vdd}
vso vddo 0 {vdd}
vctl vctl 0 {vctl}
.include core_sources.cir
xcore ck_in rst gen_en vctl trim0 trim1 trim2 load_data0 load_data1 load_data2 load_data3
+ load_data4 load_data5 load_data6 load_data7 load_data8 load_data9 load_data10 load_data11 load_data12
+ load_data13 load_data14 load_data15 load_we0 load_we1 load_we2 load_we3 load_we4 load_we5 load_we6 load_we7
+ load_we8 load_we9 load_we10 load_we11 load_we12 load_we13 load_we14 load_we15 out_p out_n tap0_p tap0_n
+ tap4_p tap4_n tap16_p tap16_n vdda vddc vddd vddo 0 core
* the divider starts in one state (gen/div2/tb_div2_duty)
.ic v(xcore.xclk.dv_p)={vdd} v(xcore.xclk.dv_n)={vctl}
