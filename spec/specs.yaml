# upstream-edges specification table: the contract and the single source of truth.
#
# Each row: id (block-prefixed, stable), block, figure, unit,
#   brief        the brief's limit as written ("derived" for rows the hand analysis adds)
#   brief_quote  the brief's sentence the row comes from, verbatim (null for derived rows)
#   limit        the frozen limit {min, max} that `make check` holds measurements against
#   typ          the hand-analysis expectation (informative)
#   conditions   corners (names below), supply, Monte Carlo
#   bench        the bench (or check) that measures it
#   views        the views it must hold in
#   revision     null, or the written reason for a limit that differs from the brief (docs/hand-analysis.md)
# A limit is revised once, at the first milestone (docs/hand-analysis.md), then frozen.
frozen: 2026-12-16          # first milestone, docs/hand-analysis.md
frozen_digest: 3fad894e7b335ec4    # spec.limits_digest(); renewing it is a revision that needs a written reason
supply_v: 1.4
corners:
  tt:     {section: tt, temp: 27,  vdd: 1.4, label: "tt/27C/1.4V"}
  ss_m20: {section: ss, temp: -20, vdd: 1.4, label: "ss/-20C/1.4V"}
  ff_85:  {section: ff, temp: 85,  vdd: 1.4, label: "ff/85C/1.4V"}
  ss_85:  {section: ss, temp: 85,  vdd: 1.4, label: "ss/85C/1.4V"}
rows:
# ---------------------------------------------------------------- use case 1: edge placement (brief rows)
- id: gen.model_edges
  block: gen
  figure: output edges of the transistor run with no matching event-model edge (missed, extra or out of order)
  unit: edges
  brief: "predicts every output edge"
  brief_quote: "The Python event model (equations 1 to 5, section skew included) predicts every output edge."
  limit: {max: 0}
  typ: 0
  conditions: {corners: [tt, ss_m20, ff_85], patterns: "every file in tests/cases"}
  bench: gen/core/tb_core_edges
  views: [schematic, extracted]
  revision: null
- id: gen.edge_error
  block: gen
  figure: largest output edge error against the event model after removing one fixed latency per corner
  unit: ps
  brief: "within 20 ps"
  brief_quote: "The extracted ngspice run matches it within 20 ps after removing a fixed latency, at tt, ss/-20C and ff/85C."
  limit: {max: 20}
  typ: 8
  conditions: {corners: [tt, ss_m20, ff_85], patterns: "every file in tests/cases", model_inputs: "tauC, tauX per corner from the cell benches"}
  bench: gen/core/tb_core_edges
  views: [schematic, extracted]
  revision: null
- id: gen.lock_tauc
  block: gen
  figure: average tauC after lock (16 tauC / 16 from the DLL taps), residual dither included
  unit: ps
  brief: "320+/-8 ps"
  brief_quote: "Average tauC locks to 320+/-8 ps within 200 clock periods."
  limit: {min: 312, max: 328}
  typ: 320
  conditions: {corners: [tt, ss_m20, ff_85], start: "control voltage at either rail"}
  bench: gen/dll/tb_dll_lock
  views: [schematic, extracted]
  revision: null
- id: gen.lock_periods
  block: gen
  figure: clock periods from enable until average tauC stays inside 320 +/- 8 ps, worst start point
  unit: periods
  brief: "within 200 clock periods"
  brief_quote: "Average tauC locks to 320+/-8 ps within 200 clock periods."
  limit: {max: 200}
  typ: 120
  conditions: {corners: [tt, ss_m20, ff_85], start: "control voltage at either rail"}
  bench: gen/dll/tb_dll_lock
  views: [schematic, extracted]
  revision: null
- id: gen.pulse_swing
  block: gen
  figure: output swing of the 640 ps (8-step) pulse train, as a fraction of the full-swing output
  unit: "%"
  brief: "at least 80% swing"
  brief_quote: "A train of 8-step pulses (640 ps) reaches the output with at least 80% swing."
  limit: {min: 80}
  typ: 95
  conditions: {corners: [tt, ss_m20, ff_85], pattern: tests/cases/pulse_train_640ps.pat}
  bench: gen/core/tb_core_edges
  views: [schematic, extracted]
  revision: null
