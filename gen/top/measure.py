"""Core + DLL (gen/top): the DLL locks from dll_rst and the output edges are compared with the event model.

    python -m gen.top.measure [--corners tt] [--periods 120]

Not in the CI list: a locking run of the 4,700-device core plus the DLL takes tens of minutes per corner.
Prints the vctl trajectory (every 10 periods), tauC = (tap16 - tap0 - 4T)/16 + T/4 per period, the
'locked' flag, and the edges of the last 4 periods against the event model (gen.core.measure.analyse).
Writes build/gen/top.json (figures only).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from gen.core import measure as core
from upstream_edges import runner
from upstream_edges.patterns import load_pattern

HERE = Path(__file__).resolve().parent
COLS = ["out_p", "out_n", "tap0_p", "tap0_n", "tap16_p", "tap16_n", "ck_in", "vctl", "locked"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gen.top.measure")
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--periods", type=int, default=120)
    ap.add_argument("--pattern", default=str(core.CASES / "pulse_train_640ps.pat"))
    a = ap.parse_args(argv)
    pattern = load_pattern(a.pattern)
    from gen.netlist import netlist
    netlist(HERE / "top.sch")
    corners = a.corners.split(",")
    taus = core.operating_points(corners)
    jobs = []
    for c in corners:
        p = core.bench_params(pattern, taus[c], a.periods - core.FIRST_PULSE, core.TSTEP_PS)
        p.pop("vctl")                                   # the DLL drives vctl
        jobs.append(runner.Job(HERE / "tb_top_lock.spice", c, params=p, timeout=6 * 3600))
    out = {}
    for c, r in zip(corners, runner.run_jobs(jobs)):
        d = np.loadtxt(r.workdir / "wave1")
        w = {"t": d[:, 0] * 1e12, **{n: d[:, 2 * k + 1] for k, n in enumerate(COLS)}}
        c0, s0 = core.crossings(w["t"], w["tap0_p"] - w["tap0_n"])
        c16, s16 = core.crossings(w["t"], w["tap16_p"] - w["tap16_n"])
        c0, c16 = c0[s0 > 0], c16[s16 > 0]
        tauc = [(float(c16[np.argmin(np.abs(c16 - t0 - 4 * core.T_PS))] - t0) / 16, float(t0)) for t0 in c0] \
            if len(c16) else []
        for v, t0 in tauc[::10]:
            k = np.searchsorted(w["t"], t0)
            print(f"{c} t {t0 / 1e3:7.2f} ns: tauC {v:6.1f} ps  vctl {w['vctl'][k]:.4f} V  locked {w['locked'][k]:.2f}")
        tau = taus[c]
        last = a.periods - 4
        wc = dict(w, i_a=w["t"] * 0, i_c=w["t"] * 0, i_d=w["t"] * 0, i_o=w["t"] * 0)
        an = core.analyse(wc, pattern, tau, 4, 1.4, first=last)
        m = an["match"]
        print(f"{c}: last 4 periods: {len(m['edges'])} edges matched, {m['missed']} missed, {m['extra']} extra, "
              f"max |error| {an['max_abs_error']:.1f} ps")
        for e in m["edges"]:
            print(f"edge pulse {e['pulse']} slot {e['slot']:2d}: error {e['error_ps']:+.2f} ps")
        out[c] = {"tauC_trace": tauc, "final_vctl": float(w["vctl"][-1]), "locked": float(w["locked"][-1]),
                  "edges": m["edges"], "missed": m["missed"], "extra": m["extra"]}
    path = runner.BUILD / "gen" / "top.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
