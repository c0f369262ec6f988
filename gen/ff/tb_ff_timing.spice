* tb_ff_timing: skew D flip-flop (tspc_dff) clock-to-Q, setup, hold (control-loop bisection) and clock energy
* clock: ideal full-swing 781.25 MHz, 50 ps edges (the skew flops run on the full-swing input clock phases);
* load on q: a second tspc_dff d input plus 1 fF.  Test edge: clock 50 % at tc = 3.2 ns.
* setup: d changes (50 % point) at tc - s; hold: d settled 600 ps before tc changes back at tc + h.
* A trial passes if q crosses 50 % after tc, ends at the right level, and clock-to-Q <= 1.1 x nominal.
* prints (ps): tcq_r, tcq_f, tsu_r, tsu_f, th_r, th_f, tsu, th (worst of the two data polarities);
*        e_clk (fJ per cycle, d constant: supply + clock-source energy), i_clk (uA at 781.25 MHz),
*        e_dat (fJ per cycle with d toggling every cycle), i_dat (uA)
.param per=1.28n
.include ../../build/net/tspc_dff.spice
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vck clk 0 pulse(0 {vdd} {0.64n-25p} 50p 50p {per/2-50p} {per})
vd d 0 pulse(0 {vdd} 1n 50p 50p 5n 20n)
xdut d clk q qb vddd 0 tspc_dff
xload q clk ql qlb vdd 0 tspc_dff
cl q 0 1f
.control
  save v(q) v(clk) i(vck) i(vdut)
  let e_clk = -1
  let i_clk = -1
  let e_dat = -1
  let i_dat = -1
  let tc = 3.2n
  let tend = 4.0n
  let vh = vdd/2
  let tqx = -1
  let qex = -1
  let tfrom = tc - 100p
  let tchk = tc + 500p
  let res = vector(8)
  let k = 0
  let kk = 0
  let lo = 0
  let hi = 0
  let mid = 0
  let nom = 0
  let tdd = 0
  let pw = 0
  let ok = 0
  let tq = 0
  let vfin = 0
  let v1 = 0
  let v2 = 0
  let mode = 0
  * mode 0: setup rise, 1: setup fall, 2: hold rise, 3: hold fall
  while mode < 4
    if mode = 0 or mode = 2
      let v1 = 0
      let v2 = vdd
    else
      let v1 = vdd
      let v2 = 0
    end
    if mode < 2
      let lo = -200p
      let hi = 500p
    else
      let lo = -300p
      let hi = 400p
    end
    let kk = 0
    * kk = 0: nominal (hi); then 10 bisection steps
    while kk < 11
      if kk = 0
        let mid = hi
      else
        let mid = (lo + hi)/2
      end
      if mode < 2
        let tdd = tc - mid - 25p
        let pw = 5n
      else
        let tdd = tc - 625p
        let pw = 550p + mid
      end
      alter @vd[pulse] = [ $&v1 $&v2 $&tdd 50p 50p $&pw 20n ]
      tran 2p $&tend
      meas tran tqx when v(q)=vh cross=1 from=$&tfrom
      meas tran qex find v(q) at=$&tchk
      let tq = tqx - tc
      let vfin = qex
      let ok = 0
      if tqx > 0
        if abs(vfin - v2) < 0.2*vdd
          let ok = 1
        end
      end
      if kk = 0
        let nom = tq
      else
        if ok = 1 and tq <= 1.1*nom
          let hi = mid
        else
          let lo = mid
        end
      end
      destroy all
      let kk = kk + 1
    end
    if mode < 2
      let res[mode] = nom*1e12
    end
    let res[mode+4] = hi*1e12
    let mode = mode + 1
  end
  let tcq_r = res[0]
  let tcq_f = res[1]
  let tsu_r = res[4]
  let tsu_f = res[5]
  let th_r = res[6]
  let th_f = res[7]
  print tcq_r tcq_f tsu_r tsu_f th_r th_f
  * clock energy: d constant low, then d toggling every cycle (period 2 T)
  let t0 = 2.56n
  let t1 = t0 + 4*1.28n
  alter @vd[pulse] = [ 0 0 1n 50p 50p 5n 20n ]
  tran 2p $&t1
  let pck = -v(clk)*i(vck)
  let pdd = -vdd*i(vdut)
  meas tran eck integ pck from=$&t0 to=$&t1
  meas tran edd integ pdd from=$&t0 to=$&t1
  let e_clk = (eck + edd)/4*1e15
  let i_clk = e_clk*1e-15/1.28n/vdd*1e6
  alter @vd[pulse] = [ 0 $&vdd 0.2n 50p 50p 1.23n 2.56n ]
  tran 2p $&t1
  let pck = -v(clk)*i(vck)
  let pdd = -vdd*i(vdut)
  meas tran eck2 integ pck from=$&t0 to=$&t1
  meas tran edd2 integ pdd from=$&t0 to=$&t1
  let e_dat = (eck2 + edd2)/4*1e15
  let i_dat = e_dat*1e-15/1.28n/vdd*1e6
  print e_clk i_clk e_dat i_dat
.endc
.end
