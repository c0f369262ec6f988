"""Delay cell and its replica bias: layout from the netlists (upstream_edges/rowcell.py), full-deck
DRC, netgen LVS against the xschem netlists, RC extraction of both cells, then the dcell benches in the
schematic and the extracted view side by side at tt, ss_m20, ff_85: tb_dcell_tune (sweep and each view's
own 320 ps point), tb_dcell_psrr, tb_dcell_mc (tt) and tb_dcell_chain (16 elements at 781.25 MHz).

    python -m gen.dcell.layout [--long] [--no-pex] [--compact] [--period 2.56n] [--cw 0.85f]

Writes gen/dcell/layout.tcl (Magic draw procs dcell_draw, dcell_bias_draw), gen/dcell/figures/
layout_<cell>.png, build/layout/<cell>.json, build/dcell/extracted.json and the schematic-versus-
extracted section of gen/dcell/datasheet.md; work files in build/genlayout/.
Short form (CI): 200 mV extracted tune sweep, the chain at the 320 ps point, schematic figures from
gen.dcell.measure's run; --long: both views run everything, 50 mV sweeps, the chain also at the clamp and
at the 368 ps point, 20 mismatch runs of the extracted view.
Both chains use this one dcell, placed in the same orientation (gen/LAYOUT.md).
--compact: the extracted view is the hand-compacted dcell_c (gen/dcell/layout_compact.py, R+C) on the
schematic replica drawn with dcell_c's fingers, and both views run (no reuse, 50 mV sweeps); writes
build/dcell/extracted_compact.json only. --period: the chain bench's clock period
(the half-rate clock is 2.56n); --cw: the schematic benches' wiring estimate per cell output.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import statistics
import sys
import time
from pathlib import Path

from gen.dcell import chain, measure as sch
from gen.netlist import netlist
from upstream_edges import runner
from upstream_edges.layout_flow import write_layout_section
from upstream_edges.rowcell import RowCell, devices, drive, extract_rc

HERE = Path(__file__).resolve().parent
BIAS = {"vbn": "lr", "vbp": "lr"}
BIAS_TRACKS = {"vbn": 0, "vbp": -1}
PEX = runner.BUILD / "genlayout" / "dcell_pex"
PEX_COMPACT = runner.BUILD / "genlayout" / "dcell_c_bench"      # --compact (gen/dcell/layout_compact.py)
VIEWS = ("schematic", "extracted")
MC_RUNS = 20                         # extracted-view mismatch runs (--long only)


def dcell() -> tuple[RowCell, Path]:
    # caps at the outer ends and the loads above their pair device: the least output-net capacitance of
    # the orders tried (extracted 3.2-3.6 fF per output)
    sch_net = netlist(HERE / "dcell.sch")
    return RowCell("dcell", devices(sch_net, "dcell"), ["inp", "inn", "vbn", "vbp", "outp", "outn", "vdd", "vss"],
                   {"n": ["MT", "M1", "M2"], "p": ["ML1:f", "ML2", "ML4:f", "ML3"]},
                   pins=BIAS, fixed=BIAS_TRACKS, shifts=4), sch_net


def dcell_bias() -> tuple[RowCell, Path]:
    sch_net = netlist(HERE / "dcell_bias.sch")
    return RowCell("dcell_bias", devices(sch_net, "dcell_bias"), ["vbp", "vbn", "vdd", "vss"],
                   {"n": ["MRT", "MR1", "MA3:f", "MA4", "MCB"],
                    "p": ["MRL1:f", "MRL2", "MA0", "MA1", "MA2"]},
                   pins=BIAS, fixed=BIAS_TRACKS, shifts=8), sch_net


def bench(view: str, cell_net: Path, bias_net: Path, name: str = "tb_dcell_tune", work: Path = PEX,
          cw: str | None = None) -> Path:
    text = chain.no_wire_estimate((HERE / f"{name}.spice").read_text(), view, cw)
    text = text.replace("../../build/net/dcell.spice", str(cell_net)).replace(
        "../../build/net/dcell_bias.spice", str(bias_net))
    path = work / f"{name}_{view}.spice"
    path.write_text(f"* {view} view of {name}.spice (written by gen.dcell.layout)\n" + text)
    return path


def compact_cell(work: Path) -> tuple[Path, int, int]:
    """The compact cell (gen/dcell/layout_compact.tcl) extracted with R and C, as subckt dcell."""
    from gen.dcell import layout_compact
    pex, n_r, n_c = extract_rc(layout_compact.CELL, layout_compact.TCL, work)
    out = work / "dcell_c_as_dcell.spice"
    out.write_text(pex.read_text().replace(f".subckt {layout_compact.CELL} ", ".subckt dcell "))
    return out, n_r, n_c


def compare(long: bool, compact: bool = False, per: str | None = None, cw: str | None = None) -> dict:
    """The dcell figures of both views per corner (see the module text). compact: the extracted view
    is the compact cell (its work files in PEX_COMPACT), and the schematic figures are run here, not
    taken from gen.dcell.measure; per: the chain bench's clock period; cw: the schematic benches'
    wiring estimate per output (default: the benches' own)."""
    work = PEX_COMPACT if compact else PEX
    work.mkdir(parents=True, exist_ok=True)
    tcl = HERE / "layout.tcl"
    if compact:
        # the row generator's replica is drawn with other fingers than dcell_c (tail 0.96 against 0.6 um,
        # loads 0.8 against 1.6 um) and the models are binned by W: its low level would miss by up to
        # 80 mV at ff_85. The compact view runs on dcell_bias.sch's netlist drawn as dcell_c's fingers.
        from gen.dcell.layout_compact import Plan, finger_true
        cell_pex, n_r, n_c = compact_cell(work)
        bias_pex, n_rb, n_cb = work / "dcell_bias_fingers.spice", 0, 0
        bias_pex.write_text(finger_true((runner.BUILD / "net" / "dcell_bias.spice").read_text(), Plan()))
    else:
        cell_pex, n_r, n_c = extract_rc("dcell", tcl, work)
        bias_pex, n_rb, n_cb = extract_rc("dcell_bias", tcl, work)
    nets = {"schematic": (runner.BUILD / "net" / "dcell.spice", runner.BUILD / "net" / "dcell_bias.spice"),
            "extracted": (cell_pex, bias_pex)}
    # the schematic figures come from gen.dcell.measure's run (build/dcell/op.json) in the short form
    known = json.loads(sch.OP_FILE.read_text()) if sch.OP_FILE.exists() else {}
    reuse = not long and not compact and not cw and all("sweep" in known.get(c, {}) for c in sch.CORNERS)
    # the compact cell's valid span is narrower than the 200 mV short-form grid resolves at ss_m20
    out = figures(nets, work, long, per, cw, known if reuse else None, dv=0.05 if compact else None)
    out.update(extraction={"dcell": {"R": n_r, "C": n_c}, "dcell_bias": {"R": n_rb, "C": n_cb}},
               schematic_from=str(sch.OP_FILE) if reuse else "this run")
    return out


def figures(nets: dict, work: Path, long: bool, per: str | None = None, cw: str | None = None,
            known: dict | None = None, dv: float | None = None) -> dict:
    """The dcell benches for every view in nets ({view: (cell netlist, bias netlist)}; a view name has
    no "_"; every view but "extracted" carries the wiring estimate cw) at the three corners: tune sweep,
    the view's own 320 ps point, supply step, the chain, mismatch at tt (--long). known: gen.dcell.measure's
    op.json figures, used for the schematic view instead of running its second round."""
    views = list(nets)
    tb = {(v, n): bench(v, *nets[v], n, work, cw) for v in views for n in ("tb_dcell_tune", "tb_dcell_psrr", "tb_dcell_mc")}
    ch = {v: chain.bench(v, *nets[v], work, per, cw) for v in views}
    vdd = {c: float(sch.spec.corner(c)["vdd"]) for c in sch.CORNERS}
    reuse = known is not None
    run_views = [v for v in views if not (reuse and v == "schematic")]
    dv = dv or (0.05 if long else 0.2)
    npts = int(round((1.23 - sch.CLAMP) / dv)) + 1
    sweep = {("schematic", c): known[c]["sweep"] for c in sch.CORNERS} if reuse else {}
    done = runner.run_jobs([runner.Job(tb[(v, "tb_dcell_tune")], c, params=dict(vctl=sch.CLAMP, v0=sch.CLAMP, dv=dv,
                                                                                  npts=npts), tag="sw")
                            for v in run_views for c in sch.CORNERS])
    for r in done:
        sweep[(r.job.bench.stem.rsplit("_", 1)[1], r.job.corner)] = sch.sweep_points(r.runs[0], vdd[r.job.corner])
    v320, vslow, v368 = {}, {}, {}
    for key, pts in sweep.items():
        try:
            span = sch.valid_span(pts)
            v320[key], vslow[key] = sch.solve_target(span), span[-1]["vctl"]
        except runner.BenchError:
            v320[key], vslow[key] = None, None
        try:
            v368[key] = sch.solve_target(sch.valid_span(pts), 368.0)
        except runner.BenchError:
            v368[key] = vslow[key]
    # second round: each view's own 320 ps point (gain, swing, current, supply step, mismatch at tt in --long)
    # and the 781 MHz chain (short: at the tune bench's 320 ps point; long: also at the clamp and at the
    # tune bench's 368 ps (+15 %) point)
    jobs, keys = [], []
    for v in views:
        for c in sch.CORNERS:
            at = [(x, 0.0, 1) for x in ((sch.CLAMP, v320[(v, c)], v368[(v, c)]) if long else (v320[(v, c)],))
                  if x is not None]
            for x, step, n in at:
                jobs.append(chain.job(ch[v], c, round(x, 4), step, n))
                keys.append((v, c, "chain"))
            vc = v320[(v, c)]
            if v not in run_views or vc is None:
                continue
            jobs += [runner.Job(tb[(v, "tb_dcell_tune")], c, params=dict(vctl=vc, v0=vc - 0.01, dv=0.02, npts=2), tag="op"),
                     runner.Job(tb[(v, "tb_dcell_psrr")], c, params=dict(vctl=vc, dvdd=0.01))]
            keys += [(v, c, "op"), (v, c, "psrr")]
            if c == "tt" and long:
                mc = runner.split_mc(runner.Job(tb[(v, "tb_dcell_mc")], c, mc_runs=MC_RUNS, seed=1, params=dict(vctl=vc)), 2)
                jobs += mc
                keys += [(v, c, "mc")] * len(mc)
    res2: dict = {}
    for k, r in zip(keys, runner.run_jobs(jobs)):
        res2.setdefault(k, []).append(r)
    out: dict = {"views": {}}
    for v in views:
        for c in sch.CORNERS:
            pts = sweep[(v, c)]
            cp = sorted((p for r in res2.get((v, c, "chain"), []) for p in chain.points(r.runs[0])), key=lambda p: p["vctl"])
            fig = dict(v320=v320[(v, c)], tau_fast=pts[0]["tau"], fast_valid=pts[0]["valid"], vlo_fast=pts[0]["vlo"],
                       chain=chain.tau_range(cp),
                       chain_points=[dict(vctl=p["vctl"], tau=p["tau"], d1=p["d"][0], d16=p["d"][-1], sw1=p["sw1"],
                                          sw16=p["sw16"], icell=p["icell"], valid=p["valid"]) for p in cp],
                       sweep=[{k: p[k] for k in ("vctl", "tau", "swing", "icell", "vbn", "valid")} for p in pts])
            if v320[(v, c)] is not None:
                span = sch.valid_span(pts)
                fig.update(tau_slow=span[-1]["tau"], vslow=span[-1]["vctl"])
                if v in run_views:
                    a, b = sch.sweep_points(res2[(v, c, "op")][0].runs[0], vdd[c])
                    fig.update(tau=math.sqrt(a["tau"] * b["tau"]), gain=(b["tau"] - a["tau"]) / 0.02,
                               swing=(a["swing"] + b["swing"]) / 2, icell=(a["icell"] + b["icell"]) / 2,
                               vbn=(a["vbn"] + b["vbn"]) / 2)
                    p = res2[(v, c, "psrr")][0].runs[0]
                    fig["supply_sens"] = p["tau1"] - p["tau0"]
                    if (v, c, "mc") in res2:
                        taus = [run["tau"] for r in res2[(v, c, "mc")] for run in r.runs]
                        fig.update(sigma=statistics.stdev(taus), mc_mean=statistics.mean(taus), mc_runs=len(taus))
                else:
                    k = known[c]
                    fig.update(tau=k["tau"], gain=k["gain"], swing=k["swing"], icell=k["icell"], vbn=k["vbn"],
                               supply_sens=k["dtau"])
                    if c == "tt" and "sigma" in k:
                        fig.update(sigma=k["sigma"], mc_mean=k["mc_mean"], mc_runs=k["mc_runs"])
            out["views"].setdefault(v, {})[c] = fig
    return out


def fmt(v, spec="{:.0f}"):
    return "n/a" if v is None else spec.format(v)


ROWS = (("dcell.tauc_fast", "tau_fast", "{:.0f}"), ("dcell.tauc_slow", "tau_slow", "{:.0f}"),
        ("dcell.gain", "gain", "{:.0f}"), ("dcell.swing", "swing", "{:.3f}"), ("dcell.current", "icell", "{:.1f}"),
        ("dcell.supply_sens", "supply_sens", "{:.2f}"), ("dcell.delay_sigma", "sigma", "{:.1f}"))


def verdict(row: str, value) -> str:
    if value is None:
        return "n/a"
    lim = sch.spec.row(row)["limit"]
    if row == "dcell.supply_sens":
        value = abs(value)
    ok = ("min" not in lim or value >= lim["min"]) and ("max" not in lim or value <= lim["max"])
    return "pass" if ok else "**FAIL**"


def write_section(res: dict, caps: dict, long: bool) -> None:
    ex = res["extraction"]
    V = res["views"]
    lines = ["## Layout and extracted view", "",
             f"Generated by `python -m gen.dcell.layout{' --long' if long else ''}`. Layout `layout.tcl` "
             "(row generator, gen/LAYOUT.md): full-deck DRC clean, LVS match; figures `figures/layout_dcell.png`, "
             "`figures/layout_dcell_bias.png`.",
             f"RC extraction (Magic extresist; every C kept, every R of the signal nets kept, the vdd/vss rails "
             f"without R): dcell {ex['dcell']['R']} resistors and {ex['dcell']['C']} capacitors, dcell_bias "
             f"{ex['dcell_bias']['R']} R and {ex['dcell_bias']['C']} C. extresist also adds every coupling "
             "capacitor to the net's grounded capacitance (magic issue 550) while ext2spice keeps the coupling: "
             "upstream_edges/rowcell.fix_grounded_caps scales the grounded capacitors back to the plain C "
             "extraction's substrate capacitance per net (the earlier 3.2-3.6 fF per output was this double count). "
             "Wiring capacitance per net of one cell after that (fF, sum of its parasitic capacitors): "
             + ", ".join(f"{n} {caps.get(n, 0.0):.2f}" for n in ("outp", "outn", "inp", "inn", "vbn", "vbp")) + ".",
             "", "Both views run the same benches (every cell of the bench and the bias in that view): tb_dcell_tune "
             "(sweep, then the view's own 320 ps Vctl +-10 mV), tb_dcell_psrr, tb_dcell_mc (tt, seed 1; the "
             "extracted view in --long only) and tb_dcell_chain (16 elements at 781.25 MHz). The schematic benches "
             f"put the wiring estimate cw = {chain.wire_estimate()}F on every cell output (the extracted wiring of one "
             f"output net plus the next cell's input net: {(caps['outp'] + caps['inn']) / 1:.2f} fF for outp, "
             f"{(caps['outn'] + caps['inp']):.2f} fF for outn); the extracted view runs with cw = 0. Limits are the frozen rows (the table checks the schematic view; the extracted view is "
             "reported here).", "",
             "| row | corner | schematic | extracted | limit | verdict sch / ext |", "|---|---|---|---|---|---|"]
    for row, key, f in ROWS:
        for c in sch.CORNERS:
            if row == "dcell.delay_sigma" and c != "tt":
                continue
            s, e = V["schematic"][c].get(key), V["extracted"][c].get(key)
            lines.append(f"| {row} | {c} | {fmt(s, f)} | {fmt(e, f)} | {sch.spec.row(row)['limit']} | "
                         f"{verdict(row, s)} / {verdict(row, e)} |")
    lines += ["", "| corner | view | Vctl 320 (V) | Vbn (V) | fast end (tune) valid | chain at 781 MHz: Vctl V -> tauC ps "
              "(tap 1 / tap 16 swing V) | chain tauC range (ps) |", "|---|---|---|---|---|---|---|"]
    for c in sch.CORNERS:
        for v in VIEWS:
            f = V[v][c]
            r = f["chain"]
            pts = "; ".join(f"{p['vctl']:.3f} -> {fmt(p['tau'])} ({p['sw1']:.2f} / {p['sw16']:.2f})"
                            + ("" if p["valid"] else " invalid") for p in f["chain_points"])
            lines.append(f"| {c} | {v} | {fmt(f['v320'], '{:.3f}')} | {fmt(f.get('vbn'), '{:.3f}')} | "
                         f"{'yes' if f['fast_valid'] else 'no (low level ' + format(f['vlo_fast'], '.3f') + ' V)'} | "
                         f"{pts} | {fmt(r['fast'])} .. {fmt(r['slow'])} |")
    lines += ["", f"Chain: ideal differential clock (T = 1.28 ns, 50 % duty) -> two driver cells -> 16 elements -> "
              f"two load cells, one replica bias, Vctl " + ("at the 0.43 V clamp and at the tune bench's 320 ps and 368 ps (+15 %) Vctl. " if long else
                                            "at the tune bench's 320 ps Vctl (--long: also the clamp and the 368 ps Vctl). ") + chain.__doc__.split(
                  "\n\n")[1].replace("\n", " "), ""]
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
    ap.add_argument("--compact", action="store_true",
                    help="extracted view = the compact cell dcell_c (layout_compact.tcl); writes "
                         "build/dcell/extracted_compact.json, leaves layout.tcl and the datasheet alone")
    ap.add_argument("--period", help="chain bench clock period, e.g. 2.56n (half rate); default 1.28n")
    ap.add_argument("--cw", help="schematic benches' wiring estimate per output, e.g. 0.85f")
    args = ap.parse_args(argv)
    if not args.compact:
        code = drive(HERE, [dcell(), dcell_bias()])
        if args.no_pex or code:
            return code
    t0 = time.time()
    netlist(HERE / "dcell.sch")
    netlist(HERE / "dcell_bias.sch")
    res = compare(args.long, args.compact, args.period, args.cw)
    res.update(compact=args.compact, chain_period=args.period or "1.28n", cw=args.cw or chain.wire_estimate())
    res["net_caps_fF"] = net_caps((PEX_COMPACT / "dcell_c_pex.spice") if args.compact else (PEX / "dcell_pex.spice"))
    out = runner.BUILD / "dcell" / ("extracted_compact.json" if args.compact else "extracted.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1) + "\n")
    if not args.compact:
        write_section(res, res["net_caps_fF"], args.long)
    for c in sch.CORNERS:
        s, e = res["views"]["schematic"][c], res["views"]["extracted"][c]
        print(f"dcell {c}: Vctl 320 sch {fmt(s['v320'], '{:.3f}')} / ext {fmt(e['v320'], '{:.3f}')} V; fast end "
              f"{fmt(s['tau_fast'])} / {fmt(e['tau_fast'])} ps; slow end {fmt(s.get('tau_slow'))} / "
              f"{fmt(e.get('tau_slow'))} ps; swing {fmt(s.get('swing'), '{:.3f}')} / {fmt(e.get('swing'), '{:.3f}')} V; "
              f"I {fmt(s.get('icell'), '{:.1f}')} / {fmt(e.get('icell'), '{:.1f}')} uA; chain at {res['chain_period']} "
              f"{fmt(s['chain']['fast'])}..{fmt(s['chain']['slow'])} / {fmt(e['chain']['fast'])}..{fmt(e['chain']['slow'])} ps")
    print(f"dcell extracted view: {time.time() - t0:.0f} s; wrote {out}" + ("" if args.compact else " and gen/dcell/datasheet.md"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
