# upstream-edges

A matched-delay pattern generator on SKY130 (sky130A) at a reduced 1.4 V supply, with the
16x16 6T SRAM that stores its patterns. A clock pulse runs down 16 differential delay
elements (tauC = 320 ps); each stage's toggle flip-flop flips a differential XOR in a data
chain (tauX = 400 ps); output edges are tauX - tauC = 80 ps apart and the clock period is
T = N(tauX - tauC) = 1.28 ns. Every block has a behavioural view (Python event model,
Verilog for the macro) and a transistor view (ngspice), and CI proves that they agree.

The product brief is `../shared/brief.md`; the contract is [spec/specs.yaml](spec/specs.yaml),
frozen from the hand analysis in [docs/hand-analysis.md](docs/hand-analysis.md).

## The two commands

```
make          # set up, then regenerate both views and the datasheets from tests/cases, and check the table
make test     # set up, run the short form of every bench, the tests, and the spec check
```

Both create a virtual environment in `.venv/` (ignored by git) from `requirements.txt` with the
first `python3.11` (else `python3`) on PATH, and need the EDA tools (ngspice 45, Magic 8.3,
netgen, xschem 3.4, Icarus Verilog) and `PDK_ROOT` holding sky130A (default `/opt/pdk`).
`make LONG=1` runs the long forms (more Monte Carlo runs) for the datasheets. `UE_JOBS` sets
how many one-thread ngspice processes run side by side (default: all cores).
CI runs `bash .ci/run`, which runs `make test` stage by stage and prints the time of each stage and of
each bench driver, with each driver's CPU seconds (its own and its tools': every ngspice, Magic and netgen
run goes through `runner.run_tool`, which logs its CPU time to `build/logs/tool_cpu/`) and, last, `make budget`
(`upstream_edges/ci_budget.py`: CPU per driver and tool, and the bench stage's wall time on 2 idle cores;
the measured budget and the cuts behind it are in [docs/ci-budget.md](docs/ci-budget.md)) (wall times measured: 26 min on 2 idle cores with the drivers one after another, of which 19.5 min
is the macro's transistor-level March C- over all 256 bits; on 2 cores of a loaded shared machine, 49 min
one after another against 36.5 min side by side, where the macro driver, 31.5 min there, bounds the bench
stage). `make benches` runs the drivers side by side
(`upstream_edges/schedule.py`): all of them together run at most `UE_JOBS` simulators (ngspice, Magic,
netgen) at a time, the longest drivers (`DRIVERS_FIRST`) start first, `DRIVER_AFTER` orders a driver after
the one whose output it reads, each driver logs to `build/logs/bench_<driver>.log`, and the stage fails if
any driver fails.
The generator layout drivers (`gen.{dcell,xor,l2f,ff,dll,stagerow}.layout`) add about 2 min on 2 cores
(measured 127 s on a loaded machine), 74 s of it the delay cell's and 29 s the XOR's extracted-view runs.

Other targets: `make check` (hold every measured figure in `build/results/` against the table;
prints id, corner, view, measured, frozen limit, brief figure and verdict; writes
`build/report/spec.md` and `build/results.json`; exits non-zero on a failing row),
except for the known failing points listed in `spec/open_failures.yaml`, each with its issue, measured
value and reason: they are measured in every CI run and printed as `FAIL (open, issue N)` and in
`OPEN FAIL:` lines, so a defect stays visible without stopping the rest of the checks; a listed point
that is not measured fails the check, and one that passes is reported for removal. No limit changes.
`make model` (event model over every pattern in `tests/cases` into `build/model/`),
`make patterns` (validate the pattern files), `make clean`.
`make drc` / `make lvs` draw every SRAM layout cell and print one verdict line per cell
(`DRC sram16x16: 0 errors`, `LVS sram16x16: match`); `make pex` extracts the bitcell (R+C) and the
macro (R on every signal net and coupling C, Magic extresist on a flat copy) and re-runs their benches
on the extracted netlists.

## Layout of the repository

