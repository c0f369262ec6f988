"""Draw, check and compare a list of SRAM layout cells in one Magic run:

for every cell: full-deck DRC (drc(full), no waiver), abutment box, extraction and `ext2spice lvs`,
then netgen LVS against the xschem netlist of its schematic. Prints one grep-able line per check:

    DRC <cell>: <n> errors
    LVS <cell>: match | MISMATCH (...)

and writes build/layout/<cell>.json ({drc_errors, lvs_match, area_um2, w_um, h_um}), which
sram.layout_summary adds up into ci.drc_errors and ci.lvs_mismatches.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from upstream_edges import runner
from upstream_edges.layout_flow import netgen_lvs, parse_drc, run_magic
from sram import stack
from sram.netlist import netlist

OUT = runner.BUILD / "layout"


@dataclass
class Cell:
    name: str
    draw: str                 # Tcl that creates and saves the cell (and any cell it places)
    schematic: Path | None    # xschem .sch (or a .spice) whose top subckt has the cell's name (None: no LVS)
    drc: bool = True


def run_cells(work: str, cells: list[Cell], timeout: float = 900, record: bool = True) -> bool:
    """record: write build/layout/<cell>.json (the CI rows count those); tests pass False."""
    wd = runner.BUILD / work
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("*.mag"):
        f.unlink()
    script = "".join(c.draw for c in cells)
    for c in cells:
        script += f"load {c.name}\nselect top cell\nputs \"ABUT|{c.name}|[property FIXED_BBOX]\"\n"
        if c.drc:
            script += f"drc_report {c.name}\n"
        script += (f"extract all\next2spice lvs\next2spice -o {c.name}_lvs.spice\n"
                   f"gds write {c.name}.gds\n")
    script += "quit -noprompt\n"
    out = run_magic(script, wd, timeout=timeout)
    ok = True
    OUT.mkdir(parents=True, exist_ok=True)
    for c in cells:
        w, h = stack.parse_abut(out, c.name)
        n_drc = sum(parse_drc(out, c.name).values()) if c.drc else 0
        if c.drc:
            errs = parse_drc(out, c.name)
            detail = "; ".join(f"{n} x {why}" for why, n in sorted(errs.items()))
            print(f"DRC {c.name}: {n_drc} errors" + (f" [{detail}]" if detail else ""))
        match = None
        if c.schematic is not None:
            sch = c.schematic if c.schematic.suffix == ".spice" else netlist(c.schematic)
            lvs = netgen_lvs(wd / f"{c.name}_lvs.spice", sch, c.name, wd / f"{c.name}_lvs.log")
            match = lvs.ok
            print(f"LVS {c.name}: {'match' if lvs.ok else 'MISMATCH: ' + ', '.join(lvs.problems)}"
                  f" (report {lvs.report})")
        print(f"AREA {c.name}: {w:.3f} x {h:.3f} um = {w * h:.2f} um2 (abutment box)")
        ok &= n_drc == 0 and match is not False
        if record:
            (OUT / f"{c.name}.json").write_text(json.dumps(
                {"drc_errors": n_drc, "lvs_match": match, "area_um2": round(w * h, 3),
                 "w_um": round(w, 3), "h_um": round(h, 3)}, indent=1) + "\n")
    return ok


def cli(work: str, make_cells) -> int:
    """Entry point of a layout driver: draw and check make_cells(); exit status 1 on any failure."""
    import time
    t0 = time.time()
    ok = run_cells(work, make_cells())
    print(f"({time.time() - t0:.1f} s)")
    return 0 if ok else 1
