"""What the bench drivers share: the command line, the fixed-seed Monte Carlo split, and datasheet tables.

    ap = driver.parser(__doc__, mc=40, long_help="...")   # --long, and --mc when mc is given
    jobs += driver.mc_jobs([(bench, corner), ...], args.mc)
    nominal, mc = driver.by_bench(runner.run_jobs(jobs), mc_runs=args.mc)
    lines += driver.md_table(["figure", "tt"], [["read SNM (mV)", "289"]])
"""
from __future__ import annotations

import argparse
from pathlib import Path

from . import runner

# a Monte Carlo job is split into this many seed chunks whatever UE_JOBS is, so the run set (seeds
# seed*1000 + chunk) does not depend on the machine
MC_CHUNKS = 4
# a small bench's run costs far less than the ~4.5 s library load of an ngspice process: its chunks run in
# one process (runner.split_mc re-seeds between them; the same runs for a fraction of the CPU)
ONE_PROCESS = 1


def parser(doc: str, mc: int | None = None, long_help: str = "long form (the default is the CI short form)",
           mc_help: str = "mismatch runs per corner (fixed seed 1)") -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(description=doc.strip().splitlines()[0])
    if mc is not None:
        ap.add_argument("--mc", type=int, default=mc, help=mc_help)
    ap.add_argument("--long", action="store_true", help=long_help)
    return ap


def mc_jobs(keys: list[tuple[Path, str]], runs: int, seed: int = 1, chunks: int = MC_CHUNKS,
            tag: str = "mc", processes: int | None = None) -> list[runner.Job]:
    """runs mismatch runs of each (bench, corner) in chunks seed chunks, run in `processes` processes each
    (default one per chunk; runner.split_mc)."""
    out = []
    for bench, corner in keys:
        out += runner.split_mc(runner.Job(bench, corner, runs, seed, tag=tag), chunks, processes)
    return out


def by_bench(done: list[runner.Result], mc_runs: int | None = None) -> tuple[dict, dict]:
    """({(bench stem, corner): run} of the nominal jobs, {(bench stem, corner): [runs]} of the Monte
    Carlo chunks put together). With mc_runs, every Monte Carlo set must hold that many runs."""
    nominal, mc = {}, {}
    for r in done:
        key = (Path(r.job.bench).stem, r.job.corner)
        if r.job.mc_runs:
            mc.setdefault(key, []).extend(r.runs)
        else:
            nominal[key] = r.runs[0]
    if mc_runs is not None:
        short = {k: len(v) for k, v in mc.items() if len(v) != mc_runs}
        if short:
            raise runner.BenchError(f"Monte Carlo sets without {mc_runs} runs: {short}")
    return nominal, mc


def md_table(head: list[str], body: list[list]) -> list[str]:
    """A markdown table: the header, the rule, one line per row (cells already formatted)."""
    return ["| " + " | ".join(map(str, head)) + " |", "|---" * len(head) + "|"] + \
           ["| " + " | ".join(map(str, row)) + " |" for row in body]
