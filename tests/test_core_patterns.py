"""gen.core.measure stops on a bad pattern file with the loader's one-line error, before any bench runs."""
import pathlib

import pytest

from gen.core import measure
from upstream_edges import runner
from upstream_edges.patterns import PatternError, load_pattern

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BAD = sorted((CASES / "bad").glob("*.pat"))


@pytest.mark.parametrize("bad", BAD, ids=lambda p: p.name)
def test_bad_pattern_stops_before_any_bench(bad, monkeypatch, capsys):
    ran = []
    monkeypatch.setattr(runner, "run_job", lambda job: ran.append(job))
    monkeypatch.setattr(runner, "run_jobs", lambda jobs: ran.extend(jobs))
    import gen.netlist
    monkeypatch.setattr(gen.netlist, "netlist", lambda sch: ran.append(sch))
    # a good file first: the bad one must still stop everything
    rc = measure.main(["--pattern", str(CASES / "pulse_train_640ps.pat"), "--pattern", str(bad)])
    err = capsys.readouterr().err.strip()
    with pytest.raises(PatternError) as exc:
        load_pattern(bad)
    assert rc == 2
    assert err == str(exc.value)           # the loader's message, unchanged, one line
    assert "\n" not in err and str(bad) in err
    assert ran == []                       # no netlist, no ngspice job


def test_bad_pattern_set_is_not_empty():
    assert len(BAD) >= 5
