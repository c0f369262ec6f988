"""The 16-stage generator core against the event model: edges, swing, pulse width, current, Monte Carlo.

    python -m gen.core.measure [--long] [--pattern FILE ...] [--corners tt,ss_m20,ff_85] [--mc N]

1. Every pattern file is read first (upstream_edges.patterns): a bad file stops the driver with the
   loader's one-line error (exit 2) before anything is netlisted or simulated.
2. Netlists gen/core/core.sch (hierarchy: core_stage, preg, jcount, dbias_trim, ... and the gen cells).
3. Per corner, the operating point the DLL and the part's trim would set, from the stage bench
   (stage_bench.cir: five core stages with the core's biases and loads):
   --long: tb_core_tauc sweeps vctl and interpolates tauC = 320 ps; tb_core_taux sweeps the 5-bit
   data-chain trim and takes the code nearest tauX = 400 ps; both are written to gen/core/settings.json.
   short form: the stored settings are re-measured (one tauC and one tauX run per corner).
   tauC, tauX (and t_ff) per corner go to the event model from the tau file: build/results/tau_corners.json
   of the cells issue if it exists, else build/tau_corners.json written here from the stage bench.
4. tb_core_edges per (pattern, corner): load through load_data/load_we, reset the pointer, gen_en, then
   the output edges (differential zero crossings of out_p - out_n) of the compared pulses are matched to
   the event model (registers_from_pattern, skew_arrangement, T = 1280 ps): the model's pulse numbering
   offset (the pointer's start word) and one fixed latency are found by the best match; every edge's
   error is printed.
Rows: gen.model_edges, gen.edge_error, gen.step_error, gen.pulse_swing (pulse_train_640ps),
gen.min_pulse_width (width_sweep, --long), gen.core_current (all_toggle, --long),
gen.edge_error_mc (tb_core_edges_mc, tt_mm, 10 runs with --mc 10, 40 with --long).
Writes build/results/core.json, gen/core/datasheet.md and gen/core/figures/.
"""
from __future__ import annotations

import argparse
import json
import statistics
import sys
import time
from pathlib import Path

import numpy as np

from upstream_edges import results, runner
from upstream_edges.event_model import registers_from_pattern, simulate
from upstream_edges.patterns import PatternError, load_pattern, narrowest_pulse

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_m20", "ff_85"]
T_PS = 1280.0
N = 16
FIRST_PULSE = 10          # pulses before this one see the skew flops still flushing (core_bench.cir)
OUT_LATENCY_NS = 7.8      # last edge of pulse j leaves about j*T + 7.8 ns
TSTEP_PS = 10.0           # tran step (ngspice's largest step)
MIN_PULSE_SLOTS = 8       # gen.min_pulse_width limit: edge rows apply to patterns at least this wide
SETTINGS = HERE / "settings.json"
TAU_CELLS = runner.BUILD / "results" / "tau_corners.json"
TAU_DEV = runner.BUILD / "tau_corners.json"
WAVE_COLS = ["out_p", "out_n", "tap0_p", "tap0_n", "tap16_p", "tap16_n", "ck_in", "i_a", "i_c", "i_d", "i_o"]
BLOCKS = {"i_a": "delay chains, XORs, biases (vdda)", "i_c": "tap buffers, l2f, TFFs (vddc)",
          "i_d": "registers, pointer, skew flops, clocks (vddd)", "i_o": "output stage (vddo)"}


# ---------------------------------------------------------------- operating point per corner
def trim_params(code: int) -> dict:
    return {f"trim{k}": (code >> k) & 1 for k in range(5)}


