"""Planted layout faults: a named mutation on a copy of a cell in build/, caught by its named check.

A Target names a layout: its top cell, the files that make it (a Magic Tcl layout script and/or
.mag files, copied into every work folder: the sources are never touched), the Tcl that builds the
cell from those copies, and the schematic netlist LVS compares against. A Fault is a Magic edit
(commands run on the loaded top cell; to change a subcell, `load` it in the edit, change and
`save` it, then `load` the top cell again) and/or a Python mutation of the copied files, plus the
check that must catch it:

  drc           full-deck DRC (drc_ignore rules left out) reports errors; the clean copy has none
  lvs           netgen LVS fails; the clean copy matches
  lvs_property  netgen LVS finds the topology matching but property errors; the clean copy matches

plant() runs the clean copy and every fault, each in build/<work>/<name>/, through the same script
(DRC, extraction, LVS), so a check that cannot fail shows up as a clean copy failing or a fault
not caught. The bitcell faults (sram/bitcell/faults.py) use it; an array or macro layout can be
pointed at it the same way.
"""
from __future__ import annotations

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import runner
from .layout_flow import netgen_lvs, parse_drc, run_magic

CHECKS = ("drc", "lvs", "lvs_property")

SCRIPT = """\
{draw}
load {cell}
{edit}
select top cell
save {cell}
drc_report {cell}
extract all
ext2spice lvs
ext2spice -o {cell}_lvs.spice
quit -noprompt
"""


@dataclass
class Target:
    cell: str                             # top cell
    schematic: Path                       # netlist LVS compares against (a .subckt named cell)
    sources: list[Path]                   # layout script(s) and/or .mag files, copied to each work folder
    draw: str = ""                        # Tcl that makes the cell from the copies ("" = the .mag copies are it)
    drc_ignore: tuple[str, ...] = ()      # rule names, e.g. "nwell.4", left out of the DRC count
    timeout: float = 600


@dataclass
class Fault:
    name: str
    check: str                            # one of CHECKS
    edit: str = ""                        # Magic commands on the loaded top cell
    mutate: Callable[[Path], None] | None = None   # changes the copied files in the work folder
    what: str = ""

    def __post_init__(self):
        if self.check not in CHECKS:
            raise ValueError(f"fault {self.name}: check '{self.check}' is not one of {CHECKS}")
        if not self.edit and self.mutate is None:
            raise ValueError(f"fault {self.name}: no edit and no mutation")


@dataclass
class LayoutCheck:
    name: str
    drc: dict[str, int]               # full deck, every rule
    drc_errors: int                   # without the target's drc_ignore rules
    lvs_match: bool                   # unique match, pins equivalent, no property errors
    topology_match: bool              # "Circuits match uniquely" (property errors allowed)
    property_errors: bool
    pins_ok: bool
    report: Path
    lvs_text: str = field(repr=False, default="")

    @property
    def verdict(self) -> str:
        if self.lvs_match:
            return "match"
        return ("topology match, PROPERTY ERRORS" if self.topology_match and self.property_errors
                else "MISMATCH" + ("" if self.pins_ok else " (pins differ)"))


def layout_check(target: Target, name: str, work: Path, edit: str = "",
                 mutate: Callable[[Path], None] | None = None) -> LayoutCheck:
    """Copy the target's sources into work, apply mutate and edit, then DRC, extract and LVS."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for src in target.sources:
        shutil.copy(src, work / Path(src).name)
    if mutate is not None:
        mutate(work)
    out = run_magic(SCRIPT.format(draw=target.draw, cell=target.cell, edit=edit), work, timeout=target.timeout)
    drc = parse_drc(out, target.cell)
    n = sum(v for why, v in drc.items() if not any(f"({r})" in why for r in target.drc_ignore))
    layout = work / f"{target.cell}_lvs.spice"
    if not layout.exists():
        raise RuntimeError(f"{name}: magic wrote no extracted netlist; see {work / 'magic.log'}")
    lvs = netgen_lvs(layout, Path(target.schematic), target.cell, work / "lvs.log", timeout=target.timeout)
    return LayoutCheck(name, drc, n, lvs.ok, lvs.topology, lvs.property_errors, lvs.pins, lvs.report, lvs.text)


def caught(fault: Fault, faulty: LayoutCheck, clean: LayoutCheck) -> bool:
    """Did the fault's own check fail on the faulty copy while passing on the clean one?"""
    if fault.check == "drc":
        return faulty.drc_errors >= 1 and clean.drc_errors == 0
    if fault.check == "lvs":
        return not faulty.lvs_match and clean.lvs_match
    return faulty.topology_match and faulty.property_errors and clean.lvs_match


def plant(target: Target, faults: list[Fault], work_root: Path, workers: int | None = None) -> dict[str, LayoutCheck]:
    """The clean copy ("clean") and every fault, side by side; {name: LayoutCheck}."""
    names = [f.name for f in faults]
    if "clean" in names or len(set(names)) != len(names):
        raise ValueError(f"fault names must be unique and not 'clean': {names}")
    todo = [("clean", "", None)] + [(f.name, f.edit, f.mutate) for f in faults]
    with ThreadPoolExecutor(max_workers=workers or max(2, min(len(todo), runner.workers()))) as ex:
        futs = {n: ex.submit(layout_check, target, n, work_root / n, e, m) for n, e, m in todo}
        return {n: f.result() for n, f in futs.items()}


def report(faults: list[Fault], checks: dict[str, LayoutCheck]) -> tuple[dict[str, bool], list[str]]:
    """({fault: caught}, one line per fault)."""
    clean = checks["clean"]
    out, lines = {}, []
    for f in faults:
        x = checks[f.name]
        out[f.name] = caught(f, x, clean)
        lines.append(f"fault {f.name} ({f.check}): DRC {x.drc_errors} vs clean {clean.drc_errors}; "
                     f"LVS {x.verdict} vs clean {clean.verdict} -> {'caught' if out[f.name] else 'NOT CAUGHT'}")
    return out, lines
