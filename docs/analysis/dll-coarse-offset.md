# DLL coarse-mode offset: where the 120-160 ps come from (issue 4)

Symptom (spec/open_failures.yaml, dll.harmonic_locks ss_m20): from the low rail the coarse loop ramps vctl,
the converted tap2 edge stays ahead of the reference's converted falling edge, every coarse decision is
'add', vctl runs past the chain's stop and the run ends.

Method: `python -m gen.dll.edges CORNER V0 [V1]` runs gen/dll/tb_dll_edges.spice: dll.sch plus the
clkchain16 fixture with vctl held by a bench source (loop open; rst low), and prints the crossing time of
every node on both compared paths (differential zero crossings for the low-swing nodes, 0.7 V for the
full-swing ones). With V1 the source steps V0 -> V1 in 1 ns at 6 ns (replica-bias settling). The lock
waveforms are those of the short-form run tb_dll_lock ss_m20 low_rail on main 07d9c19.

## 1. Static (vctl held, bias settled): the paths hold 10-27 ps, toward 'add'

Edges of one period (period 6), ps after the ck 50 % rise. Coarse detector: phi1 = t2_r (dll_cvt q of
tap2, rises at tap2's rise), phi2 = ref_f (dll_cvt qb of the reference twin, rises at its fall).

| node (tap2 path / reference path) | ss_m20, vctl 0.66 V: tap2 | ref | tt, vctl 0.86 V: tap2 | ref |
|---|---|---|---|---|
| compared tap edge (tap2 rise / ref twin fall) | 1038.1 | 970.9 | 1052.7 | 973.0 |
| after its dcell (a2 / a0) | +199.4 | +194.0 | +203.5 | +193.3 |
| after dll_lsbuf (b2 / b0) | +183.5 | +176.3 | +164.4 | +160.0 |
| after the l2f used (c2.a rise / c0.b rise) | +77.7 | +84.3 | +51.4 | +51.9 |
| after the cvt latch and output inverters (t2_r / ref_f) | +353.2 | +386.7 | +294.0 | +318.1 |
| detector input | 1851.9 | 1812.2 | 1766.0 | 1696.3 |

Reference side, same period: tap0 rises 373.2 / falls 977.5 (ss), 378.0 / 978.3 (tt); the reference twin
rises 363.0 / falls 970.9 (ss), 370.9 / 973.0 (tt). So 2 tauC (tap2 rise - tap0 rise) = 664.9 ps (ss),
674.7 ps (tt).

Breakdown of (t2_r - ref_f) - (tap2 rise - ref twin fall), + = tap2 looks later:

| part | ss_m20 | tt |
|---|---|---|
| dcell (a2 vs a0) | +5.4 | +10.2 |
| dll_lsbuf | +7.2 | +4.4 |
| l2f (both fast rising edges: straight l2f for tap2, crossed l2f for the ref fall) | -6.6 | -0.5 |
| cvt latch + output (q side vs qb side: ref_f also drives the and3 strobe gate xenc) | -33.5 | -24.1 |
| total converter/buffer path | **-27.5** | **-10.0** |

- The l2f rev 5 slow falling edge is NOT in the detector path: dll_cvt already converts each edge with the
  fast rising edge of its own l2f (straight for the input's rise, crossed for its fall). The l2f stage
  differs by <= 7 ps. Its falling edges would be +126 ps (ss, c0.a fall 1551.3 vs c0.b rise 1425.5) and
  +133 ps (tt) late: a detector on an l2f falling edge would carry that offset; dll.sch has none.
- The one real skew is the latch output side: ref_f (qb) is 24-34 ps slower than t2_r (q), from the load
  (ref_f drives the pd input, the dll_invs strobe line and the and3 xenc; t2_r the pd input and one
  dll_invs). It makes tap2 look early (toward 'add').
- Duty of the compared reference: the twin's high time is 607.9 ps (ss), 602.1 ps (tt) instead of 640
  (tap0: 604.3 / 600.3): comparing tap2's rise with the reference's FALL sets the coarse target at
  2 tauC = high time, 32-38 ps short of T/2 (toward 'rmv', the safe side).
- Reference twin vs tap0 (same element, DLL bias vs chain bias, settled): fall -6.6 ps (ss), -5.3 ps (tt).

Net static coarse switch point (t2_r = ref_f, linear): 2 tauC = 664.9 - 39.7 = 625 ps (ss), 674.7 - 69.7
= 605 ps (tt), i.e. 15-35 ps BEFORE T/2. Statically the coarse loop would leave coarse mode below T/2,
as designed: the static paths do not explain the failure.

## 2. Dynamic: the chain's replica bias lags the coarse ramp by 60-120 ps of 2 tauC

tauC during the failing lock run (from tap2 - tap0, which agrees with the lowest tap16 candidate, e.g.
263 / 264, 277 / 278, 292 / 294 ps) against the static chain sweep (datasheet, tb_dll_chain):

| t (ns) | vctl (V) | tauC in the ramp (ps) | static tauC at that vctl (ps) | lag in 2 tauC (ps) | tap2 rise - tap0 fall (ps) |
|---|---|---|---|---|---|
| 87.5 | 0.600 | 229 | ~237 | ~16 | -182 |
| 97.8 | 0.637 | 255 | ~281 | ~52 | -134 |
| 102.9 | 0.656 | 272 | ~310 | ~76 | -100 |
| 108.0 | 0.678 | 292 | ~345 (near the stop) | ~105 | -58 |
| 113.2 | 0.702 | 315 | past the stop | - | -9 |
| 118.3 | 0.729 | 340 | past the stop | - | +47 |
| 123.4 / 128.6 | 0.760 / 0.796 | 348 / 346 (stopping) | - | - | +69 / +66 |

(static points: 0.61 V 249 ps, 0.64 V 285, 0.67 V 333, 0.66 V 332 in tb_dll_edges; interpolated.)
So at the vctl where the static chain gives 320 ps (0.65-0.67 V) the ramping chain is at 265-285 ps:
tap2 rises 100-60 ps before the reference fall at the taps, and with the -27 ps of the converter path
and the twin mismatch below the detector sees 120-160 ps. tauC reaches 320 ps only at vctl ~0.71 V,
which statically is past the chain's stop; by then the 'remaining lag' (the bias catching up) drives
the chain into its stop within a few periods, before the detector (which needs t2_r after ref_f, i.e. the
tap-level phase past ~+40 ps) turns. The "tauC ~320 ps at 0.65-0.69 V" of the issue note is the static
figure, not the chain's state in the ramp.

Step response (tb_dll_edges, vctl step 60 mV in 1 ns, 2 tauC per period):

| | before | 1st period after | +5 periods | +10 | +15 | +20 | +23 (36 ns) |
|---|---|---|---|---|---|---|---|
| ss_m20 0.60 -> 0.66 V: 2 tauC (ps) | 506 | 589 | 603 | 619 | 631 | 640 | 641 |
| ss_m20: chain vbn (V) | 0.7471 | 0.7462 | 0.7355 | 0.7258 | 0.7212 | 0.7189 | 0.7177 |
| ss_m20: ref twin fall - tap0 fall (ps) | -3 | -4 | +5 | +13 | +12 | +7 | +5 |
| tt 0.80 -> 0.86 V: 2 tauC (ps) | 528 | 581 | 600 (k=10) | 617 | 630 | 644 | 650 |

(settled: 665 ps ss, 675 ps tt). About half of the delay change arrives at once (the loads' gates are
vctl itself); the rest follows the chain's dcell_bias vbn with a time constant of ~10-15 ns (8-12
periods), still 15-25 ps short after 30 ns. The DLL's own dcell_bias (6 dcells, 3 lsbufs on it) settles
faster and undershoots, so during the ramp the reference twin is up to 13 ps (ss) / 16 ps (tt) later
than tap0: a third term toward 'add'. With dcell_bias's amplifier tail XMA0 4x wider (W 0.42 -> 1.68,
bench-only experiment) the chain's lag roughly halves (2 tauC 634 vs 619 ps 15 periods after the step)
but is still ~6-8 ns: the compensation cap XMCB (4x4 um) plus 34 tail gates set it.

