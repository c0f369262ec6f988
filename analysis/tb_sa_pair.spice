* tb_sa_pair: threshold mismatch of a sense-amplifier input pair (nfet_01v8) and of its pfet_01v8
* cross-coupled load pair.  Each device biased at |Vgs| = |Vds| = vdd/2 (roughly the latch's metastable
* point); prints the BSIM threshold of each device and the pair differences (run under Monte Carlo).
* Params wsa lsa (nfet) wsp lsp (pfet), um, from the runner.
vdd vdd 0 {vdd}
vm m 0 {vdd/2}
xn1 m m 0 0 sky130_fd_pr__nfet_01v8 W={wsa} L={lsa} nf=1 m=1
xn2 m m 0 0 sky130_fd_pr__nfet_01v8 W={wsa} L={lsa} nf=1 m=1
xp1 m m vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} nf=1 m=1
xp2 m m vdd vdd sky130_fd_pr__pfet_01v8 W={wsp} L={lsp} nf=1 m=1
.control
  op
  let vn1 = @m.xn1.msky130_fd_pr__nfet_01v8[vth]
  let vn2 = @m.xn2.msky130_fd_pr__nfet_01v8[vth]
  let vp1 = @m.xp1.msky130_fd_pr__pfet_01v8[vth]
  let vp2 = @m.xp2.msky130_fd_pr__pfet_01v8[vth]
  let dvn = vn1 - vn2
  let dvp = vp1 - vp2
  let gmn = @m.xn1.msky130_fd_pr__nfet_01v8[gm]
  let gmp = @m.xp1.msky130_fd_pr__pfet_01v8[gm]
  echo vth_n1 = $&vn1
  echo vth_p1 = $&vp1
  echo dvth_n = $&dvn
  echo dvth_p = $&dvp
  echo gm_n = $&gmn
  echo gm_p = $&gmp
.endc
.end
