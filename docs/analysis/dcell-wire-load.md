# Delay cell against its real wire load (issue 3, branch i3-cells)

Redo of the hand analysis of docs/hand-analysis.md section 3 with the wiring of the layout. Every number
was measured on this machine (ngspice 45, sky130A, 1.4 V); the measured tables of the final cell are in
gen/dcell/datasheet.md (`python -m gen.dcell.measure`, `python -m gen.dcell.layout`).

## 1. Why the extracted swing read 0.14-0.22 V

Not a connectivity or bias problem. Same Vctl (0.763 V, tt), old cell, schematic vs extracted:

| | Vbn (V) | static outputs, input held (V) | levels, 12 ns period (V) | delay per element, 12 ns period |
|---|---|---|---|---|
| schematic cell + schematic bias | 0.752 | 1.400 / 0.775 | 1.410 / 0.775 | 319 ps |
| extracted cell + extracted bias | 0.756 | 1.400 / 0.766 | 1.405 / 0.767 | 852 ps |

DC and settled levels agree within 10 mV (the mixed pairs too). tb_dcell_tune read its levels at fixed
times, 1.4 ns after the input edge, which for an 850 ps element is in the middle of the next transition.
The bench now takes the maximum and minimum of the output over two periods.

## 2. Extraction double-counted every coupling capacitor

`upstream_edges/rowcell.extract_rc` (Magic `extresist` + `ext2spice extresist on`) wrote, for each net,
grounded capacitors on its resistor nodes whose sum was the net's substrate capacitance plus all its
coupling capacitors, and kept the coupling capacitors as well (magic resis/ResReadExt.c adds every coupling
to both nodes' grounded capacitance: RTimothyEdwards/magic issue 550). Old cell, output net: 3.64 fF in
the RC netlist, 1.9 fF in a plain C extraction of the same layout. `fix_grounded_caps` now scales the
grounded capacitors of each net back to the plain extraction (and keeps as grounded the couplings that
ext2spice dropped with a renamed node); tests/test_rowcell.py checks it. This affects every user of
extract_rc (gen/dcell, gen/xor): their extracted views get faster. sram/bitcell/pex.py and
sram/macro/pex.py call extresist themselves and are not corrected here.

After the fix the wiring per cell node (one cell's output net plus the next cell's input net) is
2.8 fF for the 4.8 um cell with 0.6 um loads and 3.3-3.7 fF for the 8.0 um cell with 1.6 um loads;
the schematic's MOS load capacitor was about 0.6 fF.

## 3. Hand analysis with the wire load

Delay of a symmetric-load cell: tau ~ 0.69 C swing / I, with the swing Vdd - Vctl and I set by the loads
at that swing. At 160 ps per cell the current is proportional to the node capacitance. The
exploration (docs/analysis/delay-cell.md, S05 cell, 160 ps): 4.8 / 6.7 / 3.3 uA at tt / ss_m20 / ff_85
with no load, 9.3 / 13.7 / 6.5 uA with 1 fF per output, i.e. about 4.5 / 7.0 / 3.2 uA per fF. ss_m20 sets
the bound: the row's 14 uA allows at most (14 - 6.7) / 7.0 = **1.0 fF of wiring per node**, the value
the hand analysis assumed.

The swing cannot be traded at ss: the pfet threshold spread makes the 320 ps swing about 0.45 V larger at
ss_m20 than at ff_85, and ff_85 must keep 0.35 V (dcell.swing), so ss_m20 runs at 0.8-0.9 V.

The fast end is a second bound: dcell.tauc_fast <= 272 ps at the 0.43 V clamp at ss_m20. Extracted
element delay there against load width (pair 0.42, tail equal to the load, no MOS cap):

| loads (um) | cell width (um) | wiring per node (fF) | tauC at 0.43 V, ss_m20 (ps) | 320 ps reachable at ss_m20 |
|---|---|---|---|---|
| 0.6 | 4.8 | 2.8 | 449 | no |
| 0.8 | 4.8 | about 3 | 373 | no |
| 1.6 (pair 0.6, tail 1.6) | 8.0 | 3.5 | 268 | yes |

Wider loads bring the fast end in, but the cell grows and its wiring with it. With 3.5 fF per node the
cell at 320 ps needs 29-39 uA in the schematic with the wire estimate and 25-47 uA extracted (the
datasheet table): 2-3.4 x the row. A bench-only sweep of the old schematic with a lumped capacitor per
output confirms the slope: 0.6 fF -> 14.2 uA, 1.5 fF -> 22.3 uA at ss_m20 for 320 ps.

## 4. Chosen sizing and what is left

dcell: pair nfet_01v8_lvt 0.6/0.35, loads pfet_01v8_lvt 1.6/0.35 (two 0.8 um fingers each), tail
2.4/0.35, no MOS load capacitor (the wiring is the load). dcell_bias: replica at twice the widths, OTA
tail 0.42/1 (4 x the current of 0.42/4: the replica followed Vctl over ~23 periods at ss_m20).
The schematic benches carry the wiring as a bench capacitor cw = 3.5 fF per cell output (the extracted
per-node value; the schematic-vs-extracted table of the datasheet checks it: delays within 0-10 %).

Every dcell row passes in both views except dcell.current (listed in spec/open_failures.yaml).
Closing it needs the node capacitance cut to about 1 fF of wiring: a hand-drawn cell whose output
drains, diode gate and the next cell's input gate sit in one short column, cells abutted without a
met2 track per output across the cell. The row generator's fixed 4.05 um row, one met2 track per net
and full-height met1 stubs give 2.8 fF even for the smallest cell. Or a revised current row: 64 cells
(32 clock, 32 data) at ~30 uA is ~1.9 mA of the 2.5 mA core budget. That choice is the lead's.

At 781 MHz (tb_dcell_chain, 16 elements, T = 1.28 ns) the chain holds its delay along all 16 elements
up to about 280-340 ps per element; beyond that the half period no longer lets the outputs settle, the
swing decays along the chain and tap 16 stops (datasheet, chain table). At ff_85 the 0.43 V clamp point
itself decays (the replica is out of range there: low level 0.83-0.89 V, the cell's gain drops below
one), so the DLL's start-up clamp needs the replica's valid range at ff (Vctl >= ~0.68 V) or a clamp
that tracks it.
