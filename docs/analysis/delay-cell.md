# Delay cell and XOR: hand-analysis exploration (input to the frozen spec table)

Every number below was measured with ngspice 45 on sky130A through `upstream_edges/runner.py`,
at tt (27 C), ss_m20 (ss, -20 C) and ff_85 (ff, 85 C), all at 1.4 V. Raw data: `build/analysis/diffcell.json`.

## Circuit and bench

- `analysis/diffcell.spice`: subckt `diffcell`. nfet_01v8_lvt pair (W=wpair, L=0.35), nfet_01v8_lvt tail (W=wt, L=lt=0.35)
  biased by Vbn, and on each output a Maneatis symmetric load: a diode pfet_01v8_lvt plus an equal pfet_01v8_lvt with its gate at Vbp = Vctl (W=wl, L=0.35).
  subckt `replica`: a half cell made of real transistors (pair device gate at vdd, the same tail, the same load). An **ideal behavioural
  amplifier** (gain 200, clipped to 0..vdd, 100 kohm / 1 pF pole) sets Vbn so that the replica output equals Vctl.
  The low level is therefore Vctl and the swing is Vdd - Vctl. The real amplifier is still to be designed.
- `analysis/tb_diffcell_delay.spice`: ideal differential pulse (Vctl..Vdd, 60 ps edges) -> driver cell -> **DUT** -> load cell -> cell.
  Each of the first three outputs also carries `cl` fF of ideal C per side. This C is for exploration in the bench only; in the design it becomes a MOS or metal load.
  Measures: `tpd` = 50 % crossing delay of the differential signal (DUT in to DUT out, mean of rising and falling; they came out equal),
  `vhi`/`vlo`/`swing` of one DUT output, `icell` = DUT supply current (the tail current), `vbn`.
  A point counts as valid only when vhi > Vdd-50 mV, |swing-(Vdd-Vctl)| < 50 mV, Vbn is not clipped, and the swing is at least 0.25 V.
- `analysis/tb_diffxor_delay.spice` (a bench for item 3; the brief did not name this file): the XOR candidate, see below.
- Sizings (W in um, L = 0.35 um): S05 = 0.5/0.5/0.5, S1 = 1/1/1, S2 = 2/2/2 (pair/load/tail).

## Delay vs Vctl: where it can be tuned

Valid tuning span of one cell at cl = 0. The span is limited at low Vctl by tail/Vbn headroom and at high Vctl by swing collapse.
At ss/-20C the lvt pfet threshold limits Vctl to 0.75 V or less.

| S1, cl=0 | Vctl range valid | delay span |
|---|---|---|
| tt | 0.40 - 0.95 V | 59 - 293 ps |
| ss_m20 | 0.325 - 0.75 V | 74 - 316 ps |
| ff_85 | 0.50 - 1.15 V | 52 - 238 ps |

The cell's own capacitance dominates: S05, S1 and S2 at cl=0 give almost the same delay for the same Vctl. An extra 5 fF per output more than doubles
the delay of an S1 cell (S1 at Vctl=0.6 V, tt: 79 ps at cl=0, 167 ps at cl=5). At cl >= 10 fF the S1 cell can no longer reach 160 ps at ss/-20C.
So the earlier estimate that about 10-15 fF per output is needed does not apply to these small cells: that much load is what an over-sized (over-current) cell needs.

## Operating points (Vctl for the target and for -15 % / +15 %; current per cell at the target; gain)

| design | corner | Vctl -15% | Vctl @target | Vctl +15% | I/cell uA | gain ps/V per cell |
|---|---|---|---|---|---|---|
| **160 ps cell**, S05 cl0 | tt / ss / ff | 0.820 / 0.592 / 1.055 | 0.859 / 0.634 / 1.099 | 0.888 / 0.664 / 1.131 | 4.8 / 6.7 / 3.3 | 725 / 697 / 649 |
| 160 ps, S05 cl1 | tt / ss / ff | 0.693 / 0.430 / 0.932 | 0.749 / 0.504 / 0.991 | 0.789 / 0.554 / 1.035 | 9.3 / 13.7 / 6.5 | 518 / 400 / 478 |
| 160 ps, S1 cl0 | tt / ss / ff | 0.803 / 0.598 / 1.020 | 0.841 / 0.637 / 1.064 | 0.871 / 0.666 / 1.097 | 10.1 / 13.5 / 7.3 | 730 / 735 / 640 |
| 160 ps, S1 cl2 | tt / ss / ff | 0.678 / 0.450 / 0.897 | 0.733 / 0.517 / 0.956 | 0.774 / 0.563 / 1.001 | 19.3 / 26.8 / 14.1 | 521 / 444 / 474 |
| 160 ps, S2 cl0 | tt / ss / ff | 0.796 / 0.608 / 0.990 | 0.834 / 0.645 / 1.034 | 0.863 / 0.672 / 1.068 | 20.9 / 26.9 / 16.1 | 735 / 777 / 633 |
| **80 ps unit**, S1 cl0 | tt / ss / ff | 0.496 / -- / 0.717 | 0.605 / 0.374 / 0.815 | 0.675 / 0.450 / 0.881 | 34.9 / 50.5 / 27.4 | 138 / 136 / 154 |
| 80 ps unit, S05 cl0 | tt / ss / ff | 0.516 / -- / 0.763 | 0.624 / 0.351 / 0.855 | 0.693 / 0.431 / 0.919 | 16.7 / 26.4 / 12.6 | 141 / 143 / 160 |

