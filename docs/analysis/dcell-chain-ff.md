# Why the dcell chain fails at 781 MHz at ff_85 (issue 3, branch i3-cells)

Diagnosis of the tb_dcell_chain result in docs/analysis/dcell-wire-load.md. The schematic chain holds
about 308 ps per element at ff_85 and fails above that. The extracted chain fails at every ff_85 point,
and at tt above about 347 ps. Every number here was measured on this machine: ngspice 45, sky130A, 1.4 V,
and **schematic level only**, with 3.2 fF per output, as in the benches. The extracted view was not re-run
here. Only one ngspice process ran at a time.

The scripts are in `docs/analysis/dcell-chain-ff/`. They are diagnostic only, not drivers, and not in
DRIVERS. `trial_chain.py` builds the tb_dcell_chain topology (2 drivers, 16 elements, 2 loads, 781.25 MHz,
3.2 fF per output) around a cell with parametrised sizes. It uses the dcell_bias replica with its widths
scaled to the trial cell. `PW=10` adds 10 ps to the input's high time. `duty_growth.py` adds up the
per-element (fall − rise) delays, which gives the high-time change at every tap. `cell_gain.sh` measures the
DC and AC differential gain of one cell (one dcell plus 3.2 fF as load). The trial cell matches the real
cell: 319 ps at ff_85 with Vctl 0.96 V, against 320 ps at 0.936 V in the 3 ns tune bench.

## 1. Per-stage gain below 1? No

Small-signal differential gain of one cell, at the tune bench's 320 ps Vctl:

| corner | Vctl (V) | DC gain A0 | gain at 781 MHz | f−3dB | A0 / A(781 MHz) | max differential output (V) |
|---|---|---|---|---|---|---|
| tt | 0.734 | 3.12 | 1.84 | 561 MHz | 1.69 | 0.63 |
| ss_m20 | 0.539 | 4.33 | 2.15 | 427 MHz | 2.01 | 0.81 |
| ff_85 | 0.936 | 1.74 | 1.27 | 843 MHz | 1.37 | 0.43 |
| ff_85 | 0.86 | 1.64 | 1.31 | 1.05 GHz | 1.25 | 0.51 |
| ff_85 | 1.00 | 1.80 | 1.19 | 683 MHz | 1.52 | 0.37 |

At 781 MHz the gain is above 1 at every corner: 1.6 per element at ff_85. The amplitude is not what dies.
With no injected error, the ff_85 chain at Vctl 0.96 V (about 318 ps per element) keeps 0.30 V
single-ended at tap 1 and 0.29 V at tap 16.

## 2. What kills the chain: duty-cycle (odd-symmetry) instability

A differential chain driven by a 50 % clock has an odd-symmetric steady state: each half period is the
mirror image of the other. At ff_85 this state is unstable. Any duty error grows by a factor g per element,
until one tap's differential signal no longer crosses zero. After that the chain counts as "dead", and the
tap swings measured late in the chain collapse.

The input error can be tiny. With PW = 0 (only numerical asymmetry) at ff_85, Vctl 0.96 V, the high-time
error was −0.9 ps at tap 8, −2.0 ps at tap 12 and −6.9 ps at tap 16. With PW = 10 ps:

| corner | Vctl (V) | tau per element (ps) | high-time change at taps 1 / 4 / 8 / 12 / 16 (ps) | g per element | I per cell (uA) |
|---|---|---|---|---|---|
| ss_m20 | 0.43 (clamp) | 230 | 0.1 / 0.4 / 0.8 / 1.1 / 1.6 | < 1 | 64 |
| ss_m20 | 0.539 | 310 | 0.7 / 2.8 / 6.4 / 11.4 / 17.8 | 1.09 | 37 |
| tt | 0.734 | 307 | 1.4 / 5.9 / 15.4 / 31.3 / 57 | 1.14 | 29 |
| tt, 85 C | 0.76 / 0.80 | 275 / 301 | … / 4.5 / 11.4 / 21.5 / 37 ; … / 8.5 / 24.6 / 55 / 116 | 1.10 / 1.17 | 34 / 28 |
| ff, 27 C | 0.92 | 355 | 4.5 / 36 / 193 / dead at 10 | 1.46 | 16 |
| ff_85 | 0.86 | 254 | 0.8 / 4.3 / 11.0 / 20.9 / 35.5 | 1.10 | 32 |
| ff_85 | 0.88 | 265 | 1.0 / 5.7 / 15.2 / 30.7 / 56 | 1.13 | 29 |
| ff_85 | 0.90 | 276 | 1.2 / 7.7 / 22.1 / 48.8 / 101 | 1.17 | 26 |
| ff_85 | 0.96 | 312-318 | 3.4 / 23.3 / 108 / dead at 12 | 1.40 | 19 |

