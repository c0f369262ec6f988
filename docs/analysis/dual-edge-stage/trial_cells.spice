* trial_cells.spice: best trial of session 4 (issue 3) for the half-rate, dual-edge stage clocking. NOT a gen cell:
* it toggles on both event polarities at tt/ss_m20/ff_85 but misses the targets (docs/analysis/dual-edge-stage.md).
* trial_l2fd: two l2f rev-5 halves on one tail (half a: diode on inp's drain, 1:2.9 mirror -> xa, pulled down by
*   the inn device; half b mirrored), each output restored by an inverter: ckb = not xa, ck = not xb.
*   xa rises fast at a rising tap event (mirror turn-on), xb at a falling one; the other output falls slowly (tail only).
* trial_detff: dual-edge toggle FF: latch A transparent while ck low (captures at the rising event), latch B while ck
*   high; d = t ? qb : q taken through equal inverters on q and qb; output muxes (tri-state inverters) q = not xa
*   while ck high, not xb while ck low; qb from the latches' complements.
.subckt trial_l2fd inp inn ck ckb vdd vss
* two l2f rev-5 halves on one tail: xa rises fast when inp rises, xb when inn rises; inverters restore the swing
xn1a xa inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xn2a da inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xpda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
xpma xa da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35
xn1b xb inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xn2b db inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xpdb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
xpmb xb db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35
xnt s vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
xiap ckb xa vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xian ckb xa vss vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
xibp ck xb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xibn ck xb vss vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15
.ends

.subckt trial_detff t ck ckb q qb vdd vss
xitn tb t vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xitp tb t vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* d = t ? qb : q, taken through equal inverters on q and qb (equal loads on q and qb)
xsqn nq q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xsqp nq q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xsbn nqb qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xsbp nqb qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xg1n d t nq vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xg1p d tb nq vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xg0n d tb nqb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xg0p d t nqb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xa1p a1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xa2p xa ck a1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xa2n xa ckb a2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xa1n a2 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xaip xab xa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xain xab xa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xa3p a3 xab vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xa4p xa ckb a3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xa4n xa ck a4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xa3n a4 xab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xb1p b1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xb2p xb ckb b1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xb2n xb ck b2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xb1n b2 d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xbip xbb xb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xbin xbb xb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xb3p b3 xbb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xb4p xb ck b3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xb4n xb ckb b4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xb3n b4 xbb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xq1p q1 xa vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xq2p q ckb q1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xq2n q ck q2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xq1n q2 xa vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xq3p q3 xb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xq4p q ck q3 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xq4n q ckb q4 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xq3n q4 xb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xr1p r1 xab vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xr2p qb ckb r1 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xr2n qb ck r2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xr1n r2 xab vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xr3p r3 xbb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xr4p qb ck r3 vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xr4n qb ckb r4 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
xr3n r4 xbb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
.ends
