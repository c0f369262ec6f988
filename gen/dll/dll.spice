* dll: the bang-bang DLL (hand analysis sec. 5) for the half-rate clock chain (period 2T = 2.56 ns, every
* edge an event T apart, tauC = 320 ps). tap0/tap4/tap16: low-swing taps of the core's chain; vctl drives
* the chain's replica bias (and the loop cap). Each tap sees one dcell input here.
* dcell + lsbuf + cvt: each compared tap through the same buffers and converter (q rises at the tap's
* rise, qb at its fall); every used converter output drives one detector input and one inverter.
* start-up: rst clamps vctl to the fast end and clears the mode latches. Three gears:
*   coarse: tap4's rise (t4_d: delayed ~50-90 ps by 2 inverters, so the hand-over comes early) against
*     tap0's FALL (4 tauC = T, the only such point for 0 < tauC < 640 ps), strobed 'add' on the medium pump;
*     while tap4 is early by more than ~0.15-0.35 ns more (t4_y, 8 more inverters, sampled by a flip-flop at
*     tap0's fall: 'far') the large coarse pump adds too. The slow approach over the last 40-90 ps of tauC
*     lets the chain's lagging replica bias catch up before the hand-over (a fast ramp to the hand-over
*     left vctl 40-75 ps of tauC past it at ss_m20; a pump proportional to the phase error stalled at
*     ff_85 on the coarse switches' charge injection). The first strobed coarse decision that is not 'add'
*     sets 'fine1';
*   medium: tap16's rise against tap0's rise (16 tauC = 4T) on the medium pump until the detector has said
*     both 'add' and 'rmv' (latches sa, sr), then
*   fine: same detector on the fine pump alone; locked = fine.
* strobes: a detector acts from 6 inverters after its reference edge until the opposite reference edge
*   (~1 ns of the 1.28 ns half period), once per 2T.
.subckt dll vdd vss rst tap0_p tap0_n tap4_p tap4_n tap16_p tap16_n vctl locked
xbias vctl vbn vdd vss dcell_bias
xa0 tap0_p tap0_n vbn vctl a0p a0n vdd vss dcell
xa4 tap4_p tap4_n vbn vctl a4p a4n vdd vss dcell
xa16 tap16_p tap16_n vbn vctl a16p a16n vdd vss dcell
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
xy1 t4_d y1 vdd vss dll_inv
xy2 y1 y2 vdd vss dll_inv
xy3 y2 y3 vdd vss dll_inv
xy4 y3 y4 vdd vss dll_inv
xy5 y4 y5 vdd vss dll_inv
xy6 y5 y6 vdd vss dll_inv
xy7 y6 y7 vdd vss dll_inv
xy8 y7 t4_y vdd vss dll_inv
xfar t4_y ref_f far vdd vss dll_ff
xpe far en_c vdd addp vdd vss dll_and3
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
xenf ref_r dr6 fine1 en_f vdd vss dll_and3
xenc ref_f df6 crs en_c vdd vss dll_and3
xpdc t4_d ref_f en_c p1c p2c add_c rmv_c vdd vss dll_pd
xpdf t16_r ref_r en_f p1f p2f add_f rmv_f vdd vss dll_pd
xs1 rst fine1b fine1 vdd vss dll_nor2
xna1 p2c p2cb vdd vss dll_inv
xna2 p1c p2cb notadd_c vdd vss dll_nand2
xna3 en_c notadd_c vdd setf vdd vss dll_and3
xs2 setf fine1 fine1b vdd vss dll_nor2
xs3 fine1 rst crs vdd vss dll_nor2
xsa1 rst sab sa vdd vss dll_nor2
xsa2 add_f sa sab vdd vss dll_nor2
xsr1 rst srb sr vdd vss dll_nor2
xsr2 rmv_f sr srb vdd vss dll_nor2
xfn sa sr fineb vdd vss dll_nand2
xfi fineb fine vdd vss dll_inv
xmd rst fine medx vdd vss dll_nor2
xoa add_c add_f addb vdd vss dll_nor2
xoa2 addb add vdd vss dll_inv
xor rmv_c rmv_f rmvb vdd vss dll_nor2
xor2 rmvb rmv vdd vss dll_inv
xpb vbp vbn_cp vdd vss dll_pbias
xvr vctl vbn vrep vdd vss dll_vrep
xcp add rmv addp medx vbp vbn_cp vctl vrep vdd vss dll_cp
xlc vctl vdd vss dll_loopcap
xcl rst vctl vdd vss dll_clamp
xk1 fine lkb vdd vss dll_inv
xk2 lkb locked vdd vss dll_inv
.ends