- id: gen.core_current
  block: gen
  figure: core supply current, DLL locked, all-toggle pattern (average over the 16-period loop)
  unit: mA
  brief: "no more than 2.5 mA"
  brief_quote: "The generator core draws no more than 2.5 mA and occupies no more than 0.02 mm2."
  limit: {max: 2.5}
  typ: 1.9
  conditions: {corners: [tt, ss_m20, ff_85], pattern: tests/cases/all_toggle.pat}
  bench: gen/core/tb_core_edges
  views: [schematic, extracted]
  revision: null
- id: gen.core_area
  block: gen
  figure: bounding box of the whole generator core layout (stages, skew flip-flops, registers, DLL, loop capacitor, bias, output stage)
  unit: mm2
  brief: "no more than 0.02 mm2"
  brief_quote: "The generator core draws no more than 2.5 mA and occupies no more than 0.02 mm2."
  limit: {max: 0.02}
  typ: 0.012
  conditions: {corners: [all]}
  bench: gen/core/layout
  views: [layout]
  revision: null
# ---------------------------------------------------------------- use case 2: pattern store (brief rows)
- id: sram.bitcell_area
  block: sram
  figure: bitcell area from its abutment box, logic rules
  unit: um2
  brief: "at most 6 um2"
  brief_quote: "The bitcell is at most 6 um2 and the macro at most 6000 um2."
  limit: {max: 6}
  typ: 4.2
  conditions: {corners: [all]}
  bench: sram/bitcell/layout
  views: [layout]
  revision: null
- id: sram.macro_area
  block: sram
  figure: bounding box of the 16x16 macro with its pins
  unit: um2
  brief: "at most 6000 um2"
  brief_quote: "The bitcell is at most 6 um2 and the macro at most 6000 um2."
  limit: {max: 6000}
  typ: 3000
  conditions: {corners: [all]}
  bench: sram/macro/layout
  views: [layout]
  revision: null
- id: sram.read_snm
  block: sram
  figure: read static noise margin (butterfly, word line and both bitlines at VDD), worst of a 40-run fixed-seed mismatch Monte Carlo
  unit: mV
  brief: "at least 120 mV"
  brief_quote: "Read SNM is at least 120 mV and write margin at least 250 mV at ss, 1.4 V, over a 40-run fixed-seed Monte Carlo."
  limit: {min: 120}
  typ: 170
  conditions: {corners: [ss_m20, ss_85], mc: "40 runs, seed 1, ss_mm"}
  bench: sram/bitcell/tb_bitcell_snm
  views: [schematic, extracted]
  revision: null
- id: sram.write_margin
  block: sram
  figure: write margin, bitline-sweep write-trip voltage (the bitline level at which the cell flips, word line at VDD), worst of a 40-run fixed-seed mismatch Monte Carlo
  unit: mV
  brief: "at least 250 mV"
  brief_quote: "Read SNM is at least 120 mV and write margin at least 250 mV at ss, 1.4 V, over a 40-run fixed-seed Monte Carlo."
  limit: {min: 250}
  typ: 400
  conditions: {corners: [ss_m20, ss_85], mc: "40 runs, seed 1, ss_mm"}
  bench: sram/bitcell/tb_bitcell_wm
  views: [schematic, extracted]
  revision: null
- id: sram.sense_margin
  block: sram
  figure: bitline differential when the sense amplifier fires minus 3 sigma of the sense-amplifier offset
  unit: mV
  brief: "exceeds the sense-amplifier offset at 3 sigma"
  brief_quote: "Bitline swing exceeds the sense-amplifier offset at 3 sigma."
  limit: {min: 0}
  typ: 60
  conditions: {corners: [tt, ss_m20, ff_85], mc: "40 runs for the offset"}
  bench: sram/macro/tb_macro_read
  views: [schematic, extracted]
  revision: null
- id: sram.read_access
  block: sram
  figure: read access time, clock edge to valid data at the output latch
  unit: ns
  brief: "at most 5 ns"
  brief_quote: "Read access is at most 5 ns."
  limit: {max: 5}
  typ: 2.5
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: sram/macro/tb_macro_read
  views: [schematic, extracted]
  revision: null
- id: sram.march_mismatch
  block: sram
  figure: words that differ between the transistor-level March C- run over all 256 bits and the Icarus run of the Verilog model
  unit: words
  brief: "identical words"
  brief_quote: "A transistor-level march pattern and the Icarus run of the Verilog model return identical words."
  limit: {max: 0}
  typ: 0
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: sram/macro/tb_macro_march
  views: [schematic, extracted]
  revision: null
