# 16x16 6T SRAM: bitcell, sense and read-timing hand analysis (use case 2)

Status: exploration feeding the first-milestone spec table. All figures below come from the benches
and script named here, run on 2026-12-16 (ngspice 45, sky130A combined library, 1.4 V). The area and the
timing budget are hand arithmetic. Nothing here has been drawn in Magic yet.

## Commands

```
cd /work/main
UE_JOBS=6 PYTHONPATH=/work/main /tmp/venvtest/bin/python analysis/explore_bitcell.py   # ~6 min on 6 jobs
# -> build/analysis/bitcell.json (every figure below), table on stdout
```

Files: `analysis/bitcell.spice` (half-cell and full-cell subckts with regular, lvt and hvt pull-up
versions), `analysis/tb_bitcell_snm.spice` (read and hold SNM), `analysis/tb_bitcell_wm.spice` (write
margin), `analysis/tb_bitcell_read.spice` (read current, bitline device capacitance, leakage),
`analysis/tb_sa_pair.spice` (sense-pair Vth mismatch), `analysis/tb_fo4.spice` (FO4), and
`analysis/explore_bitcell.py`. The benches take the sizing from runner `Job(params=...)`. They set no
`.param` of their own, because a later `.param` would override the runner's. The script makes lvt and
hvt copies of a bench under `build/analysis/benches/`.

## A constraint the brief's example sizings miss

Under logic rules, no transistor can be narrower than **0.42 um**: `diff/tap.2` "Transistor width < 0.42"
applies to regular fets, and 0.14/0.36 are allowed only for the kit's SRAM device types. The ngspice
model bins agree: nshort, pshort, phighvt and plowvt all start at W = 0.42. pfet_01v8_lvt also needs
**L >= 0.35** (`poly.1b`, and its bins start at 0.35). So PG 0.21 or 0.14 is neither legal nor modelled.
To set the ratios, every device is 0.42 wide and the pass gate gets a longer L.

## Definitions

- **Read SNM**: word line and both bitlines at vdd. The loop is broken into two half-cells, which are
  separate instances, so mismatch hits every device. Seevinck's rotated-coordinate method: a DC sweep of
  u, with a B-source on each half forcing x - y = sqrt(2)·u and v = (x + y)/sqrt(2). Square side =
  max|v1 - v2|/sqrt(2) per lobe, and SNM = the smaller lobe. Checked against a brute-force
  largest-square search on the butterfly: 341.1 mV vs 341.1 mV (sizing A, tt), and 246.2 vs 246.2 mV.
- **Hold SNM**: the same with the word line at 0.
- **Write margin**: word line at vdd, one bitline held at vdd, the other lowered. WM = the bitline
  voltage at which q and qb cross. Both directions are measured on the same cell in one quasi-static
  transient (1.4 V in 200 ns), and WM = the smaller of the two.
- **MC**: the runner's 40-run fixed-seed mismatch Monte Carlo (`ss_mm`), split into 4 chunks with
  `split_mc`. The "guard" figure is min over ss_m20 and ss_85 of min(worst run, mean - 3 sigma). A
  second full run gave identical numbers.

## Measured table (mV; nominal corners, then MC at ss)

| sizing (W/L um) | PU | area um2 | read SNM tt/ss_m20/ss_85/ff_85 | WM tt/ss_m20/ss_85/ff_85 | MC read SNM ss_m20: mean, sd, min, m-3s | MC WM ss_m20: mean, sd, min, m-3s | guard SNM / WM |
|---|---|---|---|---|---|---|---|
| A PD .84/.15 PG .42/.15 PU .42/.15 | rvt | 4.20 | 341/355/360/314 | 409/358/349/450 | 333, 22.3, 272, 266 | 346, 45.9, 265, 208 | 266 / **196 FAIL** |
| B PD .64/.15 PG .42/.18 PU .42/.15 | rvt | 3.83 | 333/339/355/306 | 408/371/335/444 | 315, 21.4, 261, 251 | 362, 36.7, 299, 252 | 251 / **213 FAIL** |
| C PD .55/.15 PG .42/.25 PU .42/.15 | rvt | 3.73 | 310/308/318/289 | 458/450/432/458 | 282, 20.9, 223, 219 | 443, 27.8, 394, 359 | 219 / 338 |
| D PD .42/.15 PG .42/.30 PU .42/.15 | rvt | 3.67 | 308/297/309/303 | 450/456/428/428 | 264, 26.7, 180, 184 | 449, 26.3, 403, 370 | 180 / 336 |
| **E PD .42/.15 PG .42/.25 PU .42/.15** | rvt | **3.48** | 294/287/294/285 | 472/472/457/462 | 252, 27.3, 169, 171 | 465, 29.7, 410, 376 | **168 / 357** |
| C with PU lvt .42/.35 | lvt | 4.43 | 329/347/329/286 | 432/410/426/461 | 329, 16.6, 276, 279 | 398, 21.4, 358, 333 | 256 / 333 |
| C with PU hvt .42/.15 | hvt | 3.73 | 289/279/287/276 | 504/494/496/509 | 261, 14.3, 227, 218 | 485, 22.1, 430, 418 | 218 / 418 |

