"""DLL lock budget on the measured delay curve (hand analysis, docs/hand-analysis.md sec. 5).

    python -m analysis.dll_budget [build/analysis/diffcell.json]

Takes the S05 + 1 fF cell sweep that analysis/explore_diffcell.py measured (two cells per
clock element), runs the behavioural DLL (upstream_edges.dll_model) from both rails and from
start points that favour 3T and 5T, with and without the coarse start-up, and prints periods
to lock, dither and the harmonic reached.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from upstream_edges.dll_model import DelayCurve, LoopSettings, simulate

ROOT = Path(__file__).resolve().parent.parent
V_FAST = 0.43     # the start-up clamp: the fast end of the control range


def curves(path: Path, sizing: str = "S05_cl1") -> dict[str, DelayCurve]:
    sweep = json.loads(path.read_text())["sweep"][sizing]
    out = {}
    for corner, pts in sweep.items():
        good = [(p["vctl"], 2e12 * p["tpd"]) for p in pts if p["ok"] and p["vctl"] >= V_FAST]
        v, t = zip(*good)
        keep = np.concatenate([[True], np.diff(t) > 0])        # strictly rising part
        out[corner] = DelayCurve(list(np.array(v)[keep]), list(np.array(t)[keep]))
    return out


def main(argv=None) -> int:
    path = Path((argv or sys.argv[1:] or [ROOT / "build/analysis/diffcell.json"])[0])
    settings = LoopSettings(step_coarse_v=8e-3, step_fine_v=0.25e-3, dead_zone_ps=8.0)
    print("corner  tauC_fast  tauC_slow  start   k  periods_to_lock  dither_pp  mean_tauC")
    for corner, c in curves(path).items():
        fine_only = LoopSettings(**{**settings.__dict__, "use_coarse": False, "reset_to_fast_end": False})
        starts = {"low rail": 0.0, "high rail": 1.4}
        for label, tau in (("3T point", 240.0), ("5T point", 400.0)):
            if c.tau_ps[0] <= tau <= c.tau_ps[-1]:
                starts[label] = float(np.interp(tau, c.tau_ps, c.vctl))
        for label, v0 in starts.items():
            tr = simulate(c, v0, 400, settings)
            n = tr.periods_to_lock(320.0, 8.0)
            print(f"{corner:7s} {c.tau_ps[0]:9.1f} {c.tau_ps[-1]:9.1f}  {label:9s} {tr.harmonic(1280.0)}  "
                  f"{str(n):>15s}  {tr.dither_pp(100):9.2f}  {np.mean(tr.tau_ps[-100:]):9.2f}")
            if label.endswith("point"):
                bad = simulate(c, v0, 400, fine_only)
                print(f"{'':27s}(fine loop alone from the {label}: k = {bad.harmonic(1280.0)})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