## 3. Where the 120-160 ps are

| part | ss_m20 (ps, toward 'add') |
|---|---|
| chain replica-bias lag at the static 320 ps point (0.65-0.67 V) in the coarse ramp | 60-105 |
| cvt latch/output load skew (ref_f slower than t2_r) | 24-34 (tt-ss) |
| DLL bias vs chain bias (ref twin later than tap0 while the biases move) | up to 13-16 |
| reference duty (compare against the fall: target = high time, not T/2) | -32 to -38 (toward 'rmv') |
| dcell + lsbuf + l2f path differences | +6 ... +14 (toward 'rmv') |

The converter's slow l2f falling edge, the input element and the detector are not the cause (detector
dead zone 6 ps at ss, symmetric; the l2f falling edge is unused).

## 4. Fix

1. Primary (dcell block, issue 3): the chain's replica bias must follow vctl within a period or two at the
   coarse ramp rate; today its vbn settles in ~10-15 ns. A faster dcell_bias (more amplifier current, a
   smaller XMCB, check its phase margin against the 34-tail load) is the real cure; 4x amplifier tail
   current alone gave ~2x.
2. DLL side, independent of 1:
   - slow the coarse ramp where the lag matters: the lag in delay is ~ ramp rate x settling time x the
     slow part of d tauC / d vctl; with the coarse pump at 15 units it is 60-105 ps of 2 tauC near lock.
     Fewer coarse units (7) halve it, at ~2x the coarse ramp time (68 -> ~135 periods at ss; lock budget 200).
   - exit coarse mode early by design: delay phi1 (t2_r) of the coarse detector (or take the coarse
     reference from an earlier edge) so that the coarse loop hands over at 2 tauC ~ T/2 - (expected lag);
     the fine loop (tap16 vs the reference rise, 14x smaller steps, negligible lag) then finishes.
     Handing over early is safe (fine capture range +-T/2 at tap16 = +-40 ps of tauC); handing over late is
     fatal (the chain stops ~30-50 ps of tauC past 320 at ss).
   - balance the cvt outputs: give t2_r the same load as ref_f (a dummy and3 input) or drive xenc/xdf1 from
     a buffered copy, removing the 24-34 ps skew toward 'add'.