-- means the point is outside the valid range. At ss/-20C the unit cell cannot be made faster than about 71-76 ps, so 68 ps (-15 %) is out of reach.
**The 80 ps unit option fails the +/-15 % margin at ss/-20C for every sizing tried**, and any load C makes that worse.
With cl >= 5 fF, the 160 ps cell also fails at ss/-20C (S1), and from 10 fF up it fails at tt as well.

## Current against the 2.5 mA core budget

Count used: option A (two 160 ps cells per tauC) uses 2 clock cells + 2 data cells + an XOR worth 2 cell currents (TG mux + buffer), so 6 cell currents per stage and 96 for 16 stages.
Option B (units) uses 4 + 5 units with the XOR worth 2, so 10 per stage and 160 in all. Totals below are for the delay cells only, at the worst corner (always ss/-20C).

| option | Vctl range, all corners +/-15 % | I tt | I worst | vs 2.5 mA |
|---|---|---|---|---|
| A, S05 cl0 | 0.592 - 1.131 V | 0.46 mA | 0.64 mA | fits |
| A, S05 cl1 | 0.430 - 1.035 V | 0.89 mA | 1.32 mA | fits |
| A, S1 cl0 | 0.598 - 1.097 V | 0.97 mA | 1.29 mA | fits |
| A, S1 cl2 | 0.450 - 1.001 V | 1.85 mA | 2.58 mA | over (cells alone) |
| A, S2 cl0 | 0.608 - 1.068 V | 2.01 mA | 2.59 mA | over |
| B, S05 cl0 | fails at ss | 2.7 mA (16.7 uA x 160) | 4.2 mA | over |
| B, S1 cl0 | fails at ss | 5.6 mA | 8.1 mA | over |

## Supply sensitivity (+10 mV on Vdd, at the 160 ps / 80 ps tt, ss and ff points)

| | Vctl held to ground | Vctl moves with Vdd (Vdd-referred) |
|---|---|---|
| 160 ps cell (S05/S1/S2 cl0) | -6.1 to -7.7 ps per cell (about -4.4 % per 10 mV) | -0.05 to -0.47 ps per cell |
| 80 ps unit | -1.5 to -2.0 ps per unit | -0.06 to -0.61 ps per unit |

The swing is Vdd - Vctl, so a Vctl referred to ground turns supply noise straight into delay, about -14 ps per tauC per 10 mV.
**The DLL loop capacitor (MOS cap) and the charge pump must hold Vctl referred to Vdd.**

## Mismatch (tt, 20-run Monte Carlo on the _mm models, fixed seeds, at the 160 ps or 80 ps tt point)

sigma is the DUT delay sigma in the chain bench, so the driver and load cells contribute too. The accumulated figures assume independent cells:
an open chain of N cells has sqrt(N)*sigma at its end. With both ends locked by the DLL, the worst case is mid-chain, sqrt(N)/2*sigma.

| design | mean | sigma/cell | % | clock chain (N cells) | end, open | mid-chain, DLL-locked |
|---|---|---|---|---|---|---|
| A S05 cl0 | 159.1 ps | 14.9 ps | 9.3 | 32 | 84 ps | 42 ps |
| A S05 cl1 (*) | 159.5 ps | 9.1 ps | 5.7 | 32 | 52 ps | 26 ps |
| A S1 cl0 | 159.0 ps | 10.3 ps | 6.5 | 32 | 58 ps | 29 ps |
| A S1 cl2 (*) | 159.4 ps | 6.4 ps | 4.0 | 32 | 36 ps | 18 ps |
| A S2 cl0 | 159.0 ps | 7.4 ps | 4.7 | 32 | 42 ps | 21 ps |
| B S05 cl0 | 80.3 ps | 1.8 ps | 2.3 | 64 | 15 ps | 7 ps |
| B S1 cl0 | 80.1 ps | 1.3 ps | 1.6 | 64 | 10 ps | 5 ps |

