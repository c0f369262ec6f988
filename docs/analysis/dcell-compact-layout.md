# Compact delay-cell layout and what it does to the dcell rows (issues 3 and 7, session 4)

Every number here was measured on this machine (Magic 8.3, netgen, ngspice 45, sky130A, 1.4 V) with the
command given next to it; work files are in `build/` (not committed). dcell.sch is unchanged: the sizing
study runs on re-sized copies of its netlist (`trial_sizing.py`, this folder).

## 1. The layout: `dcell_c` (gen/dcell/layout_compact.py)

![dcell_c](../../gen/dcell/figures/layout_dcell_c.png)

![16-cell chain tile](../../gen/dcell/figures/layout_dcell_c_chain.png)

`python -m gen.dcell.layout_compact` writes `gen/dcell/layout_compact.tcl` (procs `dcell_c_paint`,
`dcell_c_draw`, `dcell_c_chain16_draw`), draws both cells in Magic, runs full-deck DRC and netgen LVS, and
extracts both with R and C (`rowcell.extract_rc`, which applies `fix_grounded_caps`). 7-10 s wall, no
ngspice. Same devices as dcell.sch (pair 0.6/0.35, loads 1.6/0.35 x 4, tail 2.4/0.35 as 4 fingers of 0.6).

- **Plan.** The cell is mirror-symmetric about its middle: half A (M1, ML1, ML2: input inp, output outn)
  below, half B (M2, ML3, ML4: inn, outp) above, vdd rails (with n-taps) at the top and bottom edges, the
  vss rail (with a p-tap) in the middle. Each half, from its vdd rail inwards: a vbp contact row and the
  met1 vbp line, the p row `vdd | ML2 | drain | ML1 | vdd` (1.6 um fingers), a 0.6 um gap holding the
  output's li1 and one poly contact, the n row `tail | M | drain` (0.6 um), the vbn poly bar, its contact
  and the met1 vbn line, and one tail row `vss | MT | tail | MT | vss` (2 x 0.6 um).
- **The output node.** The p row sits one gate pitch (0.63 um) right of the n row, so that the gate line
  of the diode load ML1 (x = 2.23 um) is also the input gate of the next cell (x = 0.97 + 1.26). A cell's
  output is its two drain columns, about 1 um of li1 in the gap and one poly contact on that shared line.
  Cells abut at a pitch of 1.26 um; the vdd columns of the p row and the vss columns of the tail rows are
  shared with the neighbours.
- **Chain polarity.** Straight abutment joins outn(k) to inp(k+1) and outp(k) to inn(k+1): each cell of a
  chain inverts, an element of two cells does not, and both outputs see the same wiring by the mirror
  symmetry (a test checks the unit is mirror-symmetric). The LVS netlist of the tile says so; a tile
  schematic without the twist fails LVS (tests/test_dcell_compact.py).
- **Rails and bias.** vbp, vbn and vdd run as met1 lines through every cell; each cell joins its two halves
  with three met2 straps (vdd, vbp, vbn), so a lone cell is one circuit for LVS. Taps: n-tap under both vdd
  rails, p-tap under the vss rail, every cell.
- **Area.** Abutment box 1.26 x 10.23 um = **12.89 um2** per cell (the row generator's dcell: 8.0 x 4.05 =
  32.4 um2); the drawing reaches 1.57 um past the box on the right (the skewed p row). 16-cell tile:
  21.73 x 10.23 um = 222.3 um2. **A 16-element clock chain (32 cells): (32 x 1.26 + 1.57) x 10.23 =
  41.89 x 10.23 um = 429 um2 = 0.00043 mm2, 2.1 % of the 0.02 mm2 core** (row generator: 32 x 32.4 =
  1037 um2).

| check | result |
|---|---|
| DRC dcell_c, drc(full), taps included | 0 errors |
| DRC dcell_c_chain16 (16 cells abutted) | 0 errors |
| LVS dcell_c vs dcell.sch (pins and W/L) | match, pin lists equivalent |
| LVS dcell_c_chain16 vs 16 dcell instances | match |
| extraction, cell / tile | 31 R, 58 C / 676 R, 853 C |

**Wiring capacitance per node** (sum of the node's parasitic capacitors after `fix_grounded_caps`; the
plain C extraction gives the same to 1 aF):

