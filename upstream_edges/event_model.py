"""Behavioural (event) model of the matched-delay pattern generator.

All times are in **picoseconds** (floats).

Timing (paper eqs. 1-5)
-----------------------
Clock pulse ``j`` enters stage 1 at ``j*T``.  Clock delay element ``k``
(1-based, ``tauC[k-1]``) sits after stage ``k``, so stage ``i`` is clocked at
``t_clk(i, j) = j*T + sum(tauC[0:i-1])`` (stage 1 taps before the first
element; element N only feeds the DLL tap and never clocks a stage).  When its
T input is 1 the stage's toggle flip-flop flips ``t_ff`` later and the edge
runs through XORs ``i..N``: ``t_out = t_clk + t_ff + sum(tauX[i-1:N])``.
Nominally ``t_out = j*T + (i-1)tauC + (N-i+1)tauX``: stage N's edge leaves
first, stage 1's last, ``tauXC = tauX - tauC`` apart, and with
``T = N*tauXC`` (eq. 4) stage 1 of pulse j is followed by stage N of pulse j+1
one ``tauXC`` later (eq. 3).  Output period ``k`` is the edges of clock pulse
``k``; slot ``m`` of it comes from stage ``N - m``.

Data path and section skew (paper 2.2, Fig. 3)
----------------------------------------------
Each stage has a circulating register (16 words) that advances on the
*opposite* clock phase, at ``(n + 1/2)*T``, so register position ``n`` is
presented over ``((n-1/2)T, (n+1/2)T)``.  Stage ``i`` in section
``s = (i-1)//(N/p)`` at position ``q = (i-1) % (N/p)`` samples at
``j*T + (s + q/(N/p))*T`` (because ``(N/p)*tauC = T``).  Each opposite-phase
D flip-flop layer moves the data window by one ``T``, so ``s`` layers centre
the window for pulse ``j`` on ``(j+s)T``; positions ``q < N/(2p)`` then sample
inside it.  Later positions would sample at or past the window's end, so they
get one extra flop clocked *in phase* (at multiples of ``T``) as the last
layer, which re-times the window to ``((j+s)T, (j+s+1)T)``.  Order matters: an
in-phase flop placed before the opposite-phase layers would be re-timed back by
them.  Count for N=16, p=4: opposite ``4*(0+1+2+3) = 24``, in-phase
``2 per section * 4 = 8``, total 32 (flops are per stage; stages carry
different bits so no layer can be shared).

Derived T-flop margins (ideal clocks, ``t_dq`` = flop clock-to-Q):
``q=0``: setup T/2, hold T/2; ``q=1``: setup 3T/4, hold T/4; ``q=2`` (via the
in-phase flop): setup T/2, hold T/2; ``q=3``: setup 3T/4, hold T/4.  So the
minimum setup is ``T/2 - t_dq`` = 640 ps and the minimum hold ``T/4 + t_dq`` =
320 ps at nominal.  Without skew stage 3 samples exactly when the register
changes (hold 0) and sections 1..3 take data meant for later pulses.
Note: whole-period delays of a *circulating* register equal a rotation of
its contents, so ``registers_from_pattern(p, skew=None)`` can restore the
sequence without flops -- but stage 3 (and every q = N/(2p) stage) then
samples on the register's clock edge with zero hold.  The margins, not the
word order alone, are what the skew flops buy; the registers are always
loaded for the default arrangement.

Skew flops are modelled mechanistically: each samples its input (value just
before its clock edge) and updates its output ``t_dq`` later.  Signals carry a
*token* -- the register position they came from -- so both the bit and "which
pulse's data" are known.  Setup/hold margins are measured to token changes (a
flop or register update), which makes them independent of the data values.
Flops are clocked for a pre-roll of a few periods before pulse 0 so that no
flop still holds its unknown power-up value when it is sampled.
"""
from __future__ import annotations

import argparse
import bisect
import json
import math
import pathlib
import statistics
import sys
from dataclasses import dataclass, field

from .patterns import PatternError, load_pattern

N_DEFAULT = 16
P_DEFAULT = 4
TAU_C = 320.0  # ps
TAU_X = 400.0  # ps

OPPOSITE = "opposite"
IN_PHASE = "in"


@dataclass(frozen=True)
class SkewFlop:
    """One data-skew D flip-flop: ``layer`` 1 is nearest the register."""
    stage: int   # 1-based stage it feeds
    layer: int   # 1-based position in that stage's chain
    phase: str   # OPPOSITE (clock at (n+1/2)T) or IN_PHASE (clock at nT)


