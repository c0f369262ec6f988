"""Differential delay cell + replica bias: tuning, supply sensitivity and mismatch benches.

    python -m gen.dcell.measure [--long]

Netlists dcell.sch and dcell_bias.sch with xschem into build/net/, runs tb_dcell_tune (Vctl sweep,
one ngspice run per corner), then tb_dcell_tune again at the 320 ps point +-10 mV (gain, swing, current),
tb_dcell_psrr (+10 mV supply, Vctl referred to vdd) and tb_dcell_mc (20 runs, seed 1, tt; 40 with --long).
Writes build/results/dcell.json (rows dcell.*), build/dcell/op.json (Vctl of the 320 ps point per
corner, used by gen.xor.measure), gen/dcell/datasheet.md and gen/dcell/figures/dcell_tune.png.
"""
from __future__ import annotations

import argparse
import json
import math
import statistics
import time
from pathlib import Path

from upstream_edges import results, runner, spec
from upstream_edges.layout_flow import layout_mark, write_datasheet_keeping
from upstream_edges.plots import save_figure
from gen.netlist import netlist
from gen.dcell import chain

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_m20", "ff_85")
TARGET = 320.0          # ps, clock element (two cells)
CLAMP = 0.43            # V, fast-end start-up clamp of Vctl
OP_FILE = runner.BUILD / "dcell" / "op.json"
LAYOUT_MARK = layout_mark("gen.dcell.layout")


def cells() -> None:
    for c in ("dcell", "dcell_bias"):
        netlist(HERE / f"{c}.sch")


def sweep_points(run: dict, vdd: float) -> list[dict]:
    pts = []
    k = 0
    while f"vctl_{k}" in run:
        p = {n: run.get(f"{n}_{k}", -1.0) for n in ("vctl", "tau", "vhi", "vlo", "vbn", "icell")}
        sw = p["vhi"] - p["vlo"]
        p["swing"] = sw
        # valid: full high level, low level tracks Vctl (swing = Vdd - Vctl), Vbn not clipped, swing >= 0.25 V
        p["valid"] = (p["tau"] > 0 and p["vhi"] > vdd - 0.05 and abs(sw - (vdd - p["vctl"])) < 0.05
                      and p["vbn"] < vdd - 0.05 and sw >= 0.25)
        pts.append(p)
        k += 1
    return pts


def valid_span(pts: list[dict]) -> list[dict]:
    """The run of contiguous valid points that holds the 320 ps crossing."""
    runs, cur = [], []
    for p in pts:
        if p["valid"]:
            cur.append(p)
        elif cur:
            runs.append(cur)
            cur = []
    if cur:
        runs.append(cur)
    for r in runs:
        if r[0]["tau"] <= TARGET <= r[-1]["tau"]:
            return r
    raise runner.BenchError("no valid run of sweep points spans 320 ps")