(*) run separately (command 3 below); these results are not in diffcell.json.
The cause is that a slow cell works at low overdrive: the symmetric load at Vctl around 0.75-0.86 V sits close to the pfet threshold,
so Vt mismatch becomes a large current error. Adding load C, which moves Vctl down and raises the overdrive, reduces sigma much more per uA than larger W does
(S1 cl2 at 4.0 % vs S2 cl0 at 4.7 %, for the same current).

## XOR candidate (item 3): transmission-gate mux selected by the full-swing toggle outputs, plus one diffcell buffer

Four TGs (nfet_01v8_lvt and pfet_01v8, W = 0.84 um, L = 0.15 um; the lvt pfet has Lmin 0.35 um) pass the low-swing differential `a` straight when b = 0 and crossed when b = 1.
An S1 diffcell buffer follows them. b and bb each come from one inverter. There is no stacked level, so no headroom is lost at ss/-20C.
Biased at the S1 cl0 160 ps points (Vctl 0.841 / 0.637 / 1.064):

| corner | a->out rise / fall | b->out (b rise) / (b fall) | out swing |
|---|---|---|---|
| tt | 237 / 237 ps | 232 / 247 ps | 0.56 V |
| ss_m20 | 428 / 416 ps | 271 / 295 ps | 0.76 V |
| ff_85 | 204 / 204 ps | 224 / 235 ps | 0.34 V |

All four edges arrived at every corner and the output reached full swing; no edges were lost at ss/-20C. Rise/fall skew is 0-12 ps from a and 11-24 ps from b.
But a->out does not track the cell: it is 1.48x a 160 ps cell at tt, 2.6x at ss and 1.28x at ff. A TG width of 0.42, 1.68 or 3.36 um does not help
(a->out at ss: 443 / 462 / 511 ps; command 4 below), so the excess delay comes from the TG R and diffusion C loading the driving cell, not from the TG width.
tauX = a->out + one 160 ps cell gives 397 ps at tt, about 576 ps at ss and 364 ps at ff. A DLL that locks only the clock chain therefore holds tauX = 400 ps at tt only.
This candidate works as a circuit, but for tracking it needs either the data-chain DLL (next release) or an XOR whose delay scales with the cell bias.

## Recommendation

- **Option A: two 160 ps cells per tauC, sizing S05 (0.5/0.5/0.5 um, L 0.35) with about 1 fF per output in total** (layout wiring plus a small MOS trim cap).
  It is the least area; the cell current is 1.32 mA worst case for all 96 cell currents, which leaves about 1.2 mA for the DLL, flip-flops, registers and output.
  It holds tauC = 320 ps (160 ps per cell) with +/-15 % at every corner over **Vctl = 0.43-1.035 V** (target points 0.749 tt / 0.504 ss / 0.991 ff).
  Gain is 400-520 ps/V per cell, about 0.8-1.04 ns/V per tauC. With Vctl referred to Vdd, a 10 mV supply step moved the delay by less than 0.5 ps per cell; this was measured on the cl0 sizings, not on S05 cl1.
  S05 cl0 uses half the current but leaves no room for the wiring C that layout will add, and its sigma is 9.3 %.
- Option B (80 ps units) is rejected: it misses -15 % at ss/-20C and draws 2.7-8 mA.
- **Open issue for the spec table: mismatch.** At the current that fits the budget, sigma per 160 ps cell is 5.7-6.5 %.
  Over 32 clock cells that accumulates to about 26-29 ps (1 sigma) mid-chain, which is more than the 20 ps edge budget if mismatch is counted.
  S1 cl2 (18 ps mid-chain) needs about 2.6 mA for the cells alone. The nominal 20 ps comparison in the brief is at nominal models; a mismatch row should be frozen with a limit
  that is realistic at this current (for example a per-cell sigma <= 6 %), or the budget should be traded as above.
- tauX = 400 ps holds at tt only with the TG-mux XOR (397 ps); it does not track across corners (576 ps ss, 364 ps ff).

## Commands run

```
cd /work/main
# 1 sweep + op points + supply step + MC (S05/S1/S2 cl0) + XOR at the S1 cl0 option-A points; about 18 min at 6 jobs
UE_JOBS=6 PYTHONPATH=/work/main /tmp/venvtest/bin/python analysis/explore_diffcell.py
# 2 (during development) the bench at single points (tran step 1 ps vs 2 ps gave the same tpd, 166.2 ps at tt, Vctl 0.85)
# 3 MC for S05 cl1 and S1 cl2 at their tt 160 ps points: the same Job(tb_diffcell_delay, 'tt', mc_runs=20, seed=7)
#   passed through split_mc(..., 5), as in explore_diffcell.py, from a scratch script in /tmp
# 4 XOR TG width 0.42 / 1.68 / 3.36 um at the S1 cl0 points: Job(tb_diffxor_delay, corner, params=S1 + vctl + wtg), from a scratch script in /tmp
```
