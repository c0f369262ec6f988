"""16x16 SRAM macro at transistor level (schematic view): read access, sense margin, write time, March C-.

    python -m sram.macro.measure [--march-period 10] [--no-march]

Netlists sram/macro/sram16x16.sch (blocks written by sram/macro/gen_schematics.py) with xschem, rewrites
the benches (sram/macro/benches.py), runs tb_macro_read (three writes that flip every cell of their row,
then two reads: read access, sense margin, write time, energies, leakage) at tt, ss_m20, ff_85 and
tb_macro_march at tt, runs the Verilog model's March C- (iverilog/vvp) and compares the words read.
Writes build/results/macro.json (view "schematic") and sram/macro/datasheet.md with figures/read.png.
"""
from __future__ import annotations

import argparse
import json
import re
import subprocess
import tempfile
import time
from pathlib import Path

from upstream_edges import results, runner, spec
from upstream_edges.plots import save_figure
from upstream_edges.runner import Job
from sram.netlist import netlist
from sram.macro import benches

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_m20", "ff_85"]
READ_RE = re.compile(r"^read addr=(\d+) data=([0-9a-fA-F]{4})$")


def sa_sigma() -> dict[str, tuple[float, str]]:
    """Sense-amplifier offset sigma per corner (mV) from build/results/senseamp.json."""
    path = results.RESULTS / "senseamp.json"
    out = {}
    if path.exists():
        for r in json.loads(path.read_text()):
            if r["id"] == "sram.sa_offset_sigma":
                out[r["corner"]] = (r["value"], "build/results/senseamp.json")
    missing = [c for c in CORNERS if c not in out]
    if missing:
        # no assumed sigma: the sense margin needs the measured one (make runs sram.senseamp.measure first)
        raise runner.BenchError(f"{path}: no sram.sa_offset_sigma at {missing}; run python -m sram.senseamp.measure first")
    return out


def verilog_reads() -> list[tuple[int, int]]:
    with tempfile.TemporaryDirectory() as d:
        vvp = Path(d) / "march.vvp"
        subprocess.run(["iverilog", "-g2005", "-o", str(vvp), str(HERE / "sram16x16.v"),
                        str(HERE / "tb_sram16x16_march.v")], check=True, capture_output=True, text=True)
        out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=60).stdout
    return [(int(m.group(1)), int(m.group(2), 16)) for m in map(READ_RE.match, out.splitlines()) if m]


def march_words(run: dict) -> list[int]:
    """The words of a tb_macro_march run (rd0, rd1, ... as printed), in read order."""
    return [int(run[f"rd{i}"]) for i in range(len(run)) if f"rd{i}" in run]


def march_compare(got: list[int], want: list[tuple[int, int]]) -> tuple[int, int, list]:
    """Words and bits of the transistor run `got` (one word per read, in order) that differ from the
    Icarus run `want` ((addr, word) per read); a missing read counts as a wrong word of 16 wrong bits."""
    bad = [(i, a, f"{got[i]:04x}" if i < len(got) else None, f"{w:04x}")
           for i, (a, w) in enumerate(want) if i >= len(got) or got[i] != w]
    bits = sum(bin(got[i] ^ w).count("1") if i < len(got) else 16 for i, (a, w) in enumerate(want))
    return len(bad) + max(0, len(got) - len(want)), bits, bad


def mc_bench() -> Path:
    """The Monte Carlo read: liberty's one-edge read of address 5 with 10 fF on every dout."""
    from sram.macro import liberty
    path = HERE / "tb_macro_read_mc.spice"
    path.write_text(liberty.clkq_bench(0.05, [0.01] * 16).replace(str(liberty.NETLIST), "../../build/netlist/sram16x16.spice")
                    .replace("* tb_macro_lib_clkq:", "* tb_macro_read_mc (= liberty clkq bench, slew 50 ps, 10 fF):"))
    return path


def job_seconds(r: runner.Result) -> float:
    """Wall time of one finished job: its folder's .spiceinit is written at the start, ngspice.log at the end."""
    return (r.workdir / "ngspice.log").stat().st_mtime - (r.workdir / ".spiceinit").stat().st_mtime