3. The lock-run tauC estimate (gen/dll/loop.py) is right (tap16 candidate nearest 8 x (t2 - t0)); the "320 ps
   at 0.65-0.69 V" reading came from the static sweep.

## 5. The run's end is an ngspice abort at a fixed time, not the chain

The failing short-form run (main, 13:11) and three modified runs below all end with `Timestep too small;
time = 1.3268e-07 ... trouble with node "vrst#branch"`, at the same instant: 132.68 ns = the start of ck's
falling edge of period 103 (0.2 + 103 x 1.28 + 0.03 + 0.61 ns), whatever the circuit's state (in the
modified runs the chain is healthy at vctl 0.58 V, tauC 226 ps). The "chain stops and ngspice stops at
period 84" of the open failure are two things: the chain does saturate (tap2 rise - tap0 fall stays at
+66..+69 ps from 123 ns, vctl 0.76-0.80 V, far past the stop), but the abort is a simulator breakpoint
problem of the bench (gear, tmax 20 ps, pulse source), and `.option minbreak=1e-13` does not cure it.
Any lock run longer than 132.68 ns on this bench dies there; the long-form lock runs need a bench fix
(see the report of the run with tmax 19 ps below) before a slower coarse ramp can be verified.

## 6. Experiments (bench-only copies of the netlist in build/, not committed)

ss_m20 from the low rail (v0 0, trst 25 ns):

| change | vctl ramp (0.44 -> 0.58 V) | result at 131 ns |
|---|---|---|
| none (main) | 2.9 mV/ns | coarse never exits; chain past its stop from ~120 ns |
| coarse pump 15 -> 7 units | 1.37 mV/ns (halved as designed) | still ramping at vctl 0.58 V (tauC 226 ps) when ngspice aborts |
| 7 units + 4 dll_invs before the coarse detector's phi1 | 1.37 mV/ns | dll_invs (L 0.5, regular pfet) do not pass the 640 ps pulse at ss_m20: the delayed phi1 sits at 1.39-1.41 V |
| 7 units + 4 dll_inv before phi1 | 1.37 mV/ns | delay ~195 ps at ss: detector-level phase crosses 0 at tap level -200 ps (far too early) |
| 7 units + 2 dll_inv before phi1 | 1.37 mV/ns | delay ~100 ps; detector-level phase -87 ps at 131 ns, still 'add' |

None reached the coarse exit before the 132.68 ns abort, so the slower ramp + early exit are not yet
verified in closed loop.

## 7. The strobe delay lines do not toggle at ss_m20 (found on the way; likely part of the 'always add')

