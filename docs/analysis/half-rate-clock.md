# Half-rate clock chain with dual-edge stages (issues 3 and 4, session 4)

Decision of session 4: the clock chain carries a **half-rate** clock (period 2T = 2.56 ns, 390.625 MHz) and
**every edge, rising and falling, is a clock event**. Events stay T = 1.28 ns apart, tauC stays 320 ps,
N = 16, p = 4 events in flight, a section is still 4 stages, equations 1-5 and the event model are unchanged.
No limit of spec/specs.yaml changes. This is a change of how the clock is carried, taken for the written
reason below; planners: please confirm it (it departs from the paper, whose clock pulse is 8 elements wide).

## Why (measured, schematic, sky130A, ngspice 45, 1.4 V)

docs/analysis/dcell-chain-ff.md showed that the 16-element chain at 781.25 MHz is duty-cycle unstable: a duty
error grows by g = 1.09-1.40 per element (the half period, 640 ps, is only 4 cell delays, so every edge starts
before the previous one has settled). The paper's chain (6.4 ns period, 400 ps elements) has 8 elements per
half period; ours has 2. Carrying T/2 events on both edges of a 2T clock gives 4 elements (8 cell delays) per
half period, the paper's ratio within a factor of 2.

Same trial chain as that note (`docs/analysis/dcell-chain-ff/trial_chain.py`: 2 drivers, 16 elements,
2 loads, 3.2 fF per output, present cell 0.6/1.6/1.6/2.4 on dcell_bias), 10 ps extra high time at the input
(PW = 10), only the input period changed (PER = 1.28 or 2.56 ns). High-time change from tap 0 to taps
1/4/8/12/16 (ps), and delay per element:

| corner | Vctl (V) | period (ns) | tau per element (ps) | high-time change taps 1/4/8/12/16 (ps) | swing tap 1 / tap 16 (V) | I per cell (uA) |
|---|---|---|---|---|---|---|
| tt | 0.734 | 1.28 | 307 | +1.4 / +5.9 / +15.4 / +31.3 / +57.0 | 0.567 / 0.563 | 28.7 |
| tt | 0.734 | 2.56 | 314 | 0.0 / 0.0 / -0.3 / -0.3 / -0.4 | 0.630 / 0.630 | 29.4 |
| ss_m20 | 0.539 | 1.28 | 310 | +0.7 / +2.8 / +6.4 / +11.4 / +17.8 | 0.780 / 0.781 | 37.4 |
| ss_m20 | 0.539 | 2.56 | 313 | 0.0 / -0.1 / -0.1 / -0.1 / -0.2 | 0.830 / 0.831 | 39.1 |
| ff_85 | 0.96 | 1.28 | 312 | +3.4 / +23.3 / +107.8 / dead at tap 12 | 0.303 / (dead) | 19.1 |
| ff_85 | 0.96 | 2.56 | 338 | 0.0 / +0.1 / +0.3 / +0.5 / +0.7 | 0.390 / 0.390 | 19.3 |

At half rate g = 1.00 per element at every corner (the 10 ps input error reaches tap 16 unchanged, within
0.7 ps), the ff_85 chain keeps its full swing to tap 16, and the delay at a given Vctl is the settled delay
of the 3 ns tune bench (full rate shortened it by incomplete settling: 312 vs 338 ps at ff_85).

## What it costs

- **Both edges are now timing edges.** g = 1 means a duty error is neither amplified nor removed: whatever
  skews the falling events against the rising ones (input duty, unequal loads on tap_p and tap_n, a
  converter's rise/fall difference) shifts every edge generated in odd periods against even ones. After one
  fixed latency is removed that is +-delta/2 of edge error, so the systematic odd/even skew must stay within a
  few ps. Therefore:
  - the chain input comes from a divider whose two output transitions are made by the same circuit
    (a differential master-slave divider), not from a single-ended flip-flop with unequal rise and fall;
  - every tap carries equal loads on its p and n sides;
  - each stage's converter and toggle flip-flop are symmetric between the two event polarities: the
    converter has two identical halves (one per polarity) and the toggle flip-flop is dual-edge.
- **The stage's toggle flip-flop toggles on both clock edges.** Trial (not kept): two l2f rev 5 per stage,
  one per polarity, ANDed into a pulse at each event (the l2f's slow fall makes the overlap) clocking the
  rev 2 TFF. At tt the pulse came only at rising events; at ss_m20 the AND never rose above 0.37 V; at ff_85
  the pulse came 117 ps (rise) and 174 ps (fall) after the event with widths 342 / 202 ps. The rev 5 l2f's
  falling edge is not a timing edge, so a converter with two matched halves is needed.
- **The DLL.** The fine detector compares tap 16 with the reference (tap 0) on rising edges: 16 tauC = 4T is
  two half-rate periods. The false fine lock points are 16 tauC = 2T and 6T (tauC = 160 and 480 ps); 3T and
  5T are not lock points at all (tap 16's rising edge would face the reference's falling edge). Coarse
  detector: tap 4 against the reference's falling edge (4 tauC = T), unique between 0 and 640 ps per element.
  A rising-edge detector decides once per 2T, half as often as before: the pump per decision is re-sized for
  the 200-period lock row.
- **Full-rate clocks for the skew flip-flops, pointer and registers** (rising edge once per T) come from two
  taps two elements apart: tap k and tap k+2 are T/2 apart, so XOR(tap k, tap k+2) is a 50 % full-rate clock
  rising at tap k's events and falling at tap k+2's. Their timing sets setup and hold only, not edge times.
- **Current.** The chain cells carry DC current (CML), unchanged. Full-swing logic on the clock toggles half
  as often. The divider is two latch cells.
