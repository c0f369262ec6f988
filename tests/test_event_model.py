"""Event model: paper eqs. 1-5, section skew, margins, faults."""
import json
import pathlib
import subprocess
import sys

import pytest
from hypothesis import given, settings, strategies as st

from upstream_edges.event_model import (IN_PHASE, OPPOSITE, SkewFlop, count_flops,
                                        edge_errors, registers_from_pattern,
                                        simulate, skew_arrangement, word_offsets)
from upstream_edges.patterns import load_pattern, slot_toggles

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
N, TC, TX = 16, 320.0, 400.0
TXC, T = TX - TC, N * (TX - TC)
EPS = 1e-9


def load(name):
    return load_pattern(CASES / name)


def run(pattern, **kw):
    return simulate(registers_from_pattern(pattern), **kw)


def test_nominal_parameters():
    assert (TXC, T, N * TC / T) == (80.0, 1280.0, 4.0)
    assert run(load("all_toggle.pat"), periods=1).T == T   # default T = N(tauX-tauC)


def test_skew_flop_count():
    arr = skew_arrangement(16, 4)
    assert count_flops(arr) == {OPPOSITE: 24, IN_PHASE: 8, "total": 32}
    # by derivation: section s has s opposite layers per stage; 2nd half +1 in-phase
    for i in range(1, 17):
        s, q = divmod(i - 1, 4)
        mine = sorted((f for f in arr if f.stage == i), key=lambda f: f.layer)
        assert [f.phase for f in mine] == [OPPOSITE] * s + [IN_PHASE] * (q >= 2)
    assert count_flops(None)["total"] == 0


def test_all_toggle_spacing_is_tauXC():
    res = run(load("all_toggle.pat"), periods=6)
    t = [e.time for e in res.edges]
    assert len(t) == 6 * 16
    assert all(abs((b - a) - TXC) < EPS for a, b in zip(t, t[1:]))
    assert [e.level for e in res.edges] == [(k + 1) % 2 for k in range(len(t))]


def test_edge_formula_within_a_pulse():
    res = run(load("all_toggle.pat"), periods=3, t_ff=25.0)
    for e in res.edges:
        want = e.pulse * T + (e.stage - 1) * TC + 25.0 + (N - e.stage + 1) * TX
        assert abs(e.time - want) < EPS
    first = [e for e in res.edges if e.pulse == 1]
    assert first[0].stage == N and first[-1].stage == 1   # stage N out first


def boundary_gaps(res):
    """Time from stage 1 of pulse j to stage N of pulse j+1."""
    t = {(e.pulse, e.stage): e.time for e in res.edges}
    return [t[(j + 1, N)] - t[(j, 1)] for j in range(res.periods - 1)]


def test_continuity_across_pulses_eq3_eq4():
    res = run(load("all_toggle.pat"), periods=5)
    assert all(abs(g - TXC) < EPS for g in boundary_gaps(res))


@pytest.mark.parametrize("dT", [-40.0, 25.0])
def test_no_continuity_when_T_is_off(dT):
    res = run(load("all_toggle.pat"), periods=5, T=T + dT)
    # eq. 3: gap = T - (N-1) tauXC, so it is off by exactly dT
    assert all(abs(g - (TXC + dT)) < EPS for g in boundary_gaps(res))


def test_skew_reproduces_file_and_removal_breaks_it():
    pat = load("random_1.pat")
    regs = registers_from_pattern(pat)
    good = simulate(regs, periods=16)
    assert good.slot_counts() == pat
    bad = simulate(regs, periods=16, skew=None)
    assert bad.slot_counts() != pat
    # the damage is in the later sections: stages 1..2 (section 0, first half)
    # are the only ones that need no skew flop
    diff = {16 - m for k in range(16) for m in range(16)
            if bad.slot_counts()[k][m] != pat[k][m]}
    assert diff and min(diff) >= 3


def test_register_content_independent_of_skew_choice():
    pat = load("random_2.pat")
    assert word_offsets() == [0] * N                  # sampling latency: none
    assert word_offsets(None) != word_offsets()       # without skew: later words
    # same registers feed both runs; only the skew flops differ
    regs = registers_from_pattern(pat)
    assert simulate(regs, skew=skew_arrangement(16, 4)).slot_counts() == pat


@settings(max_examples=40, deadline=None)
@given(st.lists(st.lists(st.integers(0, 1), min_size=16, max_size=16),
                min_size=16, max_size=16),
       st.integers(0, 1))
def test_random_patterns_property(pat, init):
    res = run(pat, periods=32, initial_level=init)   # two loops
    counts = res.slot_counts()                       # raises if off-grid
    for e in res.edges:                              # exactly on the grid
        k = (e.time - res.origin) / TXC
        assert abs(k - round(k)) * TXC < EPS
    assert counts[:16] == pat and counts[16:] == pat
    assert len(res.edges) == 2 * sum(slot_toggles(pat))
    level = init
    for e in res.edges:
        level ^= 1
        assert e.level == level


