"""Edge timing along the DLL's coarse-detector paths with the loop open (docs/analysis/dll-coarse-offset.md).

    python -m gen.dll.edges CORNER V0 [V1]

Runs tb_dll_edges (vctl held by the bench source at V0; with V1 a 1 ns step to V1 at 6 ns, 40 ns run:
the replica-bias settling) and prints the crossings of one period (ps after the ck rise) for every node
of the two compared paths, then per period the tap-level and detector-level coarse phase.
Diagnostic only: not in the CI driver list.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from gen.core.measure import crossings as core_crossings
from upstream_edges import runner

HERE = Path(__file__).resolve().parent
T = 1.28e-9
T_CK = 0.215e-9                    # 50 % point of the bench clock's first rise
NAMES = ("vbn_chain vbn_dll ck t0p t0n t2p t2n t16p t16n refp refn a0p a0n a2p a2n b0p b0n b2p b2n "
         "c0a c0b c2a c2b ref_r ref_f t2_r t2_f df10 dr6 en_c").split()
# (label, positive node, negative node or None, threshold)
PATH = [("ck", "ck", None, 0.7), ("tap0", "t0p", "t0n", 0), ("ref twin", "refp", "refn", 0),
        ("tap2", "t2p", "t2n", 0), ("a0 dcell", "a0p", "a0n", 0), ("a2 dcell", "a2p", "a2n", 0),
        ("b0 lsbuf", "b0p", "b0n", 0), ("b2 lsbuf", "b2p", "b2n", 0), ("c0.a l2f", "c0a", None, 0.7),
        ("c0.b l2f", "c0b", None, 0.7), ("c2.a l2f", "c2a", None, 0.7), ("c2.b l2f", "c2b", None, 0.7),
        ("ref_r", "ref_r", None, 0.7), ("ref_f", "ref_f", None, 0.7), ("t2_r", "t2_r", None, 0.7),
        ("df10 strobe", "df10", None, 0.7), ("dr6 strobe", "dr6", None, 0.7), ("en_c", "en_c", None, 0.7)]


def crossings(t, y, edge=None):
    """[(time, 'R'|'F')] of y through 0 (gen.core.measure.crossings, linear between samples)."""
    tc, d = core_crossings(t, y)
    return [(x, e) for x, e in zip(tc, np.where(d > 0, "R", "F")) if edge in (None, e)]


def report(workdir: Path, period: int = 6) -> None:
    a = np.loadtxt(workdir / "edges.txt")
    t = a[:, 0]
    v = {n: a[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    sig = {lab: v[p] - (v[n] if n else th) for lab, p, n, th in PATH}
    c0 = T_CK + period * T
    for lab, y in sig.items():
        cs = [((tc - c0) * 1e12, e) for tc, e in crossings(t, y) if c0 - 0.2e-9 < tc < c0 + 2 * T]
        print(f"{lab:10s}", " ".join(f"{e}{x:+.1f}" for x, e in cs))

    late = t > c0
    for n in ("df10", "dr6", "en_c"):
        print(f"{n} range {v[n][late].min():.3f} .. {v[n][late].max():.3f} V")

    def nxt(after, lab, edge):
        x = [tc for tc, _ in crossings(t, sig[lab], edge) if tc > after]
        return x[0] if x else np.nan
    for k in range(1, int(t[-1] / T) - 1):
        c = T_CK + k * T
        r0 = nxt(c, "tap0", "R")
        f0, r2 = nxt(r0, "tap0", "F"), nxt(r0 + 200e-12, "tap2", "R")
        fr = nxt(nxt(c, "ref twin", "R"), "ref twin", "F")
        q, p = nxt(r2, "t2_r", "R"), nxt(fr, "ref_f", "R")
        print(f"period {k:2d} vbn chain {np.interp(c, t, v['vbn_chain']):.4f} dll {np.interp(c, t, v['vbn_dll']):.4f} "
              f"2tau {1e12 * (r2 - r0):5.0f} tap2R-tap0F {1e12 * (r2 - f0):5.0f} refF-tap0F {1e12 * (fr - f0):4.0f} "
              f"t2_r-ref_f {1e12 * (q - p):5.0f}")


def main(argv=None) -> int:
    args = (argv or sys.argv[1:])
    corner, v0 = args[0], float(args[1])
    v1 = float(args[2]) if len(args) > 2 else v0
    tstop = "40n" if v1 != v0 else "12n"
    res = runner.run_job(runner.Job(HERE / "tb_dll_edges.spice", corner, tag=f"{v0}_{v1}",
                                    params={"v0": v0, "v1": v1, "tstep": "6n", "tstop": tstop}))
    report(res.workdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