def solve_target(span: list[dict], target: float = TARGET) -> float:
    for a, b in zip(span, span[1:]):
        if a["tau"] <= target <= b["tau"]:
            f = (math.log(target) - math.log(a["tau"])) / (math.log(b["tau"]) - math.log(a["tau"]))
            return a["vctl"] + f * (b["vctl"] - a["vctl"])
    raise runner.BenchError(f"{target} ps is outside the valid tuning span")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="finer sweep (10 mV) and 40 MC runs")
    args = ap.parse_args(argv)
    t_start = time.time()
    cells()
    tune, psrr, mc = HERE / "tb_dcell_tune.spice", HERE / "tb_dcell_psrr.spice", HERE / "tb_dcell_mc.spice"
    dv = 0.01 if args.long else 0.05
    npts = int(round((1.23 - CLAMP) / dv)) + 1
    sw = runner.run_jobs([runner.Job(tune, c, params=dict(vctl=CLAMP, v0=CLAMP, dv=dv, npts=npts)) for c in CORNERS])
    vdd = {c: float(spec.corner(c)["vdd"]) for c in CORNERS}
    pts = {r.job.corner: sweep_points(r.runs[0], vdd[r.job.corner]) for r in sw}
    span = {c: valid_span(pts[c]) for c in CORNERS}
    v320 = {c: solve_target(span[c]) for c in CORNERS}

    n_mc = 40 if args.long else 20
    jobs = [runner.Job(tune, c, params=dict(vctl=v320[c], v0=v320[c] - 0.01, dv=0.02, npts=2), tag="op") for c in CORNERS]
    jobs += [runner.Job(psrr, c, params=dict(vctl=v320[c], dvdd=0.01)) for c in CORNERS]
    jobs += runner.split_mc(runner.Job(mc, "tt", mc_runs=n_mc, seed=1, params=dict(vctl=v320["tt"])), 4)
    done = runner.run_jobs(jobs)
    op = {}
    for c, r in zip(CORNERS, done[:3]):
        a, b = sweep_points(r.runs[0], vdd[c])
        op[c] = dict(vctl=v320[c], tau=math.sqrt(a["tau"] * b["tau"]), gain=(b["tau"] - a["tau"]) / 0.02,
                     swing=(a["swing"] + b["swing"]) / 2, icell=(a["icell"] + b["icell"]) / 2,
                     vbn=(a["vbn"] + b["vbn"]) / 2, valid=a["valid"] and b["valid"])
    for c in CORNERS:     # the sweep and its ends, for gen.dcell.layout's schematic-vs-extracted comparison
        op[c].update(vslow=span[c][-1]["vctl"], tau_fast=pts[c][0]["tau"], tau_slow=span[c][-1]["tau"],
                     sweep=[{k: p[k] for k in ("vctl", "tau", "vhi", "vlo", "swing", "icell", "vbn", "valid")}
                            for p in pts[c]])
    for c, r in zip(CORNERS, done[3:6]):
        op[c].update(tau0=r.runs[0]["tau0"], tau1=r.runs[0]["tau1"], dtau=r.runs[0]["tau1"] - r.runs[0]["tau0"])
    taus = [run["tau"] for r in done[6:] for run in r.runs]
    mc_mean, mc_sigma = statistics.mean(taus), statistics.stdev(taus)
    op["tt"].update(sigma=mc_sigma, mc_mean=mc_mean, mc_runs=len(taus))

    m = results.measurement
    rows = []
    for c in CORNERS:
        fast, slow = pts[c][0], span[c][-1]
        rows += [m("dcell.tauc_fast", c, "schematic", fast["tau"],
                   f"Vctl {CLAMP} V; low level {fast['vlo']:.3f} V" + ("" if fast["valid"] else " (replica out of range, low level above Vctl)")),
                 m("dcell.tauc_slow", c, "schematic", slow["tau"], f"Vctl {slow['vctl']:.3f} V, last valid sweep point"),
                 m("dcell.gain", c, "schematic", op[c]["gain"], f"Vctl {v320[c]:.3f} V +-10 mV"),
                 m("dcell.swing", c, "schematic", op[c]["swing"], f"Vctl {v320[c]:.3f} V"),
                 m("dcell.current", c, "schematic", op[c]["icell"], f"Vctl {v320[c]:.3f} V"),
                 m("dcell.supply_sens", c, "schematic", abs(op[c]["dtau"]),
                   f"Vctl vdd-referred at {v320[c]:.3f} V; signed {op[c]['dtau']:+.2f} ps")]
    rows.append(m("dcell.delay_sigma", "tt", "schematic", mc_sigma,
                  f"{len(taus)} runs, seed 1 (split_mc 4), tt_mm, Vctl {v320['tt']:.3f} V, mean {mc_mean:.1f} ps"))
    out = results.write("dcell", rows)
    OP_FILE.parent.mkdir(parents=True, exist_ok=True)
    OP_FILE.write_text(json.dumps(op, indent=1) + "\n")
    wall = time.time() - t_start
    write_datasheet(pts, span, op, rows, mc_mean, mc_sigma, len(taus), args.long)
    for r in rows:
        print(f"{r['id']:20s} {r['corner']:7s} {r['value']:9.3f}  {r['note']}")
    print(f"dcell: {len(rows)} figures -> {out.relative_to(runner.ROOT)}; wall {wall:.0f} s")
    return 0


def sizes(cell: str) -> str:
    """Device sizes of a cell as netlisted (W/L um, x m), for the datasheet text."""
    from upstream_edges.rowcell import devices
    return ", ".join(f"{d.name.lstrip('xX')} {d.mtype} {d.w:g}/{d.l:g}" + (f" x{d.m}" if d.m > 1 else "")
                     for d in devices(runner.BUILD / "net" / f"{cell}.spice", cell))


