"""The closed DLL loop over the clkchain16 fixture: chain sweep (short form) and lock transients (long form).

Used by gen/dll/measure.py. tb_dll_chain: tauC and the tap16 swing against a fixed vctl (where the
chain stops propagating). tb_dll_lock: the DLL from a start vctl with the reset clamp; tauC per period
from the waveforms, periods to lock, dither, static phase error and the harmonic reached.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from upstream_edges import runner

HERE = Path(__file__).resolve().parent
T_PS = 1280.0
TARGET, TOL = 320.0, 8.0
# chain sweep: first vctl, step, points per corner (around each corner's 320 ps point)
SWEEP = {"tt": (0.79, 0.03, 5), "ss_m20": (0.60, 0.03, 5), "ff_85": (1.00, 0.03, 5)}
TRST = 25e-9                       # reset (clamp) time of the lock bench
WAVES = ("vctl", "locked", "t0p", "t0n", "t16p", "t16n", "t4p", "t4n", "fine1", "fine")


def chain_jobs() -> list[runner.Job]:
    return [runner.Job(HERE / "tb_dll_chain.spice", c, params={"v0": v0, "dv": dv, "npts": n})
            for c, (v0, dv, n) in SWEEP.items()]


def chain_points(run: dict) -> list[dict]:
    """tauC from t16 - t0, the tap16 edge (same polarity edges 2T apart) picked by the tap4 estimate
    (4 tauC < 2T); None if tap16 is dead."""
    out, k = [], 0
    while f"vctl_{k}" in run:
        t0, t4, a, b = (run[f"{n}_{k}"] for n in ("t0", "t4", "t16a", "t16b"))
        tau = None
        if t0 > 0 and t4 > t0 and a > 0:
            est = t0 + 4 * (t4 - t0)
            t16 = min((x for x in (a, b) if x > 0), key=lambda x: abs(x - est))
            if abs(t16 - est) < T_PS * 1e-12:
                tau = (t16 - t0) / 16 * 1e12
        out.append({"vctl": run[f"vctl_{k}"], "tau_ps": tau, "tau4_ps": (t4 - t0) / 4 * 1e12 if t4 > t0 else None,
                    "swing16": run[f"swing16_{k}"]})
        k += 1
    return out


def lock_jobs(corners, starts: dict[str, float], tstop: float, tmax: float) -> list[runner.Job]:
    return [runner.Job(HERE / "tb_dll_lock.spice", c, tag=label,
                       params={"v0": v0, "trst": TRST, "tstop": tstop, "tmax": tmax}, timeout=7200)
            for c in corners for label, v0 in starts.items()]


def run_locks(jobs: list[runner.Job]) -> list:
    """Run the lock benches; a run that ngspice aborts is kept as a failed start (analysed up to the abort
    if it wrote waveforms), not an exception: it counts as a start that did not lock at 4T."""
    from concurrent.futures import ThreadPoolExecutor
    from types import SimpleNamespace

    def one(job):
        try:
            res = runner.run_job(job)
            return SimpleNamespace(job=job, analysis=analyse_lock(res.workdir))
        except runner.BenchError as exc:
            wd = runner.BUILD / "sim" / job.name
            try:
                a = analyse_lock(wd)
            except (OSError, ValueError, IndexError):
                a = {"t_ns": [], "tau_ps": [], "vctl_t": [], "vctl_end": float("nan"), "locked_flag_end": False,
                     "periods": 0, "periods_to_lock": None, "chain_alive_end": False}
            a["sim_error"] = str(exc).splitlines()[0].split("; log")[0][:160]
            a["periods_to_lock"] = None
            return SimpleNamespace(job=job, analysis=a)

    with ThreadPoolExecutor(max_workers=runner.workers()) as pool:
        return list(pool.map(one, jobs))


def _rises(t, x, level=0.0):
    i = np.where((x[:-1] < level) & (x[1:] >= level))[0]
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def _first_rise(t, x, level=0.7):
    r = _rises(t, x, level)
    return float(r[0]) if len(r) else None


def period_taus(t, d0, d4, d16, t_from: float) -> list[tuple[float, float]]:
    """(time of the tap0 edge, tauC ps or nan) for every tap0 edge after t_from and at least 5.5 T before the
    end of the run (tap16 comes 16 tauC = 4T later at lock), rising and falling: with
    the half-rate clock each edge is one clock period T. tap16's edge of the same polarity (2T apart) is
    the one nearest t0 + 4 (t4 - t0), t4 the next tap4 edge of that polarity (4 tauC < 2T)."""
    out, t_to = [], t[-1] - 5.5 * T_PS * 1e-12
    for sign in (1, -1):
        r0, r4, r16 = (_rises(t, sign * d) for d in (d0, d4, d16))
        for t0 in r0[(r0 > t_from) & (r0 < t_to)]:
            tau = math.nan
            j4 = np.searchsorted(r4, t0)
            if j4 < len(r4) and r4[j4] - t0 < 2 * T_PS * 1e-12 and len(r16):
                est = t0 + 4 * (r4[j4] - t0)
                t16 = r16[np.argmin(np.abs(r16 - est))]
                if abs(t16 - est) < T_PS * 1e-12:
                    tau = (t16 - t0) / 16 * 1e12
            out.append((float(t0), tau))
    return sorted(out)


def analyse_lock(workdir: Path, last: int = 40) -> dict:
    a = np.loadtxt(workdir / "wave.txt")
    t = a[:, 0]
    w = {n: a[:, 2 * i + 1] for i, n in enumerate(WAVES)}
    d = {n: w[f"{n}p"] - w[f"{n}n"] for n in ("t0", "t4", "t16")}
    per = [(t0 * 1e9, tau, float(np.interp(t0, t, w["vctl"])))
           for t0, tau in period_taus(t, d["t0"], d["t4"], d["t16"], TRST)]
    taus = np.array([p[1] for p in per])
    ok = np.abs(taus - TARGET) <= TOL
    j_lock = next((j for j in range(len(ok)) if ok[j:].all()), None) if len(ok) > last else None
    # clock periods by time, not by counting tap0 crossings: after a rail start the chain's first edges are
    # missing (bias not yet up) or doubled (small swing), which would miscount the periods before the lock
    n_lock = None if j_lock is None else int(math.ceil((per[j_lock][0] * 1e-9 - TRST) / (T_PS * 1e-12) - 1e-9))
    tail = taus[-last:]
    r16 = _rises(t, d["t16"])
    fine1, fine = _first_rise(t, w["fine1"]), _first_rise(t, w["fine"])
    res = {"t_ns": [p[0] for p in per], "tau_ps": [None if math.isnan(x) else x for x in taus],
           "vctl_t": [p[2] for p in per], "vctl_end": float(w["vctl"][-1]),
           "locked_flag_end": float(w["locked"][-1]) > 0.7, "periods": int((t[-1] - TRST) / (T_PS * 1e-12)),
           "periods_to_lock": n_lock,
           "chain_alive_end": bool(len(r16) and r16[-1] > t[-1] - 2.5 * T_PS * 1e-12),
           "medium_from_ns": None if fine1 is None else fine1 * 1e9, "fine_from_ns": None if fine is None else fine * 1e9}
    if np.isfinite(tail).all() and len(tail) == last:
        res.update(tau_mean=float(tail.mean()), dither_pp=float(tail.max() - tail.min()),
                   phase_error_ps=float(16 * tail.mean() - 4 * T_PS), harmonic=int(round(16 * tail.mean() / T_PS)))
    return res


def plot_chain(chain: dict, path: Path) -> None:
    import matplotlib.pyplot as plt
    from upstream_edges.plots import save_figure

    f, axs = plt.subplots(1, 2, figsize=(9, 3.6))
    for c, pts in chain.items():
        v = [p["vctl"] for p in pts]
        l, = axs[0].plot(v, [p["tau_ps"] if p["tau_ps"] is not None else np.nan for p in pts], "-o", ms=3, label=c)
        axs[1].plot(v, [p["swing16"] for p in pts], "-o", ms=3, color=l.get_color(), label=c)
    axs[0].axhline(TARGET, color="k", ls=":")
    axs[0].set_ylabel("tauC from t16 - t0 (ps)")
    axs[1].set_ylabel("tap16 differential swing (V, peak)")
    for ax in axs:
        ax.set_xlabel("vctl (V)"); ax.grid(alpha=0.3); ax.legend(fontsize=7)
    save_figure(f, path)


def plot_lock(locks: dict, path: Path) -> None:
    """vctl and tauC against time, one column per corner (every start point of that corner)."""
    import matplotlib.pyplot as plt
    from upstream_edges.plots import save_figure

    corners = list(dict.fromkeys(k.split(" ", 1)[0] for k in locks))
    f, axs = plt.subplots(2, len(corners), figsize=(4.2 * len(corners) + 1, 6), sharex=True, squeeze=False)
    for j, c in enumerate(corners):
        for name, r in locks.items():
            if name.split(" ", 1)[0] != c:
                continue
            l, = axs[0][j].plot(r["t_ns"], r["vctl_t"], label=name.split(" ", 1)[1])
            axs[1][j].plot(r["t_ns"], [np.nan if x is None else x for x in r["tau_ps"]], color=l.get_color(), lw=0.8)
            for key, ls in (("medium_from_ns", "--"), ("fine_from_ns", ":")):
                if r.get(key):
                    axs[1][j].axvline(r[key], color=l.get_color(), ls=ls, lw=0.8)
        axs[1][j].axhspan(TARGET - TOL, TARGET + TOL, color="g", alpha=0.15)
        axs[0][j].set_title(c)
        axs[1][j].set_ylim(100, 500)
        axs[1][j].set_xlabel(f"time (ns), reset ends at {TRST * 1e9:.0f} ns")
        axs[0][j].legend(fontsize=6)
    axs[0][0].set_ylabel("vctl (V)")
    axs[1][0].set_ylabel("tauC per period T (ps); -- medium, : fine from")
    for ax in axs.flat:
        ax.grid(alpha=0.3)
    save_figure(f, path)
