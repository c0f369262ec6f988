"""16x16 SRAM macro at transistor level (schematic view): read access, sense margin, write time, March C-.

    python -m sram.macro.measure [--march-period 10] [--no-march]

Netlists sram/macro/sram16x16.sch (blocks written by sram/macro/gen_schematics.py) with xschem, rewrites
the benches (sram/macro/benches.py), runs tb_macro_read and tb_macro_write at tt, ss_m20, ff_85 and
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

from upstream_edges import results, runner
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
    worst = max((v for v, _ in out.values()), default=16.2)
    for c in CORNERS:
        out.setdefault(c, (worst, "worst sigma of senseamp.json (corner missing)"))
    return out


def verilog_reads() -> list[tuple[int, int]]:
    with tempfile.TemporaryDirectory() as d:
        vvp = Path(d) / "march.vvp"
        subprocess.run(["iverilog", "-g2005", "-o", str(vvp), str(HERE / "sram16x16.v"),
                        str(HERE / "tb_sram16x16_march.v")], check=True, capture_output=True, text=True)
        out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=60).stdout
    return [(int(m.group(1)), int(m.group(2), 16)) for m in map(READ_RE.match, out.splitlines()) if m]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--march-period", type=float, default=benches.T_NS, help="clock period of the march bench (ns)")
    ap.add_argument("--no-march", action="store_true", help="skip the transistor-level March C-")
    ap.add_argument("--reuse-march", action="store_true",
                    help="do not rerun tb_macro_march: parse build/sim/tb_macro_march_tt/ngspice.log of an earlier run")
    args = ap.parse_args(argv)
    t0 = time.time()
    netlist(HERE / "sram16x16.sch")
    (HERE / "tb_macro_read.spice").write_text(benches.read_bench())
    (HERE / "tb_macro_write.spice").write_text(benches.write_bench())
    (HERE / "tb_macro_march.spice").write_text(benches.march_bench(args.march_period))
    jobs = []
    if not args.no_march and not args.reuse_march:
        jobs.append(Job(HERE / "tb_macro_march.spice", "tt", timeout=7200))
    jobs += [Job(HERE / f"tb_macro_{b}.spice", c) for c in CORNERS for b in ("read", "write")]
    done = runner.run_jobs(jobs)
    res = {(Path(r.job.bench).stem, r.job.corner): (r.runs[0], r) for r in done}
    sig = sa_sigma()
    m = results.measurement
    rows, table = [], {}
    x = benches.X
    for c in CORNERS:
        rd, _ = res[("tb_macro_read", c)]
        wr, _ = res[("tb_macro_write", c)]
        ok = int(rd["word4"]) == x ^ 0xFFFF and int(rd["word5"]) == x and int(wr["word"]) == 0
        s, src = sig[c]
        margin = rd["dvmin"] * 1e3 - 3 * s
        table[c] = dict(t_access=rd["t_access"] * 1e9, t_se=rd["t_se"] * 1e9, dvmin=rd["dvmin"] * 1e3, sigma=s,
                        margin=margin, t_w1=wr["t_w1"] * 1e9, t_w0=wr["t_w0"] * 1e9, t_write=wr["t_write"] * 1e9,
                        words=f"{int(rd['word4']):04x}/{int(rd['word5']):04x}, write bench read {int(wr['word']):04x}",
                        ok=ok)
        note = "" if ok else " DATA WRONG"
        rows.append(m("sram.read_access", c, "schematic", table[c]["t_access"],
                      f"tb_macro_read: clk 50 % to last of 16 dout bits at 50 %, row 5 (5555) read after row 4 (aaaa), "
                      f"10 fF per dout{note}"))
        rows.append(m("sram.sense_margin", c, "schematic", margin,
                      f"smallest |bl-blb| over 16 columns at se 50 % = {table[c]['dvmin']:.0f} mV minus 3 x SA offset "
                      f"sigma {s:.2f} mV ({src}){note}"))
        rows.append(m("sram.write_time", c, "schematic", table[c]["t_write"],
                      f"tb_macro_write: clk 50 % to last of 16 cells' q/qb crossing, 0->1 {table[c]['t_w1']:.3f} ns, "
                      f"1->0 {table[c]['t_w0']:.3f} ns{note}"))
    march = None
    if not args.no_march:
        if args.reuse_march:
            log = runner.BUILD / "sim" / "tb_macro_march_tt" / "ngspice.log"
            runs, finished = runner.parse_output(log.read_text())
            if not finished or len(runs) != 1:
                raise runner.BenchError(f"{log}: the march run did not finish")
            run = runs[0]
        else:
            run, _ = res[("tb_macro_march", "tt")]
        want = verilog_reads()
        got = [int(run[f"rd{i}"]) for i in range(len(want)) if f"rd{i}" in run]
        words = sum(1 for i, (a, w) in enumerate(want) if i >= len(got) or got[i] != w)
        bits = sum(bin(got[i] ^ w).count("1") if i < len(got) else 16 for i, (a, w) in enumerate(want))
        march = dict(reads=len(want), got=len(got), words=words, bits=bits, period=args.march_period,
                     mismatches=[(i, a, f"{got[i]:04x}" if i < len(got) else None, f"{w:04x}")
                                 for i, (a, w) in enumerate(want) if i >= len(got) or got[i] != w][:20])
        note = (f"tb_macro_march: {len(want)} reads of March C- (16x16, all 256 bits), clock {args.march_period} ns, "
                f"dout sampled 0.5 ns before the next edge, against the Icarus run of sram16x16.v")
        rows.append(m("sram.march_mismatch", "tt", "schematic", words, note))
        # sram.write_read_errors is a row of the extracted array only: the schematic bit count stays in the datasheet
    out = results.write("macro", rows)
    t_wall = time.time() - t0
    (runner.BUILD / "sram").mkdir(parents=True, exist_ok=True)
    (runner.BUILD / "sram" / "macro_detail.json").write_text(json.dumps(dict(table=table, march=march, wall_s=t_wall),
                                                                        indent=1))
    write_datasheet(table, march, res[("tb_macro_read", "tt")][1].workdir, t_wall)
    print(f"macro: {len(rows)} figures -> {out.relative_to(runner.ROOT)} in {t_wall:.0f} s")
    for r in rows:
        print(f"  {r['id']:24s} {r['corner']:7s} {r['value']:8.3f}  {r['note']}")
    return 0


def write_datasheet(table, march, read_dir: Path, wall: float) -> None:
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
         "element inside the macro. Supply 1.4 V. Benches: `tb_macro_read`, `tb_macro_write`, `tb_macro_march`",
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
          "| words read (row4/row5; write bench) | " + " | ".join(table[c]["words"] for c in CORNERS) + " | aaaa/5555; 0000 |",
          ""]
    if march:
        L += [f"March C- (tt, clock {march['period']} ns, all 256 bits, the operation sequence of tb_sram16x16_march.v): "
              f"{march['got']} of {march['reads']} reads sampled, {march['words']} words differ from the Icarus run "
              f"of sram16x16.v, {march['bits']} bits wrong.", ""]
    else:
        L += ["March C-: not run in this invocation (--no-march).", ""]
    L += [f"Wall time of this run: {wall:.0f} s.", "", "![read](figures/read.png)", "",
          "## Architecture", "",
          "- Registers: positive-edge TG master-slave flip-flops (`periphery/dff`) on csb, web, addr[3:0], din[15:0].",
          "- Timing: clk buffered (`clki`), delayed by four `inv_dly` (L 0.25) to `clk_d` so that the registered",
          "  address is decoded before the word line opens. Precharge/equalise (pfet) while clk_d is low; word line,",
          "  write drivers and sense enable only while clk_d is high.",
          "- Decoder: two 2-to-4 predecoders (NAND2 + inverter), final NAND3(pa, pb, wlen) + inv_x4 word-line driver.",
          "- Sense enable: replica bitline. A 17th column of 16 bitcells has the data columns' junction load and the",
          "  same periphery (precharge, write driver held off, sense amplifier held off); two of its cells, storing 0",
          "  by wiring, open on a replica word line made by the same NAND3 + inv_x4 as a row, so rbl falls at twice a",
          "  data bitline's rate with the same cell, word-line and bitline-load dependence over corners; when rbl",
          "  crosses the inverter trip, se = clk_d & read & !rbl rises (NAND2 + three inverters to 17 sense amps).",
          "  A delay chain would track gate delay, not cell current, which is what sets the bitline swing.",
          "- Sense: the StrongARM latch of `sram/senseamp` per column on bl/blb directly (16 columns = 16 bits, no",
          "  column mux); output latch = NAND SR latch set/reset by the SA outputs (holds while the SA resets), inv_x2 out.",
          "- Write driver: two stacked nfets 1.5/0.15 per side, gated by wen and din/din_b.", "",
          "## Load interface to the generator (docs/hand-analysis.md sec. 7)", "",
          "Macro ports: clk, csb, web, addr[3:0] (pins addr0..addr3), din[15:0] (din0..din15), dout[15:0]",
          "(dout0..dout15), vdd, vss. Synchronous: inputs sampled at clk rising; a read (csb = 0, web = 1) puts the",
          "word on dout within the read access time above and dout holds it until the next read; a write (web = 0)",
          "leaves dout unchanged; csb = 1 does nothing.", "",
          "Load sequence (generator disabled, gen_en = 0): for k = 0..15: read word k (addr = k, csb = 0, web = 1)",
          "on a load-clock rising edge; after the read access time dout = slots 0..15 of period k (bit m to stage",
          "16 - m); drive load_data[15:0] = dout[15:0] and pulse load_we[k] (one-hot, 4-to-16 decode of the load",
          "address) before the next read. With a 10 ns load clock the 16 reads take 160 ns. Then reset the Johnson",
          "counter and the skew flip-flops to all-zero and raise gen_en on an input clock edge.", "",
          "## Limitations", "",
          "- Schematic view only (no layout, no extraction); sram.write_read_errors asks for the extracted array.",
          "- The sense enable is late, not tight: rbl crosses the trip about 0.15 ns after the word line, but the se",
          "  path (inverter, NAND2, three inverters into 17 sense amplifiers) adds about 0.5 ns, by which time the",
          "  data bitline has swung fully (the large differential above). Margin is ample; access could be shortened.",
          "- clk to word line is about 1.3 ns at tt, mostly the four inv_dly stages guarding the decoder race; it also",
          "  sets most of the write time.",
          "- Bitlines overshoot vdd by about 80 mV when pre_b rises (gate-drain coupling of the precharge pfets).",
          "- Nominal models only; no Monte Carlo of the macro (the SA sigma comes from the sense-amplifier bench).",
          "- The full March C- (160 cycles, 1.6 us; the Verilog bench's final deselected hold check is not part of it) at transistor level took 1166 s (19.4 min) on one core at tt, over",
          "  the CI budget; `--no-march` runs the read/write benches only, `--reuse-march` parses an earlier run.", ""]
    (HERE / "datasheet.md").write_text("\n".join(L))


if __name__ == "__main__":
    raise SystemExit(main())