| net | fF |
|---|---|
| lone cell: outp, outn / inp, inn / vbn / vbp | 0.659 / 0.184 / 2.11 / 3.67 |
| **chain tile, inner nodes a1..a15, b1..b15** | **0.839 .. 0.857** (target <= 1.0) |
| chain tile, last outputs a16, b16 (no next gate) | 0.666 |
| row-generator dcell (datasheet), output + next input | 3.11 - 3.13 |

Node b8 of the tile: to vdd 0.330 (li1 and poly over the n-well, the vdd columns), vbp 0.153, vss 0.107,
vbn 0.073, the neighbouring nodes b7 and b9 0.057 each, the tail nodes 0.075, a8 0.004. The lone cell's
output plus input (0.659 + 0.184 = 0.843 fF) equals the tile's node, so the cell-level extracted view the
benches use carries the chain's wiring.

## 2. The dcell benches on the extracted compact cell

`python -m gen.dcell.layout --compact --long --period 2.56n --cw 0.85f` (688 s at UE_JOBS=1): the
extracted view is dcell_c (R+C) on the replica bias dcell_bias.sch drawn with dcell_c's fingers (tail
8 x 0.6, loads 2 x 1.6, pair 2 x 0.6 um; see the end of this section for why not the row generator's
extracted replica); the schematic view carries cw = 0.85 fF per output (the compact layout's node wiring)
instead of the benches' 3.2 fF; the 16-element chain runs at the half-rate clock (period 2.56 ns,
docs/analysis/half-rate-clock.md). 50 mV sweeps; mismatch 20 runs at tt. Schematic / extracted:

| figure | tt | ss_m20 | ff_85 | limit |
|---|---|---|---|---|
| Vctl at 320 ps (V) | 0.822 / 0.859 | 0.631 / 0.663 | 1.030 / 1.071 | |
| tauC at the 0.43 V clamp (ps) | 129 / 118 | 172 / 154 | 113 / 104 | <= 272 |
| slow end, last valid point (ps) | 569 / 653 | 581 / 694 | 390 / 414 | >= 368 |
| swing at 320 ps (V) | 0.548 / 0.548 | 0.747 / 0.745 | **0.327 / 0.325** | 0.35 .. 1.0 |
| **current at 320 ps (uA)** | **15.7 / 13.9** | **20.6 / 18.4** | 11.5 / 10.1 | <= 14 |
| gain (ps/V) | 1391 / 1486 | 1521 / 1588 | 1175 / 1269 | 400 .. 2500 |
| +10 mV supply (ps) | -0.12 / -0.18 | -0.42 / -0.64 | -0.04 / -0.07 | <= 1.5 |
| delay sigma, 20 runs (ps) | 10.8 / 9.8 | | | <= 13.5 |
| chain at 2.56 ns: clamp / 320 / 368 point (ps) | 130, 321, 368 / 119, 320, 369 | 172, 321, 368 / 155, 319, 368 | dies, 320, 367 / dies, 319, 366 | |

With the row-generator layout (datasheet, cw 3.2 fF) the current was 27.3 / 36.3 / 20.7 uA (schematic)
and 30.0 / 41.6 / 22.3 uA (extracted). The compact wiring cuts it by 42-56 %, not to 14 uA: at today's
sizing the devices, not the wiring, now hold most of the node capacitance (section 3). And with less
capacitance the 320 ps point at ff_85 moves up to a swing of 0.325 V, below the 0.35 V row.

The half-rate chain holds the clamp, 320 ps and 368 ps points at tt and ss_m20 in both views without
decay (tap 16 delay within 2 ps of tap 1, tap 16 swing equal to tap 1). At ff_85 it holds the 320 and
368 ps points; at the 0.43 V clamp the replica is out of range and the chain dies (tap 16 swing 0.07-0.24
V against 0.42-0.48 V at tap 1), as before.

