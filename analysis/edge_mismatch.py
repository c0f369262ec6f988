"""Edge error from delay-cell mismatch, by the event model (hand analysis, sec. 4).

    python -m analysis.edge_mismatch [--runs 40] [--seed 1]

Random per-stage delays: a clock element is two cells, a data element 2.5 cell
delays (XOR about 1.5 cells plus one cell); the DLL locks the 16-element clock
sum; the model at nominal tauC, tauX is the reference; one fixed latency is
removed. Prints, per cell sigma, the mean and the worst of each run's largest
edge error.
"""
from __future__ import annotations

import argparse

import numpy as np

from upstream_edges import event_model as em
from upstream_edges.patterns import load_pattern
from upstream_edges.spec import ROOT


def largest_errors(sigma_cell: float, runs: int, seed: int, pattern: str) -> list[float]:
    return largest_errors_elements(sigma_cell * np.sqrt(2), sigma_cell * np.sqrt(2.5), runs, seed, pattern)


def largest_errors_elements(sigma_c: float, sigma_x: float, runs: int, seed: int, pattern: str,
                            sigma_ff: float = 0.0) -> list[float]:
    """Each run's largest edge error (ps) with per-stage random clock element (sigma_c), data element (sigma_x)
    and toggle flip-flop delay (sigma_ff) sigmas, e.g. as measured by gen.stage.measure."""
    regs = em.registers_from_pattern(load_pattern(ROOT / "tests/cases" / pattern))
    rng = np.random.default_rng(seed)
    out = []
    for _ in range(runs):
        tc = 320 + rng.normal(0, sigma_c, 16)
        tc += 320 - tc.mean()                         # the DLL holds 16 tauC = 4T
        tx = 400 + rng.normal(0, sigma_x, 16)
        tff = list(rng.normal(0, sigma_ff, 16)) if sigma_ff else 0.0
        res = em.simulate(regs, list(tc), list(tx), T=1280, periods=16, t_ff=tff)
        out.append(max(abs(e[2]) for e in em.edge_errors(res)))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--pattern", default="random_1.pat")
    args = ap.parse_args(argv)
    for sigma in (9.1, 6.4, 2.4):
        e = largest_errors(sigma, args.runs, args.seed, args.pattern)
        print(f"sigma per cell {sigma:4.1f} ps: largest edge error mean {np.mean(e):5.1f} ps, "
              f"worst run {np.max(e):5.1f} ps ({args.runs} runs, seed {args.seed})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
