"""One simulation runner for every bench.

A bench is a SPICE deck (written by hand or netlisted by xschem) that holds the
circuit under test, its sources, and one `.control ... .endc` block whose body
is the measurement of ONE run and prints `name = value` lines.  The bench holds
no `.lib` line: the runner supplies the model section, temperature and supply
per corner, so one bench serves every corner and the Monte Carlo.

Each job runs `ngspice -b` in its own folder under build/sim/, with the kit's
spinit as .spiceinit and `num_threads=1` (two one-thread jobs beat one
two-thread job on this machine).  Monte Carlo uses the *_mm section and one
control script that calls `setseed` once and `mc_source` between runs, so the
runs differ from each other and the whole set repeats exactly.
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class BenchError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "sky130A").is_dir():
        raise BenchError(f"PDK_ROOT={root}: no sky130A there; set PDK_ROOT")
    return root


def model_library() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


_CONTROL = re.compile(r"^\s*\.control\s*$(.*?)^\s*\.endc\s*$", re.S | re.M | re.I)
_END = re.compile(r"^\s*\.end\s*$", re.M | re.I)
_INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"?)([^\s\"]+)(\"?)(.*)$", re.M | re.I)
# ngspice goes on after these; a run that printed them is not to be trusted
_FATAL = re.compile(r"^\s*Error(?!: measure)|simulation interrupted|could not find a valid modelname|"
                    r"unknown subckt|singular matrix|timestep too small", re.I | re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@:#()-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def split_bench(text: str, bench_dir: Path) -> tuple[str, str]:
    """Return (circuit, control body). Relative includes become absolute."""
    found = _CONTROL.findall(text)
    if len(found) != 1:
        raise BenchError(f"bench needs exactly one .control block, found {len(found)}")
    body = found[0]
    circuit = _END.sub("", _CONTROL.sub("", text))
    if re.search(r"^\s*\.lib\s", circuit, re.M | re.I):
        raise BenchError("bench must not load a model section: the runner sets the corner")

    def absolute(m: re.Match) -> str:
        p = Path(m.group(3))
        if not p.is_absolute() and not m.group(3).startswith("$"):
            p = (bench_dir / p).resolve()
        return f"{m.group(1)}{m.group(2)}{p}{m.group(4)}{m.group(5)}"

    return _INCLUDE.sub(absolute, circuit), body


@dataclass
class Job:
    bench: Path
    corner: str                       # a corner name of spec/specs.yaml
    mc_runs: int = 0                  # 0: nominal models; n > 0: n mismatch runs on <section>_mm
    seed: int = 1
    params: dict = field(default_factory=dict)   # extra .param lines, e.g. {"vctl": 0.9}
    tag: str = ""
    timeout: float = 1800.0
    # seed segments in one process: ((run, seed), ...) = before Monte Carlo run `run` (> 1), setseed `seed`
    # (split_mc with fewer processes than chunks: the runs of a chunk's own process, without its library load)
    reseed: tuple = ()

    @property
    def name(self) -> str:
        parts = [Path(self.bench).stem, self.corner]
        if self.mc_runs:
            parts.append(f"mc{self.mc_runs}s{self.seed}")
        if self.tag:
            parts.append(self.tag)
        return "_".join(parts)


@dataclass
class Result:
    job: Job
    runs: list[dict[str, float]]      # one dict of printed values per run
    workdir: Path

    def values(self, key: str) -> list[float]:
        return [r[key] for r in self.runs if key in r]

    def value(self, key: str) -> float:
        vals = self.values(key)
        if len(vals) != 1:
            raise BenchError(f"{self.job.name}: expected one '{key}', got {len(vals)} (see {self.workdir}/ngspice.log)")
        return vals[0]


def write_deck(job: Job, workdir: Path) -> Path:
    corner = spec.corner(job.corner)
    bench = Path(job.bench).resolve()
    circuit, body = split_bench(bench.read_text(), bench.parent)
    section = corner["section"] + ("_mm" if job.mc_runs else "")
    lines = circuit.splitlines()
    header = [
        f".lib {model_library()} {section}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ] + [f".param {k}={v}" for k, v in job.params.items()]
    # the title line stays first, as SPICE wants
    (workdir / "circuit.cir").write_text("\n".join([lines[0], *header, *lines[1:], ".end", ""]))
    runs = max(job.mc_runs, 1)
    control = [
        "* runner control: corner %s section %s" % (job.corner, section),
        ".control",
        f"setseed {job.seed}",
        "source circuit.cir",
        # the corner figures as control vectors too, so measurements can use them
        f"let vdd = {corner['vdd']}",
        f"let temp_c = {corner['temp']}",
        *[f"let {k} = {v}" for k, v in job.params.items()],
        "let mc_run = 1",
        f"dowhile mc_run <= {runs}",
        "  if mc_run > 1",
        *[line for run, seed in job.reseed for line in (f"    if mc_run eq {run}", f"      setseed {seed}", "    end")],
        "    mc_source",
        "  end",
        "  echo mc_run = $&mc_run",
        body.strip("\n"),
        # free this run's plots; mc_run lives in the const plot
        "  destroy all",
        "  setplot const",
        "  let mc_run = mc_run + 1",
        "end",
        "echo runner_done = 1",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    deck = workdir / "run.sp"
    deck.write_text("\n".join(control))
    return deck


def parse_output(text: str) -> tuple[list[dict[str, float]], bool]:
    runs: list[dict[str, float]] = []
    done = False
    for line in text.splitlines():
        m = _VALUE.match(line)
        if not m:
            continue
        key, val = m.group(1), float(m.group(2))
        if key == "mc_run":
            runs.append({})
        elif key == "runner_done":
            done = True
        elif runs:
            runs[-1][key] = val
    return runs, done


@contextlib.contextmanager
def _flock(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


@contextlib.contextmanager
def cpu_slot():
    """Hold one of the machine-wide tool slots while a simulator or layout tool runs.

    The bench scheduler (upstream_edges.schedule) runs drivers side by side and sets UE_SLOTS to a
    folder with UE_JOBS slot files, so that all drivers together run at most UE_JOBS tools at once.
    Waiters queue by (UE_PRIORITY, arrival): only the head of the queue takes a free slot, so the
    long jobs of a prioritised driver are not starved. Without UE_SLOTS this does nothing.
    """
    folder = os.environ.get("UE_SLOTS")
    if not folder:
        yield
        return
    folder = Path(folder)
    n = workers()
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    prio = int(os.environ.get("UE_PRIORITY", "5"))
    ticket = queue / f"{prio}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    held = None
    try:
        while held is None:
            waiting = []
            for t in sorted(os.listdir(queue)):
                if _alive(int(t.split("-")[2])):
                    waiting.append(t)
                else:
                    (queue / t).unlink(missing_ok=True)   # a killed driver's ticket
            if waiting and waiting[0] == ticket.name:
                for k in range(n):
                    fh = open(folder / f"slot{k}", "w")
                    try:
                        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        fh.close()
                        continue
                    held = fh
                    break
            if held is None:
                time.sleep(0.1)
        ticket.unlink(missing_ok=True)
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if held is not None:
            fcntl.flock(held, fcntl.LOCK_UN)
            held.close()


def run_job(job: Job) -> Result:
    # two drivers running side by side may run a bench of the same name: one folder, one at a time
    with _flock(BUILD / "sim" / ".locks" / job.name), cpu_slot():
        return _run_job(job)


def _run_job(job: Job) -> Result:
    workdir = BUILD / "sim" / job.name
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    spinit = pdk_root() / "sky130A/libs.tech/ngspice/spinit"
    (workdir / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    deck = write_deck(job, workdir)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = run_tool(["ngspice", "-b", deck.name], cwd=workdir, env=env, timeout=job.timeout, label=job.name)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{job.name}: ngspice ran over {job.timeout:.0f} s") from exc
    log = proc.stdout + proc.stderr
    (workdir / "ngspice.log").write_text(log)
    runs, done = parse_output(proc.stdout)
    fatal = _FATAL.search(log)
    if fatal:
        raise BenchError(f"{job.name}: ngspice reported '{fatal.group(0).strip()}'; log {workdir}/ngspice.log")
    if not done or len(runs) != max(job.mc_runs, 1):
        tail = "\n".join(l for l in log.splitlines() if "rror" in l)[-800:]
        raise BenchError(f"{job.name}: ngspice did not finish all runs "
                         f"({len(runs)} of {max(job.mc_runs, 1)}); log {workdir}/ngspice.log\n{tail}")
    return Result(job, runs, workdir)


def tool_cpu_dir() -> Path:
    """Where run_tool logs tool CPU times (the scheduler points UE_TOOL_CPU into its logs folder)."""
    return Path(os.environ.get("UE_TOOL_CPU", BUILD / "logs" / "tool_cpu"))


def run_tool(cmd: list[str], cwd: Path, env: dict | None = None, timeout: float = 600,
             label: str = "") -> subprocess.CompletedProcess:
    """subprocess.run(cmd, capture_output=True, text=True) that also measures the tool's CPU time.

    The CPU time (user + system, from wait4, so the machine's load does not enter) is the result's
    `cpu` attribute and a line "tool label cpu wall" of <tool_cpu_dir()>/<UE_DRIVER>.tsv (the
    scheduler names the driver), from which the CI budget (docs/ci-budget.md) is summed.
    """
    t0 = time.time()
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        killed = threading.Event()

        def kill():
            killed.set()
            proc.kill()
        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            # wait4 reaps the process itself (not Popen.wait), so its rusage is this tool's alone
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        if killed.is_set():
            raise subprocess.TimeoutExpired(cmd, timeout)
        out.seek(0)
        err.seek(0)
        done = subprocess.CompletedProcess(cmd, proc.returncode, out.read().decode(errors="replace"),
                                           err.read().decode(errors="replace"))
    done.cpu = usage.ru_utime + usage.ru_stime
    tool_cpu_dir().mkdir(parents=True, exist_ok=True)
    with open(tool_cpu_dir() / f"{os.environ.get('UE_DRIVER', 'direct')}.tsv", "a") as fh:
        fh.write(f"{Path(cmd[0]).name}\t{label or Path(cwd).name}\t{done.cpu:.2f}\t{time.time() - t0:.2f}\n")
    return done


def tool_runs(driver: str, folder: Path | None = None) -> list[tuple[str, str, float]]:
    """(tool, job, CPU s) of every tool run `driver` made, from its tool_cpu log."""
    path = (folder or tool_cpu_dir()) / f"{driver}.tsv"
    return [(tool, label, float(cpu)) for tool, label, cpu, _ in
            (line.split("\t") for line in (path.read_text().splitlines() if path.exists() else []))]


def tool_cpu(driver: str, folder: Path | None = None) -> dict[str, float]:
    """CPU seconds per tool (ngspice, magic, netgen) that `driver` ran."""
    out: dict[str, float] = {}
    for tool, _, cpu in tool_runs(driver, folder):
        out[tool] = out.get(tool, 0.0) + cpu
    return out


def workers() -> int:
    return int(os.environ.get("UE_JOBS", os.cpu_count() or 2))


def run_jobs(jobs: list[Job]) -> list[Result]:
    """Run jobs over the cores, one ngspice thread each; order is kept."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return list(pool.map(run_job, jobs))


def split_mc(job: Job, chunks: int, processes: int | None = None) -> list[Job]:
    """Split a Monte Carlo job into `chunks` seed chunks, run in `processes` processes (default: one each).

    The set still repeats exactly: chunk c uses seed job.seed*1000 + c, whichever process runs it. A process
    that runs several chunks re-seeds between them (Job.reseed) and gives the same runs as one process per
    chunk (tests/test_runner.py), without the ~4.5 s library load of every further process.
    """
    if job.mc_runs < 2 or chunks < 2:
        return [job]
    per = [job.mc_runs // chunks + (1 if c < job.mc_runs % chunks else 0) for c in range(chunks)]
    segs = [(c, job.seed * 1000 + c, n) for c, n in enumerate(per) if n]
    procs = min(processes or len(segs), len(segs))
    groups = [segs[len(segs) * k // procs:len(segs) * (k + 1) // procs] for k in range(procs)]
    out = []
    for g in groups:
        first, last = g[0][0], g[-1][0]
        tag = f"{job.tag}c{first}" + (f"-{last}" if last != first else "")
        starts = [1 + sum(n for *_, n in g[:i]) for i in range(len(g))]
        out.append(Job(job.bench, job.corner, sum(n for *_, n in g), g[0][1], dict(job.params), tag.strip(),
                       job.timeout * len(g), tuple((r, seed) for r, (_, seed, _) in zip(starts[1:], g[1:]))))
    return out


def tool_versions() -> dict[str, str]:
    """First version line of each EDA tool, for the run log."""
    probes = {
        "ngspice": (["ngspice", "-v"], r"ngspice-\S+"),
        "magic": (["magic", "--version"], r"\S+"),
        "netgen": (["netgen", "-batch", "quit"], r"Netgen \S+"),
        "xschem": (["xschem", "-v"], r"XSCHEM V\S+"),
        "iverilog": (["iverilog", "-V"], r"Icarus Verilog version \S+"),
    }
    out = {}
    for tool, (cmd, pat) in probes.items():
        try:
            p = subprocess.run(cmd, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
            m = re.search(pat, p.stdout + p.stderr)
            out[tool] = m.group(0) if m else "unknown"
        except (OSError, subprocess.TimeoutExpired):
            out[tool] = "not found"
    return out


if __name__ == "__main__":
    for tool, ver in tool_versions().items():
        print(f"{tool}: {ver}")