**Why not the row generator's replica.** The first run of this driver (before it took the finger-matched
replica, 643 s) used the extracted dcell_bias of gen/dcell/layout.tcl. tt and ss_m20 tracked (Vctl 0.872 /
0.662 V, 14.6 / 18.2 uA, swing 0.572 / 0.741 V, sigma 10.9 ps), but at ff_85 no sweep point was valid:
the cell's low level sat 50-80 mV below Vctl (Vctl 1.08 V: swing 0.399 V instead of 0.32 V), outside
the benches' 50 mV window. The replica and the cell were drawn with different finger widths (extracted
dcell_bias: tail 5 x 0.96 um, loads 4 x 0.8 um; dcell_c: tail 4 x 0.6 um, loads 1 x 1.6 um) and the
sky130 models are binned by W, so the 2:1 current ratio the replica relies on did not hold. On the
replica with dcell_c's fingers the same extracted cell tracks at every corner (table above; the same
figures as `trial_sizing.py X0 0.6 1.6 2.4 --fingers --cell build/genlayout/dcell_c_pex/dcell_c_pex.spice`,
428 s). The row-generator layout has the same defect in a smaller way (its dcell's tail fingers are
0.8 um against the replica's 0.96 um): **a cell and its replica must be drawn with one finger width per
device type.**

## 3. Hand analysis: what sizing meets 14 uA with the compact layout

At the 320 ps point the cell's current is I = k C swing / tau (tau = 160 ps per cell), C the whole output
node (devices and wiring). Fitting today's sizing at cw = 3.2 and 0.85 fF (both schematic: 0.85 fF
measured above, 3.2 fF from gen/dcell/datasheet.md, the CI run on main, not re-run here): I / swing = 42.9 / 43.3 / 49.1 uA/V at 3.2 fF and 28.6 / 27.6 / 35.2 uA/V at
0.85 fF, i.e. 6.1 / 6.7 / 5.9 uA/V per fF of node capacitance (tt / ss_m20 / ff_85), and the devices
contribute the equivalent of 3.8 / 3.3 / 5.1 fF. So at ss_m20, where the swing must be about 0.75-0.8 V
(the lvt pfet loads' threshold at -20 C), 14 uA allows C ~ 14 / (6.7 x 0.78) = 2.7 fF per node: with
0.85 fF of wiring, the devices must come down from ~3.3 to ~1.8 fF, i.e. about half the present widths.

Other rows bound the scaling from the other side:
- **swing at ff_85 >= 0.35 V.** At ff_85 the 320 ps point sits where the loads are just above threshold;
  with less node capacitance it moves to a higher Vctl and the swing falls (0.422 V at 3.2 fF, 0.327 V at
  0.85 fF). Narrower loads against the fixed part of C (wiring, next input) raise it again.
- **delay sigma <= 13.5 ps** (Pelgrom: sigma grows as 1/sqrt(W L) of the pair and loads).
- tauc_fast at ss_m20 (clamp) grows as the loads narrow against the fixed C, but has room (172 -> 272 ps).

Schematic view: re-sized copies of dcell.sch (`trial_sizing.py NAME WP WL WT --cw 0.85f --per 2.56n`:
50 mV sweeps, the chain at 2.56 ns, 20-run mismatch at tt), replica 2x the cell as single devices as in
dcell_bias.sch, cw = 0.85 fF (the compact layout's wiring at today's sizing; conservative for narrower
devices, whose layout has less):

| sizing WP / WL / WT (um) | current tt / ss_m20 / ff_85 (uA) | swing (V) | clamp tauC at ss_m20 (ps) | slow end (ps) | gain (ps/V) | +10 mV at ss_m20 (ps) | sigma tt (ps) | wall |
|---|---|---|---|---|---|---|---|---|
| 0.6 / 1.6 / 2.4 (today) | 15.7 / **20.6** / 11.5 | 0.548 / 0.747 / **0.327** | 172 | 569 / 581 / 390 | 1391 / 1521 / 1175 | -0.42 | 10.8 | (section 2) |
| T1 0.42 / 1.0 / 1.5 | 11.8 / **16.1** / 8.2 | 0.577 / 0.790 / **0.338** | 201 | 608 / 670 / 390 | 1241 / 1238 / 1084 | -0.75 | 11.8 | 270 s |
| T2 0.42 / 0.8 / 1.2 | 10.6 / **14.4** / 7.5 | 0.587 / 0.800 / 0.351 | 218 | 500 / 545 / 412 | 1187 / 1176 / 1032 | -0.75 | 12.3 | 290 s |
| **T3 0.42 / 0.6 / 0.9** | **9.8 / 13.4 / 6.9** | 0.620 / 0.839 / 0.380 | 249 | 565 / 641 / 446 | 1069 / 1011 / 957 | -1.02 | 12.2 | 240 s |
| limit | <= 14 | 0.35 .. 1.0 | <= 272 | >= 368 | 400 .. 2500 | <= 1.5 | <= 13.5 | |

Extracted view: the same sizings drawn by `python -m gen.dcell.layout_compact --sizes WP WL WT` (DRC 0,
LVS match against the re-sized netlist, R+C), run on the schematic replica with the cell's fingers
(`trial_sizing.py NAME WP WL WT --fingers --cell build/genlayout/dcell_c_<sizes>/dcell_c_pex/dcell_c_pex.spice`):

| sizing | cell (um x um) | wiring per chain node (fF) | current tt / ss_m20 / ff_85 (uA) | swing (V) | clamp at ss_m20 (ps) | slow end (ps) | gain (ps/V) | +10 mV at ss_m20 (ps) | sigma tt (ps) |
|---|---|---|---|---|---|---|---|---|---|
| X0 0.6 / 1.6 / 2.4 (section 2) | 1.26 x 10.23 | 0.84 - 0.86 | 13.9 / **18.4** / 10.1 | 0.548 / 0.745 / **0.325** | 154 | 653 / 694 / 414 | 1486 / 1588 / 1269 | -0.64 | 9.8 |
| T2x 0.42 / 0.8 / 1.2 | 1.26 x 8.27 | 0.67 - 0.68 | 8.8 / 12.0 / 6.1 | 0.577 / 0.789 / **0.337** | 188 | 626 / 711 / 421 | 1324 / 1309 / 1161 | -0.88 | 11.5 |
| **T3x 0.42 / 0.6 / 0.9** | 1.26 x 7.57 | 0.63 - 0.64 | **8.1 / 11.2 / 5.6** | 0.608 / 0.826 / 0.363 | 213 | 697 / 682 / 452 | 1211 / 1148 / 1083 | -1.16 | 11.3 |

The 16-element chain at 2.56 ns holds the clamp, 320 ps and 368 ps points at every corner for T1-T3 and
T2x, T3x (tap 16 delay within 2 ps and swing within 0.025 V of tap 1), except T1 at ff_85 at the clamp.
With the narrower loads the replica reaches the clamp at ff_85 too: the chain at Vctl = 0.43 V lives
(T3: 130 ps, swing 0.77 V at taps 1 and 16), where today's cell dies.

**Answer: pair 0.42/0.35, loads 0.6/0.35 (all four), tail 0.9/0.35** (replica 0.84 / 1.2 / 1.8) meets
dcell.current at every corner in both views (schematic with 0.85 fF: 9.8 / 13.4 / 6.9 uA; the compact
layout of that sizing, extracted: 8.1 / 11.2 / 5.6 uA) and keeps every other dcell row, with these margins
and costs:

- **Why narrower loads cut the current although the swing grows.** I / swing at ss_m20 falls 27.6 -> 20.4
  -> 18.0 -> 16.0 uA/V from today to T3: the loads' gate and drain capacitance shrinks with their width,
  while the wiring and the next cell's input gate stay. Against that fixed part the loads are weaker, so
  the 320 ps point moves to a larger swing (ss_m20 0.75 -> 0.84 V, ff_85 0.33 -> 0.38 V), which is what
  brings dcell.swing at ff_85 back above 0.35 V.
- **tauc_fast at ss_m20** (the clamp) is the row that stops the scaling: 172 -> 249 ps (limit 272, 23 ps
  left in the schematic, 59 ps extracted). Loads narrower than 0.6 um would cross it.
- **dcell.current at ss_m20**: 13.4 uA schematic (0.6 uA left with 0.85 fF; 12.1 uA with the T3 layout's own 0.65 fF, run T3c65 below), 11.2 uA extracted.
- **dcell.swing**: 0.62 / 0.84 / 0.38 V (schematic), 0.61 / 0.83 / 0.36 V (extracted): ff_85 has 13-30 mV.
- **dcell.delay_sigma**: 12.2 ps schematic, 11.3 ps extracted at 20 runs (limit 13.5; today 10.8 at the
  same wiring, 8.4 in the datasheet at 3.2 fF): the smaller loads cost about 1.4 ps. 40 runs (T3c65): 12.2 ps.
- **dcell.supply_sens**: up to -1.02 ps schematic and -1.16 ps extracted at ss_m20 (limit 1.5; the row
  generator's extracted cell was at 1.56).
- **tauc_slow and gain**: slow end >= 446 ps, gain 957-1211 ps/V: no concern.
- **Vctl at 320 ps** moves to 0.745 / 0.527 / 0.984 V (schematic; datasheet today 0.734 / 0.539 / 0.936 at
  3.2 fF): the DLL's lock voltage at tt stays near 0.75 V.
- **Area**: 9.54 um2 per cell (1.26 x 7.57 um); a 16-element clock chain (32 cells) 41.89 x 7.57 um =
  317 um2.
- **What the table would read** after adopting T3 with the benches' cw at the T3 layout's 0.65 fF
  (`trial_sizing.py T3c65 0.42 0.6 0.9 --cw 0.65f --per 2.56n --mc 40`, 290 s): current 8.8 / 12.1 / 6.2 uA,
  swing 0.602 / 0.821 / 0.362 V, clamp tauC 155 / 234 / 124 ps, slow end 529 / 599 / 421 ps, gain
  1126 / 1087 / 1003 ps/V, +10 mV supply -0.20 / -0.88 / -0.08 ps, sigma 12.2 ps (40 runs), the 2.56 ns
  chain valid at the clamp, 320 and 368 ps points at every corner. Every dcell row passes.
- **Power**: 32 clock cells at 11.2-13.4 uA (ss_m20) draw 0.36-0.43 mA, against 0.59-0.66 mA for
  today's sizing in the compact layout (X0 extracted, schematic at 0.85 fF) and 1.16-1.33 mA in the
  datasheet (row-generator layout).

## 4. What is left, and for the lead

- **Not done here (by the brief): dcell.sch is not re-sized.** Adopting T3 means, together: dcell.sch
  widths 0.42 / 0.6 / 0.9; dcell_bias.sch replica 0.84 / 1.2 / 1.8; the benches' cw 3.2f -> the compact
  layout's wiring (0.65f at T3: tb_dcell_tune, tb_dcell_psrr, tb_dcell_mc, tb_dcell_chain and the
  benches of blocks that carry the dcell's cw); the compact layout's default Plan set to the new widths
  (`--sizes 0.42 0.6 0.9` draws it DRC/LVS clean today); the XOR, which shares the cell's loads and tail
  (gen/xor, another branch's) re-sized and re-measured with the data-chain rows (taux ranges, trim); and
  open_failures' three dcell.current entries removed once the table measures them passing.
- **The replica needs the cell's fingers.** The row generator's dcell_bias has tail fingers of 0.96 um
  and load fingers of 0.8 um; dcell_c has 0.6 and 1.6 (0.45 and 0.6 at T3). A replica drawn with
  dcell_c's fingers (a compact `dcell_c_bias`) is not drawn: gen.dcell.layout --compact and
  trial_sizing.py --fingers run the extracted cell on the schematic replica with those fingers.
- **Core integration (issue 7).** dcell_c is 10.23 um tall (7.57 um at T3), not the 4.05 um row: the clock
  chain becomes a block of its own, abutted cells in one strip. Its outputs are li1 and poly only; a tap to
  a converter (l2f) needs an mcon and a met1/met2 stub on the gap li1 of that node. The half-rate scheme
  wants equal loads on tap_p and tap_n: the cell is mirror-symmetric (a and b nodes equal to 1 aF
  extracted), so a tap must be drawn on both halves alike. The vbp/vbn met1 lines and the met2 straps are
  the cell's bias ports; abutted strips share them.
- **Measurement limits.** Sigma is from 20 mismatch runs (about +-16 % on sigma), the extracted views
  use the schematic replica with matched fingers, and the chain was run at the half-rate period only
  (2.56 ns).

**CI.** `python -m gen.dcell.layout_compact` (DRC, LVS, R+C extraction of the cell and the 16-cell tile,
both PNGs): 7-10 s wall, Magic and netgen only, no ngspice; not added to the Makefile's DRIVERS.
`tests/test_dcell_compact.py` (geometry, LVS of a 3-cell tile, two planted faults, a re-sized variant):
about 12 s. `python -m gen.dcell.layout --compact --long --period 2.56n --cw 0.85f`: 688 s at UE_JOBS=1;
without --long (50 mV sweeps, the chain at the 320 ps point only, no mismatch; same figures as the long run
at the 320 ps point; measured with the row replica): 399 s. Neither is for CI. Each trial_sizing.py run: 240-430 s.
