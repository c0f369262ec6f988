"""6T bitcell layout: draw (layout.tcl), full-deck DRC of the cell and of a 2x2 tile with taps,
extraction and netgen LVS against the xschem netlist of bitcell.sch.

    python -m sram.bitcell.layout

Work files (.mag, .ext, GDS, extracted netlist, LVS report) go to build/bitcell/. Writes
build/results/bitcell_layout.json (sram.bitcell_area, view "layout", corner "all") and, when
matplotlib is importable, sram/bitcell/figures/layout.png.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from upstream_edges import results, runner
from sram.netlist import netlist

HERE = Path(__file__).resolve().parent
WORK = runner.BUILD / "bitcell"
TAP_RULES = ("nwell.4", "LU.2", "LU.3")      # well-tap rules: a lone cell has no taps by design

MAGIC_SCRIPT = """\
source {layout}
bitcell_draw
tile_draw
proc report {{tag}} {{
    drc style drc(full) ; drc euclidean on
    select top cell ; drc check ; drc catchup
    foreach {{why boxes}} [drc listall why] {{ puts "DRC|$tag|[llength $boxes]|$why" }}
    puts "DRC|$tag|END"
}}
load bitcell
report bitcell
select top cell
puts "ABUT|[property FIXED_BBOX]"
load bitcell_tile
report tile
load bitcell
extract all
ext2spice lvs
ext2spice -o bitcell_lvs.spice
gds write bitcell.gds
quit -noprompt
"""


def magic() -> str:
    pdk = runner.pdk_root()
    WORK.mkdir(parents=True, exist_ok=True)
    for f in WORK.glob("bitcell*.mag"):
        f.unlink()
    script = WORK / "run_layout.tcl"
    script.write_text(MAGIC_SCRIPT.format(layout=HERE / "layout.tcl"))
    env = dict(os.environ, PDK_ROOT=str(pdk))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                        str(pdk / "sky130A/libs.tech/magic/sky130A.magicrc"), str(script)],
                       cwd=WORK, env=env, capture_output=True, text=True, timeout=600,
                       stdin=subprocess.DEVNULL)
    (WORK / "magic.log").write_text(p.stdout + p.stderr)
    return p.stdout


def parse_drc(out: str, tag: str) -> dict[str, int]:
    if f"DRC|{tag}|END" not in out:
        raise RuntimeError(f"magic did not finish the DRC of {tag}: see {WORK / 'magic.log'}")
    errs: dict[str, int] = {}
    for m in re.finditer(rf"^DRC\|{tag}\|(\d+)\|(.*)$", out, re.M):
        errs[m.group(2)] = errs.get(m.group(2), 0) + int(m.group(1))
    return errs


def lvs(layout: Path, schematic: Path) -> tuple[bool, list[str], Path]:
    pdk = runner.pdk_root()
    report = WORK / "bitcell_lvs.log"
    subprocess.run(["netgen", "-batch", "lvs", f"{layout} bitcell", f"{schematic} bitcell",
                    str(pdk / "sky130A/libs.tech/netgen/sky130A_setup.tcl"), str(report)],
                   cwd=WORK, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
                   env=dict(os.environ, PDK_ROOT=str(pdk)))
    text = report.read_text()
    problems = []
    if "Final result: Circuits match uniquely." not in text:
        problems.append("circuits do not match uniquely")
    if "Property errors were found" in text:
        problems.append("property errors")
    # the top cell's pin comparison is the last "Subcircuit pins" block
    top_pins = text.rsplit("Subcircuit pins:", 1)[-1]
    if "Cell pin lists are equivalent." not in top_pins:
        problems.append("pins not equivalent")
    return not problems, problems, report


def png(mag: Path, out: Path) -> Path | None:
    try:
        import matplotlib.pyplot as plt
        from matplotlib.patches import Rectangle
        from upstream_edges.plots import save_figure
    except ImportError:
        return None
    colours = {"nwell": ("#c8c8ff", 1), "pwell": (None, 0), "ndiff": ("#3cb043", 2),
               "pdiff": ("#d08030", 2), "ntransistor": ("#3cb043", 2), "ptransistor": ("#d08030", 2),
               "nmos": ("#3cb043", 2), "pmos": ("#d08030", 2),
               "poly": ("#e03030", 3), "ndiffc": ("#202020", 5), "pdiffc": ("#202020", 5),
               "polycont": ("#202020", 5), "locali": ("#a060e0", 4), "viali": ("#404040", 6),
               "metal1": ("#4090ff", 6), "via1": ("#303030", 7), "metal2": ("#ff60c0", 8)}
    fig, ax = plt.subplots(figsize=(8, 3))
    layer = None
    scale = 0.005                      # um per internal unit (magscale 1 2 at 0.01 um lambda)
    for line in mag.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer in colours and colours[layer][0]:
            x1, y1, x2, y2 = (int(v) * scale for v in line.split()[1:5])
            c, z = colours[layer]
            alpha = 0.35 if layer in ("metal1", "metal2", "nwell") else 0.7
            if layer in ("metal1", "metal2"):   # outlines, so the layers below stay visible
                ax.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, ec=c, lw=1.5, zorder=z))
            else:
                ax.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fc=c, ec="k", lw=0.3, alpha=alpha,
                                       zorder=z))
    ax.add_patch(Rectangle((0, 0), W_H[0], W_H[1], fill=False, ec="k", lw=1.2, ls="--", zorder=9))
    ax.set_xlim(-0.4, W_H[0] + 0.4)
    ax.set_ylim(-0.4, W_H[1] + 0.4)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"bitcell layout {W_H[0]:.2f} x {W_H[1]:.2f} um (dashed: abutment box)")
    return save_figure(fig, out)


W_H = [0.0, 0.0]


def main() -> int:
    t0 = time.time()
    out = magic()
    cell = parse_drc(out, "bitcell")
    tile = parse_drc(out, "tile")
    m = re.search(r"^ABUT\|(-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M)
    if not m:
        raise RuntimeError("no abutment box from magic")
    x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())
    W_H[:] = [x2 - x1, y2 - y1]
    area = W_H[0] * W_H[1]

    n_cell = sum(cell.values())
    n_tap = sum(n for why, n in cell.items() if any(f"({r})" in why for r in TAP_RULES))
    n_tile = sum(tile.values())
    schematic = netlist(HERE / "bitcell.sch")
    ok, problems, report = lvs(WORK / "bitcell_lvs.spice", schematic)

    def fmt(d):
        return "; ".join(f"{n} x {why}" for why, n in sorted(d.items())) or "-"

    print(f"bitcell area: {W_H[0]:.3f} x {W_H[1]:.3f} um = {area:.4f} um2 (abutment box)")
    print(f"bitcell DRC: {n_cell - n_tap} errors (plus {n_tap} well-tap errors {'/'.join(TAP_RULES)} "
          f"expected of a lone cell without taps) [{fmt(cell)}]")
    print(f"bitcell tile DRC (2x2 mirrored + tap row): {n_tile} errors [{fmt(tile)}]")
    print(f"bitcell LVS: {'match' if ok else 'MISMATCH: ' + ', '.join(problems)} (report {report})")
    fig = png(WORK / "bitcell.mag", HERE / "figures" / "layout.png")
    if fig:
        print(f"figure: {fig}")
    note = (f"{W_H[0]:.3f} x {W_H[1]:.3f} um abutment box; DRC cell {n_cell - n_tap} (+{n_tap} tap-only), "
            f"tile {n_tile}; LVS {'match' if ok else 'mismatch'}")
    path = results.write("bitcell_layout",
                         [results.measurement("sram.bitcell_area", "all", "layout", round(area, 4), note)])
    print(f"wrote {path} ({time.time() - t0:.1f} s)")
    return 0 if ok and n_tile == 0 and n_cell == n_tap else 1


if __name__ == "__main__":
    sys.exit(main())