| folder | what is there |
|---|---|
| `spec/` | `specs.yaml`, the specification table (CACE-like: min/max, conditions, bench, views) |
| `docs/` | `hand-analysis.md` (first milestone: the frozen table and its reasons); `analysis/` notes |
| `upstream_edges/` | Python: `runner` (one ngspice runner for every bench), `check` (spec checker), `results`, `spec`, `patterns` (pattern files), `event_model` (behavioural view of the generator), `schedule` (drivers side by side), `ci_budget` (CPU per driver and tool, wall time on 2 cores), `netlist` (xschem netlisting), `driver` (command line, Monte Carlo split, datasheet tables), `layout_flow` (Magic/netgen), `faults` (planted layout faults), `agreement` and `view_drift` (views compared, planted drifts) |
| `analysis/` | hand-analysis benches: device figures (`tb_mosfet_dc`, `tb_moscap_cv`), delay-cell, XOR and bitcell explorations, DLL lock budget (`dll_budget.py`), mismatch edge budget (`edge_mismatch.py`), and their datasheet |
| `gen/` | generator blocks, one folder each: `dcell` (delay cell and replica bias), `xor`, `l2f` (low-swing to full-swing converter), `ff` (toggle and skew flip-flops), `stage` (one generator stage: clock element, converter, toggle flip-flop, XOR, data cell, data trim; writes `build/results/tau_corners.json` for the event model), `dll` (phase detector, charge pump, loop capacitor, the DLL top `dll.sch` and its bench chain `clkchain16.sch`), `stagerow` (one stage laid out from the cells), `div2` (CML divide-by-2 that makes the half-rate chain clock; `python -m gen.div2.measure`: duty at tap0/tap16), `core` (the 16-stage core: divider and full-rate ck/ckb (`clkgen`), 16 `gen/stage` cells, section skew flops, pattern registers with output flops, pointer, load interface, output; `python -m gen.core.measure`: short form wide_walk at tt in CI, every pattern and corner with --long), `top` (core + DLL) |
| `sram/` | pattern-store blocks: `bitcell`, `senseamp`, `macro` (Verilog model, March C- bench, Liberty view in `macro/liberty/` from `sram.macro.liberty`) and the periphery as it lands |
| `tests/` | pytest suites; `tests/cases/` pattern files the project writes (format in its README); `tests/fixtures/` for files taken from elsewhere |
| `build/` | everything generated (simulation folders, results, reports); never committed |

Each block folder holds its schematic (`.sch`, `.sym`), its benches (`tb_<block>_<analysis>.spice`),
a driver (`python -m <folder>.measure [--long]`) that netlists the schematic with xschem into `build/`,
runs the benches through the runner at tt, ss/-20C and ff/85C, writes `build/results/<block>.json`, and
regenerates the block's `datasheet.md` and `figures/`; layout drivers (`python -m <folder>.layout`) draw
the cell with Magic, run the full DRC deck and netgen LVS and print one-line verdicts. `make benches` runs
every driver listed in the Makefile.
The generator's leaf cells are drawn by one row generator (`upstream_edges/rowcell.py`: one row, met1
vertical stubs, met2 horizontal tracks, Magic Tcl written to `gen/<folder>/layout.tcl`) and assembled in
rows wired in met3/met4 (`upstream_edges/cellrows.py`, first used by `gen/stagerow`); the row plan is in
`gen/LAYOUT.md`.

SRAM layout (issue 6): `sram/stack.py` turns a transistor netlist (read from the xschem netlist) into a
Magic Tcl stack one bitcell column wide (nfet|pfet bands, met1 stubs, met2 tracks, taps on the edges);
`sram.periphery.layout` (column periphery), `sram.array.layout` (array, replica column) and
`sram.macro.layout` (lanes of stacks for flops, predecode, control and word-line drivers, a met3/met4
router, the macro) use it; `sram/layout_cells.py` runs DRC/LVS per cell and `sram.layout_summary` turns
them into `ci.drc_errors` / `ci.lvs_mismatches` and writes `sram/macro/layout.md` with PNGs
(`sram/layout_image.py` renders a .mag hierarchy). `sram.bitcell.pex` and `sram.macro.pex` are the
extracted-view drivers.

## Benches and the runner

A bench is a SPICE deck (hand-written or netlisted by xschem) without a `.lib` line and with one
`.control` block that measures one run and prints `name = value`. `upstream_edges.runner` runs it
with `ngspice -b` in its own folder under `build/sim/`, loading
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` with the corner section, temperature and
supply of a corner of the table, one ngspice thread per process, processes spread over the cores.
Monte Carlo uses the `*_mm` section and one control script that calls `setseed` once and
`mc_source` between runs: the runs differ and the set repeats exactly. Note that the library works
in um (`.option scale=1u`) and that `mult` scales mismatch only while `m` scales current.

## Agreement and planted faults

`upstream_edges/agreement.py` compares two views of a block on one stimulus (a trace of records, or
output edge lists after removing one fixed latency). `python -m upstream_edges.view_drift` plants drifts
in copies under `build/regress/` and writes row `reg.view_drift` (drifts not caught): the Verilog model of
the macro with a stuck write bit and the macro netlist with two din inputs swapped, each held against the
other view on operations taken from `tests/cases/random_1.pat`; and the event model with a late clock
tap, held by its own tests against the hand-analysis equations (the core has no transistor view yet).
`tests/test_regression.py` re-holds those traces, holds the drifted model against the transistor March
C-, and compares the event model with the core's edges once `build/core/edges/` exists.
`upstream_edges/faults.py` plants layout faults: it copies a cell's layout script or `.mag` files into
`build/`, applies a named Magic edit or file mutation, runs full DRC, extraction and LVS, and reports a
fault caught only when its own check fails on the copy and passes on the clean copy
(`sram/bitcell/faults.py` uses it; the driver exits non-zero, so CI fails, if a fault is not caught).

## Packages

Python 3.11 with numpy, scipy, pytest, hypothesis, spicelib, jinja2, matplotlib and PyYAML, all
served by PyPI under their own names (none replaced).