def calibrate(corners: list[str], long: bool) -> dict:
    """vctl for tauC = 320 ps and the trim code for tauX nearest 400 ps, from the stage bench."""
    stored = json.loads(SETTINGS.read_text()) if SETTINGS.exists() else {}
    guess = {"tt": (0.60, 0.78), "ss_m20": (0.40, 0.58), "ff_85": (0.84, 1.05)}
    op = {}
    if long or any(c not in stored for c in corners):
        jobs = [runner.Job(HERE / "tb_core_tauc.spice", c, params={"vctl_lo": guess[c][0], "vctl_hi": guess[c][1],
                                                                    "nv": 7}) for c in corners]
        for c, r in zip(corners, runner.run_jobs(jobs)):
            # a failed measurement (no edge in the window) prints 0 or a wrapped value: keep the rising run
            pts = [(r.value(f"vctl_{k}"), r.value(f"tauc_{k}")) for k in range(7)]
            pts = [p for p in pts if 150 < p[1] < 600]
            v, tc = [p[0] for p in pts], [p[1] for p in pts]
            if not min(tc) <= 320 <= max(tc):
                raise runner.BenchError(f"{c}: tauC {min(tc):.0f}..{max(tc):.0f} ps does not span 320 ps")
            op[c] = {"vctl_v": round(float(np.interp(320.0, tc, v)), 4)}
        # trim: every 4th code, then the codes around the best one
        tx = {c: {} for c in corners}
        for step in (4, 1):
            jobs = []
            for c in corners:
                lo = 0 if step == 4 else max(0, min(tx[c], key=lambda k: abs(tx[c][k] - 400.0)) - 3)
                hi = 28 if step == 4 else min(31, lo + 6)
                jobs.append(runner.Job(HERE / "tb_core_taux.spice", c, params={
                    "vctl": op[c]["vctl_v"], "code_lo": lo, "code_hi": hi, "code_step": step}, tag=f"s{step}"))
            for c, j, r in zip(corners, jobs, runner.run_jobs(jobs)):
                for k in range(j.params["code_lo"], j.params["code_hi"] + 1, step):
                    tx[c][k] = r.value(f"taux_{k}")
        for c in corners:
            op[c]["trim"] = min(tx[c], key=lambda k: abs(tx[c][k] - 400.0))
            op[c]["taux_sweep_ps"] = {k: round(v, 1) for k, v in sorted(tx[c].items())}
        stored.update({c: {"vctl_v": op[c]["vctl_v"], "trim": op[c]["trim"]} for c in corners})
        SETTINGS.write_text(json.dumps(stored, indent=1, sort_keys=True) + "\n")
    for c in corners:
        op.setdefault(c, {}).update(stored[c])
    # measure tauC and tauX at the settings (both modes): these numbers feed the model
    jobs = [runner.Job(HERE / "tb_core_taux.spice", c, params={"vctl": op[c]["vctl_v"], "code_lo": op[c]["trim"],
                                                                "code_hi": op[c]["trim"], "code_step": 1}, tag="op")
            for c in corners]
    for c, r in zip(corners, runner.run_jobs(jobs)):
        op[c]["tauC_ps"] = r.value(f"tauc_{op[c]['trim']}")
        op[c]["tauX_ps"] = r.value(f"taux_{op[c]['trim']}")
    return op


def t_ff_ps(corner: str) -> float:
    """TFF clock-to-q from the flip-flop bench if present (a latency: it cancels), else 0."""
    path = runner.BUILD / "results" / "ff.json"
    if path.exists():
        for r in json.loads(path.read_text()):
            if r["id"] == "stage.tff_clk_q" and r["corner"] == corner:
                return float(r["value"])
    return 0.0


def tau_table(op: dict) -> tuple[dict, Path]:
    """The model's tauC/tauX per corner: the cells issue's file if it exists, else ours (dev)."""
    if TAU_CELLS.exists():
        doc = json.loads(TAU_CELLS.read_text())
        if all(c in doc.get("corners", {}) for c in op):
            return doc["corners"], TAU_CELLS
    doc = {"source": "gen.core.measure stage bench (development copy until the cells issue's file exists)",
           "corners": {c: {"tauC_ps": round(o["tauC_ps"], 2), "tauX_ps": round(o["tauX_ps"], 2),
                           "t_ff_ps": t_ff_ps(c), "vctl_v": o["vctl_v"], "trim": o["trim"]}
                       for c, o in op.items()}}
    TAU_DEV.parent.mkdir(parents=True, exist_ok=True)
    TAU_DEV.write_text(json.dumps(doc, indent=1) + "\n")
    return doc["corners"], TAU_DEV


