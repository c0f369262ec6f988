* tb_dcell_chain: 16 clock elements (32 dcells) on one replica bias at 781.25 MHz (T = 1.28 ns, 50 % duty)
* ideal full-swing differential clock -> two driver cells -> tap t0 -> 16 elements (t1..t16) -> two load cells
* cells and replica bias are the xschem netlists of dcell.sch / dcell_bias.sch (build/net); gen.dcell.chain
* swaps in the extracted netlists for the extracted view
* params: v0, dv, npts: the loop sets vbp = v0 + k*dv, k = 0..npts-1
* prints per point k: vctl_k; d1_k..d16_k (ps, delay of element j: rising differential crossing of tap j-1
*   to the next one of tap j, following one edge from the third rising edge of t0), 0 when not found;
*   sw1_k, sw16_k (V, single-ended swing of taps 1 and 16 in the last 2 periods: (max - min) / 2 of
*   the differential signal), icell_k (uA, supply current of the cells of elements 8 and 9 / 4)
.include ../../build/net/dcell.spice
.include ../../build/net/dcell_bias.spice
.param per=1.28n tr=30p cw=3.2f
vsup vdd 0 {vdd}
vcur vddd 0 {vdd}
vbp vbp 0 {v0}
xb vbp vbn vdd 0 dcell_bias
vip ip 0 pulse(0 {vdd} 0.2n {tr} {tr} {per/2-tr} {per})
vin in 0 pulse({vdd} 0 0.2n {tr} {tr} {per/2-tr} {per})
xdr1 ip in vbn vbp dp dn vdd 0 dcell
xdr2 dp dn vbn vbp t0p t0n vdd 0 dcell
xe1a t0p t0n vbn vbp m1p m1n vdd 0 dcell
xe1b m1p m1n vbn vbp t1p t1n vdd 0 dcell
xe2a t1p t1n vbn vbp m2p m2n vdd 0 dcell
xe2b m2p m2n vbn vbp t2p t2n vdd 0 dcell
xe3a t2p t2n vbn vbp m3p m3n vdd 0 dcell
xe3b m3p m3n vbn vbp t3p t3n vdd 0 dcell
xe4a t3p t3n vbn vbp m4p m4n vdd 0 dcell
xe4b m4p m4n vbn vbp t4p t4n vdd 0 dcell
xe5a t4p t4n vbn vbp m5p m5n vdd 0 dcell
xe5b m5p m5n vbn vbp t5p t5n vdd 0 dcell
xe6a t5p t5n vbn vbp m6p m6n vdd 0 dcell
xe6b m6p m6n vbn vbp t6p t6n vdd 0 dcell
xe7a t6p t6n vbn vbp m7p m7n vdd 0 dcell
xe7b m7p m7n vbn vbp t7p t7n vdd 0 dcell
xe8a t7p t7n vbn vbp m8p m8n vddd 0 dcell
xe8b m8p m8n vbn vbp t8p t8n vddd 0 dcell
xe9a t8p t8n vbn vbp m9p m9n vddd 0 dcell
xe9b m9p m9n vbn vbp t9p t9n vddd 0 dcell
xe10a t9p t9n vbn vbp m10p m10n vdd 0 dcell
xe10b m10p m10n vbn vbp t10p t10n vdd 0 dcell
xe11a t10p t10n vbn vbp m11p m11n vdd 0 dcell
xe11b m11p m11n vbn vbp t11p t11n vdd 0 dcell
xe12a t11p t11n vbn vbp m12p m12n vdd 0 dcell
xe12b m12p m12n vbn vbp t12p t12n vdd 0 dcell
xe13a t12p t12n vbn vbp m13p m13n vdd 0 dcell
xe13b m13p m13n vbn vbp t13p t13n vdd 0 dcell
xe14a t13p t13n vbn vbp m14p m14n vdd 0 dcell
xe14b m14p m14n vbn vbp t14p t14n vdd 0 dcell
xe15a t14p t14n vbn vbp m15p m15n vdd 0 dcell
xe15b m15p m15n vbn vbp t15p t15n vdd 0 dcell
xe16a t15p t15n vbn vbp m16p m16n vdd 0 dcell
xe16b m16p m16n vbn vbp t16p t16n vdd 0 dcell
xl1 t16p t16n vbn vbp l1p l1n vdd 0 dcell
xl2 l1p l1n vbn vbp l2p l2n vdd 0 dcell
* wiring estimate of each cell output (as in tb_dcell_tune); the extracted view sets cw=0
cw_dp dp 0 {cw}
cw_dn dn 0 {cw}
cw_t0p t0p 0 {cw}
cw_t0n t0n 0 {cw}
cw_m1p m1p 0 {cw}
cw_m1n m1n 0 {cw}
cw_t1p t1p 0 {cw}
cw_t1n t1n 0 {cw}
cw_m2p m2p 0 {cw}
cw_m2n m2n 0 {cw}
cw_t2p t2p 0 {cw}
cw_t2n t2n 0 {cw}
cw_m3p m3p 0 {cw}
cw_m3n m3n 0 {cw}
cw_t3p t3p 0 {cw}
cw_t3n t3n 0 {cw}
cw_m4p m4p 0 {cw}
cw_m4n m4n 0 {cw}
cw_t4p t4p 0 {cw}
cw_t4n t4n 0 {cw}
cw_m5p m5p 0 {cw}
cw_m5n m5n 0 {cw}
cw_t5p t5p 0 {cw}
cw_t5n t5n 0 {cw}
cw_m6p m6p 0 {cw}
cw_m6n m6n 0 {cw}
cw_t6p t6p 0 {cw}
cw_t6n t6n 0 {cw}
cw_m7p m7p 0 {cw}
cw_m7n m7n 0 {cw}
cw_t7p t7p 0 {cw}
cw_t7n t7n 0 {cw}
cw_m8p m8p 0 {cw}
cw_m8n m8n 0 {cw}
cw_t8p t8p 0 {cw}
cw_t8n t8n 0 {cw}
cw_m9p m9p 0 {cw}
cw_m9n m9n 0 {cw}
cw_t9p t9p 0 {cw}
cw_t9n t9n 0 {cw}
cw_m10p m10p 0 {cw}
cw_m10n m10n 0 {cw}
cw_t10p t10p 0 {cw}
cw_t10n t10n 0 {cw}
cw_m11p m11p 0 {cw}
cw_m11n m11n 0 {cw}
cw_t11p t11p 0 {cw}
cw_t11n t11n 0 {cw}
cw_m12p m12p 0 {cw}
cw_m12n m12n 0 {cw}
cw_t12p t12p 0 {cw}
cw_t12n t12n 0 {cw}
cw_m13p m13p 0 {cw}
cw_m13n m13n 0 {cw}
cw_t13p t13p 0 {cw}
cw_t13n t13n 0 {cw}
cw_m14p m14p 0 {cw}
cw_m14n m14n 0 {cw}
cw_t14p t14p 0 {cw}
cw_t14n t14n 0 {cw}
cw_m15p m15p 0 {cw}
cw_m15n m15n 0 {cw}
cw_t15p t15p 0 {cw}
cw_t15n t15n 0 {cw}
cw_m16p m16p 0 {cw}
cw_m16n m16n 0 {cw}
cw_t16p t16p 0 {cw}
cw_t16n t16n 0 {cw}
cw_l1p l1p 0 {cw}
cw_l1n l1n 0 {cw}
cw_l2p l2p 0 {cw}
cw_l2n l2n 0 {cw}
.control
  let per = 1.28n
  let tend = 0.2n + 15*per
  let tsw = tend - 2*per
  save t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n i(vcur)
  let k = 0
  dowhile k < npts
    let vc = v0 + k*dv
    alter vbp dc = $&vc
    echo vctl_$&k = $&vc
    tran 5p $&tend 0 20p
    let tp0 = 0
    meas tran tp0 when v(t0p)=v(t0n) rise=3
    let tp1 = 0
    if tp0 > 0
      meas tran tp1 when v(t1p)=v(t1n) rise=1 td=$&tp0
    end
    let dd = (tp1 - tp0) * 1e12
    if tp1 = 0
      let dd = 0
    end
    echo d1_$&k = $&dd
    let tp2 = 0
    if tp1 > 0
      meas tran tp2 when v(t2p)=v(t2n) rise=1 td=$&tp1
    end
    let dd = (tp2 - tp1) * 1e12
    if tp2 = 0
      let dd = 0
    end
    echo d2_$&k = $&dd
    let tp3 = 0
    if tp2 > 0
      meas tran tp3 when v(t3p)=v(t3n) rise=1 td=$&tp2
    end
    let dd = (tp3 - tp2) * 1e12
    if tp3 = 0
      let dd = 0
    end
    echo d3_$&k = $&dd
    let tp4 = 0
    if tp3 > 0
      meas tran tp4 when v(t4p)=v(t4n) rise=1 td=$&tp3
    end
    let dd = (tp4 - tp3) * 1e12
    if tp4 = 0
      let dd = 0
    end
    echo d4_$&k = $&dd
    let tp5 = 0
    if tp4 > 0
      meas tran tp5 when v(t5p)=v(t5n) rise=1 td=$&tp4
    end
    let dd = (tp5 - tp4) * 1e12
    if tp5 = 0
      let dd = 0
    end
    echo d5_$&k = $&dd
    let tp6 = 0
    if tp5 > 0
      meas tran tp6 when v(t6p)=v(t6n) rise=1 td=$&tp5
    end
    let dd = (tp6 - tp5) * 1e12
    if tp6 = 0
      let dd = 0
    end
    echo d6_$&k = $&dd
    let tp7 = 0
    if tp6 > 0
      meas tran tp7 when v(t7p)=v(t7n) rise=1 td=$&tp6
    end
    let dd = (tp7 - tp6) * 1e12
    if tp7 = 0
      let dd = 0
    end
    echo d7_$&k = $&dd
    let tp8 = 0
    if tp7 > 0
      meas tran tp8 when v(t8p)=v(t8n) rise=1 td=$&tp7
    end
    let dd = (tp8 - tp7) * 1e12
    if tp8 = 0
      let dd = 0
    end
    echo d8_$&k = $&dd
    let tp9 = 0
    if tp8 > 0
      meas tran tp9 when v(t9p)=v(t9n) rise=1 td=$&tp8
    end
    let dd = (tp9 - tp8) * 1e12
    if tp9 = 0
      let dd = 0
    end
    echo d9_$&k = $&dd
    let tp10 = 0
    if tp9 > 0
      meas tran tp10 when v(t10p)=v(t10n) rise=1 td=$&tp9
    end
    let dd = (tp10 - tp9) * 1e12
    if tp10 = 0
      let dd = 0
    end
    echo d10_$&k = $&dd
    let tp11 = 0
    if tp10 > 0
      meas tran tp11 when v(t11p)=v(t11n) rise=1 td=$&tp10
    end
    let dd = (tp11 - tp10) * 1e12
    if tp11 = 0
      let dd = 0
    end
    echo d11_$&k = $&dd
    let tp12 = 0
    if tp11 > 0
      meas tran tp12 when v(t12p)=v(t12n) rise=1 td=$&tp11
    end
    let dd = (tp12 - tp11) * 1e12
    if tp12 = 0
      let dd = 0
    end
    echo d12_$&k = $&dd
    let tp13 = 0
    if tp12 > 0
      meas tran tp13 when v(t13p)=v(t13n) rise=1 td=$&tp12
    end
    let dd = (tp13 - tp12) * 1e12
    if tp13 = 0
      let dd = 0
    end
    echo d13_$&k = $&dd
    let tp14 = 0
    if tp13 > 0
      meas tran tp14 when v(t14p)=v(t14n) rise=1 td=$&tp13
    end
    let dd = (tp14 - tp13) * 1e12
    if tp14 = 0
      let dd = 0
    end
    echo d14_$&k = $&dd
    let tp15 = 0
    if tp14 > 0
      meas tran tp15 when v(t15p)=v(t15n) rise=1 td=$&tp14
    end
    let dd = (tp15 - tp14) * 1e12
    if tp15 = 0
      let dd = 0
    end
    echo d15_$&k = $&dd
    let tp16 = 0
    if tp15 > 0
      meas tran tp16 when v(t16p)=v(t16n) rise=1 td=$&tp15
    end
    let dd = (tp16 - tp15) * 1e12
    if tp16 = 0
      let dd = 0
    end
    echo d16_$&k = $&dd
    let x1 = v(t1p) - v(t1n)
    let x16 = v(t16p) - v(t16n)
    meas tran a1 max x1 from=$&tsw to=$&tend
    meas tran b1 min x1 from=$&tsw to=$&tend
    meas tran a16 max x16 from=$&tsw to=$&tend
    meas tran b16 min x16 from=$&tsw to=$&tend
    let s1 = (a1 - b1) / 2
    let s16 = (a16 - b16) / 2
    echo sw1_$&k = $&s1
    echo sw16_$&k = $&s16
    let idut = -i(vcur)
    meas tran ic avg idut from=$&tsw to=$&tend
    let icu = ic * 1e6 / 4
    echo icell_$&k = $&icu
    let k = k + 1
  end
.endc
.end
