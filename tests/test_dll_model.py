"""The DLL start-up excludes the 3T and 5T locks that a 16-stage bang-bang loop allows."""
import numpy as np
import pytest

from upstream_edges.dll_model import DelayCurve, LoopSettings, simulate, wrapped_error

T = 1280.0


def curve(tau_min, tau_max):
    v = np.linspace(0.0, 1.0, 41)
    return DelayCurve(list(v), list(tau_min * (tau_max / tau_min) ** v))   # ~exponential tuning


FAST, SLOW = curve(200.0, 700.0), curve(285.0, 1100.0)


def test_wrapped_error():
    assert wrapped_error(4 * T + 10, T) == pytest.approx(10)
    assert wrapped_error(3 * T - 10, T) == pytest.approx(-10)


def v_for(c, tau):
    return float(np.interp(tau, c.tau_ps, c.vctl))


@pytest.mark.parametrize("tau_start,k", [(245.0, 3), (395.0, 5)])
def test_fine_loop_alone_can_lock_on_a_harmonic(tau_start, k):
    s = LoopSettings(use_coarse=False, reset_to_fast_end=False)
    tr = simulate(FAST, v_for(FAST, tau_start), 400, s)
    assert tr.harmonic(T) == k


@pytest.mark.parametrize("c", [FAST, SLOW])
@pytest.mark.parametrize("v0", [0.0, 0.3, 0.62, 1.0])
def test_reset_and_coarse_lock_at_4T_from_any_start(c, v0):
    tr = simulate(c, v0, 200)
    assert tr.harmonic(T) == 4
    n = tr.periods_to_lock(320.0, 8.0)
    assert n is not None and n <= 200
    assert abs(np.mean(tr.tau_ps[-50:]) - 320.0) <= 8.0


def test_tap4_coarse_detector_fails_when_the_fast_end_is_too_fast():
    """Why the coarse detector is tap 2 against the falling edge: tap 4 against the rising
    edge pushes the wrong way when 4 tauC_fast < T/2, as at ff with one fixed clamp."""
    very_fast = curve(130.0, 700.0)
    tap4 = simulate(very_fast, 0.0, 200, LoopSettings(coarse_taps=4, coarse_ref_ps=0.0))
    assert tap4.harmonic(T) != 4
    tap2 = simulate(very_fast, 0.0, 200)
    assert tap2.harmonic(T) == 4 and abs(tap2.tau_ps[-1] - 320) <= 8


def test_rejects_non_monotonic_curve():
    with pytest.raises(ValueError):
        DelayCurve([0, 1, 2], [300, 200, 400])


def test_bias_latency_makes_the_coarse_lock_overshoot():
    """The replica bias lags vctl by several periods in the transistor loop: the coarse loop then ends
    past 2 tauC = T/2 by about latency x step (why the coarse pump was halved)."""
    s0 = LoopSettings(coarse_hold=1)
    s8 = LoopSettings(coarse_hold=1, latency=8)
    over = []
    for s in (s0, s8):
        tr = simulate(FAST, 0.0, 200, s)
        j = tr.phase.index("fine")
        over.append(tr.tau_ps[j + s.latency] - 320.0)
    assert over[1] > over[0] + 10
