# Hand analysis: first milestone and the frozen specification table

Date: 2026-12-16. Supply 1.4 V, sky130A, corners tt/27C, ss/-20C, ff/85C (and ss/85C for the SRAM
margins). This note confirms or revises every row of the brief and adds the derived block rows the
design needs. The table is `spec/specs.yaml`; it is frozen with this note (section 12). No brief limit
is revised: every brief figure is confirmed, several with a derived row that states what it really
takes. Device and block figures below were measured here with ngspice 45; each is reproducible by the
command given with it.

| source | command | what it measures |
|---|---|---|
| `analysis/tb_mosfet_dc.spice`, `analysis/tb_moscap_cv.spice` | `make benches` (`python -m analysis.measure_devices`) | lvt Vth, id/W, gm/Id, mismatch; MOS C-V (`analysis/datasheet.md`) |
| `analysis/tb_diffcell_delay.spice`, `tb_diffxor_delay.spice` | `python analysis/explore_diffcell.py` (18 min) | delay cell and XOR candidate: delay vs Vctl, current, supply, mismatch (`docs/analysis/delay-cell.md`) |
| `analysis/tb_bitcell_*.spice`, `tb_sa_pair.spice`, `tb_fo4.spice` | `python analysis/explore_bitcell.py` (6 min) | 6T sizings, read SNM / write margin MC, read current, bitline C, sense pair (`docs/analysis/sram.md`) |
| `upstream_edges/event_model.py` | `make model`, `pytest tests/test_event_model.py` | edge times, section skew, flip-flop margins |
| `upstream_edges/dll_model.py`, `analysis/dll_budget.py` | `python -m analysis.dll_budget` | DLL start-up, harmonic exclusion, lock time on the measured delay curve |

Analysis benches may use ideal elements (a behavioural replica amplifier, an ideal load C): they are
explorations, not signed-off blocks; every block the later issues sign off has none.

## 1. Device figures (measured, W/L = 2/0.35 um, 1.4 V)

| figure | tt | ss/-20C | ff/85C |
|---|---|---|---|
| nfet_01v8_lvt Vth (100 nA x W/L, Vds 50 mV) | 0.509 V | 0.572 V | 0.441 V |
| pfet_01v8_lvt |Vth| | 0.376 V | 0.566 V | 0.173 V |
| nfet lvt id/W at Vgs = Vds = 0.7 V | 12.3 uA/um | 6.8 | 18.8 |
| nfet lvt gm/Id at 0.7 V | 10.3 /V | 14.2 | 7.8 |
| nfet lvt id/W at 1.4 V | 197 uA/um | 198 | 194 |
| pfet lvt id/W at 0.7 V / 1.4 V | 14.7 / 94.8 uA/um | 6.2 / 77.5 | 24.7 / 110 |
| nfet_01v8 MOS cap at Vg 0.3 / 0.7 / 1.4 V | 3.5 / 7.0 / 7.8 fF/um2 | 2.8 / 7.0 / 7.8 | 4.3 / 7.1 / 7.8 |
| pfet_01v8_lvt MOS cap to VDD at Vg 0.5 / 0.75 / 1.0 V | 7.1 / 5.3 / 2.5 fF/um2 | 6.4 / 3.0 / 2.0 | 7.4 / 6.7 / 4.7 |

Mismatch (tt, 20 runs, seed 1): sigma Vth 6.7 mV (nfet lvt), 8.6 mV (pfet lvt) at 2/0.35, i.e.
A_VT about 5.6 and 7.2 mV.um. Sense pair (nfet_01v8 1/0.3): 16.8 mV on the difference.
Regular pfet |Vth| is about 0.98 V at ss/-20C: at 1.4 V only lvt devices are usable in the analog
chains; regular pfets stay in the bitcell (where their weakness helps writing) and in logic.

## 2. Timing of the generator (paper eq. 1 to 5)

