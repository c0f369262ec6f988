"""StrongARM sense amplifier layout: draw (layout.tcl), full-deck DRC (taps included, no waiver),
extraction and netgen LVS against the xschem netlist of senseamp.sch.

    python -m sram.senseamp.layout

Work files (.mag, .ext, GDS, extracted netlist, LVS report) go to build/senseamp/. Writes
build/layout/senseamp.json ({drc_errors, lvs_match, area_um2}; not a spec row) and, when matplotlib
is importable, sram/senseamp/figures/layout.png. Exits non-zero on any DRC error or an LVS mismatch.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from upstream_edges import runner
from sram.netlist import netlist

HERE = Path(__file__).resolve().parent
WORK = runner.BUILD / "senseamp"
CELL = "senseamp"

MAGIC_SCRIPT = """\
source {layout}
senseamp_draw
load senseamp
drc style drc(full) ; drc euclidean on
select top cell ; drc check ; drc catchup
foreach {{why boxes}} [drc listall why] {{ puts "DRC|[llength $boxes]|$why" }}
puts "DRC|END"
select top cell
puts "ABUT|[property FIXED_BBOX]"
extract all
ext2spice lvs
ext2spice -o senseamp_lvs.spice
gds write senseamp.gds
quit -noprompt
"""


def magic() -> str:
    pdk = runner.pdk_root()
    WORK.mkdir(parents=True, exist_ok=True)
    for f in WORK.glob(f"{CELL}*.mag"):
        f.unlink()
    script = WORK / "run_layout.tcl"
    script.write_text(MAGIC_SCRIPT.format(layout=HERE / "layout.tcl"))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                        str(pdk / "sky130A/libs.tech/magic/sky130A.magicrc"), str(script)],
                       cwd=WORK, env=dict(os.environ, PDK_ROOT=str(pdk)), capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    (WORK / "magic.log").write_text(p.stdout + p.stderr)
    if "DRC|END" not in p.stdout:
        raise RuntimeError(f"magic did not finish the DRC: see {WORK / 'magic.log'}")
    return p.stdout


def lvs(layout: Path, schematic: Path) -> tuple[bool, list[str], Path]:
    pdk = runner.pdk_root()
    report = WORK / f"{CELL}_lvs.log"
    subprocess.run(["netgen", "-batch", "lvs", f"{layout} {CELL}", f"{schematic} {CELL}",
                    str(pdk / "sky130A/libs.tech/netgen/sky130A_setup.tcl"), str(report)],
                   cwd=WORK, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
                   env=dict(os.environ, PDK_ROOT=str(pdk)))
    text = report.read_text()
    problems = []
    if "Final result: Circuits match uniquely." not in text:
        problems.append("circuits do not match uniquely")
    if "Property errors were found" in text:
        problems.append("property errors")
    if "Cell pin lists are equivalent." not in text.rsplit("Subcircuit pins:", 1)[-1]:
        problems.append("pins not equivalent")
    return not problems, problems, report


def png(mag: Path, out: Path, w: float, h: float) -> Path | None:
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.patches import Rectangle
        from upstream_edges.plots import save_figure
    except ImportError:
        return None
    colours = {"nwell": ("#c8c8ff", 1), "ndiff": ("#3cb043", 2), "pdiff": ("#d08030", 2),
               "psubdiff": ("#90c090", 2), "nsubdiff": ("#d0b090", 2),
               "nmos": ("#e03030", 3), "pmos": ("#e03030", 3),
               "poly": ("#e03030", 3), "ndiffc": ("#202020", 5), "pdiffc": ("#202020", 5),
               "psubdiffcont": ("#202020", 5), "nsubdiffcont": ("#202020", 5),
               "polycont": ("#202020", 5), "locali": ("#a060e0", 4), "viali": ("#404040", 6),
               "metal1": ("#4090ff", 6), "via1": ("#303030", 7), "metal2": ("#ff60c0", 8)}
    fig, ax = plt.subplots(figsize=(3.6, 11))
    layer = None
    scale = 0.005                      # um per internal unit
    for line in mag.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer in colours:
            x1, y1, x2, y2 = (int(v) * scale for v in line.split()[1:5])
            c, z = colours[layer]
            if layer in ("metal1", "metal2"):
                ax.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, ec=c, lw=1.2, zorder=z))
            else:
                alpha = 0.35 if layer == "nwell" else 0.7
                ax.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fc=c, ec="k", lw=0.3, alpha=alpha,
                                       zorder=z))
    ax.add_patch(Rectangle((0, 0), w, h, fill=False, ec="k", lw=1.0, ls="--", zorder=9))
    ax.set_xlim(-0.3, w + 0.3)
    ax.set_ylim(-0.3, h + 0.3)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"senseamp {w:.2f} x {h:.2f} um\n(dashed: abutment box)", fontsize=9)
    return save_figure(fig, out)


def main() -> int:
    t0 = time.time()
    out = magic()
    errs: dict[str, int] = {}
    for m in re.finditer(r"^DRC\|(\d+)\|(.*)$", out, re.M):
        errs[m.group(2)] = errs.get(m.group(2), 0) + int(m.group(1))
    n_drc = sum(errs.values())
    m = re.search(r"^ABUT\|(-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M)
    if not m:
        raise RuntimeError("no abutment box from magic")
    x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())   # internal units (0.005 um), as bitcell
    w, h = x2 - x1, y2 - y1
    area = w * h
    schematic = netlist(HERE / "senseamp.sch")
    ok, problems, report = lvs(WORK / "senseamp_lvs.spice", schematic)

    print(f"senseamp area: {w:.3f} x {h:.3f} um = {area:.2f} um2 (abutment box; one bitcell pitch wide)")
    detail = "; ".join(f"{n} x {why}" for why, n in sorted(errs.items()))
    print(f"senseamp DRC: {n_drc} errors (drc(full), taps included)" + (f" [{detail}]" if detail else ""))
    print(f"senseamp LVS: {'match' if ok else 'MISMATCH: ' + ', '.join(problems)} (report {report})")
    fig = png(WORK / f"{CELL}.mag", HERE / "figures" / "layout.png", w, h)
    if fig:
        print(f"figure: {fig}")
    dest = runner.BUILD / "layout" / f"{CELL}.json"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps({"drc_errors": n_drc, "lvs_match": ok, "area_um2": round(area, 4)},
                               indent=1) + "\n")
    print(f"wrote {dest} ({time.time() - t0:.1f} s)")
    return 0 if ok and n_drc == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