# ---------------------------------------------------------------- core bench and analysis
def bench_params(pattern, o: dict, periods: int, tstep_ps: float) -> dict:
    regs = registers_from_pattern(pattern)
    trim = o["trim"]
    p = {"vctl": o["vctl_v"], "tstep": tstep_ps * 1e-12,
         "tstop": round(((FIRST_PULSE + periods) * T_PS * 1e-3 + OUT_LATENCY_NS) * 1e-9, 12)}
    p.update(trim_params(trim))
    for m in range(N):                 # load_data<m> feeds stage 16 - m; word k = register position k
        for k in range(16):
            p[f"b{m}_{k}"] = regs[N - 1 - m][k]
    return p


def read_wave(path: Path) -> dict:
    d = np.loadtxt(path)
    w = {"t": d[:, 0] * 1e12}
    for j, name in enumerate(WAVE_COLS):
        w[name] = d[:, 2 * j + 1]
    return w


def crossings(t, y, level=0.0):
    """Times (ps) where y crosses level, linear interpolation, with direction +1/-1."""
    s = np.sign(y - level)
    k = np.nonzero(s[:-1] * s[1:] < 0)[0]
    tc = t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    return tc, np.sign(y[k + 1] - y[k])


def model_edges(pattern, tau: dict, pulses: range, shift: int):
    """Model output edges of hardware pulses `pulses` when the model's pulse j + shift is hardware pulse j."""
    regs = registers_from_pattern(pattern)
    last = pulses.stop + shift + 1
    res = simulate(regs, tau["tauC_ps"], tau["tauX_ps"], T=T_PS, periods=last, t_ff=tau.get("t_ff_ps", 0.0))
    out = []
    for e in res.edges:
        j = e.pulse - shift
        if j in pulses:
            out.append((e.time - shift * T_PS, j, e.stage))
    return sorted(out)


def match(tr: np.ndarray, pattern, tau: dict, pulses: range, tol: float = 40.0) -> dict:
    """Best (pointer offset, latency) between transistor edges and model edges; errors per edge."""
    best = None
    if len(tr) == 0:
        return {"edges": [], "missed": len(model_edges(pattern, tau, pulses, 0)), "extra": 0,
                "latency": float("nan"), "shift": -1, "model": []}
    for shift in range(16):
        mod = model_edges(pattern, tau, pulses, shift)
        if not mod:
            continue
        mt = np.array([m[0] for m in mod])
        for lat in np.arange(-500.0, 3000.0, 5.0):
            pred = mt + lat
            k = np.clip(np.searchsorted(tr, pred), 1, len(tr) - 1) if len(tr) > 1 else np.zeros(len(pred), int)
            d = np.minimum(np.abs(tr[np.maximum(k - 1, 0)] - pred), np.abs(tr[k] - pred))
            hits = int(np.sum(d < tol))
            score = (hits, -float(np.sum(np.minimum(d, tol) ** 2)))
            if best is None or score > best[0]:
                best = (score, shift, lat, mod)
    _, shift, lat, mod = best
    mt = np.array([m[0] for m in mod])
    # refine the latency: median of matched differences
    pairs = []
    for m_t, (t0, j, i) in zip(mt, mod):
        k = int(np.argmin(np.abs(tr - (m_t + lat))))
        if abs(tr[k] - (m_t + lat)) < tol:
            pairs.append((k, m_t, j, i))
    lat = float(np.median([tr[k] - m_t for k, m_t, _, _ in pairs])) if pairs else lat
    lo, hi = mt.min() + lat - T_PS / 32, mt.max() + lat + T_PS / 32
    window = np.nonzero((tr > lo) & (tr < hi))[0]
    used = {k for k, *_ in pairs}
    edges = [{"pulse": j, "stage": i, "slot": N - i, "t_ps": float(tr[k]), "model_ps": float(m_t + lat),
              "error_ps": float(tr[k] - m_t - lat)} for k, m_t, j, i in pairs]
    return {"edges": edges, "missed": len(mod) - len(pairs), "extra": len(set(window.tolist()) - used),
            "latency": lat, "shift": shift, "model": [(float(m + lat), j, i) for m, (_, j, i) in zip(mt, mod)]}


