* tb_tff_timing: toggle flip-flop (tff) clocked by the l2f converter from a low-swing differential tap
* (vlo..vdd, 781.25 MHz, 80 ps edges; param vlo).  Times are taken from the l2f output ck (50 %) at the test
* edge, tc = measured ck rise after the 3rd input rising edge.  Load on q and qb: 3 fF each (XOR select).
* setup: t rises (toggle) at tc - s; hold: t high from tc - 600 ps, falls at tc + h (the toggle must happen).
* mode 0 and 2 start from q's state A; mode 1 and 3 from the opposite state B (vpre toggles q once before);
* qs_a / qs_b print q before the test edge, so the driver can name the q-rising and q-falling cases.
* setup: d changes (50 % point) at tc - s; hold: d settled 600 ps before tc changes back at tc + h.
* A trial passes if q crosses 50 % after tc, ends at the right level, and clock-to-Q <= 1.1 x nominal.
* prints (ps): tcq_r, tcq_f, tsu_r, tsu_f, th_r, th_f, tsu, th (worst of the two data polarities);
*        e_clk (fJ per cycle, d constant: supply + clock-source energy), i_clk (uA at 781.25 MHz),
*        e_dat (fJ per cycle with d toggling every cycle), i_dat (uA)
.param per=1.28n tr=80p
.include ../../build/net/tspc_dff.spice
.include ../../build/net/tff.spice
.include ../../build/net/l2f.spice
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vl2f vddl 0 {vdd}
vip ip 0 pulse({vlo} {vdd} {0.64n-40p} {tr} {tr} {per/2-tr} {per})
vin in 0 pulse({vdd} {vlo} {0.64n-40p} {tr} {tr} {per/2-tr} {per})
xl2f ip in clk vddl 0 l2f
vd d 0 pulse(0 {vdd} 1n 50p 50p 5n 20n)
xdut dt clk q qb vddd 0 tff
* vpre adds a t pulse around the 2nd clock edge (toggles q once) so both q polarities are tested
vpre dt d pulse(0 0 1.0n 50p 50p 0.6n 20n)
cl q 0 3f
* wire from the l2f to the TFF clock pin, as in tb_l2f_delay
cw clk 0 2f
clb qb 0 3f
.control
  save v(q) v(clk) i(vl2f) i(vdut)
  let e_clk = -1
  let i_clk = -1
  let e_dat = -1
  let i_dat = -1
  let i_l2f = -1
  let tcq_l2f = -1
  let vh = vdd/2
  let tc = 3.2n
  let tci = 3.1n
  tran 2p 3.6n
  meas tran tcm when v(clk)=vh rise=1 from=$&tci
  let tc = tcm
  let tcq_l2f = (tcm - 3.2n)*1e12
  destroy all
  let tend = 4.0n
  let tqx = -1
  let qex = -1
  let qsx = -1
  let qst = 0
  let tfrom = tc - 100p
  let tchk = tc + 500p
  let res = vector(8)
  let qsv = vector(2)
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
    let v1 = 0
    let v2 = vdd
    if mode = 1 or mode = 3
      alter @vpre[pulse] = [ 0 $&vdd 1.6n 50p 50p 0.8n 20n ]
    else
      alter @vpre[pulse] = [ 0 0 1.0n 50p 50p 0.6n 20n ]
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
      meas tran qsx find v(q) at=$&tfrom
      let qst = qsx
      let tq = tqx - tc
      let vfin = qex
      let ok = 0
      if tqx > 0
        if abs(vfin - qst) > 0.8*vdd
          let ok = 1
        end
      end
      if kk = 0
        let nom = tq
        if mode < 2
          let qsv[mode] = qst
        end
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
  * q level before the test edge in the two series (mode 0/2: state A, mode 1/3: state B, toggled once)
  let qs_a = qsv[0]
  let qs_b = qsv[1]
  print tcq_r tcq_f tsu_r tsu_f th_r th_f qs_a qs_b
  * average currents at 781.25 MHz: tff with t = 0 (clock only) and t = 1 (toggling every cycle); l2f
  let t0 = 2.56n
  let t1 = t0 + 4*1.28n
  alter @vpre[pulse] = [ 0 0 1.0n 50p 50p 0.6n 20n ]
  alter @vd[pulse] = [ 0 0 1n 50p 50p 5n 20n ]
  tran 2p $&t1
  meas tran ia integ i(vdut) from=$&t0 to=$&t1
  meas tran il integ i(vl2f) from=$&t0 to=$&t1
  let i_clk = -ia/(t1-t0)*1e6
  let e_clk = i_clk*1e-6*vdd*1.28n*1e15
  let i_l2f = -il/(t1-t0)*1e6
  alter @vd[pulse] = [ 0 $&vdd 0.1n 50p 50p 20n 40n ]
  tran 2p $&t1
  meas tran ia2 integ i(vdut) from=$&t0 to=$&t1
  let i_dat = -ia2/(t1-t0)*1e6
  let e_dat = i_dat*1e-6*vdd*1.28n*1e15
  print tcq_l2f e_clk i_clk e_dat i_dat i_l2f
.endc
.end
