"""Edge pairing of the DLL benches (gen/dll/loop.py) for the half-rate chain: tap16 is read at its edge of
the same polarity nearest 4 (t4 - t0) after tap0, and every tap0 edge (rising and falling) is one period T."""
import numpy as np
import pytest

from gen.dll import loop

T = 1.28e-9


def run(t0, tau, t16_candidates, swing=0.6):
    a, b = t16_candidates
    return {"vctl_0": 0.7, "t0_0": t0, "t4_0": t0 + 4 * tau, "t16a_0": a, "t16b_0": b, "swing16_0": swing}


@pytest.mark.parametrize("tau", [250e-12, 320e-12, 350e-12, 450e-12])
def test_chain_point_picks_the_tap16_edge_of_the_same_clock_edge(tau):
    t0 = 3e-9
    true = t0 + 16 * tau
    # the two rising crossings after t0 + 3T (same-polarity edges are 2T apart): one is the true one
    cands = sorted([true, true + 2 * T if true - 2 * T < t0 + 3 * T else true - 2 * T])
    p = loop.chain_points(run(t0, tau, cands))[0]
    assert p["tau_ps"] == pytest.approx(tau * 1e12)


def test_chain_point_reports_a_stopped_chain():
    p = loop.chain_points(run(3e-9, 330e-12, (0.0, 0.0), swing=0.001))[0]
    assert p["tau_ps"] is None and p["tau4_ps"] == pytest.approx(330.0)


def test_rising_crossings_interpolate():
    t = np.linspace(0, 4e-9, 4001)
    x = np.sin(2 * np.pi * t / 1.28e-9)
    r = loop._rises(t, x)
    assert np.allclose(np.diff(r), 1.28e-9, rtol=1e-6)


def chain_waves(tau_of_t, t_end=60e-9, dt=2e-12):
    """Half-rate square waves (differential, +-1) at tap0, tap4 and tap16 with the delay per element
    tau_of_t(t0) taken at each tap0 edge."""
    t = np.arange(0, t_end, dt)
    edges = np.arange(1e-9, t_end, T)            # tap0 edges, alternately rising and falling
    out = []
    for k in (0, 4, 16):
        ev = [e + k * tau_of_t(e) for e in edges]
        lvl = np.full(t.shape, -1.0)
        for j, e in enumerate(ev):
            lvl[t >= e] = 1.0 if j % 2 == 0 else -1.0
        out.append(lvl)
    return t, out


@pytest.mark.parametrize("tau", [300e-12, 320e-12, 475e-12])
def test_period_taus_reads_every_edge_and_the_true_harmonic(tau):
    t, (d0, d4, d16) = chain_waves(lambda e: tau)
    per = loop.period_taus(t, d0, d4, d16, 5e-9)
    good = [x for _, x in per if np.isfinite(x)]
    # both polarities count: one entry per T up to 5.5 T before the end (tap16 still to come), all measured
    assert len(per) == pytest.approx((60e-9 - 5.5 * T - 5e-9) / T, abs=1.5)
    assert len(good) == len(per)
    assert np.allclose(good, tau * 1e12, atol=1.5)
    assert np.all(np.diff([x for x, _ in per]) > 0.9 * T)


def test_period_taus_follows_a_ramp():
    t, (d0, d4, d16) = chain_waves(lambda e: 250e-12 + 2e-3 * e)        # +2 ps per ns
    per = loop.period_taus(t, d0, d4, d16, 5e-9)
    for t0, x in per:
        if np.isfinite(x):
            assert x == pytest.approx(250 + 2 * t0 * 1e9, abs=1.5)


def test_periods_to_lock_counts_time_not_crossings(tmp_path):
    """Extra tap0 crossings before the chain is up (a rail start) must not add periods."""
    t, (d0, d4, d16) = chain_waves(lambda e: 320e-12, t_end=120e-9)
    noisy = (t > 30e-9) & (t < 40e-9)
    d0 = d0.copy()
    d0[noisy] = np.sign(np.sin(2 * np.pi * t[noisy] / 0.3e-9))       # glitches: many crossings
    cols = [t, np.full(t.shape, 0.86), np.ones(t.shape), d0 / 2, -d0 / 2, d16 / 2, -d16 / 2, d4 / 2, -d4 / 2,
            np.ones(t.shape), np.ones(t.shape)]
    data = np.column_stack([c for col in cols[1:] for c in (t, col)])       # wrdata: time, value pairs
    np.savetxt(tmp_path / "wave.txt", data)
    a = loop.analyse_lock(tmp_path)
    # tauC is right from the first clean tap0 edge after the glitches: lock at ~40 ns, 12 periods after 25 ns
    assert a["periods_to_lock"] == pytest.approx((40e-9 - loop.TRST) / T, abs=1.5)
    assert a["periods"] == int((t[-1] - loop.TRST) / T)
