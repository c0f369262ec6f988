"""One generator stage: tauC, tauX and its trim, timing margins at T = 1.28 ns, and mismatch.

    python -m gen.stage.measure [--long]

The chain carries a half-rate clock (2T = 2.56 ns) and every tap edge is an event (docs/analysis/half-rate-clock.md):
the stage's converter (gen/l2f l2fd) and dual-edge toggle flip-flop (gen/ff detff) act at rising and falling tap edges.
Netlists gen/stage/stage.sch (hierarchical: dcell, l2fd, detff, xor) and the bench cells with xschem, then
1. tb_stage_taux: Vctl sweep per corner (trim code 0) and the Vctl where the stage's clock element is 320 ps
   (log-linear interpolation of the sweep);
2. at that Vctl: tb_stage_taux over the trim codes 0..7 (tauX per code; the code nearest 400 ps is the trim),
   tb_stage_timing for a rising and a falling tap event (setup / hold window of the skew flop -> TFF sample, tap ->
   XOR select delay for q rising and falling: the four cases; the rows take the worse polarity) and
   tb_stage_mc at tt (20 runs, 40 with --long, seed 1, tt_mm: tauC, tauX, XOR, TFF clock-to-q sigmas);
3. the edge-error sigma expected over 16 stages from the measured sigmas (event model, analysis.edge_mismatch).
Writes build/results/stage.json (rows stage.*, datael.*), build/results/tau_corners.json (per-corner tauC, tauX,
t_ff, Vctl, trim for the event model; not a row file), build/gen/stage_detail.json, gen/stage/datasheet.md and
gen/stage/figures/stage_tune.png. Run after gen.ff.measure (its skew -> skew margins enter the stage.* rows).
"""
from __future__ import annotations

import argparse
import json
import statistics
import time
from pathlib import Path

from analysis.edge_mismatch import largest_errors_elements
from gen.dcell.measure import solve_target
from gen.netlist import netlist
from upstream_edges import results, runner, spec
from upstream_edges.plots import grouped_bars, save_figure

HERE = Path(__file__).resolve().parent
GEN = HERE.parent
CORNERS = ("tt", "ss_m20", "ff_85")
POLS = (1, -1)                   # tap event polarity in tb_stage_timing: rising, falling
T = 1280.0
TAUC, TAUX = 320.0, 400.0
CODES = range(8)
TIMING_CODE = 4                  # data trim during the timing bench (it only loads the data output)
GUESS = {"tt": 0.825, "ss_m20": 0.635, "ff_85": 1.03}    # Vctl near 320 ps in the stage (measured 2026-12-16, i3-cells dcell)
TAU_FILE = runner.BUILD / "results" / "tau_corners.json"
FF_DETAIL = runner.BUILD / "gen" / "ff_detail.json"


def cells() -> None:
    for c in ("dcell/dcell", "dcell/dcell_bias", "ff/tspc_dff", "stage/stage"):
        netlist(GEN / f"{c}.sch")


def points(run: dict) -> list[dict]:
    out, k = [], 0
    while f"vctl_{k}" in run:
        out.append({n: run[f"{n}_{k}"] for n in ("vctl", "code", "tauc", "taux", "swc", "swx", "istage")})
        k += 1
    return out


