* dll: the bang-bang DLL (hand analysis sec. 5) for the half-rate clock chain (period 2T = 2.56 ns, every
* edge an event T apart, tauC = 320 ps). tap0/tap4/tap16: low-swing taps of the core's chain; vctl drives
* the chain's replica bias (and the loop cap). Each tap sees one dcell input here.
* dcell + lsbuf + cvt: each compared tap through the same buffers and converter (q rises at the tap's
* rise, qb at its fall); every compared converter output drives one detector input and one inverter only
* (an extra gate on ref_r/ref_f moved the fine lock by ~37 ps at tap16 and the coarse hand-over past T).
* start-up: rst clamps vctl to the fast end and clears the mode latches. Three gears:
*   coarse: a replica line of 12 dcells from the reference buffer, on its own fast replica bias (dll_rbias:
*     its delay follows vctl within a few ns: the settled tauC), holds vctl where 8 dcells (4 tauC) rise with
*     tap0's fall, 4 tauC = T (the line runs ~15-20 ps of tauC slower than the chain, so the chain settles
*     near 300-305 ps there, above the hand-over point below; holding 2 inverter delays later left ss_m20
*     14 ps past 320); detector pdr, strobed, on the medium pump both ways, inputs through two inverters with
*     equal loads (a heavier clock line there held vctl 30-40 ps of tauC slow). While 10 dcells rise before
*     tap0's fall ('far', flip-flop: tauC below ~270 ps) 15 coarse units add too, while 12 do ('very
*     far', below ~225 ps) 45 more. The chain itself is only watched: coarse ends (fine1) at the first
*     strobed decision of the chain's own coarse detector that is not 'add', tap4's rise (delayed 2
*     inverters) against tap0's FALL (4 tauC = T, the only such point for 0 < tauC < 640 ps). So the gear
*     change waits for the chain, whose replica bias lags a vctl ramp by 10-20 ns and after a start from a
*     rail slews for ~100 ns at ss_m20 (decisions on the chain's taps during the ramp ran vctl 40-95 ps of
*     tauC past the lock; a pump proportional to the phase error stalled at ff_85 on charge injection);
*   medium: tap16's rise against tap0's rise (16 tauC = 4T) on the medium pump until the detector has said
*     both 'add' and 'rmv' (latches sa, sr) or a strobed decision finds tap16 within ~2 inverter delays of
*     tap0 (flip-flops early_z, late_z; latch sw), then
*   fine: same detector on the fine pump (half a unit) alone; locked = fine.
* guard: while the replica line says the settled tauC is below ~270 ps ('far') or above ~380 ps ('slow': 8
*   dcells not yet risen 6 inverters after tap0's fall) the gear latches are held reset (rstg), so a gear
*   change taken on the chain's taps before the chain is up (after a start from the high rail at ss_m20 its
*   bias needs ~90 ns; its first edges ended coarse early and the loop sat at 3T) falls back to the pre-lock.
* strobes: a detector acts from 6 inverters after its reference edge until 2 inverters after the opposite
*   reference edge (~1 ns of the 1.28 ns half period), once per 2T.
.subckt dll vdd vss rst tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vctl locked
xbias vctl vbn vdd vss dcell_bias
xa0 tap0_p tap0_n vbn vctl a0p a0n vdd vss dcell
xa4 tap4_p tap4_n vbn vctl a4p a4n vdd vss dcell
xa16 tap16_p tap16_n vbn vctl a16p a16n vdd vss dcell
xa4d a4p a4n vbn vctl a4dp a4dn vdd vss dcell
xa16d a16p a16n vbn vctl a16dp a16dn vdd vss dcell
xb0 a0p a0n vbn vctl b0p b0n vdd vss dll_lsbuf
xb4 a4p a4n vbn vctl b4p b4n vdd vss dll_lsbuf
xb16 a16p a16n vbn vctl b16p b16n vdd vss dll_lsbuf
xc0 b0p b0n ref_r ref_f vdd vss dll_cvt
xc4 b4p b4n t4_r t4_f vdd vss dll_cvt
xc16 b16p b16n t16_r t16_f vdd vss dll_cvt
xd41 t4_r d41 vdd vss dll_inv
xd42 d41 t4_d vdd vss dll_inv
xl16 t16_r l16x vdd vss dll_inv
xrfb ref_f ref_fb vdd vss dll_inv
xbiasr vctl vbnr vdd vss dll_rbias
xr1 a0p a0n vbnr vctl r1p r1n vdd vss dcell
xr2 r1p r1n vbnr vctl r2p r2n vdd vss dcell
xr3 r2p r2n vbnr vctl r3p r3n vdd vss dcell
xr4 r3p r3n vbnr vctl r4p r4n vdd vss dcell
xr5 r4p r4n vbnr vctl r5p r5n vdd vss dcell
xr6 r5p r5n vbnr vctl r6p r6n vdd vss dcell
xr7 r6p r6n vbnr vctl r7p r7n vdd vss dcell
xr8 r7p r7n vbnr vctl r8p r8n vdd vss dcell
xr9 r8p r8n vbnr vctl r9p r9n vdd vss dcell
xr10 r9p r9n vbnr vctl r10p r10n vdd vss dcell
xr11 r10p r10n vbnr vctl r11p r11n vdd vss dcell
xr12 r11p r11n vbnr vctl r12p r12n vdd vss dcell
xbr8 r8p r8n vbnr vctl br8p br8n vdd vss dll_lsbuf
xcr8 br8p br8n q8 q8f vdd vss dll_cvt
xq81 q8 q8x vdd vss dll_inv
xq8l1 q8 q8l1 vdd vss dll_inv
xq8l2 q8 q8l2 vdd vss dll_inv
xq82 q8x q8d vdd vss dll_inv
xq8l3 q8x q8l3 vdd vss dll_inv
xq8l4 q8x q8l4 vdd vss dll_inv
xpdr q8d ck1 en_c p1r p2r add_r rmv_r vdd vss dll_pd
xbr10 r10p r10n vbnr vctl br10p br10n vdd vss dll_lsbuf
xcr10 br10p br10n q10 q10f vdd vss dll_cvt
xbr12 r12p r12n vbnr vctl br12p br12n vdd vss dll_lsbuf
xcr12 br12p br12n q12 q12f vdd vss dll_cvt
xck1 ref_fb ck1 vdd vss dll_inv
xck2 ref_fb ck2 vdd vss dll_inv
xfar q10 ck2 far vdd vss dll_ff
xvfar q12 ck2 vfar vdd vss dll_ff
xk1d ck2 k1 vdd vss dll_inv
xk2d k1 k2 vdd vss dll_inv
xk3d k2 k3 vdd vss dll_inv
xk4d k3 k4 vdd vss dll_inv
xslow q8l1 k4 slow vdd vss dll_ff
xg1 far slow fsn vdd vss dll_nor2
xg1b fsn fs vdd vss dll_inv
xg2 rst fs rstgb vdd vss dll_nor2
xg3 rstgb rstg vdd vss dll_inv
xpe far en_c vdd addp vdd vss dll_and3
xqe vfar en_c vdd addq vdd vss dll_and3
xdr1 ref_r dr1 vdd vss dll_inv
xdr2 dr1 dr2 vdd vss dll_inv
xdr3 dr2 dr3 vdd vss dll_inv
xdr4 dr3 dr4 vdd vss dll_inv
xdr5 dr4 dr5 vdd vss dll_inv
xdr6 dr5 dr6 vdd vss dll_inv
xdf2 ref_fb df2 vdd vss dll_inv
xdf3 df2 df3 vdd vss dll_inv
xdf4 df3 df4 vdd vss dll_inv
xdf5 df4 df5 vdd vss dll_inv
xdf6 df5 df6 vdd vss dll_inv
xenf dr2 dr6 fine1 en_f vdd vss dll_and3
xenc df2 df6 crs en_c vdd vss dll_and3
xpdc t4_d ref_f en_c p1c p2c add_c rmv_c vdd vss dll_pd
xpdf t16_r ref_r en_f p1f p2f add_f rmv_f vdd vss dll_pd
xs1 rstg fine1b fine1 vdd vss dll_nor2
xna1 p2c p2cb vdd vss dll_inv
xna2 p1c p2cb notadd_c vdd vss dll_nand2
xna3 en_c notadd_c vdd setf vdd vss dll_and3
xs2 setf fine1 fine1b vdd vss dll_nor2
xs3 fine1 rst crs vdd vss dll_nor2
xsa1 rstg sab sa vdd vss dll_nor2
xsa2 add_f sa sab vdd vss dll_nor2
xsr1 rstg srb sr vdd vss dll_nor2
xsr2 rmv_f sr srb vdd vss dll_nor2
xz2 l16x z2 vdd vss dll_inv
xz3 z2 z3 vdd vss dll_inv
xz4 z3 z4 vdd vss dll_inv
xez z4 dr2 early_z vdd vss dll_ff
xlz dr4 z2 late_z vdd vss dll_ff
xwn early_z late_z win vdd vss dll_nor2
xsw en_f win vdd setw vdd vss dll_and3
xsw1 rstg swb sw vdd vss dll_nor2
xsw2 setw sw swb vdd vss dll_nor2
xfn sa sr fineb vdd vss dll_nand2
xfi fineb swb fine vdd vss dll_nand2
xmd rst fine medx vdd vss dll_nor2
xoa add_r add_f addb vdd vss dll_nor2
xoa2 addb add vdd vss dll_inv
xor rmv_r rmv_f rmvb vdd vss dll_nor2
xor2 rmvb rmv vdd vss dll_inv
xpb vbp vbn_cp vdd vss dll_pbias
xvr vctl vbn vrep vdd vss dll_vrep
xcp add rmv addp addq medx vbp vbn_cp vctl vrep vdd vss dll_cp
xlc vctl vdd vss dll_loopcap
xcl rst vctl vdd vss dll_clamp
xk1 fine lkb vdd vss dll_inv
xk2 lkb locked vdd vss dll_inv
.ends
