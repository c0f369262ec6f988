# Dual-edge stage clocking for the half-rate chain: trials (issue 3, session 4, branch s4-stage)

Status (session s4-stage2, rev 2: section "Session s4-stage2" below): the stage uses gen/l2f **l2fd** (rev-5 kicks +
an SR latch with self-timed arming, section "Kept" below) and gen/ff **detff**; rev 2 took 12-15 uA and 20-49 ps off
converter + flip-flop, which still draw 73-95 uA against the ~50 uA target; it toggles at both event polarities at every corner
with the four tap -> select cases within 3 ps of each other, but tap -> select is 2-3x the 250 ps limit and the
converter + flip-flop current is 2-3x the old budget. The first part of this note records the trials that led
there. All numbers are
schematic level, sky130A, ngspice 45, 1.4 V, with the real tap waveform: an ideal half-rate (2.56 ns)
differential source through four dcells, the tap also loaded by the stage's clock element (two dcells) and
3.2 fF per side, Vctl = the stage's 320 ps point (0.838 / 0.645 / 1.058 V at tt / ss_m20 / ff_85), q/qb on a
gen/xor select plus 2 fF each. The best trial is reproducible:
`PYTHONPATH=. .venv/bin/python docs/analysis/dual-edge-stage/trial.py` (cells `trial_cells.spice`, bench
`tb_trial.spice`, about 30 s on 2 processes; diagnostic only, not a driver).

**Caveat on every number in the trial sections:** the trial cells (`trial_cells.spice` and the scratch variants)
were simulated without the diffusion areas (ad/as/pd/ps) that the xschem netlists of the gen cells carry, i.e.
without junction capacitance. The same circuits from the gen netlists were 15-25 % slower and drew more current
(e.g. the kept converter and flip-flop: tap -> select 505 ps without, 630 ps with, at tt). Compare trials with each
other, not with the gen datasheets.

## Best trial (trial_cells.spice): works, symmetric between event polarities, too slow and too hungry

Converter `trial_l2fd`: two l2f rev-5 halves on ONE tail (nfet_01v8 0.42/0.5 gate VDD, as rev 5); half a: the
inp device (lvt 0.84/0.15) feeds a pfet_01v8_lvt diode 0.42/0.35 mirrored 1:2.9 (1.2/0.35) to xa, which the inn
device pulls down; half b mirrored; inverters (pfet 1.26 / nfet 0.63) give ckb = not xa, ck = not xb.
Flip-flop `trial_detff`: latch A (C2MOS, transparent while ck low) and latch B (while ck high), d = t ? qb : q
taken through equal inverters on q and qb, output tri-state inverters (pfets 1.68, nfets 1.26) q = not xa while
ck high, not xb while ck low, qb from the complements. 13 + 46 devices.

| corner | toggles (7 expected) | tap -> q/qb crossing, rising event q up / q down, falling event q up / q down (ps) | spread of the four (ps) | tap -> ck/ckb crossing (ps) | converter / FF current (uA) |
|---|---|---|---|---|---|
| tt | 7 | 543.0 / 540.7 / 543.2 / 540.4 | 2.8 | 286-287 | 41.1 / 18.6 |
| ss_m20 | 7 | 680.7 / 678.2 / 681.9 / 674.3 | 7.7 | 355-358 | 33.2 / 18.0 |
| ff_85 | 7 | 535.6 / 581.9 / 535.5 / 581.5 | 46.5 | 232-235 | 52.5 / 21.4 |

Against the brief: toggles on both polarities at all three corners; rising vs falling event within 0.1-3.9 ps
(the two halves match by construction); but tap -> select is 540-680 ps (stage.tff_clk_q <= 250 ps), the q up /
q down spread at ff_85 is 46 ps (target <= 5 ps per corner), and converter + FF take 60 / 51 / 74 uA against
about 39 uA (old l2f + tff at tt). Setup/hold in the stage bench were not measured (no stage integration).

## Why it is slow: one fast and one slow clock edge per event