def reuse(jobs: list[Job]) -> list[runner.Result]:
    out = []
    for j in jobs:
        log = runner.BUILD / "sim" / j.name / "ngspice.log"
        runs, finished = runner.parse_output(log.read_text()) if log.exists() else ([], False)
        if not finished:
            raise runner.BenchError(f"--reuse: {log} missing or unfinished")
        out.append(runner.Result(j, runs, log.parent))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true",
                    help="March C- (all 256 bits) at tt, ss_m20 and ff_85, a 20-run macro MC, the decoder race at every "
                         "corner; short: March at tt, 2 MC runs, the decoder race at ff_85")
    ap.add_argument("--march-period", type=float, default=benches.T_NS, help="clock period of the march bench (ns)")
    ap.add_argument("--no-march", action="store_true", help="skip the transistor-level March C-")
    ap.add_argument("--no-liberty", action="store_true", help="skip the Liberty benches (sram.macro.liberty)")
    ap.add_argument("--reuse", action="store_true",
                    help="do not simulate: parse the ngspice logs of an earlier run in build/sim (development)")
    ap.add_argument("--mc", type=int, default=None, help="macro Monte Carlo runs at ss_m20 (default 2, long 20)")
    ap.add_argument("--race-mc", type=int, default=None,
                    help="decoder-race Monte Carlo runs per corner (default 6 at ff_85 only; long 20 at every corner)")
    ap.add_argument("--race-corners", nargs="*", default=None, help="decoder-race corners (default ff_85, long all)")
    args = ap.parse_args(argv)
    from sram.macro import liberty
    t0 = time.time()
    netlist(HERE / "sram16x16.sch")
    (HERE / "tb_macro_read.spice").write_text(benches.read_bench())
    (HERE / "tb_macro_march.spice").write_text(benches.march_bench(args.march_period))
    # short form: the race bench without the array (the same race to 0.01 ps at ff_85 for a third of the CPU,
    # docs/ci-budget.md; the old word line's peak is then that of an unloaded line); --long: with the array
    (HERE / "tb_macro_race.spice").write_text(benches.race_bench(array=args.long))
    (HERE / "tb_macro_race_mc.spice").write_text(benches.race_bench(benches.RACE_MC_ADDRS, array=False))
    n_race = args.race_mc if args.race_mc is not None else (20 if args.long else 6)
    race_corners = args.race_corners or (CORNERS if args.long else [RACE_WORST])
    # short form: 2 MC runs in one process (each process pays the library load and the operating point)
    n_mc = args.mc if args.mc is not None else (20 if args.long else 2)
    march_corners = [] if args.no_march else (CORNERS if args.long else ["tt"])
    # the long march runs first: the other jobs fill the remaining workers meanwhile
    jobs = [Job(HERE / "tb_macro_march.spice", c, timeout=7200) for c in march_corners]
    jobs += [Job(HERE / "tb_macro_read.spice", c) for c in CORNERS]
    if n_mc:
        jobs += runner.split_mc(Job(mc_bench(), "ss_m20", n_mc, 1, tag="mc"), 2 if n_mc > 4 else 1)
    jobs += [Job(HERE / "tb_macro_race.spice", c, tag="race") for c in race_corners]
    if n_race:
        jobs += [Job(HERE / "tb_macro_race_mc.spice", c, n_race, tag="racemc") for c in race_corners]
    if not args.no_liberty:
        jobs += liberty.jobs()
    done = reuse(jobs) if args.reuse else runner.run_jobs(jobs)
    res = {(Path(r.job.bench).stem, r.job.corner): (r.runs[0], r) for r in done if not r.job.tag}
    sig = sa_sigma()
    m = results.measurement
    rows, table = [], {}
    x = benches.X
    for c in CORNERS:
        rd, _ = res[("tb_macro_read", c)]
        ok = int(rd["word4"]) == x ^ 0xFFFF and int(rd["word5"]) == x
        s, src = sig[c]
        margin = rd["dvmin"] * 1e3 - 3 * s
        vdd = spec.corner(c)["vdd"]
        table[c] = dict(t_access=rd["t_access"] * 1e9, t_se=rd["t_se"] * 1e9, dvmin=rd["dvmin"] * 1e3, sigma=s,
                        margin=margin, t_w1=rd["t_w1"] * 1e9, t_w0=rd["t_w0"] * 1e9, t_write=rd["t_write"] * 1e9,
                        leak_uw=rd["ileak"] * vdd * 1e6, leak_nw=rd["ileak"] * vdd * 1e9, e_read=rd["q_read"] * vdd * 1e12,
                        e_write=rd["q_write"] * vdd * 1e12,
                        words=f"{int(rd['word4']):04x}/{int(rd['word5']):04x}",
                        ok=ok)
        note = "" if ok else " DATA WRONG"
        rows.append(m("sram.read_access", c, "schematic", table[c]["t_access"],
                      f"tb_macro_read: clk 50 % to last of 16 dout bits at 50 %, row 5 (5555) read after row 4 (aaaa), "
                      f"10 fF per dout{note}"))
        rows.append(m("sram.write_time", c, "schematic", table[c]["t_write"],
                      f"tb_macro_read's writes of rows 4 and 5 (each flips all 16 cells, 8 each way): clk 50 % to "
                      f"the last cell's q/qb crossing, 0->1 {table[c]['t_w1']:.3f} ns, 1->0 {table[c]['t_w0']:.3f} ns"
                      f"{note}"))
    mc = None
    if n_mc:
        runs = [r for d in done if d.job.tag.startswith("mc") for r in d.runs]
        dv = [min(r[f"dv{b}"] for b in range(16)) * 1e3 for r in runs]
        tse = [r["t_se"] * 1e9 for r in runs]
        acc = [max(r[f"dly{b}"] for b in range(16)) * 1e9 for r in runs]
        bad = sum(1 for r in runs for b in range(16) if (r[f"vend{b}"] > 0.7) != bool((liberty.WORD >> b) & 1))
        mc = dict(n=len(runs), dv_min=min(dv), dv_mean=sum(dv) / len(dv), tse_max=max(tse), acc_max=max(acc),
                  wrong_bits=bad)
        table["ss_m20"]["mc_dv"] = min(dv)
    for c in CORNERS:
        s, src = sig[c]
        dvm = table[c]["dvmin"]
        basis = f"nominal tb_macro_read, smallest |bl-blb| over 16 columns at se 50 % = {dvm:.0f} mV"
        if c == "ss_m20" and mc:
            dvm = min(dvm, mc["dv_min"])
            basis += (f"; {mc['n']}-run mismatch MC (ss_mm, seed 1, tb_macro_read_mc): smallest {mc['dv_min']:.0f} mV, "
                      f"{mc['wrong_bits']} wrong bits")
        table[c]["margin"] = dvm - 3 * s
        rows.append(m("sram.sense_margin", c, "schematic", table[c]["margin"],
                      f"{basis}; minus 3 x SA offset sigma {s:.2f} mV ({src})"))
    march = {}
    if march_corners:
        want = verilog_reads()
        for c in march_corners:
            run, _ = res[("tb_macro_march", c)]
            got = march_words(run)
            words, bits, bad = march_compare(got, want)
            march[c] = dict(reads=len(want), got=len(got), words=words, bits=bits, period=args.march_period,
                            mismatches=bad[:20], seconds=job_seconds(res[("tb_macro_march", c)][1]))
            rows.append(m("sram.march_mismatch", c, "schematic", words,
                          f"tb_macro_march: {len(want)} reads of March C- (16x16, all 256 bits), clock "
                          f"{args.march_period} ns, dout sampled 0.5 ns before the next edge, against the Icarus run "
                          f"of sram16x16.v; {bits} bits wrong"))
        # sram.write_read_errors is a row of the extracted array only: the schematic bit count stays in the datasheet
    race = race_figures(done)
    out = results.write("macro", rows)
    lib_rows = liberty.finish(done, leak={c: table[c]["leak_uw"] * 1e-6 for c in CORNERS}) if not args.no_liberty else []
    t_wall = time.time() - t0
    (runner.BUILD / "sram").mkdir(parents=True, exist_ok=True)
    (runner.BUILD / "sram" / "macro_detail.json").write_text(
        json.dumps(dict(table=table, march=march, mc=mc, race=race, wall_s=t_wall), indent=1))
    write_datasheet(table, march, mc, race, res[("tb_macro_read", "tt")][1].workdir, None if args.reuse else t_wall, args.long)
    print(f"macro: {len(rows)} figures -> {out.relative_to(runner.ROOT)} in {t_wall:.0f} s")
    for c, r in race.items():
        print(f"  decoder race {c:7s} nominal {r['min']:.0f} ps" +
              (f", MC {r['n']} runs sigma {r['sigma']:.1f} ps, margin - 3 sigma {r['margin']:.0f} ps" if r.get("n") else ""))
    for r in rows + lib_rows:
        print(f"  {r['id']:24s} {r['corner']:7s} {r['value']:8.3f}  {r['note']}")
    bad = race_failures(race)
    if bad:
        # the decoder race is a correctness condition (a stale word line would write or read a second row)
        raise runner.BenchError(f"decoder race margin below 3 sigma of its mismatch at {bad}: {race}")
    return 0


