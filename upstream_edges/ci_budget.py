"""CPU budget of the bench stage, from the logs of the last `make benches`, and its wall time on N idle cores.

    python -m upstream_edges.ci_budget [--cores 2] [--after "a:b ..."] [--logs DIR ...]

Reads build/logs/bench_times.json (per driver: CPU from wait4 = the driver's Python plus every tool it
waited for) and build/logs/tool_cpu/<driver>.tsv (one line per ngspice, Magic or netgen run: tool, job,
CPU s, wall s; written by runner.run_tool). CPU seconds do not depend on how loaded the machine was, so
they give the bench stage on a 2-core CI machine:

  floor    = all CPU / cores (the scheduler keeps every core busy while jobs are queued);
  path     = the longest chain of drivers that wait for each other (--after, as in the Makefile), each
             driver taking at least its longest single job plus its own Python and netlisting time, or
             its tool CPU / cores if that is more;
  estimate = max(floor, path).

With several --logs folders (e.g. a full run, then a run of a few drivers after a change), a driver's
figures come from the last folder that ran it.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from . import runner
from .schedule import parse_after

LOGS = runner.BUILD / "logs"


def load(logs: Path = LOGS) -> dict[str, dict]:
    """Per driver: cpu (s), tools {tool: s}, jobs [(tool, label, cpu)], status."""
    doc = json.loads((logs / "bench_times.json").read_text())
    out = {}
    for d, st in doc["drivers"].items():
        out[d] = dict(cpu=float(st.get("cpu", 0.0)), tools=runner.tool_cpu(d, logs / "tool_cpu"),
                      jobs=runner.tool_runs(d, logs / "tool_cpu"), status=st["status"],
                      wall=float(st.get("seconds", 0.0)))
    return out


def least_time(st: dict, cores: int) -> float:
    """The shortest a driver can take on `cores` idle cores: its own serial part (Python, xschem, iverilog:
    everything that is not a slot tool) plus the larger of its longest job and its tool CPU spread evenly."""
    tool_cpu = sum(st["tools"].values())
    serial = max(st["cpu"] - tool_cpu, 0.0)
    longest = max((c for _, _, c in st["jobs"]), default=0.0)
    return serial + max(longest, tool_cpu / cores)


def estimate(drivers: dict[str, dict], after: dict[str, set[str]], cores: int) -> dict:
    floor = sum(st["cpu"] for st in drivers.values()) / cores
    finish: dict[str, float] = {}

    def done_at(d: str) -> float:
        if d not in finish:
            finish[d] = max((done_at(b) for b in after.get(d, ())), default=0.0) + least_time(drivers[d], cores)
        return finish[d]

    end = max(drivers, key=done_at)
    chain, d = [end], end
    while after.get(d):
        d = max(after[d], key=done_at)
        chain.append(d)
    path = finish[end]
    return dict(floor=floor, path=path, chain=list(reversed(chain)), estimate=max(floor, path))


def table(drivers: dict[str, dict], cores: int, est: dict) -> list[str]:
    tools = sorted({t for st in drivers.values() for t in st["tools"]})
    head = ["driver", "CPU s", *[f"{t} s" for t in tools], "other s", "jobs", "longest job s"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for d, st in sorted(drivers.items(), key=lambda kv: -kv[1]["cpu"]):
        other = st["cpu"] - sum(st["tools"].values())
        longest = max(st["jobs"], key=lambda j: j[2], default=None)
        lines.append("| " + " | ".join([d, f"{st['cpu']:.0f}", *[f"{st['tools'].get(t, 0.0):.0f}" for t in tools],
                                        f"{other:.0f}", str(len(st["jobs"])),
                                        f"{longest[2]:.0f} ({longest[1]})" if longest else "-"]) + " |")
    total = sum(st["cpu"] for st in drivers.values())
    lines.append("| **all** | " + " | ".join([f"**{total:.0f}**",
                                               *[f"{sum(st['tools'].get(t, 0.0) for st in drivers.values()):.0f}"
                                                 for t in tools],
                                               f"{total - sum(sum(st['tools'].values()) for st in drivers.values()):.0f}",
                                               str(sum(len(st['jobs']) for st in drivers.values())), ""]) + " |")
    lines += ["", f"On {cores} idle cores: floor (CPU / {cores}) {est['floor']:.0f} s, longest driver chain "
                  f"{est['path']:.0f} s ({' -> '.join(est['chain'])}); estimate {est['estimate']:.0f} s "
                  f"= {est['estimate'] / 60:.1f} min."]
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--after", default="", help="driver:prerequisite pairs, as make benches passes them")
    ap.add_argument("--logs", type=Path, action="append", help="logs folder(s), later ones win (default build/logs)")
    args = ap.parse_args(argv)
    drivers = {}
    for folder in args.logs or [LOGS]:
        if not (folder / "bench_times.json").exists():
            raise SystemExit(f"{folder}/bench_times.json missing: run make benches first")
        drivers.update(load(folder))
    pairs = " ".join(p for p in args.after.split() if all(x in drivers for x in p.split(":")))
    est = estimate(drivers, parse_after(pairs, list(drivers)), args.cores)
    print("\n".join(table(drivers, args.cores, est)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
