"""The spec checker: passes in limits, fails outside, reports unmeasured rows."""
import json

import pytest

from upstream_edges import check, results, spec

ROW = "gen.edge_error"


def write(tmp_path, rows):
    d = tmp_path / "results"
    d.mkdir(exist_ok=True)
    (d / "bench.json").write_text(json.dumps(rows))
    return d


def run(tmp_path, rows, open_file=None):
    open_file = open_file or tmp_path / "no_open_failures.yaml"
    code = check.main(["--results", str(write(tmp_path, rows)), "--out", str(tmp_path / "out"),
                       "--open", str(open_file)])
    return code, json.loads((tmp_path / "out" / "results.json").read_text())


def test_limit_logic():
    assert check.passes(19.9, {"max": 20}) and not check.passes(20.1, {"max": 20})
    assert check.passes(312, {"min": 312, "max": 328}) and not check.passes(311.9, {"min": 312, "max": 328})


def test_fails_on_a_figure_outside_its_limit(tmp_path, capsys):
    code, table = run(tmp_path, [results.measurement(ROW, "tt", "schematic", 25.0)])
    assert code == 1
    row = next(t for t in table if t["id"] == ROW and t["corner"] == "tt" and t["view"] == "schematic")
    assert row["pass"] is False and row["measured"] == 25.0 and row["brief"] == "within 20 ps"
    assert "FAIL" in capsys.readouterr().out


def test_passes_inside_limit_and_unmeasured_does_not_fail(tmp_path, capsys):
    code, table = run(tmp_path, [results.measurement(ROW, "tt", "schematic", 12.0)])
    assert code == 0
    out = capsys.readouterr().out
    assert "not measured" in out
    assert any(t["pass"] is None for t in table)
    assert (tmp_path / "out" / "report" / "spec.md").read_text().count("|") > 10


def test_every_brief_row_printed_with_brief_figure(tmp_path, capsys):
    run(tmp_path, [])
    out = capsys.readouterr().out
    for r in spec.rows():
        assert r["id"] in out
        if r["brief"] != "derived":
            assert r["brief"] in out


def test_unknown_id_is_an_error(tmp_path):
    code, _ = run(tmp_path, [{"id": "gen.nonsense", "corner": "tt", "view": "schematic", "value": 1}])
    assert code == 1


def test_measurement_rejects_bad_rows():
    with pytest.raises(KeyError):
        results.measurement("gen.nonsense", "tt", "schematic", 1)
    with pytest.raises(KeyError):
        results.measurement(ROW, "xx", "schematic", 1)
    with pytest.raises(ValueError):
        results.measurement(ROW, "tt", "schematic", float("nan"))


def open_register(tmp_path, corner="tt"):
    p = tmp_path / "open.yaml"
    p.write_text(f"open:\n- {{id: {ROW}, corner: {corner}, view: schematic, issue: 4, reason: test}}\n")
    return p


def test_listed_open_failure_prints_fail_but_does_not_fail_the_check(tmp_path, capsys):
    code, table = run(tmp_path, [results.measurement(ROW, "tt", "schematic", 25.0)], open_register(tmp_path))
    out = capsys.readouterr().out
    assert code == 0 and "FAIL (open, issue 4)" in out and "OPEN FAIL: gen.edge_error tt schematic = 25" in out
    row = next(t for t in table if t["id"] == ROW and t["corner"] == "tt" and t["view"] == "schematic")
    assert row["pass"] is False and row["open_issue"] == 4


def test_open_register_covers_only_its_own_point(tmp_path):
    rows = [results.measurement(ROW, "tt", "schematic", 25.0), results.measurement(ROW, "ss_m20", "schematic", 25.0)]
    code, _ = run(tmp_path, rows, open_register(tmp_path))
    assert code == 1


def test_open_point_not_measured_or_unknown_fails_the_check(tmp_path):
    code, _ = run(tmp_path, [results.measurement(ROW, "ss_m20", "schematic", 5.0)], open_register(tmp_path))
    assert code == 1
    code, _ = run(tmp_path, [results.measurement(ROW, "tt", "schematic", 25.0)], open_register(tmp_path, "nowhere"))
    assert code == 1


def test_open_point_that_passes_is_reported_for_removal(tmp_path, capsys):
    code, _ = run(tmp_path, [results.measurement(ROW, "tt", "schematic", 5.0)], open_register(tmp_path))
    assert code == 0 and "now passes" in capsys.readouterr().out


def test_the_project_register_names_points_of_the_table():
    table = [dict(id=r["id"], corner=c, view=v) for r in spec.load()["rows"] for c, v in check.required_points(r)]
    points = {(t["id"], t["corner"], t["view"]) for t in table}
    for key, e in check.load_open(check.OPEN_FILE).items():
        assert key in points, key
        assert e["reason"] and isinstance(e["issue"], int)
