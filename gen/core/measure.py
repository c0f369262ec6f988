"""The 16-stage generator core against the event model: edges, swing, pulse width, current, Monte Carlo.

    python -m gen.core.measure [--long] [--pattern FILE ...] [--corners tt,ss_m20,ff_85] [--periods N] [--mc N]
                               [--chain]

1. Every pattern file is read first (upstream_edges.patterns): a bad file stops the driver with the
   loader's one-line error (exit 2) before anything is netlisted or simulated.
2. Netlists gen/core/core.sch (hierarchy: gen/stage, preg, jcount and the gen cells).
3. Operating point per corner (operating_points): the cells' vctl (tauC = 320 ps), trim code, tauX and t_ff
   from gen.stage.measure (build/results/tau_corners.json; the bench source plays the DLL). --long (or
   --chain) also runs tb_core_chain (the half-rate clock path alone: every tap's events, duty, swing and delay
   per element, ck/ckb against tap0; analyse_chain) and tb_core_reg (registers and pointer alone: pointer
   clock -> column delay, word-by-word readback; reg_check).
4. tb_core_edges per (pattern, corner): load through load_data/load_we, reset the pointer, gen_en, then
   the output edges (differential zero crossings of out_p - out_n) of the compared pulses are matched to
   the event model (registers_from_pattern, skew_arrangement, T = 1280 ps, tauC measured tap0 -> tap16 in
   the run): the model's pulse numbering offset (the pointer's start word) and one fixed latency are found
   by the best match; every edge's error is printed. Every stage's TFF toggles are held against the model's
   samples, and the data at every TFF input (t<i>) is read at every clock event (stage i's tap events + stage
   1's tap -> TFF sampling lag) against the model's sample bits, with its measured setup / hold (sample_check);
   ck/ckb phases and the column's margin to its readers (clock_phases, column_margins).
Short form (CI): wide_walk at tt, 4 compared periods (~260 s on one slot).
--long: every pattern at tt, ss_m20, ff_85 over 16 periods, all_toggle (current), width_sweep, 40-run MC.
Rows: gen.model_edges, gen.edge_error, gen.step_error, gen.pulse_swing (pulse_train_640ps),
gen.min_pulse_width (width_sweep, --long), gen.core_current (all_toggle, --long),
gen.edge_error_mc (tb_core_edges_mc, tt_mm, --mc N, 40 with --long).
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
from upstream_edges.event_model import load_corner_taus, registers_from_pattern, simulate, skew_arrangement
from upstream_edges.patterns import PatternError, load_pattern, narrowest_pulse

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_m20", "ff_85"]
T_PS = 1280.0
N = 16
FIRST_PULSE = 8           # load ends at 4.1 ns (3.2 T); the deepest skew chain (4 flops) then holds loaded data by pulse 8
TSTEP_PS = 10.0           # tran step (ngspice's largest step)
MIN_PULSE_SLOTS = 8       # gen.min_pulse_width limit: edge rows apply to patterns at least this wide
SHORT_PATTERNS = ("wide_walk",)   # short form (CI): every stage, the pointer and the skew flops, at tt
SHORT_PERIODS = 4
MC_PATTERN = "pulse_train_640ps"
REG_PATTERN = "wide_walk"   # tb_core_reg: every register word holds a 1 in some stage
NOMINAL_LATENCY_PS = 800.0  # ck_in -> tap0 (~0.33 ns) + output stage (~0.5 ns): used when no edge matched
TRIM_BITS = 3             # gen/stage data trim tr0..tr2
TAU_CELLS = runner.BUILD / "results" / "tau_corners.json"
SKEW_FLOPS = sorted(skew_arrangement(), key=lambda f: (f.stage, f.layer))
PROBE_COLS = [f"q{i}" for i in range(1, 17)] + [f"t{i}" for i in range(1, 17)] + ["ck", "ckb", "col1", "clk1", "clk1b"] + \
    [f"tap{k}_{s}" for k in range(17) for s in "pn"] + [f"s{f.stage}_{f.layer}" for f in SKEW_FLOPS]
WAVE_COLS = ["out_p", "out_n", "tap0_p", "tap0_n", "tap16_p", "tap16_n", "ck_in", "i_a", "i_c", "i_d", "i_o"]
BLOCKS = {"i_a": "16 stages (clock and data elements, l2f, TFF, XOR), input element, bias (vdda)",
          "i_c": "ck/ckb converters and the 16 mirrored dummy l2f (vddc)",
          "i_d": "registers, pointer, skew flops, enable gates, load buffers (vddd)", "i_o": "output stage (vddo)"}


# ---------------------------------------------------------------- operating point per corner
def trim_params(code: int) -> dict:
    return {f"trim{k}": (code >> k) & 1 for k in range(TRIM_BITS)}


def operating_points(corners: list[str]) -> dict:
    """Per corner the cells' operating point and the model's delays, from gen.stage.measure's
    tau_corners.json: vctl (tauC = 320 ps in the stage bench, whose taps carry the next element and the l2f
    as the core's do; the bench source plays the DLL), the data trim code, tauC, tauX and t_ff (tap -> TFF q)
    of the same gen/stage cell the core instantiates. The model's tauC is replaced by the one each core run
    measures (tap0 -> tap16) when the chain runs."""
    if not TAU_CELLS.exists():
        raise runner.BenchError(f"{TAU_CELLS} missing: run python -m gen.stage.measure first")
    return {c: load_corner_taus(TAU_CELLS, c) for c in corners}


def duty(t: np.ndarray, y: np.ndarray, t_from: float) -> dict:
    """Rising/falling zero crossings of y after t_from: period (ps), high time (ps), high - period/2 (ps: the
    spacing error between successive events of a half-rate clock, 0 = 50 %)."""
    tc, d = crossings(t, y)
    keep = tc > t_from
    tc, d = tc[keep], d[keep]
    rise, fall = tc[d > 0], tc[d < 0]
    if len(rise) < 3 or len(fall) < 3:
        return {"events": int(len(tc)), "period_ps": float("nan"), "high_ps": float("nan"), "skew_ps": float("nan"),
                "rise": rise, "fall": fall}
    period = float(np.mean(np.diff(rise)))
    highs = [f - r for r in rise for f in fall[fall > r][:1]]
    high = float(np.mean(highs))
    return {"events": int(len(tc)), "period_ps": period, "high_ps": high, "skew_ps": high - period / 2,
            "rise": rise, "fall": fall}


def element_delay(a: dict, b: dict, elements: int = 16) -> dict:
    """Delay per element from tap a to tap b `elements` elements later, rising and falling events separately
    (b's event of the same direction nearest a's + elements * tauC, tauC ~ T/4)."""
    out = {}
    lag = elements * T_PS / 4
    for kind in ("rise", "fall"):
        d = [float(b[kind][np.argmin(np.abs(b[kind] - x - lag))] - x) for x in a[kind] if len(b[kind])]
        d = [x for x in d if abs(x - lag) < T_PS / 2]
        out[kind] = float(np.mean(d)) / elements if d else float("nan")
    return out


CHAIN_COLS = ["ck_in"] + [f"tap{k}_{s}" for k in range(N + 1) for s in "pn"] + ["ck", "ckb", "clk1", "clk1b"]
CHAIN_SETTLE_PS = 9500.0


def analyse_chain(w: dict, vdd: float = 1.4) -> dict:
    """Every tap's events after the settling time: high - T (ps), swing (V, tap_p peak to peak), delay per
    element for rising and falling events; ck/ckb and stage 1's TFF clocks (clk1, clk1b) rising edges against
    tap0's events."""
    late = w["t"] > CHAIN_SETTLE_PS
    taps = [duty(w["t"], w[f"tap{k}_p"] - w[f"tap{k}_n"], CHAIN_SETTLE_PS) for k in range(N + 1)]
    out = {"skew_ps": [x["skew_ps"] for x in taps], "events": [x["events"] for x in taps],
           "swing_v": [float(np.ptp(w[f"tap{k}_p"][late])) for k in range(N + 1)]}
    out["tau_rise_ps"] = [element_delay(taps[k - 1], taps[k], 1)["rise"] for k in range(1, N + 1)]
    out["tau_fall_ps"] = [element_delay(taps[k - 1], taps[k], 1)["fall"] for k in range(1, N + 1)]
    total = element_delay(taps[0], taps[N], N)
    out["tauC_rise_ps"], out["tauC_fall_ps"] = total["rise"], total["fall"]
    rise0 = set(taps[0]["rise"].tolist())
    ev0 = np.sort(np.concatenate([taps[0]["rise"], taps[0]["fall"]]))
    for name in ("ck", "ckb", "clk1", "clk1b"):
        tc, d = crossings(w["t"], w[name], vdd / 2)
        r = tc[(d > 0) & (tc > CHAIN_SETTLE_PS + T_PS)]
        # lag behind the latest tap0 event, per direction of that event
        lag = {"rise": [], "fall": []}
        for x in r:
            k = int(np.searchsorted(ev0, x)) - 1
            if k >= 0:
                lag["rise" if float(ev0[k]) in rise0 else "fall"].append(float(x - ev0[k]))
        out[f"{name}_after_tap0_ps"] = {k: (float(np.mean(v)) if v else float("nan")) for k, v in lag.items()}
        out[f"{name}_rises"] = int(len(r))
    return out


def run_or_reuse(jobs: list, reuse: bool) -> list:
    """Run the jobs, or (reuse) take their finished folders in build/sim as they are."""
    if not reuse:
        return runner.run_jobs(jobs)
    return [runner.Result(j, [{}] * max(j.mc_runs, 1), runner.BUILD / "sim" / j.name) for j in jobs]


def chain_check(corners: list[str], tau: dict, reuse: bool = False) -> dict:
    """tb_core_chain at each corner's vctl: the half-rate clock path alone (analyse_chain)."""
    jobs = [runner.Job(HERE / "tb_core_chain.spice", c, params={
        "vctl": round(tau[c]["vctl_v"], 4), "tstep": 5e-12, "tstop": 30e-9, **trim_params(int(tau[c]["trim"]))})
        for c in corners]
    return {c: analyse_chain(read_wave(r.workdir / "wave1", CHAIN_COLS))
            for c, r in zip(corners, run_or_reuse(jobs, reuse))}


def print_chain(c: str, ch: dict) -> None:
    f = lambda xs, fmt: " ".join(format(x, fmt) for x in xs)
    print(f"chain {c}: tauC rising {ch['tauC_rise_ps']:.1f} / falling {ch['tauC_fall_ps']:.1f} ps (tap0 -> tap16 / 16)")
    print(f"chain {c}: high - T per tap 0..16 (ps): {f(ch['skew_ps'], '+.1f')}")
    print(f"chain {c}: swing per tap 0..16 (V): {f(ch['swing_v'], '.3f')}")
    print(f"chain {c}: delay per element 1..16, rising (ps): {f(ch['tau_rise_ps'], '.1f')}")
    print(f"chain {c}: delay per element 1..16, falling (ps): {f(ch['tau_fall_ps'], '.1f')}")
    for name in ("ck", "ckb", "clk1", "clk1b"):
        a = ch[f"{name}_after_tap0_ps"]
        print(f"chain {c}: {name} rises {ch[name + '_rises']}, after tap0's rising / falling event "
              f"{a['rise']:.1f} / {a['fall']:.1f} ps")


REG_COLS = ["pck"] + [f"col{i}" for i in range(1, N + 1)] + ["q0", "sel0", "selb0"]


COLUMN_MARGIN_MIN_PS = 100.0   # as the stage.setup_margin / stage.hold_margin rows


def COLUMN_READERS(ckb: float, ck: float) -> dict:
    """What reads the pattern columns, at which phase: only the register output flops, on ckb."""
    return {"register output flops (ckb)": ckb}


def column_margins(col_change: tuple, readers: dict, T: float = T_PS) -> dict:
    """How far the pattern columns' change stays from every instant at which something reads them. All times in ps,
    modulo T, against stage 1's TFF clock: col_change = (earliest, latest) column change (pointer clock phase +
    its clock -> column delay, over the corners' columns); readers = {name: instant} (stages 1 and 2 read the
    column directly at 0 and T/4; the first opposite-phase skew flops at the ckb phase; the in-phase flops of
    stages 3 and 4 at the ck phase). A reader takes a definite word only if no column changes near its instant:
    the margin is the distance from the instant to the nearest change (negative: a change falls inside the
    change range itself, so which word it takes depends on the column)."""
    lo, hi = col_change
    out = {}
    for name, at in readers.items():
        a = (at - lo) % T                       # instant after the earliest change
        span = hi - lo
        out[name] = -min(a, span - a) if a <= span else min(a - span, T - a)
    return out


def reg_jobs(corners: list[str], pattern) -> list:
    regs = registers_from_pattern(pattern)
    params = {f"b{m}_{k}": regs[N - 1 - m][k] for m in range(N) for k in range(16)}
    params.update(trim_params(0), tstop=(FIRST_PULSE + 12) * T_PS * 1e-12)
    return [runner.Job(HERE / "tb_core_reg.spice", c, params=params) for c in corners]


def reg_check(result, pattern) -> dict:
    """tb_core_reg: the registers and pointer alone on an ideal pointer clock pck: pck -> column delay (each
    column change after the latest pck rise; min and max over all 16 columns), and the words each column holds
    20 ps before each pck rise and at the middle of the period, against the registers loaded from the pattern
    (col = not bit): the rotations that fit every column (empty: some column read a wrong word)."""
    regs = registers_from_pattern(pattern)
    w = read_wave(result.workdir / "wave1", REG_COLS)
    ck, d = crossings(w["t"], w["pck"], 0.7)
    ckr = ck[(d > 0) & (ck > FIRST_PULSE * T_PS)]
    delays, read = [], {}
    for i in range(1, N + 1):
        tc, _ = crossings(w["t"], w[f"col{i}"], 0.7)
        delays += [float(x - ckr[ckr < x][-1]) for x in tc if (ckr < x).any()]
        for name, at in (("before_clock", ckr[1:] - 20.0), ("mid", ckr[:-1] + T_PS / 2)):
            read.setdefault(name, {})[i] = [int(np.interp(x, w["t"], w[f"col{i}"]) < 0.7) for x in at]
    fits = {name: [s for s in range(16) if all(cols[i][k] == regs[i - 1][(k + s) % 16]
                                               for i in cols for k in range(len(cols[i])))]
            for name, cols in read.items()}
    return {"delay_min_ps": min(delays) if delays else float("nan"),
            "delay_max_ps": max(delays) if delays else float("nan"), "rotations": fits, "words": len(ckr) - 1}


def latency_ps(tau: dict) -> float:
    """Upper estimate of ck_in -> output for stage 1's edge: input element and output stage (~0.7 ns with
    margin), TFF, 16 data elements."""
    return 900.0 + tau["t_ff_ps"] + N * tau["tauX_ps"]


# ---------------------------------------------------------------- core bench and analysis
def bench_params(pattern, tau: dict, periods: int, tstep_ps: float) -> dict:
    regs = registers_from_pattern(pattern)
    p = {"vctl": tau["vctl_v"], "tstep": tstep_ps * 1e-12,
         "tstop": round(((FIRST_PULSE + periods - 1) * T_PS + latency_ps(tau)) * 1e-12, 12)}
    p.update(trim_params(int(tau["trim"])))
    for m in range(N):                 # load_data<m> feeds stage 16 - m; word k = register position k
        for k in range(16):
            p[f"b{m}_{k}"] = regs[N - 1 - m][k]
    return p


def read_wave(path: Path, cols: list = WAVE_COLS) -> dict:
    d = np.loadtxt(path)
    w = {"t": d[:, 0] * 1e12}
    for j, name in enumerate(cols):
        w[name] = d[:, 2 * j + 1]
    return w


def crossings(t, y, level=0.0):
    """Times (ps) where y crosses level, linear interpolation, with direction +1/-1."""
    s = np.where(y >= level, 1, -1)      # a sample exactly at the level counts as above (sign() gave 0: lost)
    k = np.nonzero(s[:-1] != s[1:])[0]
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


def match(tr: np.ndarray, pattern, tau: dict, pulses: range, tol: float = 40.0, shifts=range(N),
          t_end: float = float("inf")) -> dict:
    """Best (pointer offset, latency) between transistor edges and model edges; errors per edge.
    The model also runs 3 pulses either side of `pulses`: their edges overlap the compared ones in time
    when tauX - tauC is far from 80 ps; they are matched too but only the compared pulses' edges count
    (missed, errors); extra = transistor edges inside the compared pulses' time span left unmatched."""
    ctx = range(max(pulses.start - 3, 0), pulses.stop + 3)
    best = None
    if len(tr) == 0:
        return {"edges": [], "missed": len(model_edges(pattern, tau, pulses, 0)), "extra": 0,
                "latency": float("nan"), "shift": -1, "model": []}
    for shift in shifts:
        mod = [e for e in model_edges(pattern, tau, ctx, shift)]
        if not any(j in pulses for _, j, _ in mod):
            continue
        mt = np.array([m[0] for m in mod])
        for lat in np.arange(-1000.0, 4000.0, 5.0):
            pred = mt + lat
            keep = pred < t_end - 100.0
            k = np.clip(np.searchsorted(tr, pred[keep]), 1, len(tr) - 1) if len(tr) > 1 else np.zeros(keep.sum(), int)
            d = np.minimum(np.abs(tr[np.maximum(k - 1, 0)] - pred[keep]), np.abs(tr[k] - pred[keep]))
            hits = int(np.sum(d < tol))
            score = (hits, -float(np.sum(np.minimum(d, tol) ** 2)))
            if best is None or score > best[0]:
                best = (score, shift, lat, mod)
    _, shift, lat, mod = best
    mt = np.array([m[0] for m in mod])

    def pair(lat):
        out, taken = [], set()
        for m_t, (t0, j, i) in sorted(zip(mt, mod)):
            if m_t + lat >= t_end - 100.0:
                continue
            k = int(np.argmin(np.abs(tr - (m_t + lat))))
            if abs(tr[k] - (m_t + lat)) < tol and k not in taken:
                out.append((k, m_t, j, i))
                taken.add(k)
        return out
    pairs = pair(lat)
    main = [p for p in pairs if p[2] in pulses]
    # refine on the compared edges; none matched: count the model's edges at the nominal latency
    lat = float(np.median([tr[k] - m_t for k, m_t, _, _ in main])) if main else NOMINAL_LATENCY_PS
    pairs = pair(lat)
    main = [p for p in pairs if p[2] in pulses]
    mine = [(m_t, j, i) for m_t, (_, j, i) in zip(mt, mod) if j in pulses]
    lo, hi = min(m for m, _, _ in mine) + lat - T_PS / 32, max(m for m, _, _ in mine) + lat + T_PS / 32
    window = np.nonzero((tr > lo) & (tr < min(hi, t_end)))[0]
    used = {k for k, *_ in pairs}
    edges = [{"pulse": j, "stage": i, "slot": N - i, "t_ps": float(tr[k]), "model_ps": float(m_t + lat),
              "error_ps": float(tr[k] - m_t - lat)} for k, m_t, j, i in main]
    expected = [m for m in mine if m[0] + lat < t_end - 100.0]
    return {"edges": edges, "missed": len(expected) - len(main), "extra": len(set(window.tolist()) - used),
            "latency": lat, "shift": shift, "model": [(float(m + lat), j, i) for m, j, i in sorted(mine)]}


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


def tff_check(probe: dict, w: dict, pattern, tau: dict, pulses: range) -> dict:
    """Per stage: the pulses whose TFF toggled (q crossing vdd/2) against the pulses whose model sample is 1,
    for the pointer offset (model pulse = hardware pulse + shift) that agrees best. A toggle belongs to the
    latest clock event of the stage's input tap at least (stage 1's tap -> q delay - T/2) before it, and that
    event to the pulse whose number sample_check gives it (tap0's event nearest FIRST_PULSE * T is pulse
    FIRST_PULSE). This holds the register load, the pointer, the skew flops, the enable gate and the TFFs
    against the model whatever the output stage does."""
    c0, s0 = crossings(w["t"], w["tap0_p"] - w["tap0_n"])
    c0 = c0[s0 > 0]
    d0 = float(np.median(np.mod(c0, T_PS))) if len(c0) else 0.0
    vdd = 1.4          # (the peak of q1 was used: a stage 1 that never toggles put the threshold at 0 V)
    ev, lag = stage_events(probe)
    e0 = ev[0]
    j0 = e0[np.argmin(np.abs(e0 - FIRST_PULSE * T_PS - lag))]
    got = set()
    for i in range(1, N + 1):
        tq, _ = crossings(probe["t"], probe[f"q{i}"], vdd / 2)
        e = ev[i - 1]
        for t in tq:
            before = e[e <= t - (tau["t_ff_ps"] - T_PS / 2)]
            if not len(before):
                continue
            j = FIRST_PULSE + int(round((before[-1] - j0 - (i - 1) * tau["tauC_ps"]) / T_PS))
            if j in pulses:
                got.add((i, j))
    res = simulate(registers_from_pattern(pattern), tau["tauC_ps"], tau["tauX_ps"], T=T_PS,
                   periods=pulses.stop + N + 1, t_ff=tau["t_ff_ps"])
    best = None
    for shift in range(N):
        want = {(smp.stage, smp.pulse - shift) for smp in res.samples if smp.bit and smp.pulse - shift in pulses}
        if best is None or len(got ^ want) < len(best[1] ^ best[2]):
            best = (shift, got, want)
    shift, got, want = best
    bad = {i: (sorted(j for s, j in got if s == i), sorted(j for s, j in want if s == i))
           for i in range(1, N + 1) if {j for s, j in got if s == i} != {j for s, j in want if s == i}}
    return {"d0_ps": d0, "shift": shift, "wrong_stages": bad, "toggles": len(got), "model_toggles": len(want)}


def stage_clock(probe: dict, vdd: float = 1.4) -> np.ndarray:
    """Stage 1's TFF sampling instants: the falling edges of its clocks (clk1, clk1b: the dual-edge TFF's ck and
    ckb; each C2MOS half's master closes when its nfet clock falls, which leads the other clock's rise)."""
    out = []
    for name in ("clk1", "clk1b"):
        tc, d = crossings(probe["t"], probe[name], vdd / 2)
        out.append(tc[d < 0])
    return np.sort(np.concatenate(out))


def stage_events(probe: dict) -> tuple[list, float]:
    """Per stage i (1..16) the clock events of its input tap i-1 (differential crossings, both directions: every
    edge of the half-rate chain is an event), and the lag of stage 1's TFF clock behind tap0's events."""
    ev = []
    for k in range(N):
        tc, _ = crossings(probe["t"], probe[f"tap{k}_p"] - probe[f"tap{k}_n"])
        ev.append(tc)
    e0 = ev[0]
    lags = []
    for c in stage_clock(probe):
        before = e0[e0 <= c + T_PS / 8]       # the converter may switch a little before the tap's zero crossing
        if len(before):
            lags.append(float(c - before[-1]))
    lags = [x for x in lags if -T_PS / 8 <= x < T_PS]
    return ev, (float(np.median(lags)) if lags else float("nan"))


def sample_check(probe: dict, pattern, tau: dict, pulses: range, vdd: float = 1.4) -> dict:
    """The data path at every clock event, whatever the TFF does: t<i> (= gen_en and the stage's bit after its
    skew flops) read at stage i's clock instants (tap i-1's events + stage 1's tap -> TFF clock lag), against the
    event model's sample bits for the pointer offset that agrees best; and the measured setup / hold of t<i>
    around each instant (time from the last t<i> change before it and to the next one after it)."""
    ev, lag = stage_events(probe)
    t = probe["t"]
    e0 = ev[0]
    j0 = e0[np.argmin(np.abs(e0 - FIRST_PULSE * T_PS - lag))]     # tap0 event nearest pulse FIRST_PULSE
    got, margins = {}, {}
    for i in range(1, N + 1):
        tx, _ = crossings(t, probe[f"t{i}"], vdd / 2)
        for j in pulses:
            nominal = j0 + (j - FIRST_PULSE) * T_PS + (i - 1) * tau["tauC_ps"]
            e = ev[i - 1]
            ts = float(e[np.argmin(np.abs(e - nominal))]) + lag
            if ts > t[-1] or abs(ts - lag - nominal) > T_PS / 4:
                continue
            got[(i, j)] = int(np.interp(ts, t, probe[f"t{i}"]) > vdd / 2)
            before, after = tx[tx < ts], tx[tx >= ts]
            margins[(i, j)] = (ts - before[-1] if len(before) else float("inf"),
                               after[0] - ts if len(after) else float("inf"))
    res = simulate(registers_from_pattern(pattern), tau["tauC_ps"], tau["tauX_ps"], T=T_PS,
                   periods=pulses.stop + N + 1, t_ff=tau["t_ff_ps"])
    bits = {(smp.stage, smp.pulse): smp.bit for smp in res.samples}
    best = None
    for shift in range(N):
        wrong = sorted(k for k, b in got.items() if bits.get((k[0], k[1] + shift)) != b)
        if best is None or len(wrong) < len(best[1]):
            best = (shift, wrong)
    shift, wrong = best
    per_stage = {i: (min((margins[k][0] for k in margins if k[0] == i), default=float("nan")),
                     min((margins[k][1] for k in margins if k[0] == i), default=float("nan"))) for i in range(1, N + 1)}
    return {"lag_ps": lag, "shift": shift, "samples": len(got), "wrong": wrong, "margins": per_stage}


def clock_phases(probe: dict, vdd: float = 1.4) -> dict:
    """ckb and ck rising edges and column 1's changes (after the latest ck rise: the pointer's clock), against
    stage 1's TFF clock (stage_clock; modulo T), and column_margins of the column's readers (COLUMN_READERS)."""
    t = probe["t"]
    rise = {}
    for name in ("ck", "ckb"):
        tc, d = crossings(t, probe[name], vdd / 2)
        rise[name] = tc[(d > 0) & (tc > FIRST_PULSE * T_PS / 2)]
    ref = stage_clock(probe, vdd)
    ref = ref[ref > FIRST_PULSE * T_PS / 2]
    if len(ref) == 0:
        return {}

    def phase(ts):
        return float(np.median([(x - ref[ref <= x][-1]) % T_PS for x in ts if (ref <= x).any()]))

    x, y = phase(rise["ckb"]), phase(rise["ck"])
    tc, _ = crossings(t, probe["col1"], vdd / 2)
    ck = rise["ck"]
    lags = [float(c - ck[ck < c][-1]) for c in tc if (ck < c).any()]
    out = {"ckb_ps": x, "ck_ps": y, "col_lag_ps": (min(lags), max(lags)) if lags else None}
    if lags:
        out["margins"] = column_margins((y + min(lags), y + max(lags)), COLUMN_READERS(x, y))
    return out


def analyse(w: dict, pattern, tau: dict, periods: int, vdd: float, first: int = FIRST_PULSE,
            probe: dict | None = None) -> dict:
    """Edges of pulses first .. first + periods - 1 against the model; swing, current, tauC in the core.
    The model's tauC is the one measured in this run (tap0 -> tap16 over the compared pulses: what the DLL
    holds at 320 ps); tauX and t_ff come from the cell benches (operating_points)."""
    pulses = range(first, first + periods)
    t_lo, t_hi = first * T_PS, (first + periods) * T_PS
    # tauC seen in the core: tap16 - tap0 over the compared pulses / 16 (tap16 edge nearest tap0 + 4T)
    c0, d0 = crossings(w["t"], w["tap0_p"] - w["tap0_n"])
    c16, d16 = crossings(w["t"], w["tap16_p"] - w["tap16_n"])
    c0, c16 = c0[d0 > 0], c16[d16 > 0]
    c0 = c0[(c0 > t_lo) & (c0 < t_hi)]
    delays = [float(c16[np.argmin(np.abs(c16 - a - 4 * T_PS))] - a) for a in c0] if len(c16) else []
    tauc_core = statistics.fmean(delays) / 16 if delays else float("nan")
    # the stage bench's vctl gives 325-345 ps per element in the half-rate core (gen/core datasheet): the model
    # takes the core's own tauC (what the DLL would hold at 320 ps) whenever the chain reaches tap16
    tau = dict(tau, tauC_ps=tauc_core if 280 < tauc_core < 380 else tau["tauC_ps"])
    tr, _ = crossings(w["t"], w["out_p"] - w["out_n"])
    tff = tff_check(probe, w, pattern, tau, pulses) if probe is not None else None
    smp = sample_check(probe, pattern, tau, pulses, vdd) if probe is not None else None
    phases = clock_phases(probe, vdd) if probe is not None else None
    m = match(tr, pattern, tau, pulses, t_end=float(w["t"][-1]))
    errs = [e["error_ps"] for e in m["edges"]]
    lv = pulse_levels(w, m.get("model", []), vdd)
    # supply current over the last whole periods (the compared pulses' edges run through the data chain)
    t_end = float(w["t"][-1]) - 100.0
    win = (w["t"] >= t_end - periods * T_PS) & (w["t"] <= t_end)
    currents = {k: float(-np.trapezoid(w[k][win], w["t"][win]) / (w["t"][win][-1] - w["t"][win][0]) * 1e3)
                for k in BLOCKS}
    return {"match": m, "tff": tff, "samples": smp, "phases": phases, "max_abs_error": max(map(abs, errs)) if errs else float("nan"),
            "model_edges": m["missed"] + m["extra"], "step": step_ps(m["edges"]), "levels": lv,
            "current_mA": currents, "tauC_core_ps": tauc_core, "tau_model": tau}


# ---------------------------------------------------------------- driver
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m gen.core.measure", description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true", help="every pattern and corner, 16-period loops, 40-run Monte Carlo")
    ap.add_argument("--pattern", action="append", help="pattern file(s) (default: the short or long set)")
    ap.add_argument("--corners", default=None, help="default: tt (short), tt,ss_m20,ff_85 (long)")
    ap.add_argument("--periods", type=int, default=None, help="compared periods per pattern (default: short/long)")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs (default 0 short, 40 long)")
    ap.add_argument("--reanalyse", action="store_true", help="analyse the runs already in build/sim (same options) "
                    "instead of simulating again")
    ap.add_argument("--chain", action="store_true", help="run the clock-chain and register checks (tb_core_chain, "
                    "tb_core_reg) as --long does")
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
    corners = (a.corners or (",".join(CORNERS) if a.long else "tt")).split(",")
    mc_runs = a.mc if a.mc is not None else (40 if a.long else 0)

    from gen.netlist import netlist
    netlist(HERE / "core.sch")
    tau = operating_points(corners)
    for c in corners:
        print(f"{c}: vctl {tau[c]['vctl_v']:.4f} V, trim {tau[c]['trim']}; model tauC {tau[c]['tauC_ps']:.1f} "
              f"tauX {tau[c]['tauX_ps']:.1f} t_ff {tau[c]['t_ff_ps']:.1f} ps ({TAU_CELLS.relative_to(ROOT)})")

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
        if not a.long and a.pattern is None and name not in SHORT_PATTERNS:
            continue
        periods = a.periods or (16 if a.long else SHORT_PERIODS)
        if name == "all_toggle":
            periods = min(periods, 4)                  # the loop is uniform: 4 periods give the average
        plan.append((name, pat, periods, role, w))
    chain = chain_check(corners, tau, a.reanalyse) if a.long or a.chain else {}
    for c, ch in chain.items():
        print_chain(c, ch)
    jobs, keys = [], []
    for name, pat, periods, role, w in plan:
        for c in corners:
            jobs.append(runner.Job(HERE / "tb_core_edges.spice", c, params=bench_params(
                pat, tau[c], periods, TSTEP_PS), tag=name, timeout=3600))
            keys.append((name, c, periods, role, w))
    mc_job = None
    if mc_runs:
        pat = load_pattern(CASES / f"{MC_PATTERN}.pat")
        mc_job = runner.Job(HERE / "tb_core_edges_mc.spice", "tt", mc_runs=mc_runs, seed=1, params=bench_params(
            pat, tau["tt"], 4, TSTEP_PS), timeout=4 * 3600)
    mc_jobs = runner.split_mc(mc_job, runner.workers()) if mc_job else []
    reg_pattern = load_pattern(CASES / f"{REG_PATTERN}.pat")
    rjobs = reg_jobs(corners, reg_pattern) if a.long or a.chain else []
    all_res = run_or_reuse(jobs + rjobs + mc_jobs, a.reanalyse)
    res_core, res_reg, res_mc = all_res[:len(jobs)], all_res[len(jobs):len(jobs) + len(rjobs)], all_res[len(jobs) + len(rjobs):]
    regs_ok = {}
    for c, r in zip(corners, res_reg):
        regs_ok[c] = reg_check(r, reg_pattern)
        g = regs_ok[c]
        print(f"registers {c} ({REG_PATTERN}, tb_core_reg): pointer clock -> column {g['delay_min_ps']:.0f}-"
              f"{g['delay_max_ps']:.0f} ps; every column reads its register word by word: "
              f"{'yes' if g['rotations']['mid'] else 'NO'} (mid-period), {'yes' if g['rotations']['before_clock'] else 'NO'} "
              f"(20 ps before the next pointer clock)")

    rows, per = [], {}
    vdd = 1.4
    for (name, c, periods, role, w), r in zip(keys, res_core):
        wave = read_wave(r.workdir / "wave1")
        probe = read_wave(r.workdir / "probe1", PROBE_COLS)
        an = analyse(wave, patterns[name][1], tau[c], periods, vdd, probe=probe)
        per[(name, c)] = (an, wave, role, periods, w)
        m = an["match"]
        print(f"--- {name} {c}: {len(m['edges'])} edges matched, {m['missed']} missed, {m['extra']} extra, "
              f"latency {m['latency']:.1f} ps, pointer offset {m['shift']}, tauC in core {an['tauC_core_ps']:.1f} ps")
        tf = an["tff"]
        print(f"TFF toggles {tf['toggles']} (model {tf['model_toggles']}, pointer offset {tf['shift']}); "
              f"ck_in -> tap0 {tf['d0_ps']:.0f} ps; "
              f"stages toggling otherwise than the model (stage: [hardware pulses], [model pulses]): "
              f"{tf['wrong_stages'] or 'none'}")
        sc = an["samples"]
        print(f"data at the TFF inputs (t<i> at every clock event): {sc['samples']} samples, "
              f"{len(sc['wrong'])} differ from the model (pointer offset {sc['shift']}): {sc['wrong'] or 'none'}; "
              f"tap -> TFF clock lag {sc['lag_ps']:.0f} ps")
        print("measured setup / hold of t<i> per stage (ps): " + ", ".join(
            f"{i}: {a:.0f}/{b:.0f}" for i, (a, b) in sc["margins"].items()))
        ph = an["phases"]
        if ph:
            col = (f"column 1 changes {ph['col_lag_ps'][0]:.0f}-{ph['col_lag_ps'][1]:.0f} ps after ck (pointer clock); "
                   "margins of its readers (ps): " + ", ".join(f"{k} {v:.0f}" for k, v in ph["margins"].items())
                   if ph["col_lag_ps"] else "column 1 does not change")
            print(f"after stage 1's TFF clock: ckb {ph['ckb_ps']:.0f} ps, ck {ph['ck_ps']:.0f} ps; {col}")
        for e in m["edges"]:
            print(f"edge pulse {e['pulse']} slot {e['slot']:2d} (stage {e['stage']:2d}): t {e['t_ps']:.1f} ps "
                  f"model {e['model_ps']:.1f} ps error {e['error_ps']:+.2f} ps")
    for c in corners:
        edge_cases = [(n, per[(n, c)][0]) for n, *_ in plan if (n, c) in per and "edges" in per[(n, c)][2]]
        matched = [x for x in edge_cases if x[1]["match"]["edges"]]
        # with edges missed or extra, one latency fitted to the few matched edges makes their error ~0 by
        # construction: the edge error is measured only when every model edge is matched (and >= 2 of them)
        complete = edge_cases and all(an["model_edges"] == 0 and len(an["match"]["edges"]) >= 2
                                      for _, an in edge_cases)
        if matched and not complete:
            print(f"gen.edge_error {c}: not measured ({sum(an['model_edges'] for _, an in edge_cases)} model "
                  f"edges missed or extra, {sum(len(an['match']['edges']) for _, an in matched)} matched)")
        if matched and complete:
            worst = max(matched, key=lambda x: x[1]["max_abs_error"])
            rows.append(results.measurement("gen.edge_error", c, "schematic", worst[1]["max_abs_error"],
                        f"worst over {', '.join(n for n, _ in edge_cases)} ({worst[0]}); patterns with narrowest "
                        f"pulse >= {MIN_PULSE_SLOTS} slots; model tau from {TAU_CELLS.name}"))
        if edge_cases:
            rows.append(results.measurement("gen.model_edges", c, "schematic",
                        sum(an["model_edges"] for _, an in edge_cases),
                        "; ".join(f"{n}: {an['match']['missed']} missed, {an['match']['extra']} extra"
                                  for n, an in edge_cases)))
        # the step, the pulses' swing and the narrowest full pulse are read at the model's edge times shifted by
        # the fitted latency: with edges missed or extra that latency can belong to other edges (it came out at
        # -0.6 ns), so these rows are measured only on a complete match
        for n in ("pulse_train_640ps", "width_sweep"):
            if (n, c) in per and per[(n, c)][0]["model_edges"]:
                print(f"{n} {c}: gen.step_error / gen.pulse_swing / gen.min_pulse_width not measured "
                      f"({per[(n, c)][0]['model_edges']} model edges missed or extra)")
        if ("pulse_train_640ps", c) in per and per[("pulse_train_640ps", c)][0]["match"]["edges"] \
                and per[("pulse_train_640ps", c)][0]["model_edges"] == 0:
            an = per[("pulse_train_640ps", c)][0]
            if an["step"] == an["step"]:
                rows.append(results.measurement("gen.step_error", c, "schematic", an["step"] - 80.0,
                            f"step {an['step']:.2f} ps (regression of t - pulse*T on slot); trim {tau[c]['trim']}, "
                            f"stage-bench tauX {tau[c]['tauX_ps']:.1f} ps"))
            sw = [lv["swing_pct"] for lv in an["levels"]]
            if sw:
                rows.append(results.measurement("gen.pulse_swing", c, "schematic", min(sw),
                            f"smallest of {len(sw)} 640 ps pulses, out_p swing / vdd"))
        if ("width_sweep", c) in per and per[("width_sweep", c)][0]["model_edges"] == 0:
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
    command = "python -m gen.core.measure " + " ".join(
        x if not x.startswith(str(ROOT)) else str(Path(x).relative_to(ROOT)) for x in (argv if argv is not None else sys.argv[1:]))
    datasheet.write(tau, per, plan, mc, rows, a.long, time.time() - t_start, chain, regs_ok, command.strip())
    print(f"wrote {out}; {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
