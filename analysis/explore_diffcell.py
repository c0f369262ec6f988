"""Hand-analysis exploration of the symmetric-load differential delay cell.

Sweeps Vctl (= Vbp, the load bias and low level; replica bias sets Vbn) at tt, ss_m20, ff_85
for several sizings and extra loads, then finds for each target cell delay the Vctl that gives
it at each corner (and at -15 % / +15 % for tuning margin), the delay gain, the supply
sensitivity, a 20-run mismatch Monte Carlo, and the XOR candidate delays.
Writes build/analysis/diffcell.json and prints compact tables.

  UE_JOBS=6 PYTHONPATH=/work/main /tmp/venvtest/bin/python analysis/explore_diffcell.py
"""
from __future__ import annotations

import json
import math
import statistics
from pathlib import Path

import numpy as np

from upstream_edges.runner import BUILD, Job, run_jobs, split_mc

HERE = Path(__file__).resolve().parent
BENCH = HERE / "tb_diffcell_delay.spice"
XBENCH = HERE / "tb_diffxor_delay.spice"
CORNERS = ["tt", "ss_m20", "ff_85"]
VDD = 1.4
VCTLS = [round(0.25 + 0.025 * i, 3) for i in range(39)]          # 0.25 .. 1.20 V
SIZINGS = {                                                       # wpair, wl, wt (um), L = 0.35 um
    "S05": dict(wpair=0.5, wl=0.5, wt=0.5, lt=0.35),
    "S1": dict(wpair=1.0, wl=1.0, wt=1.0, lt=0.35),
    "S2": dict(wpair=2.0, wl=2.0, wt=2.0, lt=0.35),
}
LOADS = {"S05": [0, 1], "S1": [0, 2, 5, 10, 15], "S2": [0, 4]}
TARGETS = {"A_2cell": 160e-12, "B_unit": 80e-12}
MARGIN = 0.15
# cells per stage (clock chain + data chain).  XOR counted as cells of equal current:
# option A: clock 2 cells; data XOR (2 cell currents: mux + buffer) + 2 cells  -> 6 cell currents
# option B: clock 4 units; data 5 units, one of which is the XOR (2 cell currents) -> 10 cell currents
CELLS_PER_STAGE = {"A_2cell": 6, "B_unit": 10}
STAGES = 16
BUDGET = 2.5e-3


def params(siz: str, vctl: float, cl: float, dvdd: float = 0.0) -> dict:
    return dict(SIZINGS[siz], vctl=vctl, cl=cl, dvdd=dvdd)


def valid(r: dict, vctl: float) -> bool:
    """A bias point counts when the cell switches fully: high level at vdd, swing = vdd - vctl."""
    return (r.get("tpd", -1) > 0 and r.get("vhi", 0) > VDD - 0.05 and abs(r["swing"] - (VDD - vctl)) < 0.05
            and r.get("vbn", VDD) < VDD - 0.05 and (VDD - vctl) >= 0.25)


def solve(points: list[tuple[float, float]], target: float) -> float | None:
    """Vctl where delay = target, by interpolation of log(delay) (delay rises with Vctl)."""
    for (v0, d0), (v1, d1) in zip(points, points[1:]):
        if d0 <= target <= d1:
            f = (math.log(target) - math.log(d0)) / (math.log(d1) - math.log(d0))
            return v0 + f * (v1 - v0)
    return None


def interp(points, key_pts, v):
    xs = [p[0] for p in key_pts]
    return float(np.interp(v, xs, [p[1] for p in key_pts]))