N = 16, tauC = 320 ps, tauX = 400 ps: step tauXC = 80 ps (eq. 2), T = N tauXC = 1.28 ns (eq. 4),
p = N tauC / T = 4 pulses in flight (eq. 5), sections of N/p = 4 stages. Stage i is clocked at
jT + (i-1) tauC; its edge leaves the data chain at jT + (i-1) tauC + (N-i+1) tauX, so within one pulse
stage 16 comes out first and stage 1 last; stage 1 of pulse j is followed by stage 16 of pulse j+1
exactly tauXC later when T = N(tauX - tauC) (eq. 3). A pattern file is the output waveform in time
order: word k = output period k, character m = slot m, produced by stage 16 - m
(`tests/cases/README.md`). The event model implements exactly this and is the behavioural view.

What the edge accuracy depends on (differentiating the edge time): an error dC in one clock element
moves every later stage's edge by dC; an error dX in every data element moves edge i by (N-i+1) dX,
i.e. a spread of 15 dX across a pulse and a gap error of 15 dX between pulses. Without a data-chain
DLL (next release) tauX must therefore be held by construction and trim (section 3.3).

## 3. Delay elements

### 3.1 Choice: two 160 ps cells per tauC

Measured (`docs/analysis/delay-cell.md`): a symmetric-load cell (nfet lvt pair, pfet lvt diode plus
Vctl-biased load, L = 0.35) is dominated by its own capacitance. Options:

| option | holds +-15 % at all corners | cell-only current, worst corner | sigma per cell |
|---|---|---|---|
| 4 + 5 units of 80 ps (XOR as a unit) | no: fastest unit at ss/-20C is 71-76 ps | 2.7 to 8.1 mA | 1.3-1.8 ps |
| two 160 ps cells, S05 (0.5/0.5/0.5 um) + 1 fF per output | yes, Vctl 0.43-1.035 V | 1.32 mA (96 cell currents) | 9.1 ps (5.7 %) |
| two 160 ps cells, S1 + 2 fF | yes | 2.58 mA: over budget with the rest | 6.4 ps |

Chosen: **two 160 ps cells per clock element, S05-class with about 1 fF per output**, the least area
and the only option that leaves current for the rest of the core (section 8). Operating points
(Vctl for 160 ps per cell): 0.749 V tt, 0.504 V ss/-20C, 0.991 V ff/85C; +-15 % margin needs
Vctl 0.43 to 1.035 V. Gain 400-520 ps/V per cell, 0.8-1.04 ns/V per tauC. Current per cell 9.3 uA tt,
13.7 uA ss/-20C, 6.5 uA ff/85C. Swing Vdd - Vctl: 0.65, 0.90, 0.41 V.

Rows: dcell.tauc_fast <= 272 ps and dcell.tauc_slow >= 368 ps (tuning range covers 320 +- 15 % at every
corner); dcell.gain 400-2500 ps/V; dcell.swing 0.35-1.0 V (the low-swing to full-swing converters need
0.35 V at ff); dcell.current <= 14 uA.

### 3.2 Supply sensitivity

With Vctl referred to ground the swing is Vdd - Vctl and a +10 mV supply step changes the delay by
6-8 ps per cell (about 14 ps per tauC). With Vctl moving with Vdd it changes by 0.05-0.6 ps per cell.
So the loop capacitor is a **pfet_01v8_lvt MOS capacitor from Vctl to VDD**. Row dcell.supply_sens
<= 1.5 ps per tauC for +10 mV.

### 3.3 tauX over corners in this release

The transmission-gate XOR tried here works at ss/-20C (all edges, full swing) but its a-to-out delay is
1.5x a cell at tt, 2.6x at ss/-20C and 1.3x at ff/85C: tauX would be 397/576/364 ps, i.e. an 80 ps step
that becomes 256 ps at ss. So this release holds tauX by **construction plus a static trim**:

1. the XOR is a current-steered cell of the same kind as the delay cell: two nfet lvt pairs on the same
   symmetric loads, one straight and one crossed, their tails selected by the full-swing toggle
   output (the select switch sits in the tail, no stacked signal level). The data input sees one pair,
   the output node is the delay cell's output node with one more pair's drain capacitance, so its
   delay is a fixed multiple (about 1.5) of a cell delay at any bias: tauX = XOR + one cell = 2.5 cells;
