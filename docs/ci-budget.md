# CI budget: CPU of every bench driver's short form, and the wall time on 2 cores (issue 8)

CI (`bash .ci/run` on a clean clone) must end within 60 minutes on a 2-core machine. This machine is
shared with four other designers, so wall times measured here say little; **CPU seconds** do not depend
on the load (within about 10 %: the same decks measured 82 and 92 s in two runs, from cache and memory
contention). Every figure below is CPU seconds, user + system.

## How it is measured

- `upstream_edges.schedule` reaps each driver with `wait4`: its CPU is the driver's Python plus every tool
  it waited for (xschem, iverilog, ngspice, Magic, netgen). Printed per driver as it ends and in
  `build/logs/bench_times.txt` / `.json`.
- `runner.run_tool` runs every ngspice, Magic and netgen process (`runner._run_job`,
  `layout_flow.run_magic`, `layout_flow.netgen_lvs`) and logs one line per run (tool, job, CPU, wall) to
  `build/logs/tool_cpu/<driver>.tsv`.
- `make budget` (`python -m upstream_edges.ci_budget`, also printed at the end of `.ci/run`) sums them per
  driver and tool and estimates the bench stage on N idle cores: the larger of all CPU / N (the
  scheduler keeps every slot busy while jobs are queued) and the longest chain of drivers that wait for
  each other (`DRIVER_AFTER`), each taking at least its own Python time plus its longest job or its tool
  CPU / N.

## Before: main at b2d00c8 (+ CPU accounting only), every driver's short form, UE_JOBS=2

Command: a clean clone, `make venv && make versions patterns model && make benches` with `UE_JOBS=2`
(46.6 min wall on the loaded machine), then `make budget`.

| driver | CPU s | magic s | netgen s | ngspice s | other s | jobs | longest job s |
|---|---|---|---|---|---|---|---|
| sram.macro.measure | 2460 | 0 | 0 | 2456 | 4 | 31 | 691 (tb_macro_march_tt) |
| sram.macro.pex | 472 | 9 | 0 | 458 | 4 | 6 | 129 (tb_macro_march_pex_tt) |
| gen.stage.measure | 344 | 0 | 0 | 341 | 3 | 14 | 42 (tb_stage_mc_tt_mc10s1000_c0) |
| gen.dll.measure | 338 | 0 | 0 | 333 | 4 | 13 | 123 (tb_dll_lock_ss_m20_low_rail) |
| gen.core.measure | 264 | 0 | 0 | 261 | 3 | 1 | 261 (tb_core_edges_tt_wide_walk) |
| gen.dcell.layout | 258 | 4 | 0 | 248 | 6 | 21 | 27 (tb_dcell_tune_extracted_ff_85_sw) |
| sram.bitcell.measure | 194 | 0 | 0 | 191 | 4 | 32 | 9 (tb_bitcell_snm_ss_85_mc10s1000_mcc0) |
| gen.dcell.measure | 172 | 0 | 0 | 168 | 4 | 13 | 26 (tb_dcell_tune_ff_85) |
| sram.bitcell.pex | 152 | 0 | 0 | 150 | 1 | 21 | 10 (tb_bitcell_snm_pex_ss_m20_mc10s1002_mcc2) |
| sram.senseamp.measure | 140 | 0 | 0 | 138 | 2 | 15 | 11 (tb_senseamp_offset_tt_mc10s1001_mcc1) |
| gen.ff.measure | 121 | 0 | 0 | 119 | 3 | 6 | 23 (tb_tff_timing_ss_m20) |
| upstream_edges.view_drift | 87 | 0 | 0 | 82 | 5 | 2 | 42 (tb_macro_ops_drift_tt) |
| sram.macro.layout | 54 | 47 | 1 | 0 | 6 | 11 | 47 (macro) |
| gen.xor.layout | 45 | 3 | 0 | 38 | 4 | 9 | 13 (tb_xor_delay_extracted_tt_extracted_0.734) |
| analysis.measure_devices | 45 | 0 | 0 | 39 | 5 | 8 | 6 (tb_mosfet_dc_tt_mc10s1000_c0) |
| gen.dll.layout | 25 | 4 | 0 | 0 | 21 | 6 | 2 (dll_pd) |
| gen.l2f.measure | 23 | 0 | 0 | 16 | 8 | 3 | 5 (tb_l2f_delay_ss_m20) |
| gen.xor.measure | 22 | 0 | 0 | 19 | 2 | 3 | 7 (tb_xor_delay_ff_85) |
| sram.bitcell.faults | 16 | 6 | 0 | 10 | 1 | 12 | 5 (tb_bitcell_snm_fault_clean_ss_m20) |
| gen.ff.layout | 8 | 3 | 0 | 0 | 6 | 4 | 1 (tff) |
| gen.stagerow.layout | 8 | 4 | 0 | 0 | 3 | 4 | 2 (dcell_chain16) |
| sram.layout_summary | 3 | 0 | 0 | 0 | 3 | 0 | - |
| gen.l2f.layout | 3 | 1 | 0 | 0 | 2 | 2 | 1 (l2f) |
| sram.senseamp.layout | 3 | 1 | 0 | 0 | 2 | 2 | 1 (senseamp) |
| sram.bitcell.layout | 3 | 1 | 0 | 0 | 2 | 2 | 1 (bitcell) |
| **all** | **5261** | 84 | 1 | 5067 | 108 | 241 |  |