tb_dll_edges at ss_m20, vctl 0.66 V held: the strobe lines' last nodes stay high, df10 (10 dll_invs after
ref_f) 1.379-1.414 V and dr6 (6 dll_invs after ref_r) 1.383-1.412 V, over the whole run: the dll_invs
(regular pfet_01v8 W 1 L 0.5, regular nfet W 0.5 L 0.5) do not pass the 640 ps clock pulse at ss/-20 C
(regular pfet Vth ~0.9 V at tt, higher at ss/-20 C, against 1.4 V). So en_c = ref_f . df10 . crs and
en_f = ref_r . dr6 . fine become the whole reference high time (~640 ps), not the designed windows that
open ~0.2 / ~0.4 ns after the edge: (a) each coarse decision pumps ~3x the designed charge, which
triples the ramp rate and with it the replica-bias lag of section 2; (b) the window opens at the very
reference edge the detector compares, before the detector's flip-flops have settled, so the first part of
every window acts on the previous state (with the chain early for 60+ periods that is 'add'). The same
four dll_invs in series before phi1 (section 6) sat at 1.39-1.41 V. Fix: build the strobe delays from
dll_inv (lvt-free but W/L that switch at ss: measured 2 dll_inv ~100 ps, 4 ~195 ps at ss_m20 in the
lock run) or lvt devices, and check the window at each corner with tb_dll_edges (df10, dr6, en_c are
saved and printed). (In this open-loop bench en_c stays 0 because the fine flag is set: crs = 0.)
At tt (vctl 0.86 V) df10 is stuck high too (1.383-1.414 V); dr6 toggles there (-0.24..1.64 V, rising
~13 ps before each ck rise of the next period).

## 8. Closed-loop check of the DLL-side fix (bench-only netlist copy, ss_m20 from the low rail)

Changes against main's netlist: coarse pump units 15 -> 7 (dll_cp `xc ... dll_cpcell mu=7`), two dll_inv
in series between t2_r and the coarse detector's phi1 (`xe1 t2_r e1`, `xe2 e1 t2_d`, `xpdc t2_d ref_f ...`),
and the bench's tmax 19 ps (20 ps aborts at 132.68 ns, section 5). tstop 230 ns.

| t (ns) | vctl (V) | tauC from tap2 (ps) | tauC from tap16 (ps) | tap2 rise - tap0 fall (ps) | t2_d - ref_f (ps) | fine flag |
|---|---|---|---|---|---|---|
| 146.4 | 0.604 | 248 | - | -140 | -42 | 0 |
| 156.7 | 0.623 | 266 | - | -101 | -1 | 0 |
| 166.9 | 0.642 | 286 | - | -56 | +40 | 0 |
| 174.6 | 0.656 | ~300 | 293 | ~-20 | ~+75 | 1 (coarse left at ~175 ns) |
| 190.0 | 0.657 | 316 | 304 | +14 | +114 | 1 |
| 209.2 | 0.662 | 324 | 313 | +31 | +133 | 1 |
| 224.6 | 0.666 | 331 | 320.3 | +45 | - | 1 |

The coarse loop now leaves coarse mode (first time in any ss_m20 low-rail run) at ~175 ns = 117 periods
after reset, vctl 0.656 V, tauC 293 ps, with the chain alive; the fine loop then raises tauC to 320 ps at
~225 ns (156 periods after reset). The tap16 swing falls meanwhile (0.695 -> 0.561 V peak differential)
and tauC was still rising at the end of the run: whether the fine loop turns at 320 ps (and stays clear of
the stop) is NOT yet shown; a >= 300 ns run is needed. The handover happened with the detector ~80 ps
past its switch point (the 'notadd' decision needs a strobed window, and the strobes of section 7 are
broken), so the early-exit delay (~100 ps at ss) partly compensates that too; both need re-tuning once
the strobes work. tt / ff_85 not run.

Recommended order: (1) fix the strobe delay lines (section 7); (2) bench tmax 19 ps (or another
breakpoint-safe setting) so lock runs pass 132.68 ns; (3) coarse units 15 -> 7 and a coarse-exit margin
(~50-100 ps at ss) so the handover happens before T/2 minus the remaining bias lag; (4) balance the
t2_r / ref_f loads; (5) faster dcell_bias (issue 3) to remove the lag at its source.
