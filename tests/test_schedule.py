"""The bench scheduler: drivers side by side, prerequisites, failures, and one bound on tool processes."""
import json
import sys
from pathlib import Path

import pytest

from upstream_edges import schedule

# a fake driver: holds a tool slot THREADS times in parallel threads, recording how many holders
# there are machine-wide (files in HOLD), then exits with CODE
DRIVER = """\
import os, sys, threading, time, uuid
from pathlib import Path
from upstream_edges import runner
HOLD = Path({hold!r})
def work():
    with runner.cpu_slot():
        me = HOLD / uuid.uuid4().hex
        me.touch()
        with open(HOLD.parent / "counts.txt", "a") as fh:
            fh.write(f"{{len(list(HOLD.iterdir()))}}\\n")
        time.sleep(0.3)
        me.unlink()
assert {needs!r} is None or Path({needs!r}).exists(), "prerequisite output missing"
ts = [threading.Thread(target=work) for _ in range({threads})]
[t.start() for t in ts]; [t.join() for t in ts]
Path({done!r}).touch()
print("fake driver {name} done")
sys.exit({code})
"""


def make_drivers(tmp_path, specs):
    pkg = tmp_path / "fakedrv"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    hold = tmp_path / "hold"
    hold.mkdir()
    for name, (threads, needs, code) in specs.items():
        (pkg / f"{name}.py").write_text(DRIVER.format(
            hold=str(hold), threads=threads, code=code, name=name, done=str(tmp_path / f"{name}.done"),
            needs=None if needs is None else str(tmp_path / f"{needs}.done")))
    return [f"fakedrv.{n}" for n in specs]


@pytest.fixture
def env(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHONPATH", f"{tmp_path}:{schedule.runner.ROOT}")
    return tmp_path


def run(tmp_path, drivers, after="", first="", jobs=2):
    after_map = schedule.parse_after(after, drivers)
    prio = schedule.priorities(drivers, after_map, first.split())
    return schedule.run(drivers, after_map, prio, False, jobs, 4, sys.executable,
                        logs=tmp_path / "logs", slots=tmp_path / "slots")


def test_prerequisites_and_tool_bound(env):
    drivers = make_drivers(env, {"a": (3, None, 0), "b": (3, "a", 0), "c": (3, None, 0), "d": (3, None, 0)})
    state = run(env, drivers, after="fakedrv.b:fakedrv.a")
    assert all(st["status"] == "ok" for st in state.values()), state
    assert state["fakedrv.b"]["start"] >= state["fakedrv.a"]["start"] + state["fakedrv.a"]["seconds"] - 0.5
    counts = [int(x) for x in (env / "counts.txt").read_text().split()]
    assert len(counts) == 12
    # 12 slot holders from up to 3 drivers at once, never more than UE_JOBS = 2 at a time ...
    assert max(counts) <= 2
    # ... and the slots are used (drivers do overlap)
    assert max(counts) == 2
    assert "fake driver a done" in (env / "logs" / "bench_fakedrv.a.log").read_text()


def test_failure_fails_and_skips_dependents(env):
    drivers = make_drivers(env, {"ok": (1, None, 0), "bad": (1, None, 3), "after_bad": (1, None, 0)})
    state = run(env, drivers, after="fakedrv.after_bad:fakedrv.bad")
    assert state["fakedrv.ok"]["status"] == "ok"
    assert state["fakedrv.bad"]["status"] == "exit 3"
    assert state["fakedrv.after_bad"]["status"] == "not run"
    assert not (env / "after_bad.done").exists()


def test_main_exit_code_and_times(env, monkeypatch):
    drivers = make_drivers(env, {"x": (1, None, 0), "y": (1, None, 1)})
    monkeypatch.setattr(schedule, "LOGS", env / "logs")
    monkeypatch.setattr(schedule, "SLOTS", env / "slots")
    monkeypatch.setenv("UE_JOBS", "2")
    monkeypatch.setattr(schedule.results, "RESULTS", env / "results")
    assert schedule.main(drivers) == 1
    row, = json.loads((env / "results" / "ci_benches.json").read_text())
    assert (row["id"], row["value"]) == ("ci.bench_failures", 1) and "fakedrv.y exit 1" in row["note"]
    assert schedule.main(drivers[:1]) == 0
    assert json.loads((env / "results" / "ci_benches.json").read_text())[0]["value"] == 0
    assert (env / "logs" / "bench_times.json").exists()


def test_bad_after_lists_are_refused():
    with pytest.raises(SystemExit):
        schedule.parse_after("a:zz", ["a", "b"])
    with pytest.raises(SystemExit):
        schedule.parse_after("a:b b:a", ["a", "b"])
    with pytest.raises(SystemExit):
        schedule.parse_after("a-b", ["a", "b"])


def test_first_drivers_and_their_prerequisites_go_first():
    after = schedule.parse_after("m:s x:d", ["d", "x", "s", "m"])
    prio = schedule.priorities(["d", "x", "s", "m"], after, ["m"])
    assert prio["m"] == prio["s"] < prio["d"] == prio["x"]


def test_cpu_counts_the_tools_a_driver_waits_for(env):
    # one driver burns ~1 s of CPU in a child process (as a driver's ngspice would), one only sleeps
    pkg = env / "cpudrv"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "burn.py").write_text(
        "import sys\nfrom pathlib import Path\nfrom upstream_edges import runner\n"
        "runner.run_tool([sys.executable, '-c', 'import time\\nt = time.process_time()\\n"
        "while time.process_time() - t < 1.0: pass'], cwd=Path('.'), label='burn')\n")
    (pkg / "idle.py").write_text("import time\ntime.sleep(1.0)\n")
    drivers = ["cpudrv.burn", "cpudrv.idle"]
    state = run(env, drivers)
    assert state["cpudrv.burn"]["cpu"] >= 0.9
    assert state["cpudrv.burn"]["tools"] == pytest.approx({Path(sys.executable).name: 1.0}, abs=0.3)
    assert state["cpudrv.idle"]["cpu"] < 0.5
    table = schedule.summary(state, 2.0, 2)
    assert "CPU of all drivers" in table and "cpu" in table.splitlines()[1]
