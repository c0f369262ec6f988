* l2f.spice: low-swing differential (Vctl..VDD) to full-swing converter, SKY130, 1.4 V
* ports: inp inn out vdd vss     out follows inp (full swing high, low = the tail node s, ~0-0.3 V)
* rev 5: the differential amplifier's mirror side is the output, no inverter (rev 4 had the inverter after the
* pair's drain o: its regular pfet had ~0.2-0.3 V overdrive at ss/-20C and took ~70-90 ps of the tap -> q path).
*   n1 (gate inn) pulls out down; n2 (gate inp) feeds the diode-connected pfet pd whose mirror pm pulls out up:
*   inp rising -> n1 off, pm on -> out rises (the TFF's active edge) at ~3x the tail current: the mirror is
*   1:2.9 (pd 0.42, pm 1.2, pfet_01v8_lvt L 0.35). With inp high out sits at VDD (pm in triode, no current);
*   with inp low pm is off: static current = the tail current either way, the ratio costs none.
*   The ratio also moves the switching point ahead of the tap's 0-crossing (a fixed latency, like the delay).
*   The falling edge is slow (n1 sinks only the tail current): the TFF uses the rising edge only.
*   nfet_01v8_lvt inputs W 0.84 L 0.15 (tap load as rev 4).
*   tail nt: nfet_01v8 W 0.42 L 0.5, gate at VDD (no bias port). out's low level is s: the TFF's clocked nfets
*   see <= 0.4 V (ff/85C) while the clock is low.
.subckt l2f inp inn out vdd vss
xn1 out inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xn2 d inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xpd d d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 m=1
xpm out d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35 nf=1 m=1
xnt s vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1
.ends l2f

* l2fd: symmetric low-swing (Vctl..VDD) differential to full-swing complementary clocks for the half-rate chain,
* ports: inp inn ck ckb vdd vss. ck rises at a rising tap event (inp - inn crossing up), ckb at a falling one; both
* ck/ckb edges of an event follow that event's fast kick (docs/analysis/dual-edge-stage.md).
* Kicks: two l2f rev-5 halves on one tail. Half a: n2a (gate inp) feeds the pfet_01v8_lvt diode pda, mirrored 1:2.9
*   by pma to xa, which n1a (gate inn) pulls down; half b mirrored; pair devices 0.42/0.15, so each tap line carries
*   0.84 um of gate as with the rev-5 l2f (the clock element's 320 ps Vctl, and with it tauX, stays where the data
*   chain's trim expects it). xa rises fast at a rising event (mirror turning on) and falls slowly at a falling one
*   (tail current against the fading mirror), xb the other way round. Equal gate load on inp and inn.
* Tail nt: nfet_01v8 0.42/0.8, gate VDD (rev 1: L 0.5; L 0.8 takes 3-10 uA off the converter).
*   A tail on vbn (the delay cells' replica bias, nfet_01v8_lvt 2.4/0.35, 13 / 16 / 10 uA) was tried and dropped:
*   with less current the tail node s, i.e. the kicks' low level, sits higher (0.41 V at tt against 0.25 V), the
*   arming pfets (gate xa / xb) barely turn on, and tb_stage_mc missed a toggle in 3 of 20 samples at tt
*   (docs/analysis/dual-edge-stage.md).
* SR latch la/lb (cross-coupled inverters): xa sets it through the stack s1/s2 (pulls lb down) while ea is high, xb
*   resets it (pulls la down) while eb is high. ea falls as soon as la has risen (the set has committed) and rises
*   again only once xa has fallen and la is low, so xa's slow fall can neither fight the reset nor set the latch
*   again; eb likewise. Both clocks thus switch at the fast kick of each event. Outputs: ck = la, ckb = lb through two
*   inverters each, so that at each event the falling clock (from the node the stack pulls down) falls before the
*   rising one (from the node the latch then pulls up): ck and ckb overlap low, never high (an overlap high lets
*   both C2MOS latches of the detff pull down at once; seen at ss_m20 with ck = not lb, ckb = not la).
* Low-vt where a slow regular device sat in the event path (rev 2): the set/reset stacks (their gate, the kick, turns
*   them on ~0.2 V earlier), the latch pfets (0.63/0.35: a regular pfet needs the falling node below ~0.5 V before
*   the other node rises), the latch and buffer nfets. The arming pfets stay regular-vt: they re-arm only once the kick is below ~0.5 V,
*   where the (low-vt) stack is off.
.subckt l2fd inp inn ck ckb vdd vss
xn1a xa inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xn2a da inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xpda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
xpma xa da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35
xn1b xb inp s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xn2b db inn s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xpdb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
xpmb xb db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.35
xnt s vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.8
xs1 lb xa sa vss sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15
xs2 sa ea vss vss sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15
xr1 la xb sb vss sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15
xr2 sb eb vss vss sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15
xea1 ea1 xa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xea2 ea la ea1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xea3 ea la vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xeb1 eb1 xb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xeb2 eb lb eb1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xeb3 eb lb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xl1p lb la vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.63 L=0.35
xl1n lb la vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xl2p la lb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.63 L=0.35
xl2n la lb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xu1p ua la vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xu1n ua la vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xu2p ub lb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xu2n ub lb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xo1p ck ua vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xo1n ck ua vss vss sky130_fd_pr__nfet_01v8_lvt W=0.63 L=0.15
xo2p ckb ub vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xo2n ckb ub vss vss sky130_fd_pr__nfet_01v8_lvt W=0.63 L=0.15
.ends l2fd
