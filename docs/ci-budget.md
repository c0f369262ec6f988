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
sense-amplifier or device bench is 4.4-5.6 s in all). 241 processes spend about 1100 s on it.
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

AFTER_TABLE

## The extraction fix (magic issue 550) in sram/*/pex.py

CAPFIX

## CI on 2 cores after the cuts

ESTIMATE
