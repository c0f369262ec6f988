"""Behavioural model of the bang-bang DLL that sets the clock-chain bias.

One phase decision per clock period. The detector compares the rising edge
at a chain tap with the reference edge and sees only the phase error wrapped
into one period, so a line of delay D locks wherever D = kT. Across all 16
stages the target is 16 tauC = 4T; 3T and 5T are only 25 % away (the harmonic
hazard). The start-up used here:

1. reset: the control voltage is pulled to the fast end of the delay range,
   whatever its initial value (a reset transistor in the design);
2. coarse: the detector compares tap 2 with the reference's FALLING edge
   (2 tauC against T/2) with a large pump current. From the fast end, where
   2 tauC < T/2 at every corner, the first and only lock it can reach is
   2 tauC = T/2 (k = 0): it needs no lower bound on the fast end, only a 50 %
   input duty cycle (a duty error d moves the coarse lock by d x T/2). A
   coarse detector on tap 4 against T would need 4 tauC_fast in (T/2, T),
   which one fixed fast-end clamp cannot give at every corner;
3. fine: the detector moves to tap 16 with a small pump current; the phase
   error starts well inside +-T/2 of 4T, so it can never slip to 3T or 5T.

Delay against control voltage comes from a table (volts, ps per element),
monotonic rising (a higher control voltage gives a longer delay) — the
measured curve of the delay cell per corner goes in here.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


@dataclass
class DelayCurve:
    vctl: list[float]          # V, increasing
    tau_ps: list[float]        # ps per clock element at each vctl, increasing

    def __post_init__(self):
        if np.any(np.diff(self.vctl) <= 0) or np.any(np.diff(self.tau_ps) <= 0):
            raise ValueError("delay curve must rise with the control voltage")

    def __call__(self, v: float) -> float:
        return float(np.interp(v, self.vctl, self.tau_ps))

    @property
    def v_min(self) -> float:
        return self.vctl[0]

    @property
    def v_max(self) -> float:
        return self.vctl[-1]


@dataclass
class LoopSettings:
    T_ps: float = 1280.0
    step_coarse_v: float = 8e-3     # control step per decision, coarse pump
    step_fine_v: float = 0.8e-3     # control step per decision, fine pump
    dead_zone_ps: float = 10.0      # detector window that reads as "together"
    coarse_hold: int = 4            # coarse ends after this many alternating decisions
    coarse_taps: int = 2            # coarse detector tap ...
    coarse_ref_ps: float = 640.0    # ... against the reference edge at this offset (T/2: falling edge)
    use_coarse: bool = True         # False: fine loop on tap 16 only (shows the hazard)
    reset_to_fast_end: bool = True
    latency: int = 0                # periods before a vctl change reaches the delay (replica-bias lag)


@dataclass
class LockTrace:
    vctl: list[float] = field(default_factory=list)
    tau_ps: list[float] = field(default_factory=list)
    phase: list[str] = field(default_factory=list)

    def harmonic(self, T_ps: float, taps: int = 16) -> int:
        """k of the lock D = kT at the end of the run."""
        return int(round(taps * self.tau_ps[-1] / T_ps))

    def periods_to_lock(self, target_ps: float, tol_ps: float) -> int | None:
        """First period after which the average delay stays inside target +- tol."""
        inside = np.abs(np.array(self.tau_ps) - target_ps) <= tol_ps
        for j in range(len(inside)):
            if inside[j:].all():
                return j
        return None

    def dither_pp(self, last: int = 50) -> float:
        tail = self.tau_ps[-last:]
        return max(tail) - min(tail)


def wrapped_error(delay_ps: float, T_ps: float) -> float:
    """Phase of the tap edge against the nearest reference edge, in (-T/2, T/2]."""
    e = (delay_ps + T_ps / 2) % T_ps - T_ps / 2
    return T_ps / 2 if e == -T_ps / 2 else e


def simulate(curve: DelayCurve, v0: float, periods: int = 200, s: LoopSettings = LoopSettings()) -> LockTrace:
    v = curve.v_min if s.reset_to_fast_end else v0
    trace = LockTrace()
    phase = "coarse" if s.use_coarse else "fine"
    alternations, last = 0, 0
    seen = [v] * (s.latency + 1)          # the delay follows vctl `latency` periods late
    for _ in range(periods):
        tau = curve(seen[0])
        if phase == "coarse":
            err = wrapped_error(s.coarse_taps * tau - s.coarse_ref_ps, s.T_ps)
        else:
            err = wrapped_error(16 * tau, s.T_ps)
        decision = 0 if abs(err) <= s.dead_zone_ps / 2 else (1 if err < 0 else -1)   # early edge: add delay
        step = s.step_coarse_v if phase == "coarse" else s.step_fine_v
        v = min(max(v + decision * step, curve.v_min), curve.v_max)
        if phase == "coarse":
            alternations += decision != 0 and decision == -last
            last = decision or last
            if alternations >= s.coarse_hold or decision == 0:
                phase = "fine"
        seen = seen[1:] + [v]
        trace.vctl.append(v)
        trace.tau_ps.append(curve(seen[0]))
        trace.phase.append(phase)
    return trace