Every continuous-time converter tried has, at each event, one output edge made by a mirror turning ON (fast:
the diode node only has to move ~0.1-0.2 V) and the complementary edge made against a mirror turning OFF (slow:
the diode node relaxes towards VDD - |Vtp| with a current that vanishes, a tail of C nVt / I per e-fold). In the
trial above xa rises 52 / 119 / -54 ps after the tap crossing (tt / ss_m20 / ff_85; early because of the
mirror ratio) but xb falls 246 / 264 / 326 ps after it. A mux-type dual-edge FF needs, at each event, the old
path disabled and the new one enabled; with one fast and one slow clock edge one of the two always waits for
the slow edge (q/qb crossing = slow edge + mux, measured above). Swapping which clock gates which device does
not help: a disable at one event is the enable at the other (by inspection of each device, not simulated).
The tap itself swings only 0.21 V single-ended at ff_85 and takes ~300 ps to settle, so the pair needs a small
tail current to switch fully; with ~10-20 uA the diode nodes (0.42/0.35 lvt diode plus its mirrors; estimate ~7 fF with
Miller) were seen to move ~0.3-0.6 V in 150-300 ps.

## Topologies tried and dropped (same bench)

| trial | result |
|---|---|
| brief's idea: one pair + tail, pfet diode per drain mirrored k to an output, cross-coupled nfet pull-downs (static = tail) | ratioed: the turning-on mirror (kI) must beat the cross nfet whose gate is the other, still high output, and the turning-off mirror fades slowly against it. Tail nfet_01v8 0.42/0.5 at VDD: the pair never switches fully (s ~0.3 V, both sides conduct at +-0.3 V), ck crossing 360 ps tt / 475 ss, 72 uA. Tail from vbn (lvt 0.42/0.35 per 2.9 uA, tracks the dcells): latch stuck unless the hold nfet is weaker than kI; with a vbn-limited hold, the mirror side reaches 0.7 V 120-170 ps after the crossing, the hold side 490-600 ps (ss_m20) |
| + inverters on the outputs, + cross-coupled pfets on the diode nodes (fast turn-off) | the cross pfets pull the off diode node to VDD, so the next turn-on must move it ~1 V: slower (ck 550-800 ps) |
| push-pull mirrors (each output pulled up by one diode's mirror and down by an nfet mirror fed from the other diode; static 2I), lvt and regular-vt pfets | no fight, but both pull-ups/downs fade: 850 ps at I = 4.7 uA (lvt), 345-500 ps at ~11 uA (regular-vt, smaller gates) |
| self-timed strong pull-downs (gate node charged by a diode copy while the output is still high, reset by ck/ckb) | the transient states after a rising and after a falling event are identical (both outputs high, both inverter outputs low), so the pulse fires at both events and fights the rising output: a dual-edge SR needs memory of the last edge (a delay/pulse) |
| two l2f rev-5 with separate tails + inverters + the mux FF | works like the best trial, 40-87 uA for the converter alone |
| XOR-type DET: one rising-edge TSPC tff per polarity (on xa and xb) and q = qa xor qc | wrong output at tt: flop a did not toggle at the rising events and flop b's output changed during its clock's slow fall (not investigated further; TSPC is known to be sensitive to slow clock edges). Its path would be l2f + TSPC + XOR anyway (estimate ~300 ps at ss_m20) |
| output inverters after the mux (m -> q) | slower (635-800 ps): the mux into m still waits for the slow edge |

## Kept: SR-latched converter (gen/l2f l2fd) and the detff in two identical halves

l2fd keeps the two rev-5 kicks (xa rises fast at a rising event, xb at a falling one) and adds an SR latch la/lb:
xa pulls lb down through a stack armed by ea, xb pulls la down through a stack armed by eb. ea falls as soon as la
has risen (the set has committed) and rises again only when xa has fallen and la is low, so the slow fall of the
stale kick can neither fight the next reset nor set the latch again; eb likewise. This is the edge memory the
trials above lacked (pulse width = until the latch commits, no delay line). The outputs are buffered from the
latch nodes so that at each event the falling clock leads: ck = la, ckb = lb through two inverters each (first
cut: ck = not lb, ckb = not la; the rising clock then led, ck and ckb overlapped high for ~150 ps at ss_m20 and
both C2MOS halves of the flip-flop pulled q and qb down together: no toggle in the stage bench at ss_m20).
detff = two identical detff_half cells (latch + q/qb drivers, clocks swapped) and detff_io; the larger latch input
stack and d path took the q up / q down spread at ss_m20 from 49 ps to 3 ps (tb_detff_timing).
The converter's pair devices are 0.42/0.15 (0.84 um of gate per tap line, as the rev-5 l2f): with 0.84 the tap
load doubled, the clock element's 320 ps Vctl fell to 0.807/0.621/1.010 V and datael.taux_range_high failed at
ff_85 (451 ps).
Measured (gen netlists; `python -m gen.ff.measure`, tb_detff_timing, Vctl 0.833/0.643/1.038 V): tap -> b/bb worst
case 636/865/490 ps at tt/ss_m20/ff_85, spread of the four cases 1.5/3.0/1.2 ps, converter + flip-flop
95.5/85.5/110.2 uA; in the stage (`python -m gen.stage.measure`) 590/800/460 ps. Sizing tried on top (gen netlists,
scratch): clock buffers 2.52/1.26: -25 ps tt, -47 ps ss_m20, +6 uA; set stacks 2.52 with latch pfets 1.26: slower;
tail L 0.8: -6 uA, +46 ps tt.
Mismatch: tb_stage_mc (20 runs, seed 1, six consecutive tap edges per sample) missed no toggle at tt (driver), and
none at ss_m20 and ff_85 either (same bench through runner.split_mc at the stage's Vctl, run once by hand):
tap -> select q rising / falling 794 +- 27 / 802 +- 24 ps at ss_m20, 458 +- 26 / 462 +- 22 ps at ff_85 (tt: 591 +- 19 /
588 +- 21 ps). Risk seen in the sizing: with the latches' clocked devices at 0.42 instead of 0.84 the q up / q down
spread at ss_m20 grew to 40 ps (tb_detff_timing): at ss_m20 the toggle loop (q -> d -> latch before the next event,
T later) has little slack left after an 800 ps tap -> select.

## Session s4-stage2: current and latency of l2fd + detff (rev 2)

Target from the lead: converter + flip-flop <= ~50 uA at every corner, then as much latency off as possible, keeping
the four-case spread <= 5 ps, 0 missed toggles in the 20-run stage Monte Carlo and setup/hold >= 100 ps.
The trial cells and scripts were scratch files under build/ (not committed); every row below is a measured run.
**Result: not met for current.** Rev 2 (kept) takes 14.4 / 12.4 / 15.4 uA and 20 / 39 / 49 ps off at tt / ss_m20 / ff_85;
no variant found in the time reached 50 uA without missing toggles or failing the spread.

Method: the tb_detff_timing bench (as above) run on scratch variants of the two cells, with the xschem netlists'
diffusion areas added to every device; in some runs the converter's pfets had their own supplies so that its current
splits into kick + tail / latch + arming / output buffers. Each candidate also went through tb_stage_mc (20 runs,
seed 1, the stage netlist with the variant converter) at tt, and the kept one at ss_m20 and ff_85 too.

Where the current goes (rev 1, tt, tb_detff_timing): kick + tail 27.4 uA (tail ~26), SR latch + arming 18.1, the two
buffer stages 15.6 (mostly ck/ckb: ~8.4 um of clocked gate each in the detff), flip-flop 34.4. Every event (781 MHz
at half rate) costs 1.1 uA per fF charged at 1.4 V; the flip-flop charges q or qb (XOR select 2.4 um + 2 fF + 4
driver drains + detff_io), the opening half's x/xb (gates of the 1.68/1.26 drivers) and nq, d: ~30 fF, i.e. ~34 uA,
nearly independent of corner. 50 uA with a 10 uA tail leaves ~36 fF per event for everything else; the clock
lines and q/qb alone take ~30.

| trial (tb_detff_timing; currents converter + flip-flop) | tt uA / ps | ss_m20 uA / ps | ff_85 uA / ps | verdict |
|---|---|---|---|---|
| rev 1 (as committed at eff899c) | 95.5 / 636 | 85.5 / 865 | 110.2 / 490 | reference |
| tail on vbn (nfet_01v8_lvt 1.44/0.35, ~8 uA), nothing else | toggles 2 of 7 | 2 of 7 | 2 of 7 | kick too weak against the latch |
| tail on vbn 2.4/0.35 (13 / 16 / 10 uA), low-vt stacks, latch pfets lvt 0.84 | 85.1 / 735 | 84.6 / 843 | 88.5 / 623 | slower kicks |
| same, tail 3.6/0.35 | 92.9 / 636 | 91.7 / 767 | 95.8 / 538 | |
| + output drivers 0.84/0.63, latch inverter 0.84/0.42 | 76.7 / 771 | 75.2 / 950 | 79.3 / 648 | spread 71 ps at ss_m20 (toggle loop late) |
| + smaller clock buffers (0.84/0.42, 0.42/0.42) | 73.9 / 800 | 67.5 / 934 | 76.6 / 662 | missed 2 of 7 toggles at ss_m20 |
| the "+ output drivers" row with the flip-flop clocked by the latch directly (no buffers) | 71.6 / 728 | 71.2 / 841 | 74.2 / 639 | spread 41 ps at ss_m20 |
| latch pull-ups gated by the arming nodes (no fight), light drivers and buffers | 62.5 / 860 (tt) | | | slower: the arming node carries the extra gates |
| two-sided set (la pulled up through pfets gated by not xa, not ea), no buffers, VDD tail | 93.3 / 567 (tt) | | | no current gain |
| vbn tail 2.4 + low-vt stacks, latch pfets 0.63/0.35, low-vt latch / buffer / detff clocked nfets ("A10") | 81.5 / 685 | 81.2 / 786 | 84.4 / 572 | **tb_stage_mc: 3 of 20 missed at tt** |
| A10 with a regular-vt pair | 81.8 / 718 | 79.9 / 835 | 83.9 / 597 | 4 of 20 missed |
| A10 + weak cross pull-downs xa <- xb, xb <- xa (0.42/1 and 0.42/2) | | | | 15 and 17 of 20 missed |
| A10 with regular stacks, arming pfets 0.84 | 85.2 / 772 | 83.9 / 869 | 85.3 / 698 | 0 of 20, sigma 44-65 ps |
| VDD-gated tail 0.42/0.5 + the low-vt changes of A10 | 93.9 / 564 | 83.3 / 770 | 111.8 / 398 | 0 of 20 (528 +- 24 ps) |
| same with the tail 0.42/0.8 | 87.9 / 608 | 80.0 / 816 | 101.2 / 432 | 0 of 20 at all three corners (committed as 6ca21d2) |
| + detff drivers 1.26/0.84, latch inverter 0.84/0.42, d mux 0.42 (**kept, rev 2**) | **81.1 / 616** | **73.1 / 826** | **94.8 / 441** | **0 of 20 at all three corners** |
| + drivers 1.05/0.70 instead | 80.6 / 625 | 73.1 / 845 | 94.1 / 448 | spread 9.1 ps at ss_m20 |
| + output buffers 1.05/0.52 instead of 1.26/0.63 | 80.3 / 626 | 72.4 / 844 | 94.0 / 447 | -0.8 uA for +10-17 ps, spread 4.3 ps at ss_m20: not kept |
| kept + tail 0.42/1.0 | 78.7 / 643 | 71.5 / 854 | 91.0 / 461 | -1.6 to -3.8 uA for +20-28 ps: not kept |
| kept + latch pfets 0.42/0.35 | 79.2 / 652 | 71.4 / 883 | 89.0 / 458 | -1.7 to -5.8 uA for +16-57 ps: not kept |

Why the vbn tail misses toggles: with less tail current the pair's common source s, which is the kicks' low level,
sits higher (0.41 V at tt in the stage, against 0.25 V with the VDD-gated tail; 0.48 V at ff_85 even then). The
arming pfet (regular-vt, gate = kick) then barely turns on: in the failing sample ea had reached 0.34 V 1.2 ns after
the event (1.03 V in the passing ones) and the next set did not happen. A low-vt arming pfet would re-arm while
the stale kick still turns the (low-vt) stack on: a false set. The regular-vt arming pfet is what keeps the
ordering (stack off before re-arm); tests/test_dual_edge.py holds it.

A different structure was tried as a first cut (scratch, VDD tail, tt only, not kept): the kicks gate the flip-flop's
output stage directly. Per event polarity a pulse NAND(kick, arm delayed by two inverters), a master latch closed
during the pulse, and a tri-state output (pull-down kick . delayed arm . master, pull-up NAND . master) on q/qb with
weak keepers; no clock buffers. It toggles at tt with tap -> select 360-430 ps (vs 636), but the q up / q down
spread is 26-62 ps (the q pull-up, a regular pfet stack, is the slow side and the XOR loads b and bb unequally),
converter + flip-flop stays at 88-95 uA, and with a vbn tail it missed 2 of 7 toggles at ss_m20. A shared AOI pulse
for both polarities, DCVS outputs (cross-coupled keepers as the only pull-up) and masters clocked by the kicks were
slower (500-720 ps) or missed toggles.

Kept (rev 2): l2fd set/reset stacks nfet_01v8_lvt 1.26, latch pfets pfet_01v8_lvt 0.63/0.35, latch nfets and both
buffer stages' nfets low-vt, tail nfet_01v8 0.42/0.8 gated by VDD (no port change); detff_half's output drivers
1.26 (pfet) / 0.84 (nfet, low-vt), latch inverter 0.84/0.42, the latch's clocked input nfet low-vt (c1 is the later,
rising clock of each event), detff_io's d mux 0.42. detff_half is now drawn unaligned (16.4 um wide; 19.2 aligned
with these sizes, 18.0 before): stage_row 63.6 x 8.1 um = 515.2 um2 (was 537.8). Measured by the drivers:

| figure | tt | ss_m20 | ff_85 | rev 1 |
|---|---|---|---|---|
| tap -> b/bb, worst of four (gen.ff.measure, ps) | 615.5 | 826.0 | 441.0 | 635.6 / 865.4 / 489.6 |
| spread of the four (ps) | 1.8 | 2.3 | 0.5 | 1.5 / 3.0 / 1.2 |
| converter + flip-flop (uA) | 52.6 + 28.5 = 81.1 | 45.6 + 27.5 = 73.1 | 65.1 + 29.7 = 94.8 | 95.5 / 85.5 / 110.2 |
| stage.tff_clk_q (gen.stage.measure, ps) | 571.8 | 753.8 | 418.1 | 590.1 / 800.3 / 459.8 |
| stage current, t = 0 (uA) | 116.2 | 127.8 | 112.2 | 125.0 / 134.3 / 122.1 |
| setup / hold margin (ps) | 366.5 / 358.8 | 281.1 / 397.3 | 423.2 / 358.8 | 366.5 / 379.1, 281.1 / 397.3, 423.2 / 366.8 |
| tb_stage_mc, missed toggles of 20 | 0 (driver) | 0 (by hand) | 0 (by hand) | 0 / 0 / 0 |
| tap -> select, q rising / falling (MC mean +- sigma, ps) | 571 +- 25 / 583 +- 29 | 759 +- 35 / 763 +- 31 | 419 +- 33 / 420 +- 29 | 591 +- 19 / 588 +- 21 (tt) |
| l2fd alone, tb_l2fd_delay: ck/ckb crossing (ps) / average current (uA) | 450 / 52.8 | 544 / 47.4 | 346 / 61.4 | 462 / 60.3, 587 / 53.2, 359 / 70.5 |

