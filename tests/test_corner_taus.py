"""Per-corner taus for the event model (file written by gen.stage.measure) and per-stage t_ff."""
import json
import subprocess
import sys

import pytest

from upstream_edges import results
from upstream_edges.event_model import load_corner_taus, registers_from_pattern, simulate
from upstream_edges.patterns import load_pattern
from upstream_edges.spec import ROOT

CASES = ROOT / "tests" / "cases"
# a file of the schema gen.stage.measure writes; the numbers are arbitrary test inputs, not measurements
DOC = {"corners": {"tt": {"tauC_ps": 318.0, "tauX_ps": 401.5, "t_ff_ps": 230.0, "vctl_v": 0.69, "trim": 3},
                   "ss_m20": {"tauC_ps": 321.0, "tauX_ps": 455.0, "t_ff_ps": 260.0, "vctl_v": 0.47, "trim": None}},
       "source": "gen/stage benches"}


@pytest.fixture
def taus(tmp_path):
    p = tmp_path / "tau_corners.json"
    p.write_text(json.dumps(DOC))
    return p


def test_load_corner_taus(taus):
    assert load_corner_taus(taus, "tt") == DOC["corners"]["tt"]
    assert load_corner_taus(taus, "ss_m20")["trim"] is None
    with pytest.raises(ValueError, match="no corner 'ff_85'"):
        load_corner_taus(taus, "ff_85")


@pytest.mark.parametrize("broken", [{"corners": {"tt": {"tauC_ps": 320.0}}},
                                    {"corners": {"tt": dict(DOC["corners"]["tt"], tauX_ps="x")}},
                                    {"tt": {}}])
def test_load_corner_taus_rejects_bad_files(tmp_path, broken):
    p = tmp_path / "t.json"
    p.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        load_corner_taus(p, "tt")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "upstream_edges.event_model", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_cli_corner_taus(tmp_path, taus):
    out = tmp_path / "m.json"
    r = run_cli(CASES / "random_2.pat", "--out", out, "--periods", "8", "--corner-taus", taus, "--corner", "tt",
                "--T", "1280")
    assert r.returncode == 0, r.stderr
    doc = json.loads(out.read_text())
    c = DOC["corners"]["tt"]
    assert (doc["tauC"], doc["tauX"], doc["t_ff"], doc["T"], doc["corner"]) == (318.0, 401.5, 230.0, 1280.0, "tt")
    ref = simulate(registers_from_pattern(load_pattern(CASES / "random_2.pat")), c["tauC_ps"], c["tauX_ps"],
                   T=1280, periods=8, t_ff=c["t_ff_ps"])
    assert [d["t"] for d in doc["edges"]] == [e.time for e in ref.edges]
    # the existing options still work alone
    assert run_cli(CASES / "random_2.pat", "--out", out, "--periods", "4").returncode == 0


def test_cli_corner_taus_errors(tmp_path, taus):
    out = tmp_path / "m.json"
    assert run_cli(CASES / "random_2.pat", "--out", out, "--corner-taus", taus, "--corner", "ff_85").returncode == 2
    assert run_cli(CASES / "random_2.pat", "--out", out, "--corner", "tt").returncode == 2


def test_per_stage_t_ff_moves_only_that_stage():
    regs = registers_from_pattern(load_pattern(CASES / "random_1.pat"))
    base = simulate(regs, [320.0] * 16, [400.0] * 16, T=1280, periods=8)
    tff = [0.0] * 16
    tff[6] = 25.0
    moved = simulate(regs, [320.0] * 16, [400.0] * 16, T=1280, periods=8, t_ff=tff)
    key = lambda r: {(e.pulse, e.stage): e.time for e in r.edges}
    a, b = key(base), key(moved)
    assert a.keys() == b.keys() and any(s == 7 for _, s in a)
    assert all(abs(b[k] - a[k] - (25.0 if k[1] == 7 else 0.0)) < 1e-9 for k in a)


def test_collect_skips_the_tau_file_only(tmp_path, taus):
    (tmp_path / "tau_corners.json").write_text(taus.read_text())
    (tmp_path / "x.json").write_text(json.dumps([{"id": "stage.tff_clk_q", "corner": "tt", "view": "schematic",
                                                  "value": 1.0, "note": ""}]))
    assert [r["id"] for r in results.collect(tmp_path)] == ["stage.tff_clk_q"]
    (tmp_path / "y.json").write_text(json.dumps({"corners": {}}))
    with pytest.raises(ValueError):
        results.collect(tmp_path)