For E at ss_85: MC read SNM mean 257, sd 28.6, min 168, m-3s 171; WM mean 449, sd 30.6, min 391,
m-3s 357. Hold SNM for E: nominal 608/629/605/558 mV (tt/ss_m20/ss_85/ff_85), MC m-3s 542 (ss_m20) and
519 (ss_85). Mismatch takes the smaller lobe, so the MC mean read SNM sits about 35 mV below the
nominal value.

At 1.4 V, write margin is the binding constraint, not read SNM. Wide pull-downs (A, B) fail WM at
mean - 3 sigma: a strong pull-down holding q = 0 at the driven side makes the other node hard to pull
down. A longer PG fixes write margin and still leaves read SNM well above 120 mV.

## Choice of pull-up

The regular pfet_01v8 (|Vth| ~0.98 V at ss_m20, from tb_sa_pair) is weak at 1.4 V, and that helps
writing. It meets both limits with margin at minimum size.

- **lvt:** read SNM +37 mV (guard), WM -5 mV, hold SNM -40 mV. Because `poly.1b` forces L >= 0.35,
  the cell grows to 1.14 um tall (+19 % area). Not worth it.
- **hvt:** WM +80 mV and a smaller sigma, with about the same read SNM. Hold SNM falls about 30 mV, and
  it adds an HVT implant layer whose rules were not checked here. Keep it as the fallback if the drawn
  cell loses write margin.

**Recommendation: E with a regular pull-up: PD 0.42/0.15, PG 0.42/0.25, PU 0.42/0.15.**

- Guard read SNM 168 mV (limit 120, +40 %).
- Guard WM 357 mV (limit 250, +43 %).
- Smallest estimated area of the sizings tried.

These are the defaults in `analysis/bitcell.spice`.

Use case 3 risk ("a shortened bitcell pull-down must drop read SNM below its limit"): at 1.4 V, read
SNM hardly depends on the pull-down. I checked E with the PD lengthened to 0.25/0.35/0.50 (ad hoc
runs, not in the script). Nominal read SNM was 284/265/246 mV at ss_m20 and 279/259/267 mV at tt, and
W cannot go below 0.42. A legal PD-only fault will not trip a 120 mV limit. The planted fault needs a
different definition, for example a PG widened or shortened, or a PD with grossly long L, and must be
checked against the bench.

## Logic-rule area estimate (arithmetic only, not drawn)

The floorplan is a thin, point-symmetric cell:

- Poly runs horizontally and diffusions vertically, in four columns: n | p | p | n.
- Two word-line poly segments (the PG of the left column at the bottom, the PG of the right column at
  the top) are contacted at the cell's x edges and strapped by a horizontal met2 word line.
- BL, BLB, VDD and VSS run vertically in met1. Five tracks at the 0.28 pitch (`met1.1` + `met1.2`) need
  1.4 um and fit easily.
- The q/qb straps are li1 rows.
- Each cross-coupled gate poly runs straight through its PD and PU and ends in a poly contact in the
  opposite N-P gap.
- Well taps go in strap columns at macro level, not in the cell.

Rule values come from the drc section of `sky130A.tech`, in um.