Bench stage on 2 idle cores: floor 2630 s, longest chain 1302 s (sram.senseamp.measure ->
sram.macro.measure); **estimate 2630 s = 43.8 min**. Within sram.macro.measure: March C- at tt 691 s,
Liberty 957 s (21 jobs; the six constraint sweeps 618 s), tb_macro_read + tb_macro_write 602 s, decoder
race 80 s + its Monte Carlo 60 s, macro Monte Carlo 66 s.

What every ngspice process pays first: the sky130 library load, 4.5-5 s of CPU (a nominal bitcell,
sense-amplifier or device bench is 4.4-5.6 s in all). The 195 ngspice processes spend about 900 s on it.
Loading a second deck into the same process is no way round it (three `source` commands in one ngspice
took 36 s of CPU against 4.7 s for one: the library is parsed again each time); `mc_source` is.

## The cuts (fewer runs, not weaker checks)

1. **tb_macro_write merged into tb_macro_read** (sram.macro.measure and sram.macro.pex). The read bench's
   three writes (~X, X, ~X to rows 4, 5, 6) flipped no cell: the cells' `.ic` checkerboard already held
   those words. Rows 4-6 now start as the complement of their word, so each write flips all 16 cells,
   8 from 0 to 1 and 8 from 1 to 0; rows 4 and 5 are probed (32 cells, every column written both ways;
   the old bench: row 5, 16 cells, each column both ways in two writes), and the two words read back
   (aaaa, 5555) prove the writes as the old bench's read-back of 0000 did. The read half is unchanged
   (same operations, same final state, dout latches at 0 before the reads). One 55 ns transient per
   corner instead of 55 + 45 ns. `sram/macro/pex.py` follows: labels on rows 4-6's storage nodes of the
   flat copy, `.ic` kept for those nodes only, and the extracted write time now comes at every corner
   in the short form (it was tt only; ss_m20 and ff_85 were "not measured" in `make check`).
2. **Monte Carlo chunks in one process** (sram.senseamp.measure, sram.bitcell.measure, sram.bitcell.pex,
   analysis.measure_devices). `runner.split_mc(job, chunks, processes=1)` runs the 4 (2) seed chunks in
   one ngspice process and re-seeds between them (`Job.reseed`: `setseed` before the chunk's first
   `mc_source`). The runs are the same value for value (`tests/test_runner.py::
   test_chunks_in_one_process_repeat_the_chunk_processes`; every figure of these drivers came out
   identical, table below). A run of these benches costs 0.1-0.5 s, so 3 library loads of every 4 were
   most of their CPU. (Seeding one process with seed 1 instead would also have saved the CPU but changes
   the sample: the bitcell's worst extracted write margin moved 407 -> 348 mV, the sense-amplifier sigma
   14.2 -> 11.5 mV; not taken.)
3. **Decoder race without the array in the short form** (sram.macro.measure). The race is wlen against
   the predecoder outputs, which the word-line load does not reach: at ff_85 the six address changes
   gave 139.39, 102.98, 104.88, 110.14, 96.89, 96.07 ps with the array and the same six values without it
   (ngspice, 2026-12-16), for 30 s of CPU instead of 80 s. The old row's word-line peak is then that of
   an unloaded line (2.7 mV instead of 1.9 mV, both the noise floor); `--long` keeps the array.
   The race Monte Carlo (6 runs at ff_85, 60 s) stays in the short form: it is what holds the driver's
   race >= 3 sigma criterion, and no cheaper check holds it.

Left as they are, and why:
- The March C- at tt (691 s, the longest job): row sram.march_mismatch asks all 256 bits.
- Liberty (957 s): row sram.liberty_error at three corners interpolates the written tables, which need
  both clock slews and all loads; the 0.04 ns data-slew groups are not at the check point but are part
  of the committed `.lib`.
