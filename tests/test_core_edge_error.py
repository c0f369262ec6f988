"""gen.edge_error is measured only when every model edge is matched (issue 8, found at stop 11).

With edges missed, one latency fitted to the few matched edges makes their error ~0 by construction, so a
core run with missing edges must leave gen.edge_error unmeasured (and report the missing edges in
gen.model_edges). The transistor run is replaced by a synthetic out_p - out_n that switches at the event
model's edge times plus a fixed latency, with chosen edges left out; the decision itself (gen.core.measure's
analyse and main) runs unchanged.
"""
import json
from pathlib import Path

import numpy as np
import pytest

from gen.core import measure
from upstream_edges import results, runner
from upstream_edges.patterns import load_pattern

CASES = Path(__file__).resolve().parent / "cases"
PATTERN = CASES / "wide_walk.pat"
TAU = {"tauC_ps": 320.0, "tauX_ps": 400.0, "t_ff_ps": 150.0, "vctl_v": 0.7, "trim": 3}
LATENCY_PS = 2500.0
PERIODS = 4
COMPARED = range(measure.FIRST_PULSE, measure.FIRST_PULSE + PERIODS)


def model_times() -> list[tuple[float, int]]:
    """(time with latency, pulse) of every model edge up to 3 pulses past the compared ones."""
    edges = measure.model_edges(load_pattern(PATTERN), TAU, range(0, COMPARED.stop + 3), 0)
    return [(t + LATENCY_PS, j) for t, j, _ in edges]


def wave(drop: set[int] = frozenset()) -> dict:
    """Columns of read_wave: out_p - out_n switches at every model edge except the indices in `drop`."""
    times = [t for k, (t, _) in enumerate(model_times()) if k not in drop]
    t = np.arange(0.0, (COMPARED.stop + 2) * measure.T_PS + 3 * LATENCY_PS, 1.0)
    level = np.where(np.searchsorted(np.array(times), t) % 2 == 0, -0.3, 0.3)
    w = {name: np.zeros_like(t) for name in measure.WAVE_COLS}
    w.update(t=t, out_p=0.7 + level / 2, out_n=0.7 - level / 2)
    return w


def compared_indices() -> list[int]:
    return [k for k, (_, j) in enumerate(model_times()) if j in COMPARED]


def test_synthetic_run_matches_the_model_exactly():
    w = wave()
    an = measure.analyse(w, load_pattern(PATTERN), TAU, PERIODS, 1.4)
    assert an["model_edges"] == 0
    assert len(an["match"]["edges"]) >= 2
    assert an["max_abs_error"] < 1.0


@pytest.mark.parametrize("dropped", [1, 3])
def test_missing_edges_are_counted_while_the_rest_still_match(dropped):
    inside = compared_indices()
    drop = set(inside[2:2 + dropped])
    an = measure.analyse(wave(drop), load_pattern(PATTERN), TAU, PERIODS, 1.4)
    # the pattern repeats under a pointer offset, so the best alignment may move: some edge stays unmatched
    assert an["model_edges"] >= 1
    # the matched edges alone would give a small, passing error: exactly what must not be reported
    assert len(an["match"]["edges"]) >= 2 and an["max_abs_error"] < 1.0


def run_main(tmp_path, monkeypatch, w: dict) -> dict[str, dict]:
    """gen.core.measure.main on one tt run whose waveform is `w`; returns its rows by id."""
    import gen.netlist
    from gen.core import datasheet

    def fake_run_jobs(jobs):
        out = []
        for n, job in enumerate(jobs):
            folder = tmp_path / f"job{n}"
            folder.mkdir()
            cols = [w["t"] * 1e-12 if k % 2 == 0 else w[measure.WAVE_COLS[k // 2]]
                    for k in range(2 * len(measure.WAVE_COLS))]
            np.savetxt(folder / "wave1", np.column_stack(cols))
            probe = [w["t"] * 1e-12 if k % 2 == 0 else np.zeros_like(w["t"])
                     for k in range(2 * len(measure.PROBE_COLS))]
            np.savetxt(folder / "probe1", np.column_stack(probe))
            out.append(runner.Result(job, [{}], folder))
        return out

    # the clock and data-path checks read the probe file (taps, TFF clocks, q<i>, t<i>): not what this test
    # holds, and a synthetic probe of zeros has no clock events, so they report neutral results here
    monkeypatch.setattr(measure, "tff_check", lambda *a, **k: {
        "d0_ps": 0.0, "shift": 0, "wrong_stages": {}, "toggles": 0, "model_toggles": 0})
    monkeypatch.setattr(measure, "sample_check", lambda *a, **k: {
        "lag_ps": 0.0, "shift": 0, "samples": 0, "wrong": [], "margins": {}})
    monkeypatch.setattr(measure, "clock_phases", lambda *a, **k: None)
    monkeypatch.setattr(gen.netlist, "netlist", lambda sch: None)
    monkeypatch.setattr(measure, "operating_points", lambda corners: {c: dict(TAU) for c in corners})
    monkeypatch.setattr(runner, "run_jobs", fake_run_jobs)
    monkeypatch.setattr(datasheet, "write", lambda *a, **k: None)
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    assert measure.main(["--pattern", str(PATTERN), "--corners", "tt", "--periods", str(PERIODS)]) == 0
    rows = json.loads((tmp_path / "results" / "core.json").read_text())
    return {r["id"]: r for r in rows}


def test_complete_run_measures_edge_error(tmp_path, monkeypatch):
    rows = run_main(tmp_path, monkeypatch, wave())
    assert rows["gen.model_edges"]["value"] == 0
    assert rows["gen.edge_error"]["value"] < 1.0


def test_run_with_missing_edges_leaves_edge_error_unmeasured(tmp_path, monkeypatch, capsys):
    drop = set(compared_indices()[2:4])
    rows = run_main(tmp_path, monkeypatch, wave(drop))
    assert rows["gen.model_edges"]["value"] >= 1
    assert "gen.edge_error" not in rows
    assert "gen.edge_error tt: not measured" in capsys.readouterr().out