- id: sram.liberty_error
  block: sram
  figure: largest deviation of a Liberty timing value from an independent ngspice measurement at a point off the table's own grid
  unit: "%"
  brief: "within 10%"
  brief_quote: "Liberty timing lies within 10% of the ngspice measurement."
  limit: {max: 10}
  typ: 4
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: sram/macro/liberty
  views: [schematic]
  revision: null
# ---------------------------------------------------------------- use case 3: agreement as a regression (brief rows)
- id: reg.view_drift
  block: reg
  figure: planted drifts (one in the behavioural view, one in the transistor view) that the agreement test fails to catch
  unit: drifts
  brief: "the test fails if either view drifts"
  brief_quote: "Acceptance: the test fails if either view drifts."
  limit: {max: 0}
  typ: 0
  conditions: {corners: [tt]}
  bench: tests/test_regression.py
  views: [ci]
  revision: null
- id: reg.fault_tail_halved
  block: reg
  figure: edge error of the core with one clock delay element's tail width halved (planted copy)
  unit: ps
  brief: "past 20 ps"
  brief_quote: "One clock delay element with its tail width halved must push edge error past 20 ps."
  limit: {min: 20}
  typ: 100
  conditions: {corners: [tt]}
  bench: tests/test_faults.py
  views: [schematic]
  revision: null
- id: reg.fault_short_pulldown
  block: reg
  figure: read SNM of a bitcell copy with a shortened (weakened) pull-down
  unit: mV
  brief: "below its limit"
  brief_quote: "A shortened bitcell pull-down must drop read SNM below its limit."
  limit: {max: 120}
  limit_from: sram.read_snm       # "its limit": the read SNM row's frozen minimum
  typ: 60
  conditions: {corners: [ss_m20]}
  bench: tests/test_faults.py
  views: [schematic]
  revision: null
- id: reg.fault_open_bitline
  block: reg
  figure: LVS verdict on a macro layout copy with one bitline opened (1 = LVS failed as it must)
  unit: caught
  brief: "must fail LVS"
  brief_quote: "An opened bitline in the layout must fail LVS."
  limit: {min: 1}
  typ: 1
  conditions: {corners: [all]}
  bench: tests/test_faults.py
  views: [layout]
  revision: null
- id: reg.fault_poly_spacing
  block: reg
  figure: full-deck DRC errors on a layout copy with one poly spacing cut
  unit: errors
  brief: "must fail DRC"
  brief_quote: "A cut poly spacing must fail DRC."
  limit: {min: 1}
  typ: 1
  conditions: {corners: [all]}
  bench: tests/test_faults.py
  views: [layout]
  revision: null
# ---------------------------------------------------------------- CI paragraph (brief rows)
- id: ci.bench_failures
  block: ci
  figure: short-form benches that failed to run or were skipped in CI
  unit: benches
  brief: "the short form of every test bench"
  brief_quote: "ngspice runs the short form of every test bench"
  limit: {max: 0}
  typ: 0
  conditions: {corners: [all]}
  bench: make bench
  views: [ci]
  revision: null
- id: ci.drc_errors
  block: ci
  figure: full-deck DRC errors summed over every layout, from the bitcell up to the core and the macro
  unit: errors
  brief: "zero errors on the kit's full DRC deck"
  brief_quote: "each layout has zero errors on the kit's full DRC deck"
  limit: {max: 0}
  typ: 0
  conditions: {corners: [all]}
  bench: make drc
  views: [layout]
  revision: null
- id: ci.lvs_mismatches
  block: ci
  figure: layouts whose netgen LVS is not a unique match with equivalent pins and no property errors
  unit: cells
  brief: "matches its schematic in LVS with pins and device sizes"
  brief_quote: "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)"
  limit: {max: 0}
  typ: 0
  conditions: {corners: [all]}
  bench: make lvs
  views: [layout]
  revision: null
- id: sram.write_read_errors
  block: sram
  figure: bits read back wrong in the transistor-level write-and-read pattern test of the extracted 16x16 array
  unit: bits
  brief: "pass a transistor-level write-and-read pattern test"
  brief_quote: "memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one"
  limit: {max: 0}
  typ: 0
  conditions: {corners: [tt]}
  bench: sram/macro/tb_macro_march
  views: [extracted]
  revision: null
