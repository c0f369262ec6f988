"""6T bitcell layout: draw (layout.tcl), full-deck DRC of the cell and of a 2x2 tile with taps,
extraction and netgen LVS against the xschem netlist of bitcell.sch.

    python -m sram.bitcell.layout

Work files (.mag, .ext, GDS, extracted netlist, LVS report) go to build/bitcell/. Writes
build/results/bitcell_layout.json (sram.bitcell_area, view "layout", corner "all") and, when
matplotlib is importable, sram/bitcell/figures/layout.png.
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

from upstream_edges import results, runner
from upstream_edges.layout_flow import layout_png, netgen_lvs, parse_drc, run_magic
from sram.netlist import netlist

HERE = Path(__file__).resolve().parent
WORK = runner.BUILD / "bitcell"
TAP_RULES = ("nwell.4", "LU.2", "LU.3")      # well-tap rules: a lone cell has no taps by design

MAGIC_SCRIPT = """\
source {layout}
bitcell_draw
tile_draw
load bitcell
drc_report bitcell
select top cell
puts "ABUT|[property FIXED_BBOX]"
load bitcell_tile
drc_report tile
load bitcell
extract all
ext2spice lvs
ext2spice -o bitcell_lvs.spice
gds write bitcell.gds
quit -noprompt
"""


def magic() -> str:
    WORK.mkdir(parents=True, exist_ok=True)
    for f in WORK.glob("bitcell*.mag"):
        f.unlink()
    return run_magic(MAGIC_SCRIPT.format(layout=HERE / "layout.tcl"), WORK)


def main() -> int:
    t0 = time.time()
    out = magic()
    cell = parse_drc(out, "bitcell")
    tile = parse_drc(out, "tile")
    m = re.search(r"^ABUT\|(-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M)
    if not m:
        raise RuntimeError("no abutment box from magic")
    x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())
    w, h = x2 - x1, y2 - y1
    area = w * h

    n_cell = sum(cell.values())
    n_tap = sum(n for why, n in cell.items() if any(f"({r})" in why for r in TAP_RULES))
    n_tile = sum(tile.values())
    schematic = netlist(HERE / "bitcell.sch")
    lvs = netgen_lvs(WORK / "bitcell_lvs.spice", schematic, "bitcell", WORK / "bitcell_lvs.log")
    ok, problems, report = lvs.ok, lvs.problems, lvs.report

    def fmt(d):
        return "; ".join(f"{n} x {why}" for why, n in sorted(d.items())) or "-"

    print(f"bitcell area: {w:.3f} x {h:.3f} um = {area:.4f} um2 (abutment box)")
    print(f"bitcell DRC: {n_cell - n_tap} errors (plus {n_tap} well-tap errors {'/'.join(TAP_RULES)} "
          f"expected of a lone cell without taps) [{fmt(cell)}]")
    print(f"bitcell tile DRC (2x2 mirrored + tap row): {n_tile} errors [{fmt(tile)}]")
    print(f"bitcell LVS: {'match' if ok else 'MISMATCH: ' + ', '.join(problems)} (report {report})")
    fig = layout_png(WORK / "bitcell.mag", HERE / "figures" / "layout.png", w, h,
                     f"bitcell layout {w:.2f} x {h:.2f} um (dashed: abutment box)", (8, 3))
    print(f"figure: {fig}")
    note = (f"{w:.3f} x {h:.3f} um abutment box; DRC cell {n_cell - n_tap} (+{n_tap} tap-only), "
            f"tile {n_tile}; LVS {'match' if ok else 'mismatch'}")
    dest = runner.BUILD / "layout" / "bitcell.json"       # for sram.layout_summary
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps({"drc_errors": n_tile + n_cell - n_tap, "lvs_match": ok,
                                "area_um2": round(area, 4)}, indent=1) + "\n")
    path = results.write("bitcell_layout",
                         [results.measurement("sram.bitcell_area", "all", "layout", round(area, 4), note)])
    print(f"wrote {path} ({time.time() - t0:.1f} s)")
    return 0 if ok and n_tile == 0 and n_cell == n_tap else 1


if __name__ == "__main__":
    sys.exit(main())