def solve_320(pts: list[dict]) -> float:
    """Vctl of tauC = 320 ps (log-linear between the sweep points, as gen.dcell.measure)."""
    return solve_target([{"vctl": p["vctl"], "tau": p["tauc"]} for p in pts if p["tauc"] > 0], TAUC)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="wide 20 mV Vctl sweep, 8 bisection steps, 40 MC runs")
    args = ap.parse_args(argv)
    t0 = time.time()
    cells()
    taux_tb, timing_tb, mc_tb, l2fs_tb = (HERE / f"tb_stage_{n}.spice" for n in ("taux", "timing", "mc", "l2fs"))
    # the l2f's source node settles over ~20 ns of clocking: every bench starts from its settled value
    done = runner.run_jobs([runner.Job(l2fs_tb, c, params=dict(vctl=GUESS[c], tend=40e-9)) for c in CORNERS])
    s_l2f = {r.job.corner: [r.runs[0][f"s_{k}"] for k in range(4, 9)] for r in done}
    sl2f = {c: statistics.mean(v) for c, v in s_l2f.items()}
    if args.long:
        sweep = {c: dict(v0=GUESS[c] - 0.16, dv=0.02, npts=17) for c in CORNERS}
    else:
        sweep = {c: dict(v0=GUESS[c] - 0.05, dv=0.05, npts=3) for c in CORNERS}
    done = runner.run_jobs([runner.Job(taux_tb, c, params=dict(vctl=GUESS[c], c0=0, c1=0, sl2f=sl2f[c], **sweep[c]),
                                        tag="sweep")
                            for c in CORNERS])
    sw = {r.job.corner: points(r.runs[0]) for r in done}
    v320 = {c: solve_320(sw[c]) for c in CORNERS}

    n_mc = 40 if args.long else 20
    jobs = [runner.Job(taux_tb, c, params=dict(vctl=v320[c], v0=v320[c], dv=0.01, npts=1, c0=0, c1=7, sl2f=sl2f[c]),
                        tag="trim")
            for c in CORNERS]
    jobs += [runner.Job(timing_tb, c, params=dict(vctl=v320[c], code=TIMING_CODE, nbis=8 if args.long else 5,
                                                   sl2f=sl2f[c], pol=pol), tag="rise" if pol > 0 else "fall")
             for c in CORNERS for pol in POLS]
    jobs += runner.split_mc(runner.Job(mc_tb, "tt", mc_runs=n_mc, seed=1, params=dict(vctl=v320["tt"], code=4,
                                                                              sl2f=sl2f["tt"])), 2)
    done = runner.run_jobs(jobs)
    trim = {r.job.corner: points(r.runs[0]) for r in done[:3]}
    tim_pol = {(r.job.corner, r.job.params["pol"]): r.runs[0] for r in done[3:9]}
    mc = [run for r in done[9:] for run in r.runs]

    bad = []
    for (c, pol), t in tim_pol.items():
        if not (t["ok_half"] == 1 and t["ok_3q"] == 1):
            bad.append(f"{c}, {'rising' if pol > 0 else 'falling'} event: the stage fails at the event-model offsets "
                       f"L = T/2 or 3T/4 ({t})")
        if min(t["tcq_r"], t["tcq_f"], t["tl2f"]) <= 0:
            bad.append(f"{c}, {'rising' if pol > 0 else 'falling'} event: a delay was not measured ({t})")
    for c in CORNERS:
        if min(p["taux"] for p in trim[c]) <= 0:
            bad.append(f"{c}: a tauX was not measured")
    if bad:
        raise runner.BenchError("; ".join(bad))
    tim = {c: combine_polarities(tim_pol[c, 1], tim_pol[c, -1]) for c in CORNERS}

    ff = json.loads(FF_DETAIL.read_text()) if FF_DETAIL.exists() else None
    op = {}
    for c in CORNERS:
        best = min(trim[c], key=lambda p: abs(p["taux"] - TAUX))
        t = tim[c]
        op[c] = dict(vctl=v320[c], tauc=best["tauc"], taux=best["taux"], code=int(best["code"]),
                     taux_lo=trim[c][0]["taux"], taux_hi=trim[c][-1]["taux"], swc=best["swc"], swx=best["swx"],
                     istage=best["istage"], tcq_r=t["tcq_r"], tcq_f=t["tcq_f"], tl2f=t["tl2f"], cases=t["cases"],
                     setup_tff=T / 2 - t["lmin"], hold_tff=t["lmax"] - 3 * T / 4, lmin=t["lmin"], lmax=t["lmax"],
                     sl2f=sl2f[c], sl2f_range=max(s_l2f[c]) - min(s_l2f[c]))
        mg = ff["margins"].get(c) if ff else None
        op[c]["setup_dff"] = mg["setup_dff"] if mg else None
        op[c]["hold_dff"] = mg["hold_dff"] if mg else None

    tog = [r for r in mc if r["toggles"] == 1]
    lost = len(mc) - len(tog)            # samples whose TFF missed a toggle: reported, left out of the TFF sigma
    if len(tog) < 2:
        raise runner.BenchError(f"the TFF toggled in only {len(tog)} of {len(mc)} Monte Carlo samples")
    sig = {k: statistics.stdev([r[k] for r in mc]) for k in ("tauc", "taux", "txor")}
    sig.update({k: statistics.stdev([r[k] for r in tog]) for k in ("tff_r", "tff_f")})
    mean = {k: statistics.mean([r[k] for r in (tog if k.startswith("tff") else mc)]) for k in sig}
    sig_tff = statistics.stdev([(r["tff_r"] + r["tff_f"]) / 2 for r in tog])
    runs_em = 40 if args.long else 10
    errs = largest_errors_elements(sig["tauc"], sig["taux"], runs_em, 1, "random_1.pat", sigma_ff=sig_tff)
    pred = dict(mean=statistics.mean(errs), worst=max(errs), runs=runs_em)

    m = results.measurement
    rows = []
    for c in CORNERS:
        o = op[c]
        su = [("skew -> TFF (stage bench)", o["setup_tff"])] + ([("skew -> skew (gen/ff bench)", o["setup_dff"])]
                                                                 if o["setup_dff"] is not None else [])
        ho = [("skew -> TFF (stage bench)", o["hold_tff"])] + ([("skew -> skew (gen/ff bench)", o["hold_dff"])]
                                                                if o["hold_dff"] is not None else [])
        s_lab, s_val = min(su, key=lambda x: x[1])
        h_lab, h_val = min(ho, key=lambda x: x[1])
        rows += [m("stage.setup_margin", c, "schematic", s_val, f"{s_lab}; Vctl {o['vctl']:.3f} V"),
                 m("stage.hold_margin", c, "schematic", h_val, f"{h_lab}; Vctl {o['vctl']:.3f} V"),
                 m("stage.tff_clk_q", c, "schematic", max(o["cases"].values()),
                   "tap -> q/qb crossing (XOR select), worst of rising/falling event x q up/down ("
                   + "/".join(f"{v:.0f}" for v in o["cases"].values()) + f" ps), l2fd {o['tl2f']:.0f} ps"),
                 m("datael.taux_range_low", c, "schematic", o["taux_lo"], f"trim code 0, Vctl {o['vctl']:.3f} V"),
                 m("datael.taux_range_high", c, "schematic", o["taux_hi"], f"trim code 7, Vctl {o['vctl']:.3f} V")]
    out = results.write("stage", rows)
    TAU_FILE.write_text(json.dumps({"corners": {c: {"tauC_ps": op[c]["tauc"], "tauX_ps": op[c]["taux"],
                                                    "t_ff_ps": statistics.mean(op[c]["cases"].values()),
                                                    "vctl_v": op[c]["vctl"], "trim": op[c]["code"]}
                                                for c in CORNERS},
                                    "source": "gen/stage benches"}, indent=1) + "\n")
    (runner.BUILD / "gen").mkdir(parents=True, exist_ok=True)
    (runner.BUILD / "gen" / "stage_detail.json").write_text(json.dumps(
        {"l2f_s": s_l2f, "sweep": sw, "trim": trim, "timing": tim, "op": op, "mc_sigma": sig, "mc_mean": mean, "mc_runs": len(mc),
         "edge_error_prediction": pred, "mc_toggle_lost": lost}, indent=1))
    wall = time.time() - t0
    write_datasheet(sw, trim, op, rows, sig, mean, sig_tff, len(mc), lost, pred, args.long)
    for r in rows:
        print(f"{r['id']:22s} {r['corner']:7s} {r['value']:8.1f}  {r['note']}")
    print(f"mc: the TFF missed a toggle in {lost} of {len(mc)} samples")
    print(f"mc ({len(mc)} runs, tt): " + ", ".join(f"{k} {mean[k]:.1f} +- {sig[k]:.2f}" for k in sig))
    print(f"edge error over 16 stages (model, {pred['runs']} runs): mean {pred['mean']:.1f} ps, worst {pred['worst']:.1f} ps")
    print(f"stage: {len(rows)} rows -> {out.relative_to(runner.ROOT)}, taus -> {TAU_FILE.relative_to(runner.ROOT)}; "
          f"wall {wall:.0f} s")
    return 0


