* ff.spice: flip-flops, SKY130 1.4 V, regular-vt devices, L = 0.15 um
* tspc_dff: rising-edge true-single-phase-clock D flip-flop (Yuan-Svensson, 9 transistors)
*           + output inverter.  ports: d clk q qb vdd vss
*   stage 1 (p-latch, transparent while clk low): x = not d
*   stage 2 (precharged at clk low, evaluates at clk high): y = not x
*   stage 3 (n-latch, transparent while clk high): qb = not y;  q = not qb
* rev 2: stages 2 and 3 and the output inverter doubled (n2/n3/n4/n5 0.84, p4 1.68, out 0.84/1.68), stage 1
*   pfets 1.26: the skew flop drives a TFF's t (inverter + two transmission gates); clock-to-q at ss/-20C
*   161 -> 117 ps (q rising) and 205 -> 166 ps (q falling). Both edges bound the stage's skew -> TFF window
*   (t high for exactly one period): 88 ps setup margin with l2f rev 5 and the dcell re-size 9e8664d
.subckt tspc_dff d clk q qb vdd vss
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 m=1
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 m=1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=1
xn2 y x b vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=1
xn3 b clk vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=1
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 m=1
xn4 qb clk c vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=1
xn5 c y vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=1
xon q qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 m=1
xop q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 m=1
.ends tspc_dff

* tff: rising-edge toggle flip-flop: tspc_dff with d = t xor q (transmission-gate XOR: t selects qb or q)
* ports: t clk q qb vdd vss
* q is the TSPC stage-3 node itself (dynamic while clk is low; one gate less from clk to q).
* qb = inverter(q), qbs = inverter(qb) (static copy of q).  The XOR takes d only from the static nodes
* qb / qbs: fed from the floating stage-3 node (first cut) the charge sharing left d at ~0.8 V at ss_m20
* and the toggle was lost.  t = 1: d = qbs (= q) gives q_next = not q; t = 0: d = qb gives q_next = q.
.subckt tff t clk q qb vdd vss
xitn tb t vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xitp tb t vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=1
* t = 1: d = qbs
xg1n d t qbs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xg1p d tb qbs vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
* t = 0: d = qb
xg0n d tb qb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xg0p d t qb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
xqn qbs qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xqp qbs qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=1
* TSPC core (as tspc_dff, drawn here so the TFF can be sized for speed without changing the skew flop):
* stage-2/3 nfets are nfet_01v8_lvt (clock-to-Q at ss_m20), p4 doubled for the q-falling path;
* rev 2: stage-2 nfets n2/n3 W 0.84, clocked pfets p2/p3 W 0.42 (less clock load, faster y fall)
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=1
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
xn2 y x b vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xn3 b clk vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 nf=1 m=1
xp4 q y vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 m=1
xn4 q clk c vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 m=1
xn5 c y vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 m=1
xon qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
xop qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=1
.ends tff

* detff: dual-edge toggle flip-flop clocked by complementary clocks ck/ckb (gen/l2f l2fd), ports: t ck ckb q qb vdd vss.
* q/qb toggle at every ck edge (rising and falling) where t = 1 and hold where t = 0. Two identical halves (one
* drawn cell, gen/ff/layout.py) and the toggle input stage:
*   half A (c1 = ck, c2 = ckb): C2MOS latch transparent while ck is low (captures d at ck rising); its output
*   tri-state inverters drive q = not x, qb = not xb while ck is high;
*   half B (c1 = ckb, c2 = ck): the same with the clocks swapped (captures at ck falling, drives while ck is low);
*   detff_io: d = t ? qb : q, taken through equal inverters on q and qb (nq, nqb) so that q and qb carry equal loads.
* The q and qb drivers are identical, so the b/bb crossing is the same for q rising and q falling; the two halves
* are identical, so the timing is the same for both clock polarities if ck/ckb are.
.subckt detff_half d c1 c2 q qb vdd vss
* latch: input tri-state inverter (on while c1 low), inverter, feedback tri-state inverter (on while c1 high);
* input stack and inverter sized for x and xb, which carry the output drivers' gates (setup of t)
xl1p l1 d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xl2p x c1 l1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xl2n x c2 l2 vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xl1n l2 d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
xip xb x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xin xb x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xf1p f1 xb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xf2p x c2 f1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xf2n x c1 f2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xf1n f2 xb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output tri-state inverters (on while c1 high): q = not x, qb = not xb (rev 2: 1.26/0.84, inverter 0.84/0.42, d mux
* 0.42: -6.4 to -6.9 uA, +8-10 ps; 1.05/0.70 took the q up / q down spread at ss_m20 to 9 ps); their nfets and the
* latch's clocked input nfet are nfet_01v8_lvt (rev 2): c1 is the late, rising clock of each event, so they
* conduct earlier on its edge
xq1p q1 x vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xq2p q c2 q1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xq2n q c1 q2 vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xq1n q2 x vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xr1p r1 xb vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xr2p qb c2 r1 vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
xr2n qb c1 r2 vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
xr1n r2 xb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
.ends detff_half

.subckt detff_io t q qb d vdd vss
xitn tb t vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xitp tb t vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xsqn nq q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xsqp nq q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
xsbn nqb qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xsbp nqb qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* t = 1: d = nq (= qb); t = 0: d = nqb (= q)
xg1n d t nq vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xg1p d tb nq vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
xg0n d tb nqb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xg0p d t nqb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends detff_io

.subckt detff t ck ckb q qb vdd vss
xa d ck ckb q qb vdd vss detff_half
xb d ckb ck q qb vdd vss detff_half
xio t q qb d vdd vss detff_io
.ends detff
