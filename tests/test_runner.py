"""The simulation runner: deck handling, output parsing, and a real ngspice Monte Carlo."""
import subprocess
import sys
from pathlib import Path

import pytest

from upstream_edges import runner

BENCH = runner.ROOT / "analysis" / "tb_mosfet_dc.spice"


def test_bench_may_not_set_the_corner(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.split_bench("* t\n.lib x.lib tt\n.control\nop\n.endc\n.end\n", tmp_path)


def test_bench_needs_one_control_block(tmp_path):
    with pytest.raises(runner.BenchError):
        runner.split_bench("* t\nr1 a 0 1\n.end\n", tmp_path)


def test_relative_includes_become_absolute(tmp_path):
    circuit, body = runner.split_bench("* t\n.include cell.spice\n.control\nop\n.endc\n.end\n", tmp_path)
    assert f".include {tmp_path / 'cell.spice'}" in circuit and body.strip() == "op"


def test_parse_output_groups_runs():
    text = "mc_run = 1\nvth = 0.5\njunk line\nmc_run = 2\nvth = 5.1e-01\nrunner_done = 1\n"
    runs, done = runner.parse_output(text)
    assert done and runs == [{"vth": 0.5}, {"vth": 0.51}]


def test_corner_changes_the_models():
    tt, ss = runner.run_jobs([runner.Job(BENCH, "tt", tag="t_tt"), runner.Job(BENCH, "ss_m20", tag="t_ss")])
    assert ss.value("vth_n") > tt.value("vth_n") + 0.03


def test_monte_carlo_differs_per_run_and_repeats_as_a_set():
    a, b, c = runner.run_jobs([runner.Job(BENCH, "tt", mc_runs=3, seed=7, tag="ta"),
                               runner.Job(BENCH, "tt", mc_runs=3, seed=7, tag="tb"),
                               runner.Job(BENCH, "tt", mc_runs=3, seed=8, tag="tc")])
    va, vb, vc = a.values("vth_n"), b.values("vth_n"), c.values("vth_n")
    assert len(set(va)) == 3, "mismatch runs must differ"
    assert va == vb, "the same seed must repeat the set exactly"
    assert va != vc


def test_split_mc_keeps_count_and_seeds():
    jobs = runner.split_mc(runner.Job(BENCH, "tt", mc_runs=41, seed=1), 4)
    assert sum(j.mc_runs for j in jobs) == 41 and len({j.seed for j in jobs}) == 4


def test_failed_run_raises(tmp_path):
    bad = tmp_path / "tb_bad.spice"
    bad.write_text("* bad\nxm1 d g 0 0 no_such_model W=1 L=0.15\nvd d 0 1\nvg g 0 1\n.control\nop\necho x = 1\n.endc\n.end\n")
    with pytest.raises(runner.BenchError):
        runner.run_job(runner.Job(bad, "tt"))


def test_run_tool_measures_cpu_not_wall(tmp_path, monkeypatch):
    monkeypatch.setenv("UE_TOOL_CPU", str(tmp_path / "cpu"))
    monkeypatch.setenv("UE_DRIVER", "fake.driver")
    burn = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.6: pass\nprint('out')"
    p = runner.run_tool([sys.executable, "-c", burn], cwd=tmp_path, label="burn")
    assert p.returncode == 0 and p.stdout.strip() == "out" and p.cpu >= 0.55
    q = runner.run_tool([sys.executable, "-c", "import time, sys; time.sleep(0.6); sys.exit(3)"], cwd=tmp_path)
    assert q.returncode == 3 and q.cpu < 0.3
    spent = runner.tool_cpu("fake.driver", tmp_path / "cpu")
    assert set(spent) == {Path(sys.executable).name} and 0.55 <= spent[Path(sys.executable).name] < 1.0
    with pytest.raises(subprocess.TimeoutExpired):
        runner.run_tool([sys.executable, "-c", "import time; time.sleep(30)"], cwd=tmp_path, timeout=0.5)


def test_chunks_in_one_process_repeat_the_chunk_processes():
    """split_mc with fewer processes than chunks re-seeds between chunks: the same runs, value for value."""
    job = runner.Job(BENCH, "tt", mc_runs=6, seed=3, tag="seg")
    apart = runner.split_mc(job, 3)
    together = runner.split_mc(job, 3, processes=1)
    assert len(apart) == 3 and len(together) == 1 and together[0].reseed == ((3, 3001), (5, 3002))
    res = runner.run_jobs(apart + together)
    runs_apart = [run for r in res[:3] for run in r.runs]
    runs_together = res[3].runs
    assert len(runs_together) == 6 and runs_together == runs_apart
    # and the chunks differ from each other (the re-seed is not a no-op)
    assert len({r["vth_n"] for r in runs_together}) == 6