CASES = (("rising", "up"), ("rising", "down"), ("falling", "up"), ("falling", "down"))


def combine_polarities(rise: dict, fall: dict) -> dict:
    """One corner's timing from the rising-event and the falling-event runs of tb_stage_timing: the four tap -> select
    cases, the worse polarity's window (largest Lmin, smallest Lmax) and the mean converter delay."""
    cases = {("rising", "up"): rise["tcq_r"], ("rising", "down"): rise["tcq_f"],
             ("falling", "up"): fall["tcq_r"], ("falling", "down"): fall["tcq_f"]}
    return dict(cases={f"{e} event, q {d}": cases[e, d] for e, d in CASES},
                tcq_r=max(rise["tcq_r"], fall["tcq_r"]), tcq_f=max(rise["tcq_f"], fall["tcq_f"]),
                tl2f=(rise["tl2f"] + fall["tl2f"]) / 2, lmin=max(rise["lmin"], fall["lmin"]),
                lmax=min(rise["lmax"], fall["lmax"]), ok_half=min(rise["ok_half"], fall["ok_half"]),
                ok_3q=min(rise["ok_3q"], fall["ok_3q"]), by_pol={"rising": rise, "falling": fall})


def verdict(r) -> str:
    lim = spec.row(r["id"]).get("limit", {})
    ok = ("min" not in lim or r["value"] >= lim["min"]) and ("max" not in lim or r["value"] <= lim["max"])
    return "pass" if ok else "**FAIL**"