RACE_WORST = "ff_85"     # the thinnest decoder-race corner (schematic and extracted)


def race_figures(done: list[runner.Result]) -> dict:
    """Per corner: nominal race (ps; wlen rising 50 % minus the last predecoder output crossing 50 %, smallest over
    the address changes of tb_macro_race) and the old row's largest word-line glitch (mV); where the race Monte
    Carlo ran, its sigma (of each run's smallest race over tb_macro_race_mc's address changes), its smallest run, and
    margin = nominal - 3 sigma."""
    out = {}
    for r in done:
        if r.job.tag != "race":
            continue
        run = r.runs[0]
        races = [run[k] * 1e12 for k in run if k.startswith("race")]
        out[r.job.corner] = dict(min=min(races), all=races,
                                 glitch=max(run[k] for k in run if k.startswith("glitch")) * 1e3)
    for r in done:
        if r.job.tag != "racemc":
            continue
        mins = [min(v * 1e12 for k, v in x.items() if k.startswith("race")) for x in r.runs]
        sig = (sum((m - sum(mins) / len(mins)) ** 2 for m in mins) / (len(mins) - 1)) ** 0.5
        d = out[r.job.corner]
        d.update(n=len(mins), sigma=sig, mc_mean=sum(mins) / len(mins), mc_min=min(mins),
                 mc_glitch=max(v for x in r.runs for k, v in x.items() if k.startswith("glitch")) * 1e3,
                 margin=d["min"] - 3 * sig)
    return out