(I per cell: the supply current of the whole bench, including the bias, divided by 36 cells.)

g rises steeply with tau at a given corner and is largest in the ff process; 85 C makes it worse. This
matches the extracted results: extracted cells are slower at the same Vctl. At ff_85 no extracted point
works. At tt the extracted chain dies near 347 ps, where g reaches about 1.2-1.3. A g > 1 over 16 elements
multiplies the error by 1.1^16 = 4.6, 1.14^16 = 8 and 1.4^16 = 220. So even at tt and ss_m20 a mismatch
offset or an unequal load (the l2f load the core helper found) comes out 3-8 times larger at tap 16. At
ff_85 it kills the chain.

Linear picture: for a small error, the chain is a cascade of linearised cells. The duty error is a DC
differential component, amplified by A0 per cell, while the clock amplitude is amplified by A(781 MHz)
and held by compression. So in the unsaturated regime the relative duty error grows by about
A0 / A(f) = sqrt(1 + (f/f3)²) per cell. When the cells clip hard (tt, ss), the incremental gain is near
zero for most of the period, and g falls towards 1 or below. The ff_85 cell at 320 ps clips least (0.30 V
reached against a 0.43 V limit, 70 %; tt reaches 90 %, ss 96 %).

But gain alone does not fix it. A trial cell with tt-like gain at ff_85 still gives g = 1.27 at 310 ps:
pair 1.6 um, loads 0.8 um, tail 3.6 um, Vctl 0.76 V, A0 3.30, A(781 MHz) 2.00, f3 584 MHz, 0.46 V swing.
So the small-signal numbers explain the trend but do not predict g. I did not find a cell-level quantity
that sets g better than "tau at this corner".

## 3. Sizing trials at ff_85 (trial cell, schematic, PW = 10 ps)

| trial (pair / diode load / Vctl load / tail, um; extra) | Vctl (V) | tau (ps) | swing tap 1 (V) | g | I per cell (uA) |
|---|---|---|---|---|---|
| present cell 0.6 / 1.6 / 1.6 / 2.4 | 0.96 | 315 | 0.30 | 1.40 | 19 |
| pair 1.0 | 0.94 | 313 | 0.34 | 1.30 | 21 |
| pair 1.2 | 0.93 | 314 | 0.35 | 1.29 | 22 |
| loads 1.2 / 1.2 | 0.90 ; 0.92 | 298 ; 311 | 0.37 ; 0.34 | 1.24 ; 1.36 | 20 ; 18 |
| tail 3.6 | 0.96 | 315 | 0.30 | 1.42 | 19 |
| loads 0.8 / 0.8, tail 3.6 | 0.80 ; 0.84 | 286 ; 303 | 0.45 ; 0.40 | 1.15 ; 1.24 | 21 ; 18 |
| pair 1.6, loads 0.8 / 0.8, tail 3.6 | 0.72 ; 0.76 | 295 ; 310 | 0.51 ; 0.46 | 1.19 ; 1.27 | 29 ; 25 |
| diode 0.8, Vctl load 1.6 | 0.96 | 321 | 0.28 | 1.44 (dead at tap 11) | 15 |
| diode 0.8, Vctl load 2.0 | 0.93 | 283 | 0.33 | 1.22 | 20 |
| cross-coupled pfet 0.42 per side | 0.90 ; 0.92 | 310 ; 324 | 0.37 ; 0.34 | 1.40 ; 1.42 | 27 ; 24 |
| cross-coupled pfet 0.8 per side | 0.88 | 325 | 0.38 | 1.39 | 30 |
| linear load 30 kOhm per output (ideal R, trial) | 0.96 ; 1.00 | 211 ; 225 | 0.34 ; 0.30 | 1.13 ; 1.18 | 34 ; 28 |
| split tail (two 1.2 um) + 15 fF between the sources (ideal C, trial) | 0.96 ; 1.02 ; 1.10 | 143 ; 212 ; dead | 0.28 ; 0.20 ; 0.08 | < 1 (10 ps in, −1.8 ps at tap 8) ; bounded to tap 8, then −218 ps at tap 16 ; dead at tap 9 | 19 ; 13 ; 7 |
| same, 25 fF | 0.96 | 211 | 0.30 | about 1 to tap 8, then alternating, −29 ps at tap 16 | 19 |
| same, 15 fF, loads 0.8 / 0.8 (slower) | 0.84 ; 0.90 | 177 ; 222 | 0.39 ; 0.31 | bounded (+2.5 / −3.4 ps at taps 12 / 16) ; bounded to tap 8, −65 ps at tap 16 | 18 ; 13 |
| same at tt 0.70 V / ss_m20 0.50 V | – | 276 / 300 (tap 1) | 0.47 / 0.65 | erratic, alternating; +289 / +124 ps at tap 16 | 15 / 19 |
| same, 40 / 60 / 100 fF | 0.96 | 248 / – / – | 0.30 | sign alternates per element, abs(g) > 1; dead at taps 15 / 12 for 60 / 100 fF | 19 |

