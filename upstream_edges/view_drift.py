"""Planted view drifts: each must be caught by the agreement test of its block (row reg.view_drift).

    python -m upstream_edges.view_drift

Every drift is planted in a copy under build/regress/ (never in the sources):

  sram_model_bit9      behavioural: the Verilog model sram16x16.v writes bit 9 stuck at 0
  sram_netlist_din34   transistor: the macro netlist with the din inputs of columns 3 and 4 swapped
  event_model_tap      behavioural: the event model clocks stage i after i delay elements (not i-1)

The SRAM drifts are held by upstream_edges.agreement against the other view on the same operations,
taken from the pattern file tests/cases/random_1.pat (its first WORDS words written to addresses 0..
and read back): the Icarus run of the model against ngspice runs of the clean and the drifted
netlists at tt. The clean pair must agree for a drift to count as caught. (tests/test_regression.py
also holds the drifted model against the transistor March C- of sram.macro.measure.)
The event model has no transistor view yet (the core is not built), so its drift is held against
the hand-analysis equations by its own tests: tests/test_event_model.py run on a copy of the
package with the drift must fail, and on an unchanged copy must pass.

Writes build/results/view_drift.json (reg.view_drift at tt, view ci: drifts not caught) and
build/regress/view_drift.json (the traces).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from upstream_edges import agreement, results, runner

WORK = runner.BUILD / "regress"
PATTERN = runner.ROOT / "tests" / "cases" / "random_1.pat"
WORDS = 3                 # 3 writes + 3 reads: 6 clock cycles of the transistor macro (~1 min each run)
EVENT_TESTS = runner.ROOT / "tests" / "test_event_model.py"

# (file, text, replacement): each must occur exactly once in the copy
MODEL_DRIFT = ("else     mem[addr] <= din;", "else     mem[addr] <= din & ~16'h0200;")
NETLIST_DRIFT = [(" clki din3 dout3 ", " clki din4 dout3 "), (" clki din4 dout4 ", " clki din3 dout4 ")]
EVENT_DRIFT = ("t_clk = [sum(tC[: i - 1]) for i in range(1, N + 1)]", "t_clk = [sum(tC[: i]) for i in range(1, N + 1)]")


def replace_once(text: str, old: str, new: str, where: str) -> str:
    if text.count(old) != 1:
        raise RuntimeError(f"{where}: '{old}' does not occur exactly once; the drift cannot be planted")
    return text.replace(old, new)


def drifted_model(folder: Path) -> Path:
    from sram.macro import views
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "sram16x16_drift.v"
    out.write_text(replace_once(views.MODEL.read_text(), *MODEL_DRIFT, where=str(views.MODEL)))
    return out


def drifted_netlist(src: Path, out: Path) -> Path:
    text = src.read_text()
    for old, new in NETLIST_DRIFT:
        text = replace_once(text, old, new, where=str(src))
    out.write_text(text)
    return out


def sram_drifts() -> dict:
    """Both SRAM drifts on the operations of PATTERN; the traces and the verdicts."""
    from sram.macro import views
    from sram.netlist import netlist
    folder = WORK / "sram"
    folder.mkdir(parents=True, exist_ok=True)
    ops = views.ops_from_pattern(PATTERN, WORDS)
    src = netlist(views.HERE / "sram16x16.sch")
    nets = {"clean": folder / "sram16x16_clean.spice", "drift": folder / "sram16x16_drift.spice"}
    shutil.copy(src, nets["clean"])
    drifted_netlist(src, nets["drift"])
    done = runner.run_jobs(views.transistor_jobs(ops, nets, folder))
    tran = {name: views.words_read(r.runs[0], ops) for name, r in zip(nets, done)}
    model = drifted_model(folder)
    beh = {"clean": views.verilog_reads(ops), "drift": views.verilog_reads(ops, model)}
    drifts = [
        agreement.Drift("sram_model_bit9", "behavioural", lambda: lambda _ops: beh["drift"],
                        "sram16x16.v copy writes bit 9 stuck at 0"),
        agreement.Drift("sram_netlist_din34", "transistor", lambda: lambda _ops: tran["drift"],
                        "macro netlist copy with din3/din4 of columns 3 and 4 swapped"),
    ]
    clean, res = agreement.check_drifts(lambda _ops: beh["clean"], lambda _ops: tran["clean"], ops, drifts)
    return dict(ops=ops, verilog=beh, transistor=tran, clean_differences=clean,
                drifts=[r.__dict__ for r in res])


def copy_package(dest: Path, drift: tuple[str, str] | None) -> Path:
    """A copy of upstream_edges under dest/, with the event model drifted if drift is given."""
    if dest.exists():
        shutil.rmtree(dest)
    pkg = dest / "upstream_edges"
    shutil.copytree(runner.ROOT / "upstream_edges", pkg, ignore=shutil.ignore_patterns("__pycache__"))
    if drift:
        em = pkg / "event_model.py"
        em.write_text(replace_once(em.read_text(), *drift, where=str(em)))
    return dest


def event_model_tests(dest: Path) -> dict:
    """Run tests/test_event_model.py against the package copy in dest; {"passed", "module", "tail"}."""
    env = dict(os.environ, PYTHONPATH=str(dest))
    # run from dest, so that the copy (not the worktree's package) is the one imported
    mod = subprocess.run([sys.executable, "-c", "import upstream_edges.event_model as m; print(m.__file__)"],
                         cwd=dest, env=env, capture_output=True, text=True, timeout=60).stdout.strip()
    if not Path(mod).resolve().is_relative_to(dest.resolve()):
        raise RuntimeError(f"the event model copy in {dest} is not the one imported ({mod})")
    # -x: one failing test is the verdict (a failing hypothesis test otherwise shrinks for a long time)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", str(EVENT_TESTS)],
                       cwd=dest, env=env, capture_output=True, text=True, timeout=900)
    tail = [l for l in p.stdout.splitlines() if l.strip()][-6:]
    return dict(passed=p.returncode == 0, returncode=p.returncode, module=mod, tail=tail)


def event_model_drift(folder: Path = WORK, drift: tuple[str, str] = EVENT_DRIFT) -> dict:
    clean = event_model_tests(copy_package(folder / "event_model_clean", None))
    drift = event_model_tests(copy_package(folder / "event_model_drift", drift))
    return dict(clean=clean, drift=drift, caught=clean["passed"] and not drift["passed"])


def main() -> int:
    t0 = time.time()
    sram = sram_drifts()
    em = event_model_drift()
    verdicts = [(d["name"], d["side"], d["caught"], d["what"], len(d["differences"])) for d in sram["drifts"]]
    verdicts.append(("event_model_tap", "behavioural", em["caught"],
                     "event model copy clocks stage i after i elements", None))
    missed = sum(not c for _, _, c, _, _ in verdicts)
    print(f"SRAM clean pair on {len(sram['ops'])} operations of {PATTERN.name}: "
          f"{'agree' if not sram['clean_differences'] else 'DIFFER: ' + '; '.join(sram['clean_differences'])}")
    for d in sram["drifts"]:
        print(f"drift {d['name']} ({d['side']}): {'caught' if d['caught'] else 'NOT CAUGHT'}; "
              f"{len(d['differences'])} differences: {'; '.join(d['differences'][:3])}")
    print(f"drift event_model_tap (behavioural): {'caught' if em['caught'] else 'NOT CAUGHT'}; "
          f"tests on the drifted copy: {em['drift']['tail'][-1] if em['drift']['tail'] else '?'}; "
          f"on the clean copy: {em['clean']['tail'][-1] if em['clean']['tail'] else '?'}")
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "view_drift.json").write_text(json.dumps(dict(sram=sram, event_model=em), indent=1, default=str) + "\n")
    note = "; ".join(f"{n} ({s}) {'caught' if c else 'NOT CAUGHT'}" for n, s, c, _, _ in verdicts)
    path = results.write("view_drift", [results.measurement(
        "reg.view_drift", "tt", "ci", missed,
        f"{len(verdicts)} planted drifts: {note}. SRAM: Icarus model vs ngspice macro at tt on "
        f"{len(sram['ops'])} operations from {PATTERN.name}; event model: its own tests against the hand-analysis "
        f"equations (no transistor core yet)")])
    print(f"reg.view_drift = {missed} of {len(verdicts)} not caught -> {path.relative_to(runner.ROOT)} "
          f"({time.time() - t0:.0f} s)")
    return 0 if missed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