- id: reg.fault_missized
  block: reg
  figure: LVS verdict on a layout copy with a key device mis-sized (1 = LVS reported the property error)
  unit: caught
  brief: "a key device mis-sized"
  brief_quote: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
  limit: {min: 1}
  typ: 1
  conditions: {corners: [all]}
  bench: tests/test_faults.py
  views: [layout]
  revision: null
- id: reg.fault_short
  block: reg
  figure: LVS verdict on a layout copy with two nets shorted (1 = LVS failed as it must)
  unit: caught
  brief: "a net shorted"
  brief_quote: "CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut)"
  limit: {min: 1}
  typ: 1
  conditions: {corners: [all]}
  bench: tests/test_faults.py
  views: [layout]
  revision: null
- id: ci.runtime
  block: ci
  figure: wall time of the whole .ci/run on a 2-core machine
  unit: min
  brief: "within 60 minutes"
  brief_quote: "fails unless the specification, LVS and DRC checks catch them, and ends within 60 minutes."
  limit: {max: 60}
  typ: 35
  conditions: {corners: [all], machine: "2 cores"}
  bench: .ci/run
  views: [ci]
  revision: null
# ---------------------------------------------------------------- derived rows: device figures (hand analysis inputs)
# Windows, not design targets: they catch a wrong model section, corner or unit in the flow.
- id: dev.vth_n_lvt
  block: dev
  figure: nfet_01v8_lvt threshold, constant current 100 nA x W/L, |Vds| = 50 mV, W/L 2/0.35
  unit: V
  brief: derived
  brief_quote: null
  limit: {min: 0.35, max: 0.70}
  typ: 0.51
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: analysis/tb_mosfet_dc
  views: [schematic]
  revision: null
- id: dev.vth_p_lvt
  block: dev
  figure: pfet_01v8_lvt threshold magnitude, constant current, W/L 2/0.35
  unit: V
  brief: derived
  brief_quote: null
  limit: {min: 0.10, max: 0.70}
  typ: 0.38
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: analysis/tb_mosfet_dc
  views: [schematic]
  revision: null
- id: dev.idw_n_lvt
  block: dev
  figure: nfet_01v8_lvt drain current per um at Vgs = Vds = 0.7 V, L = 0.35
  unit: uA/um
  brief: derived
  brief_quote: null
  limit: {min: 3, max: 40}
  typ: 12
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: analysis/tb_mosfet_dc
  views: [schematic]
  revision: null
- id: dev.gmid_n_lvt
  block: dev
  figure: nfet_01v8_lvt gm/Id at Vgs = Vds = 0.7 V, L = 0.35
  unit: 1/V
  brief: derived
  brief_quote: null
  limit: {min: 5, max: 20}
  typ: 10
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: analysis/tb_mosfet_dc
  views: [schematic]
  revision: null
- id: dev.vth_n_lvt_sigma
  block: dev
  figure: nfet_01v8_lvt threshold sigma, fixed-seed mismatch Monte Carlo (20 runs), W/L 2/0.35
  unit: mV
  brief: derived
  brief_quote: null
  limit: {min: 2, max: 20}
  typ: 7
  conditions: {corners: [tt], mc: "20 runs, seed 1, tt_mm"}
  bench: analysis/tb_mosfet_dc
  views: [schematic]
  revision: null
- id: dev.vth_p_lvt_sigma
  block: dev
  figure: pfet_01v8_lvt threshold sigma, fixed-seed mismatch Monte Carlo (20 runs), W/L 2/0.35
  unit: mV
  brief: derived
  brief_quote: null
  limit: {min: 2, max: 20}
  typ: 10
  conditions: {corners: [tt], mc: "20 runs, seed 1, tt_mm"}
  bench: analysis/tb_mosfet_dc
  views: [schematic]
  revision: null
- id: dev.moscap_n
  block: dev
  figure: nfet_01v8 MOS capacitance per gate area at Vg = 0.7 V (S/D/B at 0), 1 MHz
  unit: fF/um2
  brief: derived
  brief_quote: null
  limit: {min: 6, max: 9}
  typ: 7.0
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: analysis/tb_moscap_cv
  views: [schematic]
  revision: null
- id: dev.moscap_n_low
  block: dev
  figure: nfet_01v8 MOS capacitance at Vg = 0.3 V relative to Vg = 1.4 V (the collapse the loop filter must avoid)
  unit: "%"
  brief: derived
  brief_quote: null
  limit: {min: 20, max: 70}
  typ: 45
  conditions: {corners: [tt, ss_m20, ff_85]}
  bench: analysis/tb_moscap_cv
  views: [schematic]
  revision: null