@pytest.mark.parametrize("k", [1, 6, 13])
def test_slow_clock_element_shifts_downstream_only(k):
    delta = 30.0
    pat = load("all_toggle.pat")
    nominal = run(pat, periods=8)
    tauC = [TC] * N
    tauC[k - 1] += delta                  # element after stage k
    faulty = simulate(registers_from_pattern(pat), tauC=tauC, tauX=TX, T=T, periods=8)
    errs = edge_errors(faulty, nominal, latency=0.0)
    assert len(errs) == len(nominal.edges)
    for _, stage, err in errs:
        assert abs(err - (delta if stage > k else 0.0)) < EPS
    # against the slot grid with the best fixed latency the split is still delta
    grid = edge_errors(faulty)
    down = {round(e, 6) for _, i, e in grid if i > k}
    up = {round(e, 6) for _, i, e in grid if i <= k}
    assert len(down) == 1 and len(up) == 1 and abs(down.pop() - up.pop() - delta) < 1e-6
    if k < N:   # upstream edges now sit off the slot grid
        with pytest.raises(ValueError):
            faulty.slot_counts()


def test_edge_errors_latency_modes():
    res = run(load("random_1.pat"), periods=4)
    assert all(abs(e) < EPS for _, _, e in edge_errors(res))
    assert all(abs(e) < EPS for _, _, e in edge_errors(res, latency="first"))
    raw = edge_errors(res, latency=0.0)
    assert all(abs(e - res.origin) < EPS for _, _, e in raw)


@pytest.mark.parametrize("t_dq", [0.0, 35.0])
def test_setup_hold_margins_nominal(t_dq):
    res = run(load("random_1.pat"), periods=16, t_dq=t_dq)
    # derived: positions 0,2 of a section have setup T/2, positions 1,3 hold T/4
    assert abs(res.min_setup - (T / 2 - t_dq)) < EPS
    assert abs(res.min_hold - (T / 4 + t_dq)) < EPS
    assert all(s.token == s.pulse for s in res.samples)   # every sample right


def test_margins_data_independent():
    a = run(load("all_toggle.pat"), periods=8)
    b = run(load("single_edge.pat"), periods=8)
    assert [(s.setup, s.hold) for s in a.samples] == [(s.setup, s.hold) for s in b.samples]


def test_without_skew_samples_are_wrong():
    res = run(load("random_1.pat"), periods=16, skew=None)
    wrong = [s for s in res.samples if s.token != s.pulse]
    assert wrong and {s.stage for s in wrong} >= set(range(5, 17))
    assert res.min_hold == 0.0             # stage 3 samples on the register edge


def test_arbitrary_arrangement_in_phase_first_is_wrong():
    # an in-phase flop placed before the opposite layers is re-timed away by
    # them, so stage 16 samples the next pulse's data
    bad_arr = [f for f in skew_arrangement() if f.stage != 16]
    bad_arr += [SkewFlop(16, 1, IN_PHASE)] + [SkewFlop(16, l, OPPOSITE) for l in (2, 3, 4)]
    res = run(load("random_1.pat"), periods=8, skew=bad_arr)
    assert any(s.token != s.pulse for s in res.samples if s.stage == 16)


def test_rotation_alone_cannot_replace_the_skew_timing():
    # Whole-period delays of a circulating register equal a rotation, so
    # registers rotated for the no-skew network do reproduce the file ...
    pat = load("random_1.pat")
    res = simulate(registers_from_pattern(pat, skew=None), periods=16, skew=None)
    assert res.slot_counts() == pat
    # ... but only by sampling on the register's own clock edge (zero hold).
    assert res.min_hold == 0.0 and run(pat, periods=16).min_hold == T / 4


def test_per_stage_needs_T():
    with pytest.raises(ValueError):
        simulate(registers_from_pattern(load("random_1.pat")), tauC=[TC] * N)


def test_cli_writes_json(tmp_path):
    out = tmp_path / "m" / "random_2.json"
    r = subprocess.run([sys.executable, "-m", "upstream_edges.event_model",
                        str(CASES / "random_2.pat"), "--out", str(out),
                        "--periods", "20"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    doc = json.loads(out.read_text())
    ref = run(load("random_2.pat"), periods=20)
    assert doc["units"] == "ps" and doc["periods"] == 20
    assert [(d["t"], d["stage"], d["pulse"], d["level"]) for d in doc["edges"]] == \
        [(e.time, e.stage, e.pulse, e.level) for e in ref.edges]
    assert all(abs(d["t"] - d["ideal"]) < EPS for d in doc["edges"])


def test_cli_bad_pattern_exits_2(tmp_path):
    r = subprocess.run([sys.executable, "-m", "upstream_edges.event_model",
                        str(CASES / "bad" / "bad_char.pat"), "--out",
                        str(tmp_path / "x.json")], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and len(r.stderr.splitlines()) == 1
    assert not (tmp_path / "x.json").exists()