**x stack, left to right, for E (W_n = max(W_pd, W_pg) = 0.42, W_pu = 0.42):**

| item | rule | um |
|---|---|---|
| half of the WL poly-contact column shared with the x-mirror | (`licon.14` 0.19 + `licon.1` 0.17 + `licon.14` 0.19)/2 | 0.275 |
| n-diffusion (PD/PG) | `diff/tap.2` 0.42 | 0.42 |
| N-P gap = max of three terms below | | 0.565 |
| ... well | `diff/tap.9` 0.34 + `diff/tap.8` 0.18 | 0.52 |
| ... WL endcap, spacing, cross-couple poly riser, poly to diff | `poly.8` 0.13 + `poly.2` 0.21 + `poly.1a` 0.15 + `poly.4` 0.075 | 0.565 |
| ... poly contact between diffusions | `licon.14` 0.19 + `licon.1` 0.17 + `licon.14` 0.19 | 0.55 |
| p-diffusion (PU) | `diff/tap.2` 0.42 | 0.42 |
| p-p spacing (middle) | `diff/tap.3` 0.27 | 0.27 |
| mirror: 0.42 + 0.565 + 0.42 + 0.275 | | 1.68 |
| **width** | 2·(0.275 + 0.42 + 0.565 + 0.42) + 0.27 | **3.63** |

**y stack, n column** (VSS contact shared at top, PD gate, q contact, PG gate, BL contact shared at
bottom):

| item | rule | um |
|---|---|---|
| half shared contact + contact to gate | `licon.1`/2 0.085 + `licon.11` 0.055 | 0.14 |
| PD gate | L_pd | 0.15 |
| contact between gates | `licon.11` 0.055 + `licon.1` 0.17 + `licon.11` 0.055 | 0.28 |
| PG gate | L_pg | 0.25 |
| half shared contact | 0.055 + 0.085 | 0.14 |
| total | | **0.96** |

**y stack, p column:**

| item | rule | um |
|---|---|---|
| half shared VDD contact + contact to gate | | 0.14 |
| PU gate | L_pu | 0.15 |
| contact to gate | `licon.11` | 0.055 |
| q contact | `licon.1` | 0.17 |
| diffusion past contact | `licon.5c` | 0.06 |
| diffusion to the other gate's poly | `poly.4` | 0.075 |
| that poly | `poly.1a` | 0.15 |
| to edge, at the same height as the opposite PD gate | | 0.14 |
| total | | 0.94 |

Diffusion past the gate is 0.055 + 0.17 + 0.06 = 0.285, which meets `poly.7` (0.25).

**Cell: 3.63 x 0.96 = 3.48 um2** (limit 6 um2). The formula is `cell_area()` in the script and gives
the area of every sizing in the table.

**16x16 array core: 58.1 x 15.4 um = 891 um2**, which leaves about 5100 um2 of the 6000 um2 macro
budget for the decoder, precharge, write drivers, sense amplifiers and taps.

Not checked by this arithmetic:

- nsdm/psdm implant edges.
- `li.5` and `met1.5` one-direction enclosures.
- `licon.9` (poly contact to P-diffusion, with psdm).
- `li.6` and `met1.6` minimum area of the small li and met1 pads.

Expect the drawn cell to come out 0-15 % larger, about 3.5-4.0 um2.

## Sense amplifier and read timing (pick E)

**Read current** (`tb_bitcell_read`, cell at q = 0, WL = BL = BLB = vdd), in uA:

- tt 50.5, ss_m20 41.8, ss_85 36.0, ff_85 58.5.
- MC at ss_m20: mean 41.2, sd 3.65, mean - 3 sigma **30.2** (used for timing).

**Bitline capacitance** = 16 cells' devices + wire + periphery:

- **Devices:** PG drain junction and overlap, from a 1 MHz AC current into a bitline with 16
  unselected cells at vdd. The bench gives every S/D an unshared contacted area W·0.29 and perimeter
  2(W + 0.29), which is pessimistic because the real BL contact is shared by two cells. Result: 4.66 fF
  tt, 5.02 ss_m20, 5.07 ss_85, 4.25 ff_85.