# ---------------------------------------------------------------- derived rows from the hand analysis (docs/hand-analysis.md)
- id: dcell.tauc_fast
  block: dcell
  figure: clock delay element (two cells) at the fast end of the control range (the start-up clamp); at most 0.85 x 320 ps so that the coarse DLL starts below its only lock point
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 272}
  typ: 220
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dcell/tb_dcell_tune
  views: [schematic]
  revision: null
- id: dcell.tauc_slow
  block: dcell
  figure: clock delay element at the slow end of the control range (tuning margin above 320 ps)
  unit: ps
  brief: derived
  brief_quote: null
  limit: {min: 368}
  typ: 450
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dcell/tb_dcell_tune
  views: [schematic]
  revision: null
- id: dcell.gain
  block: dcell
  figure: clock delay element gain at the 320 ps operating point
  unit: ps/V
  brief: derived
  brief_quote: null
  limit: {min: 400, max: 2500}
  typ: 950
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dcell/tb_dcell_tune
  views: [schematic]
  revision: null
- id: dcell.swing
  block: dcell
  figure: differential cell single-ended swing at the 320 ps operating point (Vdd - Vctl)
  unit: V
  brief: derived
  brief_quote: null
  limit: {min: 0.35, max: 1.0}
  typ: 0.65
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dcell/tb_dcell_tune
  views: [schematic]
  revision: null
- id: dcell.current
  block: dcell
  figure: supply current of one delay cell at the 320 ps operating point
  unit: uA
  brief: derived
  brief_quote: null
  limit: {max: 14}
  typ: 9.3
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dcell/tb_dcell_tune
  views: [schematic]
  revision: null
- id: dcell.supply_sens
  block: dcell
  figure: clock delay element delay change for a +10 mV supply step (Vctl held by its Vdd-referred loop capacitor)
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 1.5}
  typ: 0.6
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dcell/tb_dcell_psrr
  views: [schematic]
  revision: null
- id: dcell.delay_sigma
  block: dcell
  figure: clock delay element (two cells) delay sigma from a fixed-seed mismatch Monte Carlo at the 320 ps point
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 13.5}
  typ: 12.9
  conditions:
    corners: [tt]
    mc: 20 runs in CI, 40 long, seed 1, tt_mm
  bench: gen/dcell/tb_dcell_mc
  views: [schematic]
  revision: null
- id: xor.delay_spread
  block: xor
  figure: spread of XOR delay over input (a or b) and edge (rising or falling)
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 10}
  typ: 6
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/xor/tb_xor_delay
  views: [schematic]
  revision: null
- id: xor.edges_lost
  block: xor
  figure: XOR output edges lost or below half swing over the bench's input sequence
  unit: edges
  brief: derived
  brief_quote: null
  limit: {max: 0}
  typ: 0
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/xor/tb_xor_delay
  views: [schematic]
  revision: null
- id: datael.taux_range_low
  block: datael
  figure: data delay element (XOR + cell) at the fast end of its trim range
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 340}
  typ: 330
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/stage/tb_stage_taux
  views: [schematic]
  revision: null
- id: datael.taux_range_high
  block: datael
  figure: data delay element at the slow end of its trim range
  unit: ps
  brief: derived
  brief_quote: null
  limit: {min: 460}
  typ: 480
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/stage/tb_stage_taux
  views: [schematic]
  revision: null
- id: stage.setup_margin
  block: stage
  figure: smallest setup margin of a toggle or skew flip-flop sample at T = 1.28 ns
  unit: ps
  brief: derived
  brief_quote: null
  limit: {min: 100}
  typ: 450
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/stage/tb_stage_timing
  views: [schematic, extracted]
  revision: null
- id: stage.hold_margin
  block: stage
  figure: smallest hold margin of a toggle or skew flip-flop sample at T = 1.28 ns
  unit: ps
  brief: derived
  brief_quote: null
  limit: {min: 100}
  typ: 250
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/stage/tb_stage_timing
  views: [schematic, extracted]
  revision: null
- id: stage.tff_clk_q
  block: stage
  figure: toggle flip-flop clock (low-swing clock tap) to XOR select delay
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 250}
  typ: 150
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/stage/tb_stage_timing
  views: [schematic]
  revision: null