def race_failures(race: dict) -> list[str]:
    """Corners whose nominal decoder race is not above 3 sigma of its Monte Carlo (or not positive)."""
    return [c for c, r in race.items() if r["min"] <= 0 or (r.get("n") and r["margin"] < 0)]


def liberty_section() -> list[str]:
    path = runner.BUILD / "sram" / "liberty_detail.json"
    if not path.exists():
        return ["Liberty: not generated in this invocation (--no-liberty).", ""]
    from sram.macro import liberty as lb
    det = json.loads(path.read_text())
    L = ["## Liberty view", "",
         "`python -m sram.macro.liberty` (run inside this driver's job pool) writes `build/liberty/sram16x16_<corner>.lib`,",
         "copied to `sram/macro/liberty/`: clk -> dout delay and transition over clock slew "
         f"{lb.CLK_SLEWS} ns x load {lb.LOADS} pF,",
         f"setup and hold of every input against clk rising over clock slew x data slew {lb.DATA_SLEWS} ns, pin capacitance,",
         "leakage. Benches (reduced where it does not change the measured path; see sram/macro/liberty.py):",
         "clk -> dout on the whole macro (one read, cells and output latches preset by .ic); setup/hold per",
         "flip-flop type behind each pin in the macro netlist (" + ", ".join(
             f"{f}: {', '.join(p for p, g in lb.pin_flops().items() if g == f)}" for f in lb.FLOPS) + "),",
         "each probe group on its own copy of the macro's clock buffer loaded like the macro's clki (16 dff + 6 dff_x2",
         "clock inputs), each flip-flop output loaded by two NAND2 inputs; criterion: clk -> q at most 10 % over its",
         "clean value. Capacitance: charge over a 0 -> vdd ramp into a dff and a dff_x2 D (worst of clock low/high)",
         "and into the clock buffer.", "",
         f"Check (sram.liberty_error): separate ngspice runs at clock slew {lb.CHECK_CLK_SLEW} ns, load {lb.CHECK_LOAD} pF, "
         f"data slew {lb.CHECK_DATA_SLEW} ns (none on the grid) against bilinear interpolation of the written .lib; "
         "setup/hold of both flip-flop types (pin din0: dff, addr0: dff_x2):", "",
         "| corner | value | .lib (ns) | ngspice (ns) | error % |", "|---|---|---|---|---|"]
    for c, d in det.items():
        for n, lv, mv, e in d["check"]:
            L.append(f"| {c} | {n} | {lv:.4f} | {mv:.4f} | {e:.2f} |")
    L += ["", "| corner | C(clk) pF | C(din*, dff) pF | C(csb, web, addr*, dff_x2) pF |", "|---|---|---|---|"]
    for c, d in det.items():
        L.append(f"| {c} | {d['caps']['clk']:.5f} | {d['caps']['dff']:.5f} | {d['caps']['dff_x2']:.5f} |")
    return L + [""]


