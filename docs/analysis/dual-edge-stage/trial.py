"""Dual-edge stage clocking trial (issue 3, session 4): tap -> q/qb crossing for the four cases at three corners.

    PYTHONPATH=. .venv/bin/python docs/analysis/dual-edge-stage/trial.py

Diagnostic only (not a driver, not in DRIVERS): netlists dcell, dcell_bias and xor with xschem, runs tb_trial.spice
(trial_cells.spice) at tt, ss_m20, ff_85 at the stage's 320 ps Vctl and prints, per case (rising/falling event x
q up/down), the tap -> q/qb crossing delay, its spread, the tap -> ck/ckb crossing and the supply currents.
About 20 s per corner.
"""
from __future__ import annotations

import statistics
from pathlib import Path

from gen.netlist import netlist
from upstream_edges import runner

HERE = Path(__file__).resolve().parent
GEN = HERE.parents[2] / "gen"
VCTL = {"tt": 0.838, "ss_m20": 0.645, "ff_85": 1.058}   # stage 320 ps Vctl (gen/stage datasheet, full-rate bench)


def cases(run: dict) -> dict:
    out: dict[tuple, list] = {}
    for k in range(5, 13):
        if run.get(f"qup_{k}", 0) == 0:
            continue
        key = ("rising" if run[f"pol_{k}"] > 0 else "falling", "q up" if run[f"qup_{k}"] > 0 else "q down")
        out.setdefault(key, []).append((run[f"dq_{k}"], run[f"dk_{k}"]))
    return out


def main() -> int:
    for c in ("dcell/dcell", "dcell/dcell_bias", "xor/xor"):
        netlist(GEN / f"{c}.sch")
    jobs = [runner.Job(HERE / "tb_trial.spice", c, params=dict(vctl=v, tlow=9.3e-9)) for c, v in VCTL.items()]
    for r in runner.run_jobs(jobs):
        run = r.runs[0]
        cs = cases(run)
        toggles = sum(1 for k in range(5, 13) if run.get(f"qup_{k}", 0) != 0)
        print(f"{r.job.corner}: {toggles} toggles in 8 events (t low for one), converter {run['il2f']:.1f} uA, "
              f"flip-flop {run['iff']:.1f} uA")
        means = {}
        for key in sorted(cs):
            dq = statistics.mean(v[0] for v in cs[key])
            dk = statistics.mean(v[1] for v in cs[key])
            means[key] = dq
            print(f"  {key[0]:7s} event, {key[1]:6s}: tap -> q/qb {dq:6.1f} ps, tap -> ck/ckb {dk:6.1f} ps")
        if len(means) == 4:
            print(f"  spread over the four cases {max(means.values()) - min(means.values()):.1f} ps")
        else:
            print(f"  only {len(means)} of the four cases seen")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
