"""Edge timing along the DLL's compared paths with the loop open (docs/analysis/dll-coarse-offset.md).

    python -m gen.dll.edges CORNER V0 [V1]

Runs tb_dll_edges (vctl held by the bench source at V0; with V1 a 1 ns step to V1 at 6 ns, 40 ns run:
the replica-bias settling) and prints, per half-rate period, the rising-edge times of each stage of the
fine paths (tap16 path minus the tap0 path 4T earlier: where a static phase offset comes from), of the
coarse path (tap4 rise against tap0's fall) and of the replica line (q10, q12 against ref_f).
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
NAMES = ("vbn_chain vbn_dll t0p t0n t4p t4n t16p t16n a0p a0n a4p a4n a16p a16n b0p b0n b4p b4n b16p b16n "
         "ref_r ref_f t4_r t4_d t16_r q10 q12 vbn_rep").split()
# (label, positive node, negative node or None for a full-swing node at 0.7 V)
STAGES = [("tap", "t{}p", "t{}n"), ("dcell", "a{}p", "a{}n"), ("lsbuf", "b{}p", "b{}n")]


def rises(t, y):
    """Rising crossings of y through 0 (gen.core.measure.crossings, linear between samples)."""
    tc, d = core_crossings(t, y)
    return tc[d > 0]


def report(workdir: Path) -> None:
    a = np.loadtxt(workdir / "edges.txt")
    t = a[:, 0]
    v = {n: a[:, 2 * i + 1] for i, n in enumerate(NAMES)}
    sig = {}
    for k in (0, 4, 16):
        for lab, p, n in STAGES:
            sig[f"{lab}{k}"] = rises(t, v[p.format(k)] - v[n.format(k)])
    for n in ("ref_r", "ref_f", "t4_r", "t4_d", "t16_r", "q10", "q12"):
        sig[n] = rises(t, v[n] - 0.7)
    sig["tapf0"] = rises(t, v["t0n"] - v["t0p"])

    def nxt(x, after):
        x = x[x > after]
        return x[0] if len(x) else np.nan
    print("per tap0 rise: tap16 path - tap0 path - 4T at each stage (ps); coarse tap4R - tap0F and t4_d - ref_f; "
          "replica q10 / q12 - ref_f; vbn chain / dll")
    for r0 in sig["tap0"][sig["tap0"] > 2e-9]:
        r16 = nxt(sig["tap16"], r0 + 3.5 * T)
        if np.isnan(r16):
            break
        fine = []
        for lab0, lab16 in (("tap0", "tap16"), ("dcell0", "dcell16"), ("lsbuf0", "lsbuf16"), ("ref_r", "t16_r")):
            a0 = nxt(sig[lab0], r0 - 50e-12)
            fine.append((nxt(sig[lab16], r16 - 50e-12) - a0 - 4 * T) * 1e12)
        f0 = nxt(sig["tapf0"], r0)
        rf = nxt(sig["ref_f"], nxt(sig["ref_r"], r0 - 50e-12))
        crs = [(nxt(sig["tap4"], r0) - f0) * 1e12, (nxt(sig["t4_d"], rf - T) - rf) * 1e12]
        rep = [(nxt(sig[q], rf - T) - rf) * 1e12 for q in ("q10", "q12")]
        print(f"t {r0 * 1e9:6.2f} ns  fine " + " ".join(f"{x:+6.1f}" for x in fine)
              + "  coarse " + " ".join(f"{x:+6.0f}" for x in crs) + "  replica " + " ".join(f"{x:+6.0f}" for x in rep)
              + f"  vbn {np.interp(r0, t, v['vbn_chain']):.4f} / {np.interp(r0, t, v['vbn_dll']):.4f} / {np.interp(r0, t, v['vbn_rep']):.4f}")


def main(argv=None) -> int:
    args = (argv or sys.argv[1:])
    corner, v0 = args[0], float(args[1])
    v1 = float(args[2]) if len(args) > 2 else v0
    tstop = "40n" if v1 != v0 else "16n"
    from gen.dll.measure import netlist
    netlist()
    res = runner.run_job(runner.Job(HERE / "tb_dll_edges.spice", corner, tag=f"{v0}_{v1}",
                                    params={"v0": v0, "v1": v1, "tstep": "6n", "tstop": tstop}))
    report(res.workdir)
    return 0


if __name__ == "__main__":
    sys.exit(main())