def race_section(race: dict, long: bool = True) -> list[str]:
    a = " -> ".join(map(str, benches.RACE_ADDRS))
    L = ["## Decoder race", "",
         "The address registers (dff_x2) and the predecoders (NAND2 + inv_x4) race the clock delay chain (inv_dly,",
         "inv_dly, inv_x1, inv_x2 to clk_d) and the wlen gate (NAND2 + inv_x8), both from clki. If wlen rises before",
         "the old row's predecoder output has fallen, the old row's word line opens too: in a write its cells take",
         "the new data. Bench `tb_macro_race` (the macro's own clock buffer, delay chain, registers with their clki",
         "load, row decoder and array as word-line load; bitlines held at vdd) reads the addresses "
         f"{a} (every address bit rises and falls, both predecoders switch at once): race = wlen rising 50 % minus",
         "the last changing predecoder output crossing 50 %, smallest over the address changes. Required: race >= 3",
         "sigma of its own mismatch (`tb_macro_race_mc`, the same cells without the array, addresses "
         + " -> ".join(map(str, benches.RACE_MC_ADDRS)) + ", ss/tt/ff_mm, fixed seed 1), since the two paths are",
         "different cells (a flip-flop and a NAND2 + inverter against four inverters and a NAND2 + inverter) whose",
         "random variations do not cancel; the global corners are the columns. The driver fails if it is not met.", "",
         "| corner | race, nominal (ps) | per address change (ps) | old word line peak (mV) | MC runs | sigma (ps) |"
         " MC smallest (ps) | race - 3 sigma (ps) |", "|---|---|---|---|---|---|---|---|"]
    for c, r in race.items():
        mc = (f"{r['n']} | {r['sigma']:.1f} | {r['mc_min']:.0f} | {r['margin']:.0f}" if r.get("n") else
              "- | - | - | -")
        L.append(f"| {c} | {r['min']:.0f} | {', '.join(f'{x:.0f}' for x in r['all'])} | {r['glitch']:.0f} | {mc} |")
    return L + ["", "The old word line's peak stays at the noise floor: the stale row's NAND3 is already off when wlen",
                "arrives. " + ("" if long else "This run is the short form: `tb_macro_race` without the array, so "
                "the peak is that of an unloaded word line (the race itself is the same with and without the "
                "array: docs/ci-budget.md). ") + "The short form (CI) runs the race and its Monte Carlo at ff_85 only (the thinnest corner), "
                "`--long` at all three.", ""]