def skew_arrangement(N: int = N_DEFAULT, p: int = P_DEFAULT) -> list[SkewFlop]:
    """The paper's two-layer scheme: s opposite-phase layers for section s,
    plus one in-phase layer (last) for the second half of every section."""
    if N % p or (N // p) % 2:
        raise ValueError("need N/p stages per section, and an even number")
    sec = N // p
    flops = []
    for i in range(1, N + 1):
        s, q = divmod(i - 1, sec)
        for layer in range(1, s + 1):
            flops.append(SkewFlop(i, layer, OPPOSITE))
        if q >= sec // 2:
            flops.append(SkewFlop(i, s + 1, IN_PHASE))
    return flops


def count_flops(arrangement) -> dict:
    """Flop counts by phase, e.g. {'opposite': 24, 'in': 8, 'total': 32}."""
    arrangement = arrangement or []
    opp = sum(f.phase == OPPOSITE for f in arrangement)
    inp = sum(f.phase == IN_PHASE for f in arrangement)
    return {OPPOSITE: opp, IN_PHASE: inp, "total": opp + inp}


class _Signal:
    """Step function of tokens; ``None`` = unknown (power-up)."""

    def __init__(self, initial=None):
        self.times: list[float] = []
        self.values: list = []
        self.initial = initial

    def set(self, t: float, value) -> None:
        # Record only real changes, so margins measure token changes.
        if value != (self.values[-1] if self.values else self.initial):
            self.times.append(t)
            self.values.append(value)

    def before(self, t: float):
        """Value just before ``t`` (an update exactly at ``t`` is not seen)."""
        k = bisect.bisect_left(self.times, t)
        return self.values[k - 1] if k else self.initial

    def margins(self, t: float) -> tuple[float, float]:
        """(setup, hold): time since the last change before ``t`` and until the
        first change at or after ``t`` (inf if none)."""
        k = bisect.bisect_left(self.times, t)
        setup = t - self.times[k - 1] if k else math.inf
        hold = self.times[k] - t if k < len(self.times) else math.inf
        return setup, hold


@dataclass(frozen=True)
class Edge:
    time: float   # ps
    stage: int    # 1-based stage whose flip-flop made the edge
    pulse: int    # clock pulse index j (= output period)
    level: int    # output level after the edge


@dataclass(frozen=True)
class Sample:
    """One T flip-flop sample."""
    stage: int
    pulse: int
    time: float
    token: int | None   # register position seen (None: unknown data)
    bit: int
    setup: float
    hold: float


@dataclass
class Result:
    N: int
    T: float
    tauC: list[float]
    tauX: list[float]
    t_ff: float
    periods: int
    edges: list[Edge]
    samples: list[Sample] = field(repr=False)

    @property
    def step(self) -> float:
        """Nominal slot width T/N (= tauXC when eq. 4 holds)."""
        return self.T / self.N

    @property
    def origin(self) -> float:
        """Output time of stage N's edge for pulse 0 = slot 0 of period 0."""
        return sum(self.tauC[: self.N - 1]) + self.t_ff + self.tauX[-1]

    def grid_time(self, pulse: int, stage: int) -> float:
        """Latency-free slot grid: pulse*T + slot*T/N, slot = N - stage."""
        return pulse * self.T + (self.N - stage) * self.step

    def ideal_time(self, pulse: int, stage: int) -> float:
        """Ideal absolute output time of (pulse, stage)."""
        return self.origin + self.grid_time(pulse, stage)

    def slot_counts(self, tol: float = 1e-6) -> list[list[int]]:
        """Decode the output by *time only*: edges per slot, [period][slot].

        Raises ValueError if an edge is more than ``tol`` ps off the grid."""
        counts = [[0] * self.N for _ in range(self.periods)]
        for e in self.edges:
            x = (e.time - self.origin) / self.step
            k = round(x)
            if abs(x - k) * self.step > tol:
                raise ValueError(f"edge at {e.time} ps is off the slot grid")
            if 0 <= k < self.periods * self.N:
                counts[k // self.N][k % self.N] += 1
        return counts

    @property
    def min_setup(self) -> float:
        return min(s.setup for s in self.samples)

    @property
    def min_hold(self) -> float:
        return min(s.hold for s in self.samples)


_DEFAULT = object()  # sentinel: "the paper's two-layer arrangement"


def _per_stage(value, N, name):
    if isinstance(value, (int, float)):
        return [float(value)] * N
    value = [float(v) for v in value]
    if len(value) != N:
        raise ValueError(f"{name} needs {N} entries, got {len(value)}")
    return value


def simulate(registers, tauC=TAU_C, tauX=TAU_X, T=None, periods=16,
             t_ff=0.0, skew=_DEFAULT, t_dq=0.0, initial_level=0) -> Result:
    """Run clock pulses 0..periods-1 through the generator.

    registers: N lists of bits (stage 1 first); register position n holds
    ``registers[i-1][n % len]``.  tauC/tauX: scalar or one value per stage.
    T: defaults to N*(tauX-tauC) when both are scalars, else required.
    skew: default = ``skew_arrangement(N, p)`` with p = round(N*tauC/T);
    ``None`` = no skew flops; or any list of SkewFlop.
    t_ff: scalar or one value per stage (toggle flip-flop delay).
    """
    N = len(registers)
    tF = _per_stage(t_ff, N, "t_ff")
    scalar = isinstance(tauC, (int, float)) and isinstance(tauX, (int, float))
    tC = _per_stage(tauC, N, "tauC")
    tX = _per_stage(tauX, N, "tauX")
    if T is None:
        if not scalar:
            raise ValueError("T must be given when tauC/tauX are per stage")
        T = N * (tX[0] - tC[0])
    T = float(T)
    if skew is _DEFAULT:
        skew = skew_arrangement(N, round(N * statistics.fmean(tC) / T))
    chains = {i: sorted((f for f in (skew or []) if f.stage == i),
                        key=lambda f: f.layer) for i in range(1, N + 1)}

    t_clk = [sum(tC[: i - 1]) for i in range(1, N + 1)]
    t_xor = [sum(tX[i - 1:]) for i in range(1, N + 1)]
    depth = max((len(c) for c in chains.values()), default=0)
    j0 = -(depth + 2)                                   # pre-roll
    j1 = math.ceil(((periods - 1) * T + max(t_clk)) / T) + 2

    edges_raw, samples = [], []
    for i in range(1, N + 1):
        # Register: position n presented over ((n-1/2)T, (n+1/2)T) (+ t_dq).
        sig = _Signal(initial=j0)
        for n in range(j0, j1):
            sig.set((n + 0.5) * T + t_dq, n + 1)
        for f in chains[i]:
            out = _Signal()
            offset = 0.5 if f.phase == OPPOSITE else 0.0
            for n in range(j0, j1):
                tc = (n + offset) * T
                out.set(tc + t_dq, sig.before(tc))
            sig = out
        reg = registers[i - 1]
        for j in range(periods):
            ts = j * T + t_clk[i - 1]
            token = sig.before(ts)
            bit = reg[token % len(reg)] if token is not None else 0
            samples.append(Sample(i, j, ts, token, bit, *sig.margins(ts)))
            if bit:
                edges_raw.append((ts + tF[i - 1] + t_xor[i - 1], i, j))

    edges_raw.sort()
    level, edges = initial_level, []
    for t, i, j in edges_raw:
        level ^= 1
        edges.append(Edge(t, i, j, level))
    return Result(N, T, tC, tX, statistics.fmean(tF), periods, edges, samples)


def word_offsets(skew=_DEFAULT, N=N_DEFAULT, tauC=TAU_C, tauX=TAU_X, T=None):
    """Per stage, register position seen by pulse j minus j (the data latency
    of the sampling network), taken from the model itself."""
    res = simulate([[0]] * N, tauC, tauX, T=T, periods=1, skew=skew)
    return [s.token - s.pulse for s in sorted(res.samples, key=lambda s: s.stage)]


def registers_from_pattern(pattern, skew=_DEFAULT, **timing):
    """Per-stage register contents such that, with ``skew`` in place, pulse k
    puts pattern[k][m] on slot m via stage N-m.  Stage i's register position
    n is read by pulse n - d_i, so it must hold pattern[(n - d_i) % P][N - i]."""
    P, N = len(pattern), len(pattern[0])
    d = word_offsets(skew, N=N, **timing)
    return [[pattern[(n - d[i - 1]) % P][N - i] for n in range(P)]
            for i in range(1, N + 1)]


def edge_errors(result: Result, reference: Result | None = None,
                latency="median"):
    """Edge errors in ps as a list of (pulse, stage, error).

    Ideal time of each edge: the slot grid (``result.grid_time``) if
    ``reference`` is None, else the same (pulse, stage) edge of ``reference``
    (both runs must have the same edges).  One fixed latency is removed:
    ``"median"`` = median of (t - ideal) (best fixed latency, robust to a few
    bad edges), ``"first"`` = that of the earliest edge, or a number in ps.
    """
    if reference is None:
        ideal = {(e.pulse, e.stage): result.grid_time(e.pulse, e.stage)
                 for e in result.edges}
    else:
        ideal = {(e.pulse, e.stage): e.time for e in reference.edges}
        if set(ideal) != {(e.pulse, e.stage) for e in result.edges}:
            raise ValueError("runs produced different edge sets")
    raw = [(e.pulse, e.stage, e.time - ideal[(e.pulse, e.stage)])
           for e in result.edges]
    if not raw:
        return []
    if latency == "median":
        lat = statistics.median(r[2] for r in raw)
    elif latency == "first":
        lat = raw[0][2]
    else:
        lat = float(latency)
    return [(j, i, err - lat) for j, i, err in raw]


CORNER_KEYS = ("tauC_ps", "tauX_ps", "t_ff_ps", "vctl_v", "trim")


def load_corner_taus(path, corner) -> dict:
    """tauC, tauX, t_ff (ps), Vctl and trim of one corner from the file gen.stage.measure writes
    (build/results/tau_corners.json: {"corners": {name: {...}}, "source": ...})."""
    doc = json.loads(pathlib.Path(path).read_text())
    corners = doc.get("corners") if isinstance(doc, dict) else None
    if not isinstance(corners, dict):
        raise ValueError(f"{path}: no 'corners' table")
    if corner not in corners:
        raise ValueError(f"{path}: no corner '{corner}' (has {', '.join(sorted(corners))})")
    entry = corners[corner]
    missing = [k for k in CORNER_KEYS if k not in entry]
    if missing:
        raise ValueError(f"{path}: corner '{corner}' lacks {', '.join(missing)}")
    for k in ("tauC_ps", "tauX_ps", "t_ff_ps"):
        v = entry[k]
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise ValueError(f"{path}: corner '{corner}' {k} = {v!r} is not a delay")
    return dict(entry)


def _main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m upstream_edges.event_model",
        description="Write the model's output edge times (ps) as JSON.")
    ap.add_argument("pattern")
    ap.add_argument("--out", required=True)
    ap.add_argument("--periods", type=int, default=32)
    ap.add_argument("--tauC", type=float, default=TAU_C)
    ap.add_argument("--tauX", type=float, default=TAU_X)
    ap.add_argument("--corner-taus", metavar="PATH",
                    help="take tauC, tauX and t_ff of --corner from this file (gen.stage.measure)")
    ap.add_argument("--corner", help="corner name in --corner-taus (e.g. tt, ss_m20, ff_85)")
    ap.add_argument("--T", type=float, default=None,
                    help="clock period in ps (default N*(tauX - tauC))")
    ap.add_argument("--no-skew", action="store_true",
                    help="remove the section-skew flops (gives a wrong output)")
    a = ap.parse_args(argv)
    if (a.corner_taus is None) != (a.corner is None):
        ap.error("--corner-taus and --corner go together")
    t_ff = 0.0
    if a.corner_taus:
        try:
            ct = load_corner_taus(a.corner_taus, a.corner)
        except (OSError, ValueError) as exc:
            print(exc, file=sys.stderr)
            return 2
        a.tauC, a.tauX, t_ff = ct["tauC_ps"], ct["tauX_ps"], ct["t_ff_ps"]
    try:
        pattern = load_pattern(a.pattern)
    except PatternError as exc:
        print(exc, file=sys.stderr)
        return 2
    res = simulate(registers_from_pattern(pattern), a.tauC, a.tauX, T=a.T,
                   periods=a.periods, skew=None if a.no_skew else _DEFAULT, t_ff=t_ff)
    doc = {
        "pattern": a.pattern, "units": "ps", "N": res.N, "T": res.T,
        "tauC": a.tauC, "tauX": a.tauX, "t_ff": t_ff, "periods": a.periods,
        "corner": a.corner,
        "skew": not a.no_skew, "origin": res.origin,
        "min_setup": res.min_setup, "min_hold": res.min_hold,
        "edges": [{"t": e.time, "stage": e.stage, "pulse": e.pulse,
                   "level": e.level,
                   "ideal": res.ideal_time(e.pulse, e.stage)}
                  for e in res.edges],
    }
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1) + "\n")
    print(f"{out}: {len(res.edges)} edges over {a.periods} periods")
    return 0


if __name__ == "__main__":
    sys.exit(_main())