def write_datasheet(pts, span, op, rows, mc_mean, mc_sigma, n_mc, long) -> None:
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.8))
    for c in CORNERS:
        xs = [p["vctl"] for p in span[c]]
        ax.plot([p["vctl"] for p in pts[c]], [p["tau"] for p in pts[c]], ":", color="gray", lw=0.6)
        ax.plot(xs, [p["tau"] for p in span[c]], "o-", ms=3, label=f"{c} (valid span)")
        ax.plot([op[c]["vctl"]], [op[c]["tau"]], "k*")
    for y, s in ((272, ":"), (320, "--"), (368, ":")):
        ax.axhline(y, color="gray", ls=s, lw=0.8)
    ax.axvline(CLAMP, color="gray", lw=0.8)
    ax.set_xlabel("Vctl (V)")
    ax.set_ylabel("clock element delay, two cells (ps)")
    ax.set_title("dcell: delay vs Vctl (replica-biased, 1.4 V)")
    ax.set_ylim(100, 800)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    save_figure(fig, HERE / "figures" / "dcell_tune.png")

    lim = {r["id"]: spec.row(r["id"]).get("limit", {}) for r in rows}

    def verdict(r):
        l = lim[r["id"]]
        ok = (("min" not in l or r["value"] >= l["min"]) and ("max" not in l or r["value"] <= l["max"]))
        return "pass" if ok else "**FAIL**"

    lines = ["# dcell: differential delay cell and replica bias (schematic)", "",
             "Generated by `python -m gen.dcell.measure" + (" --long" if long else "") + "` (sky130A, ngspice, 1.4 V).",
             "Cell `dcell.sch`: " + sizes("dcell") + ". Symmetric loads (diode + Vbp = Vctl); no MOS load",
             "capacitor: the wiring of the layout is the load (see the extracted view below). Diffusion areas from the",
             "kit symbol (ad/as/pd/ps, no shared diffusion) are in the netlist.",
             "Bias `dcell_bias.sch`: " + sizes("dcell_bias") + ". Replica half cell at twice the cell's widths (pair",
             "device gate at vdd) and a 5-transistor OTA (pfet input pair, pfet tail with gate at vss, nfet mirror)",
             "driving Vbn so that the replica low level equals Vctl; nfet_01v8 MOS cap on Vbn.",
             "Where the replica runs out of tail range (Vbn near Vdd, low level above Vctl) a point is not valid; the",
             "fast end at the 0.43 V clamp is reported as measured and its note says so.",
             "Clock delay element = two cells. Benches: ideal full-swing pulse -> two driver cells -> DUT element",
             "-> two load cells, all on the same replica bias; delay = mean of rise and fall 50 % differential crossings.",
             f"Every cell output of the benches carries the wiring estimate cw = {chain.wire_estimate()}F (bench capacitor,",
             "not part of the cell): the extracted capacitance of one output net plus the next cell's input net in",
             "the layout (the schematic-vs-extracted table below checks the estimate).",
             "Levels are the maximum and minimum of one output over two periods. Valid point: high level within 50 mV of Vdd, swing within 50 mV of Vdd - Vctl, Vbn below Vdd - 50 mV,",
             "swing >= 0.25 V; the slow end is the last valid sweep point of the valid run that holds 320 ps.", "",
             "| row | corner | value | limit | verdict | note |", "|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['id']} | {r['corner']} | {r['value']:.3g} | {lim[r['id']]} | {verdict(r)} | {r['note']} |")
    lines += ["", "Operating point (320 ps per element):", "",
              "| corner | Vctl (V) | delay (ps) | Vbn (V) | swing (V) | I/cell (uA) | gain (ps/V) | delay at +10 mV Vdd (ps) |",
              "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        o = op[c]
        lines.append(f"| {c} | {o['vctl']:.3f} | {o['tau']:.1f} | {o['vbn']:.3f} | {o['swing']:.3f} | {o['icell']:.2f} | "
                     f"{o['gain']:.0f} | {o['tau0']:.2f} -> {o['tau1']:.2f} |")
    lines += ["", f"Mismatch: {n_mc} runs at tt (tt_mm, seed 1), mean {mc_mean:.1f} ps, sigma {mc_sigma:.2f} ps per element",
              "(driver, load and replica devices mismatched too).", "",
              "![delay vs Vctl](figures/dcell_tune.png)", ""]
    # the schematic-vs-extracted section below LAYOUT_MARK is written by gen.dcell.layout: keep it
    write_datasheet_keeping(HERE / "datasheet.md", "\n".join(lines), LAYOUT_MARK)


if __name__ == "__main__":
    raise SystemExit(main())