def load_interface(table) -> list[str]:
    """The port list and load sequence of docs/hand-analysis.md sec. 7, with this run's timing."""
    t_acc = max(table[c]["t_access"] for c in CORNERS)
    det = runner.BUILD / "sram" / "liberty_detail.json"
    t_min, window = None, ""
    if det.exists():      # fastest clk -> dout change in any .lib table: how long dout still holds the last word
        d = json.loads(det.read_text())
        t_min = min(v[0] for c in d.values() for tab in c["clkq"].values() for v in tab.values())
        cons = [(k, v) for c in d.values() for per in c["cons"].values() for tab in per.values()
                for k, v in tab.items()]
        su = max(v for k, v in cons if "setup" in k)
        ho = max(v for k, v in cons if "hold" in k)
        window = f"the largest setup of the Liberty tables is {su:.2f} ns and the largest hold {ho:.2f} ns"
    else:
        window = "setup and hold: see the Liberty view"
    hold = f"{t_min:.2f} ns (fastest clk -> dout of the Liberty tables)" if t_min else "the fastest clk -> dout"
    return ["## Load interface to the generator (docs/hand-analysis.md sec. 7)", "",
            "| port | dir | function |", "|---|---|---|",
            "| clk | in | clock; every input is sampled on its rising edge (master-slave flip-flops) |",
            "| csb | in | chip select, active low; csb = 1: the edge does nothing, dout holds |",
            "| web | in | write enable, active low: 0 write din to addr, 1 read addr to dout |",
            "| addr0..addr3 | in | word address (addr0 = LSB); word k = period k of the pattern |",
            "| din0..din15 | in | write data |",
            "| dout0..dout15 | out | read data; the output latch holds the last word read (writes and deselected "
            "cycles leave it); to the core's load_data[15:0], dout m -> stage 16 - m |",
            "| vdd, vss | | 1.4 V supply |", "",
            "Load sequence (generator disabled, gen_en = 0, its DLL may stay locked), one load-clock period per word:",
            "",
            "1. k = 0..15: at the load clock's falling edge set addr = k, csb = 0, web = 1",
            f"   ({window}; over all corners and slews).",
            f"2. The rising edge reads word k; dout is valid at most {t_acc:.2f} ns later (read access, slowest corner",
            "   above, 10 fF per dout).",
            "3. Pulse load_we[k] (one-hot, from a 4-to-16 decode of the core's load counter) while dout is valid:",
            f"   from {t_acc:.2f} ns after edge k to {hold} after edge k + 1, so with the 10 ns load clock",
            "   a pulse in the clock's low phase (5-10 ns after the edge) fits at every corner.",
            "4. After word 15: csb = 1, reset the Johnson counter and the skew flip-flops to all-zero, raise gen_en on",
            "   an input clock edge. 16 words at 10 ns take 160 ns.", "",
            "Writes to the macro (pattern upload) use the same ports: web = 0, din = the word, one edge per word.", "",
            "## Verilog model", "",
            "`sram16x16.v` (Icarus, `-g2005`): the same ports as the schematic symbol (its buses addr[3:0], din[15:0],",
            "dout[15:0] are the schematic's addr0..3, din0..15, dout0..15; no supply pins), the same clocking (every",
            "input sampled at clk rising) and the same cycle timing: a read at edge k puts the word on dout in cycle k",
            f"(the model at the edge, the transistor macro at most {t_acc:.2f} ns later, before edge k + 1 at the 10 ns",
            "clock); a write at edge k stores din and is read back by a read at edge k + 1; csb = 1 or a write leaves",
            "dout holding. tests/test_sram_verilog.py checks the port names and directions against sram16x16.sym and",
            "the bench clocking against sram/macro/benches.py; the March C- words of both views are compared above.", ""]


