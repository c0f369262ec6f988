* tb_senseamp_offset: input offset and resolve time of the StrongARM sense amplifier
* (sram/senseamp/senseamp.sch, netlisted by xschem into build/netlist/senseamp.spice).
* Inputs: inp = vcm + d/2, inn = vcm - d/2, vcm = vdd - 0.1 V (bitlines precharged to vdd, read swing
* around 100 mV).  se: low (precharge) until 0.3 ns, rises in 20 ps; the decision is the sign of
* outp - outn at 2 ns.  Each output carries 5 fF (bench, an output latch input plus wire).
* Offset: bisection on d over [-150, +150] mV, 13 steps (resolution 0.04 mV); offset = the d at which
* the decision flips (the input needed to balance the latch).  Resolve time: with d = offset + 50 mV (50 mV beyond this run's offset; the
* offset is ~0 at nominal models, so there d = 50 mV), from se at
* vdd/2 to |outp - outn| reaching vdd/2 (dec_50mv > 0: resolved the right way).  Sources are bench-only ideal elements.
.include ../../build/netlist/senseamp.spice
vdd vdd 0 {vdd}
vse se 0 pwl(0 0 0.3n 0 0.32n {vdd})
vinp inp 0 {vdd - 0.1}
vinn inn 0 {vdd - 0.1}
xsa se inp inn outp outn vdd 0 senseamp
cp outp 0 5f
cn outn 0 5f
.control
  setplot const
  let vcm = vdd - 0.1
  let lo = -0.15
  let hi = 0.15
  let it = 0
  while it < 13
    let mid = (lo + hi) / 2
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 5p 2n
    let nl = length(v(outp)) - 1
    let dec = v(outp)[$&nl] - v(outn)[$&nl]
    if dec > 0
      setplot const
      let hi = mid
    else
      setplot const
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  let offset = (lo + hi) / 2
  echo offset = $&offset
  let vp = vcm + (offset + 0.05) / 2
  let vn = vcm - (offset + 0.05) / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 2p 2n
  let vh = vdd / 2
  meas tran t_se when v(se) = vh rise = 1
  let dd = abs(v(outp) - v(outn))
  meas tran t_out when dd = vh rise = 1
  let t_resolve = t_out - t_se
  echo t_resolve_50mv = $&t_resolve
  let nl = length(v(outp)) - 1
  let dec50 = v(outp)[$&nl] - v(outn)[$&nl]
  echo dec_50mv = $&dec50
.endc
.end