- id: dll.static_phase_error
  block: dll
  figure: DLL tap-0 to tap-16 phase error at lock (detector dead zone and offset, pump mismatch), over all 16 elements
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 8}
  typ: 4
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dll/tb_dll_lock
  views: [schematic, extracted]
  revision: null
- id: dll.dither
  block: dll
  figure: peak-to-peak dither of the average tauC after lock
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 1.0}
  typ: 0.5
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dll/tb_dll_lock
  views: [schematic, extracted]
  revision: null
- id: dll.pd_dead_zone
  block: dll
  figure: phase-detector window that reads as 'together' (Table 1 row 3)
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 8}
  typ: 4
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dll/tb_dll_pd
  views: [schematic]
  revision: null
- id: dll.harmonic_locks
  block: dll
  figure: start points (both rails and points that favour 3T or 5T) that end anywhere but 16 tauC = 4T
  unit: locks
  brief: derived
  brief_quote: null
  limit: {max: 0}
  typ: 0
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dll/tb_dll_lock
  views: [schematic, extracted]
  revision: null
- id: dll.loopcap_density
  block: dll
  figure: loop MOS-capacitor capacitance per gate area at the locked control voltage
  unit: fF/um2
  brief: derived
  brief_quote: null
  limit: {min: 4.0}
  typ: 5.5
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/dll/tb_dll_loopcap
  views: [schematic]
  revision: null
- id: gen.step_error
  block: gen
  figure: average output edge step minus 80 ps (tauX - tauC with the data-chain trim set from the cell bench)
  unit: ps
  brief: derived
  brief_quote: null
  limit: {min: -2, max: 2}
  typ: 0
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/core/tb_core_edges
  views: [schematic, extracted]
  revision: null
- id: gen.min_pulse_width
  block: gen
  figure: narrowest pulse (width_sweep pattern) that reaches the output with at least 80 % swing
  unit: slots
  brief: derived
  brief_quote: null
  limit: {max: 8}
  typ: 6
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: gen/core/tb_core_edges
  views: [schematic, extracted]
  revision: null
- id: gen.edge_error_mc
  block: gen
  figure: mean over a fixed-seed mismatch Monte Carlo of each run's largest edge error (model at nominal tauC, tauX)
  unit: ps
  brief: derived
  brief_quote: null
  limit: {max: 65}
  typ: 52
  conditions:
    corners: [tt]
    mc: 10 runs in CI, 40 long, seed 1, tt_mm
  bench: gen/core/tb_core_edges_mc
  views: [schematic, extracted]
  revision: null
- id: sram.hold_snm
  block: sram
  figure: hold static noise margin (word line at 0), worst of the 40-run Monte Carlo
  unit: mV
  brief: derived
  brief_quote: null
  limit: {min: 200}
  typ: 520
  conditions:
    corners: [ss_m20, ss_85]
    mc: 40 runs, seed 1, ss_mm
  bench: sram/bitcell/tb_bitcell_snm
  views: [schematic, extracted]
  revision: null
- id: sram.cell_read_current
  block: sram
  figure: bitcell read current (bitline at VDD, word line at VDD), mean - 3 sigma of the 40-run Monte Carlo
  unit: uA
  brief: derived
  brief_quote: null
  limit: {min: 20}
  typ: 30
  conditions:
    corners: [ss_m20]
    mc: 40 runs, seed 1, ss_mm
  bench: sram/bitcell/tb_bitcell_read
  views: [schematic, extracted]
  revision: null
- id: sram.sa_offset_sigma
  block: sram
  figure: latch sense-amplifier input offset sigma from a fixed-seed mismatch Monte Carlo
  unit: mV
  brief: derived
  brief_quote: null
  limit: {max: 25}
  typ: 17
  conditions:
    corners: [tt, ss_m20, ff_85]
    mc: 40 runs, seed 1
  bench: sram/senseamp/tb_senseamp_offset
  views: [schematic]
  revision: null
- id: sram.write_time
  block: sram
  figure: write time, clock edge to the cell's internal nodes crossing
  unit: ns
  brief: derived
  brief_quote: null
  limit: {max: 2.5}
  typ: 1.0
  conditions:
    corners: [tt, ss_m20, ff_85]
  bench: sram/macro/tb_macro_write
  views: [schematic, extracted]
  revision: null