- view_drift's clean-netlist run (40 s) is not a duplicate: the March runs other operations.

## After

Commands: the same clean-clone runs of the SRAM and analysis drivers alone (`python -m upstream_edges.schedule`
with their `DRIVER_AFTER` pairs, `UE_JOBS=2`): run A on fd44fc9 (Monte Carlo then in one process with seed 1,
the sample change described above, same CPU as now), run B on 29b4314 (this branch's Monte Carlo split).
The same unchanged decks (March, Liberty) took 7.6 % more CPU in run B than in the "before" run and about
the same in run A, so the "accounted" column counts the jobs removed at their "before" cost.

| driver | before | run A | run B | accounted | what changed |
|---|---|---|---|---|---|
| sram.macro.measure | 2460 | 2137 | 2336 | 2124 | tb_macro_write x 3 corners gone (288 s); race bench 80 -> 32 s; tb_macro_read 132/58/125 -> 128-137/61-65/117-137 s (unchanged within the noise) |
| sram.macro.pex | 472 | 433 | 435 | ~430 | tb_macro_write_pex (73 s) gone; the three extracted reads 85-87 -> 91-113 s (96 more labelled nodes) |
| sram.bitcell.measure | 194 | 126 | 124 | | 32 -> 17 processes |
| sram.bitcell.pex | 152 | 72 | 73 | | 21 -> 6 processes (66 s in a third run) |
| sram.senseamp.measure | 140 | 83 | 93 | | 15 -> 6 processes |
| analysis.measure_devices | 45 | 38 | 40 | | 8 -> 7 processes |
| sram.bitcell.faults, view_drift, macro.layout (unchanged) | 157 | 173 | 165 | 157 | |
| **these drivers** | **3620** | **3062** | **3266** | **~3050** | |
| all drivers (the others as before) | 5261 | 4703 | 4908 | ~4690 | |

With `make budget` over the "before" logs and run B (`--logs` both): all drivers 4908 s, floor on 2 cores
2454 s, longest chain 1217 s (sram.senseamp.measure -> sram.macro.measure); with run A or the accounted
figures the floor is about 2350 s.

Every spec row the short forms measured before is still measured at the same corners (`make check` on
run B's results), and three more: sram.write_time extracted at ss_m20 and ff_85. The figures:

| row | corner | view | before | after (run B) |
|---|---|---|---|---|
| sram.read_access | tt / ss_m20 / ff_85 | schematic | 2.140 / 2.760 / 1.664 ns | 2.140 / 2.760 / 1.664 ns |
| sram.sense_margin | tt / ss_m20 / ff_85 | schematic | 1228 / 1157 / 1034 mV | 1228 / 1157 / 1034 mV |
| sram.write_time | tt / ss_m20 / ff_85 | schematic | 1.226 / 1.606 / 1.022 ns | 1.226 / 1.612 / 1.027 ns |
| sram.march_mismatch | tt | schematic, extracted | 0, 0 | 0, 0 |
| sram.liberty_error | tt / ss_m20 / ff_85 | schematic | 3.19 / 7.48 / 8.78 % | 3.19 / 7.48 / 8.78 % |
| sram.sa_offset_sigma | tt / ss_m20 / ff_85 | schematic | 14.16 / 12.61 / 16.14 mV | identical |
| sram.read_snm, hold_snm, write_margin, cell_read_current | ss_m20, ss_85 | schematic | 190.4, 193.6 / 550.4, 519.0 / 410.6, 392.7 mV / 28.82 uA | identical |
| dev.* (22 points) | tt, ss_m20, ff_85 | schematic | | identical |
| sram.read_access | tt / ss_m20 / ff_85 | extracted | 3.393 / 4.417 / 2.694 ns | 3.374 / 4.413 / 2.693 ns |
| sram.sense_margin | tt / ss_m20 / ff_85 | extracted | 1231 / 1267 / 1157 mV | 1245 / 1284 / 1189 mV |
| sram.write_time | tt / ss_m20 / ff_85 | extracted | 1.842 / - / - ns | 1.874 / 2.438 / 1.532 ns |
| sram.read_snm, hold_snm, cell_read_current | ss_m20, ss_85 | extracted | 205.8, 210.5 / 550.5, 545.1 mV / 29.98 uA | identical |
| sram.write_margin | ss_m20 / ss_85 | extracted | 407.5 / 393.5 mV | 408.7 / 394.6 mV |

The schematic write time moved by up to 6 ps: it is now measured on 32 cells that flip in checkerboard
(8 each way per row) instead of 16 cells that all flip the same way; the write energy in the datasheet
(not a row) moved 2.28 -> 2.46 pJ at tt for the same reason. The extracted figures moved with the
extraction fix below. Extracted figures also move from one extraction to the next: Magic's extresist
does not build the same resistor networks twice (two extractions of the same layout differ in 19k netlist
lines), and three runs of this branch gave ff_85 write 1.509 / 1.532 / 1.505 ns, ss_m20 2.438 / 2.438 /
2.433 ns, tt access 3.374 / 3.374 / 3.378 ns.

## The extraction fix (magic issue 550) in sram/*/pex.py

`sram/bitcell/pex.py` and `sram/macro/pex.py` now take a plain C extraction of the same cell in the same
Magic session (the macro: of the flat copy, at the same cthresh) and call
`upstream_edges.rowcell.fix_grounded_caps` on the extresist netlist (shared code, through
`sram.bitcell.pex.grounded_caps_fixed`). That function then holds every net's total capacitance (grounded
plus couplings, resistor nodes summed into their net; `rowcell.net_total_caps`) against the plain
extraction and stops the driver if one is off by more than 1 % (the vdd rail excepted: no R, ideal source),
or if no capacitor to vss was found. It prints how far extresist's netlist was off.

How far it was off:
- bitcell: every net too large by 51-79 % (q, qb 1.073 fF against 0.616; bl, blb 0.632 against 0.354;
  wl 2.016 against 1.336): each coupling counted twice, as in the generator cells.
- macro: both ways, -77 % to +76 % over 1073 nets (median -23 %). ext2spice kept only 307 of the plain
  extraction's 3533 coupling pairs (130 of 1374 fF): a net whose nodes extresist renamed loses its
  couplings, and extresist had folded only part of them into its grounded C. The long wires were too
  heavy (bl0 12.84 fF against 10.93, wl5 34.55 against 26.99, se 85.71 against 73.39, rbl 33.04 against
  24.70), many internal gate nets too light. After the fix every net's total equals the plain extraction's
  (lost couplings kept as grounded C, as extresist meant).

Old and new figures (commands: `python -m sram.bitcell.pex`, `python -m sram.macro.pex`, short forms, on
the "before" clone and on this branch):

| figure | corner | before | fix alone (old benches, fixed netlist) | this branch |
|---|---|---|---|---|
| bitcell read SNM, hold SNM, read current (DC) | ss_m20, ss_85 | 205.8, 210.5 / 550.5, 545.1 mV / 29.98 uA | | identical |
| bitcell write margin (worst of 40) | ss_m20 / ss_85 | 407.5 / 393.5 mV | | 408.7 / 394.6 mV |
| macro read access | tt / ss_m20 / ff_85 | 3.393 / 4.417 / 2.694 ns | 3.378 / 4.413 / 2.693 ns | 3.374 / 4.413 / 2.693 ns |
| macro bitline differential at se | tt / ss_m20 / ff_85 | 1274 / 1305 / 1205 mV | 1288 / 1321 / 1237 mV | 1288 / 1321 / 1238 mV |
| macro write time | tt | 1.842 ns | 1.871 ns | 1.874 ns |
| macro write time | ss_m20 / ff_85 | (long form only; 2.39 ns at ss_m20 last stop) | | 2.438 / 1.532 ns |

The "fix alone" column ran the old tb_macro_read_pex / tb_macro_write_pex decks of the "before" clone on
the fixed netlist. The extracted write time at ss_m20, now in every CI run, is 2.43-2.44 ns against its
2.5 ns limit.

## CI on 2 cores after the cuts

| stage | 2-core estimate, before | after | how |
|---|---|---|---|
| setup (`make venv`) | 30 s | 30 s | 28 s wall here |
| prepare (versions, patterns, model) | 30 s | 30 s | 27.5 s CPU, 31 s wall |
| benches | 2630 s | 2350-2450 s | CPU / 2 (the chain, 1217 s, is shorter) |
| pytest | 70 s | 100 s | 70 s CPU on the "before" build (167 passed; 4 spec-table tests need ../shared); about 30 s of new tests |
| check | 3 s | 3 s | |
| **total** | **~2760 s = 46 min** | **~2510-2610 s = 42-44 min** | |

The last landed CI took 2586 s on the CI machine where this estimate gives ~2760 s for the same code, so
that machine is about 7 % faster per core: expect about **39-40 minutes** there after these cuts, leaving
20 minutes for this session's generator work. The new work must fit in that: the bench floor grows by
half of each added driver's CPU (a second core run like today's wide_walk at tt, 264 s of CPU, would add 132 s). The rest of the bench
stage, for the planners: sram.macro.measure is still 45 % of it (March C- at tt 660-780 s, the Liberty
tables 957 s).
