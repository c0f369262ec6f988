* dll: the complete bang-bang DLL (hand analysis sec. 5). ck_ref full swing (T = 1.28 ns); tap2/tap16 the
* low-swing taps of the 16-element clock chain; vctl drives the chain's replica bias (and the loop cap).
* Contract with the core: the chain's tap0 must come from ck_ref through an inverter (complement) and one
*   element of 2 dcells, as in clkchain16, and tap2/tap16 should each see one cell input besides the DLL.
* ref element: ck_ref through one clock element (2 dcells, own replica bias) = the twin of the chain's
*   input element, so the detector compares tap16 with tap0's timing (t16 - t0 = 4T at lock);
* dcell + lsbuf + cvt: each compared clock (ref twin, tap2, tap16) through the same buffers (a tap sees
*   one cell input) and converter;
* start-up: rst clamps vctl to the fast end and clears the fine flag; then the coarse detector compares
*   tap2 with the reference's FALLING edge (2 tauC = T/2) with the large pump; its first decision that
*   is not 'add' (rmv, or together/1-1 inside its dead zone) sets the fine flag (SR latch); the fine
*   detector then compares tap16 with the rising edge on the small pump.
* strobes: each detector's add/rmv are enabled from 6 (fine) or 10 (coarse) slow inverters after its
*   reference edge until the opposite reference edge (~0.4 / ~0.2 ns), which sets the charge per
*   decision (the narrower coarse window halves the coarse step: the replica bias lags a fast vctl ramp
*   and the chain stops when vctl overshoots the slow end); locked = fine flag.
.subckt dll vdd vss ck_ref rst tap2_p tap2_n tap16_p tap16_n vctl locked
xbias vctl vbn vdd vss dcell_bias
xri ck_ref ckb vdd vss dll_inv
xr1 ck_ref ckb vbn vctl r1p r1n vdd vss dcell
xr2 r1p r1n vbn vctl refp refn vdd vss dcell
xrd refp refn vbn vctl rdp rdn vdd vss dcell
xa0 refp refn vbn vctl a0p a0n vdd vss dcell
xa2 tap2_p tap2_n vbn vctl a2p a2n vdd vss dcell
xa16 tap16_p tap16_n vbn vctl a16p a16n vdd vss dcell
xb0 a0p a0n vbn vctl b0p b0n vdd vss dll_lsbuf
xb2 a2p a2n vbn vctl b2p b2n vdd vss dll_lsbuf
xb16 a16p a16n vbn vctl b16p b16n vdd vss dll_lsbuf
xc0 b0p b0n ref_r ref_f vdd vss dll_cvt
xc2 b2p b2n t2_r t2_f vdd vss dll_cvt
xc16 b16p b16n t16_r t16_f vdd vss dll_cvt
xl2 t2_r l2x vdd vss dll_invs
xl16 t16_r l16x vdd vss dll_invs
xdr1 ref_r dr1 vdd vss dll_invs
xdr2 dr1 dr2 vdd vss dll_invs
xdr3 dr2 dr3 vdd vss dll_invs
xdr4 dr3 dr4 vdd vss dll_invs
xdr5 dr4 dr5 vdd vss dll_invs
xdr6 dr5 dr6 vdd vss dll_invs
xdf1 ref_f df1 vdd vss dll_invs
xdf2 df1 df2 vdd vss dll_invs
xdf3 df2 df3 vdd vss dll_invs
xdf4 df3 df4 vdd vss dll_invs
xdf5 df4 df5 vdd vss dll_invs
xdf6 df5 df6 vdd vss dll_invs
xdf7 df6 df7 vdd vss dll_invs
xdf8 df7 df8 vdd vss dll_invs
xdf9 df8 df9 vdd vss dll_invs
xdf10 df9 df10 vdd vss dll_invs
xenf ref_r dr6 fine en_f vdd vss dll_and3
xenc ref_f df10 crs en_c vdd vss dll_and3
xpdc t2_r ref_f en_c p1c p2c add_c rmv_c vdd vss dll_pd
xpdf t16_r ref_r en_f p1f p2f add_f rmv_f vdd vss dll_pd
xs1 rst fineb fine vdd vss dll_nor2
xna1 p2c p2cb vdd vss dll_inv
xna2 p1c p2cb notadd_c vdd vss dll_nand2
xna3 en_c notadd_c vdd setf vdd vss dll_and3
xs2 setf fine fineb vdd vss dll_nor2
xs3 fine rst crs vdd vss dll_nor2
xoa add_c add_f addb vdd vss dll_nor2
xoa2 addb add vdd vss dll_inv
xor rmv_c rmv_f rmvb vdd vss dll_nor2
xor2 rmvb rmv vdd vss dll_inv
xpb vbp vbn_cp vdd vss dll_pbias
xvr vctl vbn vrep vdd vss dll_vrep
xcp add rmv crs vbp vbn_cp vctl vrep vdd vss dll_cp
xlc vctl vdd dll_loopcap
xcl rst vctl vdd vss dll_clamp
xk1 fine lkb vdd vss dll_inv
xk2 lkb locked vdd vss dll_inv
.ends
