"""Shared driver helpers: Monte Carlo split and regrouping, markdown tables."""
from pathlib import Path

import pytest

from upstream_edges import driver, runner


def test_mc_jobs_split_with_fixed_seeds():
    jobs = driver.mc_jobs([(Path("tb_a.spice"), "tt"), (Path("tb_b.spice"), "ss_m20")], 10)
    assert len(jobs) == 2 * driver.MC_CHUNKS
    assert sum(j.mc_runs for j in jobs if j.corner == "tt") == 10
    assert [j.seed for j in jobs[:4]] == [1000, 1001, 1002, 1003]


def result(bench, corner, runs, mc):
    return runner.Result(runner.Job(Path(bench), corner, mc_runs=mc), [{"x": float(i)} for i in range(runs)], Path("."))


def test_by_bench_groups_nominal_and_monte_carlo():
    done = [result("tb_a.spice", "tt", 1, 0), result("tb_a.spice", "tt", 3, 3), result("tb_a.spice", "tt", 2, 2)]
    nom, mc = driver.by_bench(done, mc_runs=5)
    assert nom == {("tb_a", "tt"): {"x": 0.0}}
    assert [r["x"] for r in mc[("tb_a", "tt")]] == [0, 1, 2, 0, 1]
    with pytest.raises(runner.BenchError):
        driver.by_bench(done, mc_runs=6)


def test_md_table():
    assert driver.md_table(["a", "b"], [[1, "x"]]) == ["| a | b |", "|---|---|", "| 1 | x |"]


def test_parser_adds_mc_only_when_asked():
    assert driver.parser("doc", mc=40).parse_args([]).mc == 40
    assert not hasattr(driver.parser("doc").parse_args(["--long"]), "mc")
