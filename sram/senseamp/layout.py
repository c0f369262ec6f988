"""StrongARM sense amplifier layout: draw (layout.tcl), full-deck DRC (taps included, no waiver),
extraction and netgen LVS against the xschem netlist of senseamp.sch.

    python -m sram.senseamp.layout

Work files (.mag, .ext, GDS, extracted netlist, LVS report) go to build/senseamp/. Writes
build/layout/senseamp.json ({drc_errors, lvs_match, area_um2}; not a spec row) and, when matplotlib
is importable, sram/senseamp/figures/layout.png. Exits non-zero on any DRC error or an LVS mismatch.
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from upstream_edges import runner
from upstream_edges.layout_flow import layout_png, netgen_lvs, parse_drc, run_magic
from sram.netlist import netlist

HERE = Path(__file__).resolve().parent
WORK = runner.BUILD / "senseamp"
CELL = "senseamp"

MAGIC_SCRIPT = """\
source {layout}
senseamp_draw
load senseamp
drc_report senseamp
select top cell
puts "ABUT|[property FIXED_BBOX]"
extract all
ext2spice lvs
ext2spice -o senseamp_lvs.spice
gds write senseamp.gds
quit -noprompt
"""


def magic() -> str:
    WORK.mkdir(parents=True, exist_ok=True)
    for f in WORK.glob(f"{CELL}*.mag"):
        f.unlink()
    return run_magic(MAGIC_SCRIPT.format(layout=HERE / "layout.tcl"), WORK, timeout=300)


def main() -> int:
    t0 = time.time()
    out = magic()
    errs = parse_drc(out, "senseamp")
    n_drc = sum(errs.values())
    m = re.search(r"^ABUT\|(-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M)
    if not m:
        raise RuntimeError("no abutment box from magic")
    x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())   # internal units (0.005 um), as bitcell
    w, h = x2 - x1, y2 - y1
    area = w * h
    schematic = netlist(HERE / "senseamp.sch")
    lvs = netgen_lvs(WORK / "senseamp_lvs.spice", schematic, CELL, WORK / f"{CELL}_lvs.log")
    ok, problems, report = lvs.ok, lvs.problems, lvs.report

    print(f"senseamp area: {w:.3f} x {h:.3f} um = {area:.2f} um2 (abutment box; one bitcell pitch wide)")
    detail = "; ".join(f"{n} x {why}" for why, n in sorted(errs.items()))
    print(f"senseamp DRC: {n_drc} errors (drc(full), taps included)" + (f" [{detail}]" if detail else ""))
    print(f"senseamp LVS: {'match' if ok else 'MISMATCH: ' + ', '.join(problems)} (report {report})")
    fig = layout_png(WORK / f"{CELL}.mag", HERE / "figures" / "layout.png", w, h,
                     f"senseamp {w:.2f} x {h:.2f} um\n(dashed: abutment box)", (3.6, 11))
    print(f"figure: {fig}")
    dest = runner.BUILD / "layout" / f"{CELL}.json"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps({"drc_errors": n_drc, "lvs_match": ok, "area_um2": round(area, 4)},
                               indent=1) + "\n")
    print(f"wrote {dest} ({time.time() - t0:.1f} s)")
    return 0 if ok and n_drc == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