2. both chains take the same DLL control voltage; the data-chain cells' tails carry a 3-bit trim
   (binary-weighted tail switches, +-15 %), set once per part from the cell bench
   (datael.taux_range_low <= 340 ps, datael.taux_range_high >= 460 ps at every corner);
3. what is left is the temperature drift of the ratio, seen as gen.step_error (|step - 80 ps| <= 2 ps
   at each corner with its trim). The next release's data-chain DLL (4 tauX against 5 tauC) replaces
   the trim.

The event model takes tauC and tauX per corner from the cell benches at the locked bias and trim; the
core's edge error is measured against it (issue 3 and 4).

### 3.4 XOR delay spread and flip-flops

Every output edge enters the data chain once through an XOR's b input and passes the later XORs
through their a inputs, so a b-vs-a difference s moves that edge by up to s/2 after removing the mean
latency, and a rise/fall difference accumulates along the chain. Row xor.delay_spread <= 10 ps (input
and edge), xor.edges_lost = 0. The toggle flip-flop's clock-to-output adds the same latency to every
edge (it cancels); its stage-to-stage spread adds to the mismatch budget. Row stage.tff_clk_q <= 250 ps
keeps the XOR select settled well inside the slot.

## 4. Edge-error budget (gen.edge_error: brief 20 ps, confirmed)

After removing one fixed latency per corner, edge error is measured against the event model fed with
the cell benches' tauC and tauX. Deterministic contributions, worst edge, per corner:

| source | per element | across 16 stages after latency removal |
|---|---|---|
| DLL static phase error (dead zone, offsets), dll.static_phase_error <= 8 ps over 16 | 0.5 ps | +-3.75 ps |
| DLL dither, dll.dither <= 1 ps pp of the average tauC | 0.5 ps | +-3.75 ps |
| tauX in the core vs the cell bench (loading, wiring, bias drop) | 0.5 ps | +-3.75 ps |
| XOR input/edge spread, xor.delay_spread <= 10 ps | once per edge | +-5 ps |
| inter-symbol interference for pulses >= 640 ps (settling e^-(640/230) per cell) | | +-2 ps |
| **sum** | | **18.25 ps <= 20 ps** |

So the brief's 20 ps holds at tt, ss/-20C and ff/85C with the derived rows above. Two conditions:

* **Pulse width.** A chain of 16 XOR stages is a low-pass filter (paper sec. 2.3): a one-slot (80 ps)
  pulse cannot survive 16 elements whose cells have a 160 ps delay. The brief promises 640 ps pulses at
  80 % swing. Row gen.min_pulse_width <= 8 slots, measured with `width_sweep.pat`. The edge-error rows
  hold for patterns whose narrowest pulse is at least gen.min_pulse_width (the pattern checker prints
  each file's narrowest pulse); `all_toggle.pat` (80 ps pulses) serves the current measurement and the
  event-model tests, `width_sweep.pat` the pulse-width row.
* **Mismatch.** With sigma 9.1 ps per cell (S05 + 1 fF), the event model with random per-stage delays
  (clock element 2 cells, data element 2.5 cells, the DLL locking the 16-element sum, 40 runs, seed 1,
  random_1; `python -m analysis.edge_mismatch`) gives a largest edge error of 52 ps on average over
  runs (135 ps worst run); 6.4 ps per cell gives 36 ps; a 20 ps mean needs about 3.5 ps per cell, i.e.
  about 7 times the device area and current of S05, which the 2.5 mA budget does not allow. The
  brief's 20 ps row is a corner row and stays; the mismatch figure gets its own derived row,
  gen.edge_error_mc <= 65 ps (mean over runs of each run's largest error, 25 % above the 52 ps
  estimate), with dcell.delay_sigma <= 13.5 ps per clock element. This is the largest risk of the
  product and is reported to the planners: per-stage trim or a data-chain DLL per section would be
  needed for 20 ps under mismatch.

## 5. The bang-bang DLL

**Harmonic hazard.** The detector compares tap 16 with the reference and sees the phase modulo T, so
16 tauC = kT is a lock for every k; 3T (tauC = 240 ps) and 5T (400 ps) are only 25 % away and both lie
inside the tuning range at every corner (fast end 137-283 ps, slow end 577-614 ps measured).
`analysis/dll_budget.py` shows the fine loop alone locking at k = 3 or 5 from start points near them.

**Exclusion.** (1) A reset transistor clamps Vctl to the fast end (0.43 V) whatever its initial value;
(2) coarse lock: the detector compares **tap 2 with the reference's falling edge** (2 tauC = T/2) with a
large pump current. From the fast end 2 tauC < T/2 at every corner, so the first and only lock it can
reach is 2 tauC = T/2: it needs no lower bound on the fast end. A tap-4 against rising-edge coarse
detector would need 4 tauC_fast > T/2, which fails at ff/85C (137 ps at the clamp), shown by
`tests/test_dll_model.py`. A duty-cycle error d of the input clock moves the coarse lock by d x 640 ps;
the fine loop tolerates +-40 ps per element (T/2 over 16 elements), so the input duty cycle must be
50 +- 6 %. (3) Fine lock: tap 16 against the rising edge with a small pump current; starting within
+-12.5 % of 4T it cannot slip to 3T or 5T. Row dll.harmonic_locks = 0 over both rails and the 3T/5T
start points.

**Lock time.** On the measured delay curves (two S05 + 1 fF cells), coarse step 8 mV, fine step
0.25 mV, dead zone 8 ps: lock at 4T from both rails and the 3T/5T points in 36 (tt), 5 (ss/-20C) and
57 (ff/85C) periods, average tauC 320.2/320.2/319.9 ps. Brief rows gen.lock_tauc (320 +- 8 ps) and
gen.lock_periods (200) confirmed with about 3x margin on lock time.

**Charge pump and loop capacitor.** Fine dither of 0.25 ps per element per decision at 1.04 ns/V needs
0.24 mV per decision: with C = 1 pF, 0.24 fC, e.g. 0.5 uA for 0.5 ns. Coarse 8 mV: 8 fC, 16 uA for
0.5 ns. The capacitor is a pfet_01v8_lvt MOS cap between Vctl and VDD (supply rejection, 3.2). Its gate
stays in Vctl 0.43-1.035 V; at the lock points (0.50-0.99 V) it holds at least 4.6 fF/um2 (above 60 %
of its inversion value, away from the collapse near Vsg = |Vth|); 1 pF takes about 220 um2.
Row dll.loopcap_density >= 4.0 fF/um2 at lock. The phase detector (Table 1, two flip-flops and the
1-1 filter) needs dll.pd_dead_zone <= 8 ps and the loop dll.static_phase_error <= 8 ps, dll.dither
<= 1 ps.

## 6. Section skew flip-flops (paper's two-layer scheme, N = 16, p = 4)

The register data for pulse j is stable from jT - T/2 to jT + T/2 (registers advance on the opposite
phase of the input clock). Stage i samples at jT + (i-1) T/4. A stage in section s (0..3) sees its
data through s layers of opposite-phase flip-flops (each one period; unshaded in Fig. 3) and, in the
second half of its section (positions 3 and 4), one more flip-flop clocked in phase (shaded), placed
last. Count: 4 x (0 + 1 + 2 + 3) = 24 opposite-phase plus 2 x 4 = 8 in-phase = **32 flip-flops**, two
clock phases (input clock and its complement) distributed along the core. Margins from the event model
with zero clock-to-output: setup >= T/2 = 640 ps, hold >= T/4 = 320 ps (positions 1 and 3: T/2 and
T/2; positions 2 and 4: 3T/4 and T/4). With t_dq of the skew flops: setup 640 - t_dq, hold 320 + t_dq.
Rows stage.setup_margin and stage.hold_margin >= 100 ps at every corner. Without the skew every stage
from 5 on picks up the data of a later pulse and stage 3 samples on its register's own edge (hold 0):
the model's test shows the output pattern broken. Observation for area: a one-period delay in front of
a circulating register equals a rotation of its contents, so the opposite-phase layers could be
replaced by loading rotated words; the brief asks for the paper's scheme, which we keep.

## 7. Circulating registers and how the SRAM loads them

A shift register of 16 x 16 = 256 flip-flops clocked at 781 MHz costs about 15.7 uA per flip-flop
(sc_hd dfxtp_1 clock energy 46 fJ at 1.8 V from the kit's liberty, scaled by (1.4/1.8)^2), 4 mA in
all: more than the core budget. So each stage's 16-bit circulating register is built as 16 static
latch bits read through a 16:1 selector, and what circulates is the selection: a shared 16-state
Johnson counter (8 flip-flops, 0.13 mA) on the opposite phase drives 16 one-hot select lines, of which
two change per period (about 35 uA). Behaviourally this is the paper's circular FIFO: a new bit every
period, one position per period.

Load sequence (generator disabled: toggle inputs gated off by gen_en = 0, DLL may stay locked):
for k = 0..15: read SRAM word k (address k; 16 bits = slots 0..15 of period k, bit m to stage 16 - m),
then pulse load_we[k], which writes the 16 bits into latch k of all 16 stages. 16 reads at a 10 ns
load clock take 160 ns. Then reset the Johnson counter and the skew flip-flops to the all-zero state
and raise gen_en on an input clock edge. Ports on the core: load_data[15:0] (from the macro's dout),
load_we[15:0] (one-hot, from a 4-to-16 decode of the load address), gen_en, ck_in (T), vctl_trim[2:0]
(data-chain trim), out_p/out_n. On the macro: clk, csb, web, addr[3:0], din[15:0], dout[15:0].

## 8. Current budget (brief 2.5 mA, confirmed), worst corner ss/-20C

| block | estimate | basis |
|---|---|---|
| delay cells: 16 x (2 clock + 1 data + XOR as 2) = 80 cell currents | 1.10 mA | 13.7 uA per cell at ss/-20C (measured) |
| replica bias, clock and data chains | 0.03 mA | two half-cells plus amplifiers |
| low-swing to full-swing converters, 16 clock taps | 0.16 mA | 10 uA each |
| toggle flip-flops, 16 at 781 MHz | 0.11 mA | true single-phase clock, about 10 fJ per cycle |
| skew flip-flops, 32, and their two clock phases along the core | 0.44 mA | 32 x 7 uA + 2 x 100 fF x 1.4 V^2 x 781 MHz |
| pattern latches, Johnson counter, select lines | 0.17 mA | section 7 |
| DLL: detector, control, pump, start-up | 0.05 mA | |
| output stage (differential to full swing, on-chip load) | 0.05 mA | |
| **total** | **2.11 mA** | 0.39 mA (16 %) margin to 2.5 mA |

## 9. Area budget (brief 0.02 mm2 and 6000 um2, confirmed)

Generator core, active area in um2: delay cells and XORs 80 x 15 = 1360; converters 130; toggle
flip-flops 16 x 25 = 400; skew flip-flops 32 x 20 = 640; pattern latches 256 x 5 = 1280 plus counter
and decode 240; DLL (detector, pump, start-up, 1 pF MOS capacitor at 220 um2) 350; bias and output 110.
Sum about 4.5e3 um2; at 50 % utilisation about 9e3 um2 = 0.009 mm2 against 0.02 mm2.

SRAM macro: bitcell 3.63 x 0.96 = 3.48 um2 from the logic rules (section 11), drawn expected 3.5-4.0
(brief 6 um2); array 16 x 16 = 891 um2; row decoder and drivers 240, precharge and equalise 80, write
drivers 240, sense amplifiers 400, output latches 320, input registers 440, control and timing 150:
about 2.8e3 um2 active, 3.5-4.0e3 um2 with wiring, against 6000 um2.

## 10. Corners

Corners: tt/27C, ss/-20C, ff/85C at 1.4 V throughout; ss/85C as well for the SRAM margins (the brief's
"at ss" is taken at both temperature extremes).

## 11. The SRAM

Bitcell (sizing E of `docs/analysis/sram.md`): pull-down nfet_01v8 0.42/0.15, pass gate 0.42/0.25,
pull-up regular pfet_01v8 0.42/0.15. Logic rules forbid widths below 0.42 um (diff/tap.2) and the model
bins start there, so ratios come from the pass-gate length. 40-run fixed-seed MC at ss/-20C and ss/85C:
read SNM worst/mean-3sigma 168/171 mV (brief 120, confirmed), write margin (bitline-sweep write-trip
voltage, word line at VDD) 357 mV (brief 250, confirmed), hold SNM >= 519 mV (sram.hold_snm >= 200).
Read current mean - 3 sigma 30.2 uA at ss/-20C (sram.cell_read_current >= 20). Bitline 11.9 fF; the
weakest cell develops 93 mV (3 x 20.9 mV offset + 30 mV) in 36 ps; latch sense amplifier offset sigma
<= 20.9 mV (sram.sa_offset_sigma <= 25). Read access budget at ss/-20C: 2.6 ns (predecode, decode and
word line, bitline, sense-enable margin, resolve, output) against 5 ns (brief, confirmed); the sense
enable comes from a replica bitline (one column of dummy cells discharged by a replica cell) so that
it tracks the array over corners. Write time: word line plus cell flip, about 1 ns (sram.write_time
<= 2.5 ns). Liberty values within 10 % and identical march words: confirmed as brief, nothing in the
analysis moves them.

Planted fault "shortened pull-down": at 1.4 V read SNM hardly depends on the pull-down (PD L of 0.25,
0.35, 0.50 um gave 284, 265, 246 mV at ss/-20C, and W cannot be below 0.42). The fault must therefore
be a gross one (a pull-down with its channel made very long or its drain shorted to its gate side) so
that the read SNM check, unchanged, catches it; issue 8 defines it against the bench.

## 12. The frozen table

Every brief row stays with its brief figure printed beside its limit (`make check`). Brief rows,
frozen 2026-12-16:

| id | brief figure | frozen limit | verdict of the analysis |
|---|---|---|---|
| gen.model_edges | predicts every output edge | 0 unmatched edges | confirmed (sec. 2) |
| gen.edge_error | within 20 ps | <= 20 ps at tt, ss/-20C, ff/85C | confirmed, budget 18.25 ps (sec. 4); mismatch in gen.edge_error_mc |
| gen.lock_tauc | 320+/-8 ps | 312 to 328 ps | confirmed (sec. 5); tighter derived dll rows |
| gen.lock_periods | within 200 clock periods | <= 200 | confirmed, 5-57 periods (sec. 5) |
| gen.pulse_swing | at least 80% swing | >= 80 % | confirmed, gen.min_pulse_width <= 8 slots |
| gen.core_current | no more than 2.5 mA | <= 2.5 mA | confirmed, 2.11 mA estimate (sec. 8) |
| gen.core_area | no more than 0.02 mm2 | <= 0.02 mm2 | confirmed, about 0.009 mm2 (sec. 9) |
| sram.bitcell_area | at most 6 um2 | <= 6 um2 | confirmed, 3.48 um2 estimate |
| sram.macro_area | at most 6000 um2 | <= 6000 um2 | confirmed, 3.5-4.0e3 um2 estimate |
| sram.read_snm | at least 120 mV | >= 120 mV (ss/-20C, ss/85C, 40-run MC) | confirmed, 168 mV |
| sram.write_margin | at least 250 mV | >= 250 mV (write-trip definition) | confirmed, 357 mV |
| sram.sense_margin | exceeds the offset at 3 sigma | >= 0 mV | confirmed |
| sram.read_access | at most 5 ns | <= 5 ns | confirmed, 2.6 ns budget |
| sram.march_mismatch | identical words | 0 words | confirmed |
| sram.liberty_error | within 10% | <= 10 % | confirmed |
| sram.write_read_errors | pass a transistor-level write-and-read pattern test | 0 bits (extracted 16x16) | confirmed |
| reg.* and ci.* | as the brief | as the brief | confirmed |

No brief limit is revised, so no row carries a revision. The derived rows (dev.*, dcell.*, xor.*,
datael.*, stage.*, dll.*, gen.step_error, gen.min_pulse_width, gen.edge_error_mc, sram.hold_snm,
sram.cell_read_current, sram.sa_offset_sigma, sram.write_time) are frozen with the same date;
`spec/specs.yaml` carries `frozen: 2026-12-16` and a digest of every limit, and a test fails if a
limit changes without the digest being renewed deliberately, or if a brief row is missing or its
figure differs from `../shared/brief.md`.