def write_datasheet(sw, trim, op, rows, sig, mean, sig_tff, n_mc, lost, pred, long) -> None:
    import matplotlib.pyplot as plt

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for i, c in enumerate(CORNERS):
        a1.plot([p["vctl"] for p in sw[c]], [p["tauc"] for p in sw[c]], "o-", ms=3, color=f"C{i}", label=f"{c} tauC")
        a1.plot([p["vctl"] for p in sw[c]], [p["taux"] for p in sw[c]], "s--", ms=3, color=f"C{i}", label=f"{c} tauX (code 0)")
        a1.plot([op[c]["vctl"]], [op[c]["tauc"]], "k*")
        a2.plot([p["code"] for p in trim[c]], [p["taux"] for p in trim[c]], "o-", ms=3, color=f"C{i}", label=c)
    for y in (TAUC, TAUX):
        a1.axhline(y, color="gray", ls=":", lw=0.8)
    a1.set_xlabel("Vctl (V)")
    a1.set_ylabel("stage delay (ps)")
    a1.set_title("tauC, tauX vs Vctl (stage in a chain)")
    a1.legend(fontsize=6)
    a1.grid(True, alpha=0.3)
    for y, s in ((340, ":"), (TAUX, "--"), (460, ":")):
        a2.axhline(y, color="gray", ls=s, lw=0.8)
    a2.set_xlabel("data trim code")
    a2.set_ylabel("tauX at the 320 ps Vctl (ps)")
    a2.set_title("data-chain trim")
    a2.legend(fontsize=7)
    a2.grid(True, alpha=0.3)
    save_figure(fig, HERE / "figures" / "stage_tune.png")
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    names = list(op["tt"]["cases"])
    grouped_bars(ax, list(CORNERS), {n: {c: op[c]["cases"][n] for c in CORNERS} for n in names})
    ax.axhline(250, color="k", ls=":", lw=0.8, label="stage.tff_clk_q limit")
    ax.set_ylabel("tap -> q/qb crossing (ps)")
    ax.set_title("stage: tap -> XOR select, four cases"); ax.legend(fontsize=6)
    save_figure(fig, HERE / "figures" / "stage_cases.png")

    L = ["# stage: one generator stage (schematic)", "",
         "Generated by `python -m gen.stage.measure" + (" --long" if long else "") + "` (sky130A, ngspice, 1.4 V, T = 1.28 ns).",
         "The clock chain carries a half-rate clock (2T = 2.56 ns) and every tap edge, rising and falling, is an event",
         "(docs/analysis/half-rate-clock.md). `stage.sch` (written by `python -m gen.stage.mksch`): clock element = two",
         "dcells (ckip -> ckop); the dual-edge converter l2fd (gen/l2f) on the stage's input tap gives complementary",
         "clocks ck/ckb to the dual-edge toggle flip-flop detff (gen/ff), whose q/qb select the XOR (gen/xor) of the",
         "data chain; one dcell after the XOR (dip -> dop). Both chains share the replica bias",
         "(dcell_bias: vbn, vbp = Vctl). Data trim (gen/xor dtrim): pfet_01v8_lvt MOS caps W 0.42, L 0.4/0.8/1.6",
         "with source/drain on dop and don, gate on the bit's inverter output (tr0..tr2): on = gate at vss, off = at vdd.",
         "",
         "Benches (ideal sources only in the benches):",
         "- tb_stage_l2fs: the converter's tail node s (a DC node since l2f rev 4; rev 3's self-biased node drifted)",
         "  over 40 ns of half-rate clocking; the mean of s over 20-40 ns and its ripple are in the table, and every",
         "  other bench starts s there (.ic), so no bench measures a start-up transient.",
         "- tb_stage_taux: ideal half-rate clock -> four dcells -> stage (DUT) -> a second stage as load -> dcell; ideal data",
         "  -> two dcells -> DUT -> load stage. tauC = DUT ckip -> ckop, tauX = dip -> dop (mean of rise and fall,",
         "  differential 50 %), t = 0. Vctl sweep, then the trim codes at the Vctl where tauC = 320 ps.",
         "- tb_stage_timing, run once for a rising and once for a falling tap event: the DUT's t comes from a skew flop",
         "  (tspc_dff) clocked by an ideal full-rate full-swing clock whose edge is L before the DUT's tap edge; d is high",
         "  for the one period launched there. Pass = q toggles at that tap edge only and the tap -> q/qb crossing stays",
         "  within 1.1x nominal. Bisection gives the passing window [Lmin, Lmax]; the rows take the worse polarity.",
         "  stage.tff_clk_q = the worst of the four tap -> q/qb crossing delays (rising/falling event x q up/down).",
         "  Event-model offsets (hand analysis sec. 6): L = T/2 (positions 1, 3) and 3T/4 (positions 2, 4), so",
         "  setup (skew -> TFF) = T/2 - Lmin and hold = Lmax - 3T/4. The skew -> skew margins come from gen/ff.",
         f"  Trim code {TIMING_CODE} during this bench.",
         f"- tb_stage_mc: {n_mc} runs at tt (tt_mm, seed 1, split over 2 processes): tauC, tauX, XOR, and the second stage",
         "  toggling (t = 1) at six consecutive tap edges: tap -> q/qb crossing for q rising and falling (at a half-rate",
         "  clock with t = 1, q rises at the events of one polarity and falls at the other).",
         "", "| row | corner | value | limit | verdict | note |", "|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['id']} | {r['corner']} | {r['value']:.1f} | {spec.row(r['id'])['limit']} | {verdict(r)} | {r['note']} |")
    L += ["", "Operating point (the Vctl where the stage's clock element is 320 ps; tauX at the trim nearest 400 ps):", "",
          "| corner | Vctl (V) | tauC (ps) | trim | tauX (ps) | tauX code 0..7 (ps) | clock / data swing (V) | stage current, t = 0 (uA) |"
          " converter s settled (ripple) (V) | tap -> ck/ckb crossing (ps) | tap -> q/qb, worst q up / down (ps) | setup / hold skew->TFF (ps) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        o = op[c]
        L.append(f"| {c} | {o['vctl']:.3f} | {o['tauc']:.1f} | {o['code']} | {o['taux']:.1f} | {o['taux_lo']:.0f} .. {o['taux_hi']:.0f} | "
                 f"{o['swc']:.2f} / {o['swx']:.2f} | {o['istage']:.1f} | {o['sl2f']:.3f} ({o['sl2f_range']:.3f}) | {o['tl2f']:.0f} | {o['tcq_r']:.0f} / {o['tcq_f']:.0f} | "
                 f"{o['setup_tff']:.0f} / {o['hold_tff']:.0f} |")
    L += ["", "Tap -> XOR select (q/qb crossing) in the stage, the four cases (tb_stage_timing, L = T/2; target from the",
          "lead, not a spec row: spread <= 5 ps per corner, half of it is edge error):", "",
          "| corner | " + " | ".join(op["tt"]["cases"]) + " | spread (ps) |", "|---" * (len(op["tt"]["cases"]) + 2) + "|"]
    for c in CORNERS:
        v = op[c]["cases"]
        L.append(f"| {c} | " + " | ".join(f"{x:.1f}" for x in v.values()) + f" | {max(v.values()) - min(v.values()):.1f} |")
    L += ["", "![tap to select, four cases](figures/stage_cases.png)"]
    L += ["", f"Mismatch at tt ({n_mc} runs, seed 1, Vctl {op['tt']['vctl']:.3f} V, trim 4):", "",
          "| figure | mean (ps) | sigma (ps) |", "|---|---|---|"]
    names = {"tauc": "tauC (clock element, two cells, with the l2fd load)", "taux": "tauX (XOR + data cell)",
             "txor": "XOR, a input -> output", "tff_r": "tap -> q/qb crossing, q rising (l2fd + detff)",
             "tff_f": "tap -> q/qb crossing, q falling"}
    for k, lab in names.items():
        L.append(f"| {lab} | {mean[k]:.1f} | {sig[k]:.2f} |")
    L += ["", (f"**The flip-flop missed a toggle in {lost} of {n_mc} samples** (the figures above are over the samples "
               "that toggled)." if lost else f"The flip-flop toggled at all six tap edges in every one of the {n_mc} samples.")]
    L += ["", f"Edge error expected over 16 stages from these sigmas (event model, random_1.pat, {pred['runs']} runs, seed 1;",
          "per stage random tauC (the DLL holds the 16-element sum), tauX and TFF delay; one latency removed):",
          f"mean of each run's largest error {pred['mean']:.1f} ps, worst run {pred['worst']:.1f} ps",
          f"(prediction for gen.edge_error_mc, limit 65 ps; that row is measured by the core bench).", "",
          "tau_corners.json (build/results/tau_corners.json) holds tauC, tauX, t_ff (mean of the four tap -> q/qb cases)",
          "and the Vctl and trim per corner for the event model (`python -m upstream_edges.event_model --corner-taus`).", "",
          "## Findings", "",
          "- Half-rate clocking (docs/analysis/half-rate-clock.md): every tap edge is an event, so the converter and the",
          "  toggle flip-flop act at both edges. l2fd (gen/l2f) has two l2f rev-5 kicks on one tail (each rises fast at",
          "  its own event and falls slowly) that set and reset an SR latch whose arming gates drop once the latch has",
          "  flipped and re-arm only after the stale kick has fallen; ck/ckb are buffered from the latch nodes so that",
          "  the falling clock leads at each event (an overlap high made both flip-flop halves pull q and qb down at",
          "  ss_m20). detff (gen/ff) is two identical C2MOS halves (clocks swapped) and the toggle input; the two",
          "  halves and the two output drivers being identical is what keeps the four tap -> select cases together.",
          "  The trials that led there (one fast and one slow clock edge per event is too slow or needs contention) are",
          "  in docs/analysis/dual-edge-stage.md.",
          "- tap -> select is five to six gates at 1.4 V (kick, latch, two buffers, tri-state driver into the XOR",
          "  select): 2-3x the 250 ps of stage.tff_clk_q (listed open). The converter's tap load is two 0.84/0.15 lvt",
          "  gates per side, as the rev-5 l2f had one.",
          "- Mismatch: the stage MC (tb_stage_mc) counts missed toggles over six consecutive tap edges per sample.",
          "- Trim: code 0 (no cap) is below and code 7 above 400 ps at every corner. The first trim's caps were",
          "  switched to vss by a series nfet; off, their inversion layer stayed on dop (~40 ps of load at code 0);",
          "  nfet caps with the gate on dop still kept ~15 ps of depletion load when off; the pfet caps (output on",
          "  the p+ side) leave only a junction. The XOR's pairs are short and narrow (gen/xor): its a input is this",
          "  cell's load. tauX at ss_m20 is still the slowest relative to tauC: the XOR's source bleeds (needed for",
          "  equal a and b delays) turn the unselected pair on, which loads the data cell most at ss_m20.",
          "  Width legs on the data cell (gen/stage/mksch.py) and a data-chain tail trim were tried and dropped.", "",
          "![stage tuning](figures/stage_tune.png)", ""]
    (HERE / "datasheet.md").write_text("\n".join(L))


if __name__ == "__main__":
    raise SystemExit(main())