def main() -> None:
    out: dict = {"vctl": VCTLS, "sizings": SIZINGS, "sweep": {}, "ops": {}, "supply": {}, "mc": {}, "xor": {}}
    # 1. sweep
    jobs, keys = [], []
    for siz, loads in LOADS.items():
        for cl in loads:
            for c in CORNERS:
                for v in VCTLS:
                    jobs.append(Job(BENCH, c, params=params(siz, v, cl), tag=f"{siz}_cl{cl}_v{v}"))
                    keys.append((siz, cl, c, v))
    res = run_jobs(jobs)
    sweep: dict = {}
    for (siz, cl, c, v), r in zip(keys, res):
        sweep.setdefault(f"{siz}_cl{cl}", {}).setdefault(c, []).append(dict(vctl=v, ok=valid(r.runs[0], v), **r.runs[0]))
    out["sweep"] = sweep

    # 2. operating points per target
    print("\n== delay vs Vctl (ps), valid points only; I per cell (uA) ==")
    for combo, bycorner in sweep.items():
        for c in CORNERS:
            row = " ".join(f"{p['tpd']*1e12:5.0f}" if p["ok"] else "   --" for p in bycorner[c])
            print(f"{combo:9s} {c:7s} {row}")
    print("vctl:             " + " ".join(f"{v:5.3f}"[1:] for v in VCTLS))

    print("\n== operating points: Vctl at target and at -15/+15 % (V), current per cell at target (uA), gain (ps/mV) ==")
    print(f"{'combo':9s} {'target':8s} {'corner':7s} {'v(-15%)':>8s} {'v(0)':>7s} {'v(+15%)':>8s} {'I uA':>6s} {'ps/V':>6s}")
    ops = {}
    for combo, bycorner in sweep.items():
        for tname, T in TARGETS.items():
            entry = {}
            for c in CORNERS:
                pts = [(p["vctl"], p["tpd"]) for p in bycorner[c] if p["ok"]]
                ipts = [(p["vctl"], p["icell"]) for p in bycorner[c] if p["ok"]]
                vs = [solve(pts, T * (1 + k)) for k in (-MARGIN, 0.0, MARGIN)]
                e = dict(v_lo=vs[0], v_op=vs[1], v_hi=vs[2])
                if vs[1] is not None:
                    e["icell"] = interp(None, ipts, vs[1])
                    # gain: slope of the delay curve at the op point (central difference +/-25 mV)
                    dv = 0.025
                    dd = [solve_inv(pts, vs[1] + s * dv) for s in (-1, 1)]
                    if None not in dd:
                        e["gain_ps_per_V"] = (dd[1] - dd[0]) / (2 * dv) * 1e12
                entry[c] = e
                f = lambda x: f"{x:8.3f}" if x is not None else "      --"
                print(f"{combo:9s} {tname:8s} {c:7s} {f(vs[0])} {f(vs[1])[1:]} {f(vs[2])} "
                      f"{e.get('icell', float('nan'))*1e6:6.1f} {e.get('gain_ps_per_V', float('nan')):6.0f}")
            ok = all(entry[c]["v_lo"] is not None and entry[c]["v_hi"] is not None for c in CORNERS)
            entry["holds_all_corners_15pct"] = ok
            if ok:
                entry["vctl_range"] = [min(entry[c]["v_lo"] for c in CORNERS), max(entry[c]["v_hi"] for c in CORNERS)]
                imax = max(entry[c]["icell"] for c in CORNERS)
                n = CELLS_PER_STAGE[tname] * STAGES
                entry["cells"] = n
                entry["i_total_max"] = imax * n
                entry["i_total_tt"] = entry["tt"]["icell"] * n
            ops[f"{combo}|{tname}"] = entry
    out["ops"] = ops

    print("\n== totals: 16 stages x cell currents per stage (clock + data), worst corner ==")
    for k, e in ops.items():
        if e["holds_all_corners_15pct"]:
            print(f"{k:20s} Vctl {e['vctl_range'][0]:.3f}..{e['vctl_range'][1]:.3f} V  cells {e['cells']:3d}  "
                  f"I_tt {e['i_total_tt']*1e3:5.2f} mA  I_max {e['i_total_max']*1e3:5.2f} mA  "
                  f"({'within' if e['i_total_max'] < BUDGET else 'OVER'} 2.5 mA)")
        else:
            print(f"{k:20s} does not hold +/-15 % at all corners")

    # 3. supply step and mismatch MC at the tt op point of the chosen combos
    chosen = [(combo, t) for combo in ("S05_cl0", "S1_cl0", "S2_cl0") for t in TARGETS
              if ops[f"{combo}|{t}"]["tt"]["v_op"] is not None]
    sjobs, skeys = [], []
    for combo, tname in chosen:
        siz, cl = combo.split("_cl")[0], float(combo.split("_cl")[1])
        for c in CORNERS:
            v = ops[f"{combo}|{tname}"][c].get("v_op")
            if v is None:
                continue
            for lab, dvdd, dvc in (("nom", 0.0, 0.0), ("vdd+10m", 0.01, 0.0), ("vdd+10m_vctl+10m", 0.01, 0.01)):
                sjobs.append(Job(BENCH, c, params=params(siz, round(v + dvc, 5), cl, dvdd), tag=f"sup_{combo}_{tname}_{lab}"))
                skeys.append((combo, tname, c, lab))
    mjobs, mkeys = [], []
    for combo, tname in chosen:
        siz, cl = combo.split("_cl")[0], float(combo.split("_cl")[1])
        v = ops[f"{combo}|{tname}"]["tt"]["v_op"]
        for j in split_mc(Job(BENCH, "tt", mc_runs=20, seed=7, params=params(siz, round(v, 5), cl), tag=f"mc_{combo}_{tname}"), 5):
            mjobs.append(j)
            mkeys.append((combo, tname))
    # 4. XOR candidate at the option-A op point of S1 (the XOR's buffer and the mux load use S1 cells)
    xjobs, xkeys = [], []
    for c in CORNERS:
        v = ops["S1_cl0|A_2cell"][c]["v_op"]
        if v is None:
            continue
        xjobs.append(Job(XBENCH, c, params=dict(SIZINGS["S1"], vctl=round(v, 5), wtg=0.84), tag=f"xor_{c}"))
        xkeys.append(c)
    allres = run_jobs(sjobs + mjobs + xjobs)
    sres, mres, xres = allres[:len(sjobs)], allres[len(sjobs):len(sjobs) + len(mjobs)], allres[len(sjobs) + len(mjobs):]

    sup: dict = {}
    for (combo, tname, c, lab), r in zip(skeys, sres):
        sup.setdefault(f"{combo}|{tname}", {}).setdefault(c, {})[lab] = r.runs[0].get("tpd")
    print("\n== supply step +10 mV: delay change (ps); Vctl fixed to ground / Vctl moving with vdd ==")
    for k, byc in sup.items():
        s = "  ".join(f"{c}: {d['nom']*1e12:5.1f} ps {(d['vdd+10m']-d['nom'])*1e12:+5.2f} / {(d['vdd+10m_vctl+10m']-d['nom'])*1e12:+5.2f}"
                      for c, d in byc.items() if None not in d.values())
        print(f"{k:20s} {s}")
    out["supply"] = sup

    mc: dict = {}
    for (combo, tname), r in zip(mkeys, mres):
        mc.setdefault(f"{combo}|{tname}", []).extend(x["tpd"] for x in r.runs if "tpd" in x)
    print("\n== mismatch MC at tt (20 runs, seed 7 split in 5 chunks): DUT delay mean / sigma ==")
    for k, d in mc.items():
        m, s = statistics.mean(d), statistics.stdev(d)
        tname = k.split("|")[1]
        cells_chain = {"A_2cell": 2, "B_unit": 4}[tname] * STAGES
        print(f"{k:20s} n={len(d)} mean {m*1e12:6.1f} ps  sigma {s*1e12:5.2f} ps ({s/m*100:4.2f} %)  "
              f"clock chain {cells_chain} cells: sigma_end sqrt(N) {s*math.sqrt(cells_chain)*1e12:5.2f} ps, "
              f"mid-chain with DLL-locked ends {s*math.sqrt(cells_chain)/2*1e12:5.2f} ps")
        mc[k] = dict(n=len(d), mean=m, sigma=s, runs=d, clock_chain_cells=cells_chain)
    out["mc"] = mc

    print("\n== XOR candidate (TG mux + S1 buffer), delays in ps ==")
    for c, r in zip(xkeys, xres):
        out["xor"][c] = r.runs[0]
        print(c, " ".join(f"{k}={v*1e12:.0f}" if k.startswith("t") else f"{k}={v:.3g}" for k, v in r.runs[0].items()))

    dest = BUILD / "analysis" / "diffcell.json"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps(out, indent=1))
    print(f"\nwrote {dest}")


def solve_inv(pts, v):
    """Delay at Vctl v by log interpolation over the valid points; None outside."""
    xs = [p[0] for p in pts]
    if not pts or v < xs[0] or v > xs[-1]:
        return None
    return float(np.exp(np.interp(v, xs, [math.log(p[1]) for p in pts])))


if __name__ == "__main__":
    main()