def step_ps(edges: list) -> float:
    """Slope of (t - pulse*T) against the slot: the output step (tauX - tauC)."""
    if len({e["slot"] for e in edges}) < 2:
        return float("nan")
    x = np.array([e["slot"] for e in edges], float)
    y = np.array([e["t_ps"] - e["pulse"] * T_PS for e in edges])
    return float(np.polyfit(x, y, 1)[0])


def pulse_levels(w: dict, model: list, vdd: float) -> list:
    """Per model pulse (between successive model edges): width in slots and reached swing (% of vdd)
    of out_p relative to the level before it."""
    out = []
    t, y = w["t"], w["out_p"]
    for (t0, j0, i0), (t1, j1, i1) in zip(model, model[1:]):
        slots = (j1 * N + (N - i1)) - (j0 * N + (N - i0))
        seg = (t >= t0) & (t <= t1 + 100)
        prev = (t >= t0 - 300) & (t <= t0)
        if not seg.any() or not prev.any():
            continue
        before = float(np.median(y[prev]))
        peak = float(y[seg].max()) if before < vdd / 2 else float(y[seg].min())
        out.append({"slots": int(slots), "swing_pct": abs(peak - before) / vdd * 100.0, "t0": t0})
    return out


def analyse(w: dict, pattern, tau: dict, periods: int, vdd: float, first: int = FIRST_PULSE) -> dict:
    """Edges of pulses first .. first + periods - 1 against the model; swing, current, tauC in the core."""
    tr, _ = crossings(w["t"], w["out_p"] - w["out_n"])
    pulses = range(first, first + periods)
    m = match(tr, pattern, tau, pulses)
    errs = [e["error_ps"] for e in m["edges"]]
    lv = pulse_levels(w, m.get("model", []), vdd)
    t_lo, t_hi = first * T_PS + 7000.0, (first + periods) * T_PS + 7000.0
    win = (w["t"] >= t_lo) & (w["t"] <= min(t_hi, w["t"][-1]))
    currents = {k: float(-np.trapezoid(w[k][win], w["t"][win]) / (w["t"][win][-1] - w["t"][win][0]) * 1e3)
                for k in BLOCKS}
    # tauC seen in the core: tap16 - tap0 over the compared pulses / 16
    c0, d0 = crossings(w["t"], w["tap0_p"] - w["tap0_n"])
    c16, d16 = crossings(w["t"], w["tap16_p"] - w["tap16_n"])
    c0, c16 = c0[d0 > 0], c16[d16 > 0]
    c0 = c0[(c0 > t_lo - 7000) & (c0 < t_hi - 7000)]
    # the DLL's lock: tap16 = tap0 + 4 T; take the tap16 rising edge nearest to that
    delays = [float(c16[np.argmin(np.abs(c16 - a - 4 * T_PS))] - a) for a in c0] if len(c16) else []
    return {"match": m, "max_abs_error": max(map(abs, errs)) if errs else float("nan"),
            "model_edges": m["missed"] + m["extra"], "step": step_ps(m["edges"]), "levels": lv,
            "current_mA": currents, "tauC_core_ps": statistics.fmean(delays) / 16 if delays else float("nan")}


