"""The CI budget from the bench logs: CPU per driver and tool, and the wall-time estimate on N cores."""
import json

from upstream_edges import ci_budget


def write_logs(tmp_path, drivers):
    """drivers: {name: (cpu, [(tool, label, cpu), ...])}"""
    (tmp_path / "tool_cpu").mkdir()
    doc = {"wall_s": 0, "jobs": 2, "drivers": {}}
    for d, (cpu, jobs) in drivers.items():
        doc["drivers"][d] = {"status": "ok", "start": 0, "seconds": cpu, "cpu": cpu}
        (tmp_path / "tool_cpu" / f"{d}.tsv").write_text("".join(f"{t}\t{l}\t{c}\t{c}\n" for t, l, c in jobs))
    (tmp_path / "bench_times.json").write_text(json.dumps(doc))
    return ci_budget.load(tmp_path)


def test_floor_and_chain(tmp_path):
    drv = write_logs(tmp_path, {
        "a": (110, [("ngspice", "a1", 50), ("ngspice", "a2", 50)]),      # 10 s of Python
        "b": (300, [("ngspice", "b1", 290)]),                             # one long job
        "c": (40, [("magic", "c1", 30), ("netgen", "c2", 5)]),
    })
    assert drv["c"]["tools"] == {"magic": 30.0, "netgen": 5.0}
    assert ci_budget.least_time(drv["a"], 2) == 10 + 50
    assert ci_budget.least_time(drv["b"], 2) == 10 + 290
    est = ci_budget.estimate(drv, {"c": {"b"}}, 2)
    assert est["floor"] == (110 + 300 + 40) / 2
    assert est["path"] == 300 + (5 + 30) and est["chain"] == ["b", "c"]
    assert est["estimate"] == est["path"]
    # on one core the CPU sum dominates
    assert ci_budget.estimate(drv, {"c": {"b"}}, 1)["estimate"] == 450
    text = "\n".join(ci_budget.table(drv, 2, est))
    assert "| b | 300 |" in text and "**450**" in text


def test_later_logs_replace_a_drivers_figures(tmp_path, capsys):
    full, part = tmp_path / "full", tmp_path / "part"
    full.mkdir()
    part.mkdir()
    write_logs(full, {"a": (100, [("ngspice", "a1", 90)]), "b": (50, [("ngspice", "b1", 45)])})
    write_logs(part, {"a": (40, [("ngspice", "a1", 35)])})
    assert ci_budget.main(["--cores", "2", "--logs", str(full), "--logs", str(part)]) == 0
    out = capsys.readouterr().out
    assert "| a | 40 |" in out and "| b | 50 |" in out and "**90**" in out
