"""Edge pairing of the DLL chain bench (gen/dll/loop.py): tap16 is read at the edge 8 (t2 - t0) after tap0."""
import numpy as np
import pytest

from gen.dll import loop


def run(t0, tau, t16_candidates, swing=0.6):
    a, b = t16_candidates
    return {"vctl_0": 0.7, "t0_0": t0, "t2_0": t0 + 2 * tau, "t16a_0": a, "t16b_0": b, "swing16_0": swing}


@pytest.mark.parametrize("tau", [250e-12, 320e-12, 350e-12])
def test_chain_point_picks_the_tap16_edge_of_the_same_clock_edge(tau):
    t0, T = 3e-9, 1.28e-9
    true = t0 + 16 * tau
    # the two crossings after t0 + 3T: one of them is the true one, the other one period away
    cands = sorted([true, true + T if true - T < t0 + 3 * T else true - T])
    p = loop.chain_points(run(t0, tau, cands))[0]
    assert p["tau_ps"] == pytest.approx(tau * 1e12)


def test_chain_point_reports_a_stopped_chain():
    p = loop.chain_points(run(3e-9, 330e-12, (0.0, 0.0), swing=0.001))[0]
    assert p["tau_ps"] is None and p["tau2_ps"] == pytest.approx(330.0)


def test_rising_crossings_interpolate():
    t = np.linspace(0, 4e-9, 4001)
    x = np.sin(2 * np.pi * t / 1.28e-9)
    r = loop._rises(t, x)
    assert np.allclose(np.diff(r), 1.28e-9, rtol=1e-6)