The ss_m20 and ff_85 Monte Carlo ran by hand (tb_stage_mc through runner.split_mc, 20 runs, seed 1, Vctl 0.644 /
1.039 V) on a scratch copy of the stage netlist with the rev-2 converter and the rev-2 flip-flop devices swapped in
(the driver runs tt only); the same check of the intermediate state (flip-flop drivers 1.68/1.26) gave 0 of 20 too.
datael.taux_range_low at ss_m20 moved from 337.8 to 339.4 ps (limit 340): it passes with 0.6 ps to spare.

## What the next session should try

1. (Done, see "Kept".) Start-up: the SR latch's DC point is its metastable one; the stage benches start it with
   an .ic. Without it the latch resolved at the first tap edge at every corner (scratch bench), but the core's
   benches should check it too. Speed: the chain tap -> kick -> latch -> two buffers -> tri-state driver -> XOR select is
   five to six gates at 1.4 V (FO4 147 ps at tt); the 250 ps row needs about two. A flip-flop whose output stage is
   set directly by the kicks (xa/xb gating the q/qb pull-downs, the latch data chosen so that the stale stack
   agrees with the new state) would remove the latch and buffers from the path.
2. Or a dual-edge FF whose output transition needs only the fast edges: e.g. a DCVS output stage (q/qb
   cross-coupled pfets, nfet pull-down stacks) where the stale stack is disabled through the latch data rather
   than the clock.
3. Current: a shared tail (as in the best trial) costs one tail; the mirror ratio is what makes the fast edge
   early. The converter's inverters into the FF's 16 clocked gates cost ~10 uA per output at half rate; smaller
   latch clock devices would help.
4. The ff_85 q up/down difference (46 ps) comes from the q/qb crossing being set by the slow edge through
   different devices (pull-up vs pull-down of the tri-state inverter); it goes away once the crossing follows
   fast edges only.
5. (s4-stage2) Current: the flip-flop's ~34 uA is charge per event (q/qb with the 2.4 um XOR select, the drivers'
   gates and drains); 50 uA for converter + flip-flop needs a flip-flop with about half the switched capacitance
   and no clock buffers. The kick-driven output stage (section above) removes the buffers and is fast; it needs a
   q pull-up as strong as its pull-down (q up / q down spread) and a tail whose low level lets the arming pfets
   re-arm (a vbn tail raised it to 0.41-0.51 V under mismatch).