# ---------------------------------------------------------------- driver
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gen.core.measure", description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="all patterns, full 16-period loops, 40-run Monte Carlo")
    ap.add_argument("--pattern", action="append", help="pattern file(s) (default: every tests/cases/*.pat)")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs (default 0 short, 40 long)")
    ap.add_argument("--calibrate", action="store_true", help="sweep vctl and trim (as --long) in the short form")
    a = ap.parse_args(argv)
    t_start = time.time()
    paths = [Path(p) for p in a.pattern] if a.pattern else sorted(CASES.glob("*.pat"))
    patterns = {}
    for p in paths:                                    # every file is checked before any bench runs
        try:
            patterns[p.stem] = (p, load_pattern(p))
        except PatternError as exc:
            print(exc, file=sys.stderr)
            return 2
    corners = a.corners.split(",")
    mc_runs = a.mc if a.mc is not None else (40 if a.long else 0)

    from gen.netlist import netlist
    netlist(HERE / "core.sch")
    op = calibrate(corners, a.long or a.calibrate)
    tau, tau_src = tau_table(op)
    for c in corners:
        print(f"{c}: vctl {op[c]['vctl_v']:.4f} V, trim {op[c]['trim']}, stage bench tauC {op[c]['tauC_ps']:.1f} ps "
              f"tauX {op[c]['tauX_ps']:.1f} ps; model uses tauC {tau[c]['tauC_ps']} tauX {tau[c]['tauX_ps']} "
              f"({tau_src.relative_to(ROOT)})")

    # which pattern runs, and how many periods each
    plan = []
    for name, (path, pat) in patterns.items():
        w = narrowest_pulse(pat)
        wide = w is None or w >= MIN_PULSE_SLOTS
        role = []
        if wide:
            role.append("edges")
        if name == "width_sweep":
            role.append("width")
        if name == "all_toggle":
            role.append("current")
        if not role:
            print(f"{name}: narrowest pulse {w} slots < {MIN_PULSE_SLOTS}: not an edge-error case (skipped)")
            continue
        if not a.long and name != "pulse_train_640ps" and a.pattern is None:
            continue                                   # short form: the 640 ps train only
        periods = 16 if a.long else 4
        if name == "all_toggle":
            periods = 4                                # the loop is uniform: 4 periods give the average
        if name == "single_edge" and not a.long:
            periods = 16
        plan.append((name, pat, periods, role, w))
    jobs, keys = [], []
    for name, pat, periods, role, w in plan:
        for c in corners:
            jobs.append(runner.Job(HERE / "tb_core_edges.spice", c, params=bench_params(
                pat, op[c], periods, TSTEP_PS), tag=name, timeout=3600))
            keys.append((name, c, periods, role, w))
    mc_job = None
    if mc_runs:
        pat = patterns.get("pulse_train_640ps", (None, load_pattern(CASES / "pulse_train_640ps.pat")))[1]
        mc_job = runner.Job(HERE / "tb_core_edges_mc.spice", "tt", mc_runs=mc_runs, seed=1, params=bench_params(
            pat, op["tt"], 4, TSTEP_PS), timeout=4 * 3600)
    mc_jobs = runner.split_mc(mc_job, runner.workers()) if mc_job else []
    all_res = runner.run_jobs(jobs + mc_jobs)
    res_core, res_mc = all_res[:len(jobs)], all_res[len(jobs):]

    rows, per = [], {}
    vdd = 1.4
    for (name, c, periods, role, w), r in zip(keys, res_core):
        wave = read_wave(r.workdir / "wave1")
        an = analyse(wave, patterns[name][1], tau[c], periods, vdd)
        per[(name, c)] = (an, wave, role, periods, w)
        m = an["match"]
        print(f"--- {name} {c}: {len(m['edges'])} edges matched, {m['missed']} missed, {m['extra']} extra, "
              f"latency {m['latency']:.1f} ps, pointer offset {m['shift']}, tauC in core {an['tauC_core_ps']:.1f} ps")
        for e in m["edges"]:
            print(f"edge pulse {e['pulse']} slot {e['slot']:2d} (stage {e['stage']:2d}): t {e['t_ps']:.1f} ps "
                  f"model {e['model_ps']:.1f} ps error {e['error_ps']:+.2f} ps")
    for c in corners:
        edge_cases = [(n, per[(n, c)][0]) for n, *_ in plan if (n, c) in per and "edges" in per[(n, c)][2]]
        matched = [x for x in edge_cases if x[1]["match"]["edges"]]
        if matched:
            worst = max(matched, key=lambda x: x[1]["max_abs_error"])
            rows.append(results.measurement("gen.edge_error", c, "schematic", worst[1]["max_abs_error"],
                        f"worst over {', '.join(n for n, _ in edge_cases)} ({worst[0]}); patterns with narrowest "
                        f"pulse >= {MIN_PULSE_SLOTS} slots; model tau from {tau_src.name}"))
        if edge_cases:
            rows.append(results.measurement("gen.model_edges", c, "schematic",
                        sum(an["model_edges"] for _, an in edge_cases),
                        "; ".join(f"{n}: {an['match']['missed']} missed, {an['match']['extra']} extra"
                                  for n, an in edge_cases)))
        if ("pulse_train_640ps", c) in per and per[("pulse_train_640ps", c)][0]["match"]["edges"]:
            an = per[("pulse_train_640ps", c)][0]
            if an["step"] == an["step"]:
                rows.append(results.measurement("gen.step_error", c, "schematic", an["step"] - 80.0,
                            f"step {an['step']:.2f} ps (regression of t - pulse*T on slot); trim {op[c]['trim']}, "
                            f"stage-bench tauX {op[c]['tauX_ps']:.1f} ps"))
            sw = [lv["swing_pct"] for lv in an["levels"]]
            if sw:
                rows.append(results.measurement("gen.pulse_swing", c, "schematic", min(sw),
                            f"smallest of {len(sw)} 640 ps pulses, out_p swing / vdd"))
        if ("width_sweep", c) in per:
            lv = per[("width_sweep", c)][0]["levels"]
            widths = sorted({x["slots"] for x in lv})
            ok = [wd for wd in widths if all(x["swing_pct"] >= 80 for x in lv if x["slots"] >= wd)]
            if ok:
                rows.append(results.measurement("gen.min_pulse_width", c, "schematic", min(ok),
                            "narrowest width from which every pulse reaches 80 % swing (width_sweep)"))
        if ("all_toggle", c) in per:
            cur = per[("all_toggle", c)][0]["current_mA"]
            rows.append(results.measurement("gen.core_current", c, "schematic", sum(cur.values()),
                        ", ".join(f"{k[2:]} {v:.3f}" for k, v in cur.items()) + " mA (a, c, d, o supplies); "
                        "vctl from the bench, DLL not included"))
    mc = None
    if res_mc:
        pat = load_pattern(CASES / "pulse_train_640ps.pat")
        worst = []
        for r in res_mc:
            for run in range(1, len(r.runs) + 1):
                an = analyse(read_wave(r.workdir / f"wave{run}"), pat, tau["tt"], 4, vdd)
                worst.append(an["max_abs_error"] if an["model_edges"] == 0 else float("inf"))
        finite = [x for x in worst if x != float("inf")]
        mc = {"runs": len(worst), "mean": statistics.fmean(finite) if finite else float("nan"),
              "sigma": statistics.pstdev(finite) if len(finite) > 1 else float("nan"),
              "worst": max(worst), "broken": len(worst) - len(finite), "values": worst}
        print(f"MC: {mc}")
        rows.append(results.measurement("gen.edge_error_mc", "tt", "schematic",
                    mc["mean"] if not mc["broken"] else float("inf"),
                    f"{mc['runs']} runs tt_mm seed 1, pulse_train_640ps 4 periods: mean of each run's largest "
                    f"|error| {mc['mean']:.1f} ps, sigma {mc['sigma']:.1f}, worst {mc['worst']:.1f}, "
                    f"runs with lost/extra edges {mc['broken']}"))
    out = results.write("core", rows)
    for r in rows:
        print(f"{r['id']} {r['corner']} = {r['value']:.4g}  ({r['note']})")
    from gen.core import datasheet
    datasheet.write(op, tau, tau_src, per, plan, mc, rows, a.long, time.time() - t_start)
    print(f"wrote {out}; {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
