* tb_mosfet_dc: lvt nfet and pfet at L = 0.35 um, W = 2 um, supply {vdd}
* threshold (constant current 100 nA * W/L at |Vds| = 50 mV), saturated id/W at |Vgs| = |Vds| = vdd,
* id/W and gm/Id at |Vgs| = |Vds| = vdd/2 (the delay-cell operating region)
.param w_n=2 l_n=0.35 w_p=2 l_p=0.35
vdn dn 0 0.05
vgn gn 0 0
xmn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W={w_n} L={l_n} nf=1 m=1
vsp sp 0 {vdd}
vdp dp 0 {vdd-0.05}
vgp gp 0 {vdd}
xmp dp gp sp sp sky130_fd_pr__pfet_01v8_lvt W={w_p} L={l_p} nf=1 m=1
.control
  let wn = 2
  let ln_um = 0.35
  let wp = 2
  let lp = 0.35
  let vhalf = vdd / 2
  * linear region: constant-current threshold
  alter vdn dc = 0.05
  alter vdp dc = $&vdd - 0.05
  dc vgn 0 $&vdd 2m vgp $&vdd $&vdd 1
  let idn = -i(vdn)
  let icc_n = 100e-9 * $&wn / $&ln_um
  meas dc vth_n when idn = icc_n
  let idp = i(vdp)
  dc vgp $&vdd 0 -2m
  let idp = i(vdp)
  let icc_p = 100e-9 * $&wp / $&lp
  meas dc vgp_th when idp = icc_p
  let vth_p = $&vdd - vgp_th
  echo vth_p = $&vth_p
  * saturation: vds = vdd
  alter vdn dc = $&vdd
  dc vgn 0 $&vdd 2m
  let idn = -i(vdn)
  let gmn = deriv(idn)
  let gmid_n = gmn / idn
  let idw_n = idn / $&wn * 1e6
  meas dc idw_n_full find idw_n at = $&vdd
  meas dc idw_n_half find idw_n at = $&vhalf
  meas dc gmid_n_half find gmid_n at = $&vhalf
  alter vdp dc = 0
  dc vgp $&vdd 0 -2m
  let idp = i(vdp)
  let gmp = deriv(idp)
  let gmid_p = abs(gmp / idp)
  let idw_p = idp / $&wp * 1e6
  meas dc idw_p_full find idw_p at = 0
  meas dc idw_p_half find idw_p at = $&vhalf
  meas dc gmid_p_half find gmid_p at = $&vhalf
.endc
.end