- **Wire:** 16 x 0.96 um = 15.4 um of 0.14 um met1 at 0.24 fF/um = 3.84 fF. The 0.24 fF/um is from the
  sky130A.tech extract values: area 25.78 aF/um2, fringe 40.57 aF/um per edge, sidewall 44 aF/um at 0.25
  scaled to 0.14 spacing on both sides. Used as 0.25 fF/um.
- **Periphery:** precharge and equaliser drains, SA input and write driver, estimated at 3 fF
  (assumed, not measured).
- **Total C_BL:** tt 11.5, ss_m20 11.9, ss_85 11.9, ff_85 11.1 fF.
- **Leakage** of 16 unselected cells holding the opposite value: at most 209 pA (ff_85), i.e. 0.02 mV
  droop per ns. Negligible.

**Sense-pair mismatch** (`tb_sa_pair`, 40-run MC, each device at |Vgs| = |Vds| = vdd/2):

| pair | corners | sigma(dVth) | A_VT |
|---|---|---|---|
| nfet_01v8 W = 1, L = 0.3 | tt and ss_m20 | 16.8 mV | 9.2 mV·um |
| pfet_01v8 W = 1, L = 0.3 | tt and ss_m20 | 12.5 mV | 6.8 mV·um |

- With gm weighting the pfets hardly count: gm_p/gm_n is 0.003-0.014, because the pfet is sub-threshold
  at vdd/2 (|Vth| ~0.98 V at ss_m20). They do matter during regeneration, so the budget uses the bound
  sigma_os = sqrt(16.8² + 12.5²) = **20.9 mV**.
- Required swing = 3 sigma + 30 mV (allowance for precharge imbalance and coupling) = **93 mV**.
- Pelgrom: a 2/0.3 pair would give sigma ~11.9 (n) and 8.8 (p) mV, i.e. 75 mV required.

**Bitline development**, t = C_BL·93 mV / I:

| corner | current used | t to 93 mV | swing after 100 ps |
|---|---|---|---|
| ss_m20 | weakest cell, 30.2 uA | **36 ps** | 255 mV |
| tt | nominal | 21 ps | 439 mV |
| ss_85 | nominal | 31 ps | 302 mV |
| ff_85 | nominal | 18 ps | 528 mV |

With 16 rows the bitline is not the bottleneck. Swing at ss_m20 passes 3 sigma offset after about 36 ps.

**Read-access budget at ss_m20.** FO4 from `tb_fo4` with bare own devices (nfet 0.42, pfet 1.26, L 0.15)
was 117 ps tt, 158 ps ss_m20, 147 ps ss_85 and 92 ps ff_85. It is scaled by 147/117 (flow-facts sc_hd
inv_1 FO4 at tt / this bench at tt) for layout loading: **198 ps** per FO4 at ss_m20.

| stage | FO4 | ps |
|---|---|---|
| address buffer + 2-to-4 predecode (NAND2 + inv) | 3 | 594 |
| row decode NAND2 + WL driver (into 32 PG gates + met2 WL ~58 um) | 3 | 594 |
| bitline development to 93 mV (weakest cell) | measured | 36 |
| sense-enable timing margin (delay chain) | 2 | 396 |
| latch SA resolve | 3 | 594 |
| output latch + buffer | 2 | 396 |
| **total** | | **2611 ps vs 5000 ps** |

The FO4 counts per stage are hand assumptions. Only the FO4 value, the read current and C_BL were
measured. There is about 2.4 ns of slack, so the 5 ns limit can stand. A tighter limit (for example
3.5 ns) would still leave about 0.9 ns (35 %) of margin on these numbers, but it should wait for a
transistor-level read of the periphery.

## Suggested spec rows (from this analysis)

- Bitcell area: at most 6 um2. Estimate 3.48, drawn expected 3.5-4.0. Keep 6, or tighten to 4.5 once
  drawn.
- Read SNM at ss, 40-run MC: at least 120 mV. Measured guard 168 mV. Keep.
- Write margin at ss, 40-run MC: at least 250 mV. Measured guard 357 mV. Keep.
- Bitline swing at SA enable vs 3 sigma offset: 255 mV at 100 ps vs 63 mV (3·20.9) at ss_m20.
- Read access at ss_m20: at most 5 ns. Budget 2.6 ns.