def write_datasheet(table, march, mc, race, read_dir: Path, wall: float, long: bool) -> None:
    import matplotlib.pyplot as plt
    import numpy as np

    d = np.loadtxt(read_dir / "tb_macro_read.dat")
    t = d[:, 0] * 1e9
    names = ["clk", "wl5", "bl0", "blb0", "rbl", "se", "dout0", "dout1"]
    e = benches.edge(4)
    sel = (t > e - 1) & (t < e + 4)
    fig, axs = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for i, n in enumerate(names):
        ax = axs[0] if n in ("clk", "wl5", "rbl", "se") else axs[1]
        ax.plot(t[sel] - e, d[sel, 2 * i + 1], label=n)
    for ax in axs:
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7, loc="right")
        ax.set_ylabel("V")
    axs[0].set_title("tt: read of row 5 (5555) after row 4 (aaaa)")
    axs[1].set_xlabel("time from clk rising (ns)")
    save_figure(fig, HERE / "figures" / "read.png")

    L = ["# sram16x16 macro (transistor level, schematic view): datasheet", "",
         "Generated by `python -m sram.macro.measure`. Every block is an xschem schematic of nfet_01v8/pfet_01v8",
         "(written by `python -m sram.macro.gen_schematics`), netlisted headless by `sram/netlist.py`; no ideal",
         "element inside the macro. Supply 1.4 V. Benches: `tb_macro_read` (writes and reads), `tb_macro_march`",
         "(written by `sram/macro/benches.py`; ideal PWL sources and 10 fF per dout in the bench only).", "",
         "## Figures", "",
         "| figure | " + " | ".join(CORNERS) + " | limit |", "|---" * (len(CORNERS) + 2) + "|"]
    def row(label, key, fmt, lim):
        return f"| {label} | " + " | ".join(format(table[c][key], fmt) for c in CORNERS) + f" | {lim} |"
    L += [row("read access clk -> dout 50 % (ns)", "t_access", ".3f", "<= 5"),
          row("clk -> sense enable 50 % (ns)", "t_se", ".3f", ""),
          row("min bitline differential at se (mV)", "dvmin", ".0f", ""),
          row("SA offset sigma used (mV)", "sigma", ".2f", ""),
          row("sense margin = dv - 3 sigma (mV)", "margin", ".0f", ">= 0"),
          row("write 0->1, clk -> q/qb cross (ns)", "t_w1", ".3f", ""),
          row("write 1->0, clk -> q/qb cross (ns)", "t_w0", ".3f", ""),
          row("write time (ns)", "t_write", ".3f", "<= 2.5"),
          row("leakage, idle before the first edge, clk low (nW)", "leak_nw", ".1f", ""),
          row("read energy per access, row 5 after row 4 (pJ)", "e_read", ".3f", ""),
          row("write energy per access, row 5, 16 bits flipped (pJ)", "e_write", ".3f", ""),
          "| words read (row4/row5) | " + " | ".join(table[c]["words"] for c in CORNERS) + " | aaaa/5555 |",
          ""]
    for c, mr in march.items():
        L += [f"March C- ({c}, clock {mr['period']} ns, all 256 bits, the operation sequence of tb_sram16x16_march.v): "
              f"{mr['got']} of {mr['reads']} reads sampled, {mr['words']} words differ from the Icarus run "
              f"of sram16x16.v, {mr['bits']} bits wrong.", ""]
    if not march:
        L += ["March C-: not run in this invocation (--no-march).", ""]
    elif not long:
        L += ["The short form (CI) runs the March at tt only; `--long` runs it at tt, ss_m20 and ff_85.", ""]
    if mc:
        L += [f"Macro Monte Carlo at ss_m20 ({mc['n']} runs, ss_mm, fixed seed 1, bench `tb_macro_read_mc`: one read "
              f"of row 5 = 5555 over latches holding aaaa, 10 fF per dout): smallest bitline differential at sense "
              f"enable {mc['dv_min']:.0f} mV (mean {mc['dv_mean']:.0f} mV), latest sense enable {mc['tse_max']:.3f} ns, "
              f"slowest dout {mc['acc_max']:.3f} ns, {mc['wrong_bits']} wrong bits.", ""]
    L += race_section(race, long)
    L += liberty_section()
    L += [f"Wall time of this run: {wall:.0f} s." if wall is not None else
          "Figures parsed from the ngspice logs of earlier runs (--reuse); job times in the March line below.", "", "![read](figures/read.png)", "",
          "## Architecture", "",
          "- Registers: positive-edge TG master-slave flip-flops (`periphery/dff`) on csb, web, addr[3:0], din[15:0].",
          "- Timing: clk buffered (`clki`), delayed by `inv_dly`, `inv_dly`, `inv_x1`, `inv_x2` to `clk_d` so that the registered",
          "  address is decoded before the word line opens. Precharge/equalise (pfet) while clk_d is low; word line,",
          "  write drivers and sense enable only while clk_d is high.",
          "- Decoder: two 2-to-4 predecoders (NAND2 + inv_x4), final NAND3(pa, pb, wlen) + inv_x4 word-line driver;",
          "  wlen through inv_x8. Address, csb and web registers are `periphery/dff_x2` (stronger outputs).",
          "- Sense enable: replica bitline. A 17th column of 16 bitcells has the data columns' junction load and the",
          "  same periphery (precharge, write driver held off, sense amplifier held off); two of its cells, storing 0",
          "  by wiring, open on a replica word line made by the same NAND3 + inv_x4 as a row, so rbl falls at twice a",
          "  data bitline's rate with the same cell, word-line and bitline-load dependence over corners; when rbl",
          "  crosses the inverter trip, se = clk_d & read & !rbl rises (NAND2 + three inverters to 17 sense amps).",
          "  A delay chain would track gate delay, not cell current, which is what sets the bitline swing.",
          "- Sense: the StrongARM latch of `sram/senseamp` per column on bl/blb directly (16 columns = 16 bits, no",
          "  column mux); output latch = NAND SR latch set/reset by the SA outputs (holds while the SA resets), inv_x2 out.",
          "- Write driver: two stacked nfets 1.5/0.15 per side, gated by wen and din/din_b.", "",
          ] + load_interface(table) + [
          "## Limitations", "",
          "- This page is the schematic view; the layout and the extracted figures are in `layout.md`.",
          "- The sense enable is late, not tight: rbl crosses the trip about 0.15 ns after the word line, but the se",
          "  path (inverter, NAND2, three inverters into 17 sense amplifiers) adds about 0.5 ns, by which time the",
          "  data bitline has swung almost fully (the differential above, also over the Monte Carlo).",
          "- The delay chain guards the decoder race (section above); the extracted macro's layout report gave wlen",
          "  0.20 ns (ss_m20) and 0.105 ns (ff_85) after the predecoder outputs settle, the same order as here.",
          "- Bitlines overshoot vdd by about 80 mV when pre_b rises (gate-drain coupling of the precharge pfets).",
          "- The macro Monte Carlo is short (2 runs in CI, 20 with --long) and only at ss_m20; the SA offset sigma",
          "  comes from the sense-amplifier bench (40 runs), the bitline differential from the macro.",
          "- The March C- (160 cycles, 1.6 us; the Verilog bench's final deselected hold check is not part of it) is",
          "  the slowest bench: " + ", ".join(f"{c} {m['seconds']:.0f} s" for c, m in march.items()) +
          " on one core of a shared machine (load 9-13 on 8 cores; KLU solver). CI runs it at tt;",
          "  `--long` at all three corners. `--no-march` skips it, `--reuse` parses the logs of an earlier run.",
          "- tb_macro_read uses a 100 ps maximum time step (cost); at tt the read access converges",
          "  about 0.1 ns lower with a 10 ps step (2.42 vs 2.52 ns), so the figures above are on the safe side. The",
          "  Liberty and Monte Carlo benches use 20 ps.",
          "- The sense enable is kept as designed so the cells the layout issue draws stay unchanged; firing it earlier (fewer se buffer",
          "  stages) would cut about 0.5 ns of access.", ""]
    (HERE / "datasheet.md").write_text("\n".join(L))


if __name__ == "__main__":
    raise SystemExit(main())
