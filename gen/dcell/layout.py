"""Delay cell and its replica bias: layout from the netlists (upstream_edges/rowcell.py), full-deck
DRC, netgen LVS against the xschem netlists, then RC extraction of both cells and the tune bench
(tb_dcell_tune) on the extracted cells next to the schematic at tt, ss_m20, ff_85.

    python -m gen.dcell.layout [--long] [--no-pex]

Writes gen/dcell/layout.tcl (Magic draw procs dcell_draw, dcell_bias_draw), gen/dcell/figures/
layout_<cell>.png, build/layout/<cell>.json, build/dcell/extracted.json and the schematic-versus-
extracted section of gen/dcell/datasheet.md; work files in build/genlayout/.
Short form: the schematic sweep (50 mV steps) finds each corner's 320 ps Vctl and slow end; both views
then run the fast end (0.43 V), the slow end and the 320 ps point +-10 mV. --long sweeps the extracted
view too. Both chains use this one dcell, placed in the same orientation (gen/LAYOUT.md).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from gen.dcell import measure as sch
from gen.netlist import netlist
from upstream_edges import runner
from upstream_edges.layout_flow import write_layout_section
from upstream_edges.rowcell import RowCell, devices, drive, extract_rc

HERE = Path(__file__).resolve().parent
BIAS = {"vbn": "lr", "vbp": "lr"}
BIAS_TRACKS = {"vbn": 0, "vbp": -1}
PEX = runner.BUILD / "genlayout" / "dcell_pex"


def dcell() -> tuple[RowCell, Path]:
    # caps at the outer ends and the loads above their pair device: the least output-net capacitance of
    # the orders tried (extracted 3.2-3.6 fF per output)
    sch_net = netlist(HERE / "dcell.sch")
    return RowCell("dcell", devices(sch_net, "dcell"), ["inp", "inn", "vbn", "vbp", "outp", "outn", "vdd", "vss"],
                   {"n": ["MC1", "M1:f", "M2", "MC2", "MT"], "p": ["ML1:f", "ML2", "ML4:f", "ML3"]},
                   pins=BIAS, fixed=BIAS_TRACKS, shifts=4), sch_net


def dcell_bias() -> tuple[RowCell, Path]:
    sch_net = netlist(HERE / "dcell_bias.sch")
    return RowCell("dcell_bias", devices(sch_net, "dcell_bias"), ["vbp", "vbn", "vdd", "vss"],
                   {"n": ["MRT:f", "MR1", "MRC", "MA3:f", "MA4", "MCB"],
                    "p": ["MRL1:f", "MRL2", "MA0", "MA1", "MA2"]},
                   pins=BIAS, fixed=BIAS_TRACKS, shifts=8), sch_net


def bench(view: str, cell_net: Path, bias_net: Path) -> Path:
    text = (HERE / "tb_dcell_tune.spice").read_text()
    text = text.replace("../../build/net/dcell.spice", str(cell_net)).replace(
        "../../build/net/dcell_bias.spice", str(bias_net))
    path = PEX / f"tb_dcell_tune_{view}.spice"
    path.write_text(f"* {view} view of tb_dcell_tune.spice (written by gen.dcell.layout)\n" + text)
    return path


def points(result, vdd) -> list[dict]:
    return sch.sweep_points(result.runs[0], vdd)


def compare(long: bool) -> dict:
    """Schematic and extracted tune figures per corner (see the module text)."""
    PEX.mkdir(parents=True, exist_ok=True)
    tcl = HERE / "layout.tcl"
    cell_pex, n_r, n_c = extract_rc("dcell", tcl, PEX)
    bias_pex, n_rb, n_cb = extract_rc("dcell_bias", tcl, PEX)
    views = {"schematic": bench("schematic", runner.BUILD / "net" / "dcell.spice",
                                runner.BUILD / "net" / "dcell_bias.spice"),
             "extracted": bench("extracted", cell_pex, bias_pex)}
    vdd = {c: float(sch.spec.corner(c)["vdd"]) for c in sch.CORNERS}
    dv = 0.05
    npts = int(round((1.23 - sch.CLAMP) / dv)) + 1
    # the schematic figures come from gen.dcell.measure's run (build/dcell/op.json) when it is there
    known = json.loads(sch.OP_FILE.read_text()) if sch.OP_FILE.exists() else {}
    reuse = not long and all("vslow" in known.get(c, {}) for c in sch.CORNERS)
    sweep_views = ([] if reuse else ["schematic"]) + (["extracted"] if long else [])
    sw = runner.run_jobs([runner.Job(views[v], c, params=dict(vctl=sch.CLAMP, v0=sch.CLAMP, dv=dv, npts=npts), tag="sw")
                          for v in sweep_views for c in sch.CORNERS])
    swept = {(r.job.bench, r.job.corner): points(r, vdd[r.job.corner]) for r in sw}
    ref = {}
    for c in sch.CORNERS:
        if reuse:
            ref[c] = dict(v320=known[c]["vctl"], vslow=known[c]["vslow"])
        else:
            span = sch.valid_span(swept[(views["schematic"], c)])
            ref[c] = dict(v320=sch.solve_target(span), vslow=span[-1]["vctl"])
    jobs = []
    out_views = {}
    if reuse:
        out_views["schematic"] = {c: dict(tau_fast=known[c]["tau_fast"], tau_slow=known[c]["tau_slow"],
                                          tau=known[c]["tau"], gain=known[c]["gain"], swing=known[c]["swing"],
                                          icell=known[c]["icell"], vbn=known[c]["vbn"]) for c in sch.CORNERS}
    run_views = [v for v in views if v not in out_views]
    for v in run_views:
        for c in sch.CORNERS:
            jobs.append(runner.Job(views[v], c, params=dict(vctl=sch.CLAMP, v0=sch.CLAMP,
                                                            dv=round(ref[c]["vslow"] - sch.CLAMP, 4), npts=2), tag="ends"))
            jobs.append(runner.Job(views[v], c, params=dict(vctl=ref[c]["v320"], v0=ref[c]["v320"] - 0.01, dv=0.02,
                                                            npts=2), tag="op"))
    done = iter(runner.run_jobs(jobs))
    out = {"extraction": {"dcell": {"R": n_r, "C": n_c}, "dcell_bias": {"R": n_rb, "C": n_cb}},
           "reference_vctl": ref, "views": out_views, "schematic_from": str(sch.OP_FILE) if reuse else "this run"}
    for v in run_views:
        for c in sch.CORNERS:
            fast, slow = points(next(done), vdd[c])
            a, b = points(next(done), vdd[c])
            ok = a["tau"] > 0 and b["tau"] > 0
            fig = dict(tau_fast=fast["tau"] if fast["tau"] > 0 else None,
                       tau_slow=slow["tau"] if slow["tau"] > 0 else None,
                       tau=math.sqrt(a["tau"] * b["tau"]) if ok else None,
                       gain=(b["tau"] - a["tau"]) / 0.02 if ok else None,
                       swing=(a["swing"] + b["swing"]) / 2, icell=(a["icell"] + b["icell"]) / 2,
                       vbn=(a["vbn"] + b["vbn"]) / 2)
            if long and (views[v], c) in swept:
                try:
                    fig["v320_own"] = sch.solve_target(sch.valid_span(swept[(views[v], c)]))
                except runner.BenchError as e:
                    fig["v320_own"] = None
                    fig["v320_own_note"] = str(e)
            out["views"].setdefault(v, {})[c] = fig
    return out


def fmt(v, spec="{:.0f}"):
    return "n/a" if v is None else spec.format(v)


def write_section(res: dict, caps: dict, long: bool) -> None:
    ref = res["reference_vctl"]
    ex = res["extraction"]
    lines = ["## Layout and extracted view", "",
             f"Generated by `python -m gen.dcell.layout{' --long' if long else ''}`. Layout `layout.tcl` "
             "(row generator, gen/LAYOUT.md): full-deck DRC clean, LVS match; figures `figures/layout_dcell.png`, "
             "`figures/layout_dcell_bias.png`.",
             f"RC extraction (Magic extresist; every C kept, every R of the signal nets kept, the vdd/vss rails "
             f"without R): dcell {ex['dcell']['R']} resistors and "
             f"{ex['dcell']['C']} capacitors, dcell_bias {ex['dcell_bias']['R']} R and {ex['dcell_bias']['C']} C. "
             "Extracted wiring capacitance per net of one cell (fF, sum of its parasitic capacitors): "
             + ", ".join(f"{n} {caps[n]:.2f}" for n in ("outp", "outn", "inp", "inn", "vbn", "vbp")) + ".",
             "Schematic figures: " + ("gen.dcell.measure's run (build/dcell/op.json)" if res["schematic_from"] != "this run"
                                      else "this run") + ".",
             "Both views run tb_dcell_tune (every cell of the chain and the bias in that view) at the schematic's",
             "320 ps Vctl (+-10 mV: delay, gain, swing, current), its fast end (0.43 V) and its slow end.",
             "n/a: the element's differential output did not cross within the bench's 1.5 ns half period.", "",
             "| corner | view | Vctl 320 (V) | delay there (ps) | tauC at 0.43 V (ps) | tauC at slow end (ps) | "
             "gain (ps/V) | swing (V) | I/cell (uA) |", "|---|---|---|---|---|---|---|---|---|"]
    for c in sch.CORNERS:
        for v in ("schematic", "extracted"):
            f = res["views"][v][c]
            lines.append(f"| {c} | {v} | {ref[c]['v320']:.3f} | {fmt(f['tau'])} | {fmt(f['tau_fast'])} | "
                         f"{fmt(f['tau_slow'])} (Vctl {ref[c]['vslow']:.2f}) | {fmt(f['gain'])} | "
                         f"{f['swing']:.3f} | {f['icell']:.2f} |")
    ratios = [res["views"]["extracted"][c]["tau_fast"] / res["views"]["schematic"][c]["tau_fast"]
              for c in sch.CORNERS if res["views"]["extracted"][c]["tau_fast"] and res["views"]["schematic"][c]["tau_fast"]]
    if ratios:
        lines += ["", f"At the fast end the extracted element is {min(ratios):.2f}-{max(ratios):.2f} x slower than the "
                  "schematic: the wiring of each output (met1 stubs to a met2 track, see above) adds about as much "
                  "capacitance again as the schematic's load (its MOS cap plus the next cell's gates), and the cell's "
                  "delay is set by its output capacitance. The bench was built for about 320 ps per element (3 ns "
                  "period, levels sampled at fixed times): beyond about 500 ps per element the extracted swing is "
                  "understated and the delays are indicative only (not monotonic in Vctl there). Closing the gap "
                  "is a schematic retune for the wire load (e.g. without the MOS load caps) or a hand-compacted cell."]
    if long:
        lines += ["", "Extracted view's own 320 ps Vctl (full sweep, 50 mV steps, the schematic's validity rules): "
                  + ", ".join(f"{c} {fmt(res['views']['extracted'][c].get('v320_own'), '{:.3f} V')}"
                              for c in sch.CORNERS)
                  + " (n/a: no run of valid sweep points spans 320 ps, i.e. the extracted element cannot be tuned "
                  "to 320 ps there)."]
    lines.append("")
    write_layout_section(HERE / "datasheet.md", sch.LAYOUT_MARK, lines)


def net_caps(spice: Path) -> dict:
    tot: dict[str, float] = {}
    for line in spice.read_text().splitlines():
        w = line.split()
        if w and w[0].startswith("C"):
            for n in w[1:3]:
                key = n.split(".")[0]
                tot[key] = tot.get(key, 0.0) + float(re.sub(r"f$", "", w[3]))
    return tot


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="also sweep the extracted view")
    ap.add_argument("--no-pex", action="store_true", help="layout checks only")
    args = ap.parse_args(argv)
    code = drive(HERE, [dcell(), dcell_bias()])
    if args.no_pex or code:
        return code
    t0 = time.time()
    netlist(HERE / "dcell_bias.sch")
    res = compare(args.long)
    res["net_caps_fF"] = net_caps(PEX / "dcell_pex.spice")
    out = runner.BUILD / "dcell" / "extracted.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    write_section(res, res["net_caps_fF"], args.long)
    for c in sch.CORNERS:
        s, e = res["views"]["schematic"][c], res["views"]["extracted"][c]
        print(f"dcell {c}: delay at Vctl {res['reference_vctl'][c]['v320']:.3f} V schematic {fmt(s['tau'])} ps, "
              f"extracted {fmt(e['tau'])} ps; fast end {fmt(s['tau_fast'])} / {fmt(e['tau_fast'])} ps; "
              f"swing {s['swing']:.3f} / {e['swing']:.3f} V; I {s['icell']:.2f} / {e['icell']:.2f} uA")
    print(f"dcell extracted view: {time.time() - t0:.0f} s; wrote {out} and gen/dcell/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