Findings:
- No pure re-sizing brings ff_85 at about 320 ps to the tt value (g about 1.14). The best trials get
  1.24-1.27 at 303-310 ps: narrower loads with a bigger tail, or a wider pair. Over 16 elements that is
  still 30-45×.
- The narrow-load trial also runs into the fast end. The ff chain needs tau ≤ about 265-275 ps at the
  present sizing for g ≤ 1.13-1.17. Slowing the whole cell by 320/265 = 1.2 (to move that point to
  320 ps) moves the ss_m20 clamp point from 230 ps (chain; 235 ps tune bench, 249 ps extracted) to about
  280-300 ps, above the 272 ps limit of dcell.tauc_fast. A lower clamp (e.g. 0.30 V) would give ss_m20
  more swing (hand estimate: (1.10 − 0.35)² / (0.97 − 0.35)² = 1.46× the load current, about 0.78× the
  delay). But at 0.43 V the ss_m20 replica is already at its tail limit (low level 0.455 V), so this needs
  a wider tail and replica too. Not tried.
- A cross-coupled (positive-feedback) load fraction makes g worse at equal tau and costs 25-60 % more
  current.
- A linear (resistor) load fraction shrinks the corner spread of the load, but it makes the cell fast:
  at ff_85 it never reaches 320 ps, so the slow end would fail, and it costs current. Not useful as tried.
- Split tail with a source capacitor (a DC-blocking, CTLE-like pair): the idea is that an ideal split
  tail has zero differential DC gain, which would remove the DC (duty) gain. As tried, it changes the cell
  too much. At DC each side carries I/2, so the static low level no longer matches the replica. The delay
  drops to 140-250 ps. From 40 fF on, the duty error alternates in sign per element with |g| > 1: the
  high-pass over-corrects. With 15 fF the duty error is removed at tt and ss_m20 as well. Same Vctl as
  the present cell, PW = 10 ps in: tt 0.734 V gives 167 ps with the error −1.6 ps at tap 1 and 0.0 ps at
  tap 16; ss_m20 0.539 V gives 188 ps with −3.4 ps at tap 1 and −4.7 ps at tap 16. So the DC-blocking
  principle works, but the cell runs at 170-190 ps and needs re-sizing (more node C or narrower loads) to
  reach 320 ps. At ff_85 it has the same small-swing limit: the swing falls to 0.2 V at 212 ps. It needs
  its own replica and a tuned capacitor. When the cell is slowed with 0.8 um loads, it is stable at
  177 ps, but near 300 ps (tt 0.70 V, ss_m20 0.50 V) the error alternates and grows again. So as tried,
  the split tail moves the instability rather than removing it. Not a drop-in fix.

## 4. Proposal (not done, for the next session)

1. Take the duty error out of the chain instead of asking the cell for g < 1. The error grows at every
   corner (g 1.09-1.14 at tt and ss as well), and mismatch offsets seed it. Candidate: a per-element DC
   restore, i.e. a split tail with source capacitance sized so that 0 < g < 1. From the table, that is
   about 15-25 fF of floating capacitance (a MIM cap of about 8-12 um² over the cell), with the replica
   copying one half-tail (replica at I/2). The trials show this only works well below 250 ps per element,
   so the high-pass corner has to scale with the delay (for example C switched or tracking Vctl). It needs a sweep of C at all three corners, plus the
   tune rows (dcell.tauc_slow uses a 3 ns period, where a high-pass cell sags).
2. Or make the ff_85 element faster at the lock point: lock the DLL at a point the ff chain holds
   (≤ 265 ps per element, i.e. more elements per period). This is a system change against the
   320 ps-per-element rows.
3. Keep the ff_85 chain at g ≤ 1.15 by re-sizing: narrower loads (0.8 um) with a wider tail, plus a lower
   start-up clamp so that dcell.tauc_fast at ss_m20 still passes. Estimated g about 1.15 at 286 ps, still
   short of 320 ps. Not sufficient alone.

No trial schematic was committed: none of the trials meets the issue's condition (tuning rows and current
no worse) at 320 ps.
