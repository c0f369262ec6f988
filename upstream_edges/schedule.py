"""Run the bench drivers side by side within one budget of UE_JOBS tool processes.

    python -m upstream_edges.schedule [--long] [--after "a:b ..."] [--first "d ..."] DRIVER...

Each driver (`python -m DRIVER [--long]`) runs as its own process with its output in
build/logs/bench_<driver>.log. All drivers share UE_JOBS tool slots (runner.cpu_slot: every ngspice,
Magic and netgen run takes one), so the machine never runs more than UE_JOBS simulators at once
however many drivers are running; each driver still spreads its own jobs over the slots it gets.

--after "a:b" starts driver a only when driver b has finished (a reads b's output). --first lists
the longest drivers: they and the drivers they wait for start first and their jobs are served first,
so that the longest run overlaps all the others. A driver whose prerequisite failed is not run.
The run fails (exit 1) if any driver fails or is not run. Per-driver times are printed as each
driver ends ("=== bench D: N s, M s CPU") and as a table at the end (CPU = the driver's own
time plus that of every tool it ran, from wait4; per tool from runner.run_tool's log), and written to
build/logs/bench_times.json and .txt; the count of drivers that failed or did not run is row
ci.bench_failures (build/results/ci_benches.json).
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import results, runner

LOGS = runner.BUILD / "logs"
SLOTS = runner.BUILD / "slots"
PRIORITY_FIRST, PRIORITY_REST = 1, 5


def parse_after(text: str, drivers: list[str]) -> dict[str, set[str]]:
    after: dict[str, set[str]] = {d: set() for d in drivers}
    for pair in text.split():
        a, sep, b = pair.partition(":")
        if not sep or not a or not b:
            raise SystemExit(f"--after: '{pair}' is not driver:prerequisite")
        for name in (a, b):
            if name not in after:
                raise SystemExit(f"--after: {name} is not in the driver list")
        after[a].add(b)
    # reject cycles: every driver must be reachable in some order
    done: set[str] = set()
    while len(done) < len(drivers):
        ready = [d for d in drivers if d not in done and after[d] <= done]
        if not ready:
            raise SystemExit(f"--after: a cycle among {sorted(set(drivers) - done)}")
        done.update(ready)
    return after


def prerequisites(d: str, after: dict[str, set[str]]) -> set[str]:
    out, todo = set(), [d]
    while todo:
        for b in after[todo.pop()]:
            if b not in out:
                out.add(b)
                todo.append(b)
    return out


def priorities(drivers: list[str], after: dict[str, set[str]], first: list[str]) -> dict[str, int]:
    unknown = [d for d in first if d not in after]
    if unknown:
        raise SystemExit(f"--first: {unknown} not in the driver list")
    urgent = set(first).union(*(prerequisites(d, after) for d in first)) if first else set()
    return {d: PRIORITY_FIRST if d in urgent else PRIORITY_REST for d in drivers}


def run(drivers: list[str], after: dict[str, set[str]], prio: dict[str, int], long: bool,
        jobs: int, max_running: int, python: str, logs: Path = LOGS, slots: Path = SLOTS) -> dict[str, dict]:
    logs.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(slots, ignore_errors=True)
    slots.mkdir(parents=True)
    tool_cpu = logs / "tool_cpu"
    shutil.rmtree(tool_cpu, ignore_errors=True)
    env = dict(os.environ, UE_JOBS=str(jobs), UE_SLOTS=str(slots), UE_TOOL_CPU=str(tool_cpu), MPLBACKEND="Agg")
    order = sorted(drivers, key=lambda d: (prio[d], drivers.index(d)))
    state: dict[str, dict] = {}
    running: dict[str, tuple[subprocess.Popen, object]] = {}
    t_start = time.time()
    try:
        while len(state) < len(drivers) or running:
            for d in order:
                if d in state or len(running) >= max_running:
                    continue
                failed = [b for b in after[d] if b in state and state[b]["status"] not in ("ok", "running")]
                if failed:
                    state[d] = dict(status="not run", seconds=0.0, start=time.time() - t_start,
                                    reason=f"{', '.join(sorted(failed))} failed")
                    print(f"=== bench {d}: NOT RUN ({state[d]['reason']})", flush=True)
                    continue
                if not all(b in state and state[b]["status"] == "ok" for b in after[d]):
                    continue
                log = open(logs / f"bench_{d}.log", "w")
                cmd = [python, "-m", d] + (["--long"] if long else [])
                proc = subprocess.Popen(cmd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                        env=dict(env, UE_PRIORITY=str(prio[d]), UE_DRIVER=d), cwd=runner.ROOT)
                running[d] = (proc, log)
                state[d] = dict(status="running", start=time.time() - t_start)
                print(f"=== bench {d}: started at {state[d]['start']:.0f} s", flush=True)
            for d, (proc, log) in list(running.items()):
                # wait4, not poll: its rusage is the driver's CPU time including every tool it waited for
                pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
                if pid == 0:
                    continue
                rc = proc.returncode = os.waitstatus_to_exitcode(status)
                log.close()
                del running[d]
                st = state[d]
                st["seconds"] = time.time() - t_start - st["start"]
                st["cpu"] = usage.ru_utime + usage.ru_stime
                st["tools"] = runner.tool_cpu(d, tool_cpu)
                st["status"] = "ok" if rc == 0 else f"exit {rc}"
                text = (logs / f"bench_{d}.log").read_text(errors="replace")
                print(f"--- log of {d} ({logs / f'bench_{d}.log'})\n{text.rstrip()}", flush=True)
                verdict = "" if rc == 0 else f" FAILED (exit {rc})"
                print(f"=== bench {d}: {st['seconds']:.0f} s, {st['cpu']:.0f} s CPU{verdict}", flush=True)
            time.sleep(0.2)
    except BaseException:
        for proc, _ in running.values():   # interrupted: leave no driver behind
            proc.terminate()
        raise
    return state


def summary(state: dict[str, dict], wall: float, jobs: int) -> str:
    lines = [f"=== bench times (wall {wall:.0f} s, {jobs} tool slots; start, duration and CPU in s)"]
    for d, st in sorted(state.items(), key=lambda kv: kv[1]["start"]):
        tools = ", ".join(f"{t} {v:.0f}" for t, v in sorted(st.get("tools", {}).items()))
        lines.append(f"  {d:32s} start {st['start']:6.0f}  took {st['seconds']:6.0f}  "
                     f"cpu {st.get('cpu', 0.0):6.0f}  {st['status']}" + (f"  ({tools})" if tools else ""))
    cpu = sum(st.get("cpu", 0.0) for st in state.values())
    # CPU seconds do not depend on the machine's load: cpu/jobs is the bench stage's floor on idle cores
    lines.append(f"  CPU of all drivers {cpu:.0f} s; on {jobs} idle cores at least {cpu / jobs:.0f} s")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("drivers", nargs="+")
    ap.add_argument("--long", action="store_true", help="pass --long to every driver")
    ap.add_argument("--after", default="", help="space-separated driver:prerequisite pairs")
    ap.add_argument("--first", default="", help="space-separated longest drivers, started and served first")
    ap.add_argument("--max-running", type=int, default=0,
                    help="drivers running at once (default 2 x UE_JOBS; tools are bounded by UE_JOBS anyway)")
    args = ap.parse_args(argv)
    drivers = list(dict.fromkeys(args.drivers))
    after = parse_after(args.after, drivers)
    prio = priorities(drivers, after, args.first.split())
    jobs = runner.workers()
    t0 = time.time()
    state = run(drivers, after, prio, args.long, jobs, args.max_running or max(2, 2 * jobs), sys.executable,
                logs=LOGS, slots=SLOTS)
    wall = time.time() - t0
    table = summary(state, wall, jobs)
    print(table)
    (LOGS / "bench_times.txt").write_text(table + "\n")
    (LOGS / "bench_times.json").write_text(json.dumps(dict(wall_s=wall, jobs=jobs, drivers=state), indent=1) + "\n")
    bad = [d for d, st in state.items() if st["status"] != "ok"]
    note = (f"{len(drivers)} drivers" + (" (long forms)" if args.long else " (short forms)") + ": " +
            ("all ran" if not bad else "; ".join(f"{d} {state[d]['status']}" for d in bad)))
    results.write("ci_benches", [results.measurement("ci.bench_failures", "all", "ci", len(bad), note)])
    if bad:
        print(f"=== benches FAILED: {', '.join(bad)} (logs in build/logs/)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
