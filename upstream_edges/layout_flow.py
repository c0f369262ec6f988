"""Magic and netgen steps every layout driver shares: run a Magic Tcl script in
batch, read its full-deck DRC report, run netgen LVS and read the verdict, and
draw a PNG of a .mag cell.

Magic runs with PDK_ROOT set explicitly (its rc file falls back to another
folder otherwise). netgen exits 0 even on a mismatch, so the verdict is read
from the report. A script reports DRC by calling the Tcl proc DRC_REPORT
(prepended by run_magic) with a tag; parse_drc reads those lines.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import runner

DRC_REPORT = """\
proc drc_report {tag} {
    drc style drc(full) ; drc euclidean on
    select top cell ; drc check ; drc catchup
    foreach {why boxes} [drc listall why] { puts "DRC|$tag|[llength $boxes]|$why" }
    puts "DRC|$tag|END"
}
"""


def _env() -> dict:
    return dict(os.environ, PDK_ROOT=str(runner.pdk_root()))


def run_magic(script: str, workdir: Path, timeout: float = 600) -> str:
    """Run a Magic Tcl script (drc_report proc available) in workdir; return stdout."""
    pdk = runner.pdk_root()
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "run_layout.tcl"
    path.write_text(DRC_REPORT + script)
    with runner.cpu_slot():
        p = runner.run_tool(["magic", "-dnull", "-noconsole", "-rcfile",
                             str(pdk / "sky130A/libs.tech/magic/sky130A.magicrc"), str(path)],
                            cwd=workdir, env=_env(), timeout=timeout)
    (workdir / "magic.log").write_text(p.stdout + p.stderr)
    return p.stdout


def parse_drc(out: str, tag: str) -> dict[str, int]:
    """{rule text: error count} of one drc_report call; raises if the report did not finish."""
    if f"DRC|{tag}|END" not in out:
        raise RuntimeError(f"magic did not finish the DRC of {tag} (see magic.log in its build folder)")
    errs: dict[str, int] = {}
    for m in re.finditer(rf"^DRC\|{re.escape(tag)}\|(\d+)\|(.*)$", out, re.M):
        errs[m.group(2)] = errs.get(m.group(2), 0) + int(m.group(1))
    return errs


@dataclass
class Lvs:
    topology: bool            # "Circuits match uniquely" (property errors allowed)
    property_errors: bool
    pins: bool                # the top cell's pin lists are equivalent
    report: Path
    text: str = field(repr=False, default="")

    @property
    def ok(self) -> bool:
        return self.topology and self.pins and not self.property_errors

    @property
    def problems(self) -> list[str]:
        return ([] if self.topology else ["circuits do not match uniquely"]) + \
               (["property errors"] if self.property_errors else []) + \
               ([] if self.pins else ["pins not equivalent"])


def netgen_lvs(layout: Path, schematic: Path, cell: str, report: Path, timeout: float = 600) -> Lvs:
    pdk = runner.pdk_root()
    with runner.cpu_slot():
        runner.run_tool(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{schematic} {cell}",
                         str(pdk / "sky130A/libs.tech/netgen/sky130A_setup.tcl"), str(report)],
                        cwd=report.parent, env=_env(), timeout=timeout, label=cell)
    text = report.read_text()
    return Lvs(topology="Final result: Circuits match uniquely." in text,
               property_errors="Property errors were found" in text,
               # the top cell's pin comparison is the last "Subcircuit pins" block
               pins="Cell pin lists are equivalent." in text.rsplit("Subcircuit pins:", 1)[-1],
               report=report, text=text)


COLOURS = {"nwell": ("#c8c8ff", 1), "ndiff": ("#3cb043", 2), "pdiff": ("#d08030", 2),
           "ntransistor": ("#3cb043", 2), "ptransistor": ("#d08030", 2),
           "nmos": ("#3cb043", 2), "pmos": ("#d08030", 2),
           "psubdiff": ("#90c090", 2), "nsubdiff": ("#d0b090", 2),
           "poly": ("#e03030", 3), "ndiffc": ("#202020", 5), "pdiffc": ("#202020", 5),
           "psubdiffcont": ("#202020", 5), "nsubdiffcont": ("#202020", 5),
           "polycont": ("#202020", 5), "locali": ("#a060e0", 4), "viali": ("#404040", 6),
           "metal1": ("#4090ff", 6), "via1": ("#303030", 7), "metal2": ("#ff60c0", 8)}


def layout_png(mag: Path, out: Path, w: float, h: float, title: str, figsize: tuple[float, float],
               xlim: tuple[float, float] | None = None) -> Path:
    """A PNG of the rectangles of a .mag file (metal as outlines), abutment box dashed; xlim: the
    x range shown when the drawing reaches past the box (default: the box and 0.4 um around it)."""
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    from .plots import save_figure

    fig, ax = plt.subplots(figsize=figsize)
    layer = None
    scale = 0.005                      # um per internal unit (magscale 1 2 at 0.01 um lambda)
    for line in mag.read_text().splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer in COLOURS:
            x1, y1, x2, y2 = (int(v) * scale for v in line.split()[1:5])
            c, z = COLOURS[layer]
            if layer in ("metal1", "metal2"):   # outlines, so the layers below stay visible
                ax.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, ec=c, lw=1.2, zorder=z))
            else:
                ax.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fc=c, ec="k", lw=0.3,
                                       alpha=0.35 if layer == "nwell" else 0.7, zorder=z))
    ax.add_patch(Rectangle((0, 0), w, h, fill=False, ec="k", lw=1.2, ls="--", zorder=9))
    ax.set_xlim(*(xlim or (-0.4, w + 0.4)))
    ax.set_ylim(-0.4, h + 0.4)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(title, fontsize=9)
    return save_figure(fig, out)


def layout_mark(driver: str) -> str:
    """Marker that starts the section a layout driver writes at the end of a block's datasheet."""
    return f"<!-- extracted view: written by python -m {driver} -->"


def write_datasheet_keeping(path: Path, text: str, mark: str) -> None:
    """Write a measure driver's datasheet text, keeping the layout driver's section (from mark on)."""
    old = path.read_text() if path.exists() else ""
    keep = old[old.index(mark):] if mark in old else ""
    path.write_text(text + ("\n" + keep if keep else ""))


def write_layout_section(path: Path, mark: str, lines: list[str]) -> None:
    """Replace (or append) the layout driver's section of a datasheet."""
    text = path.read_text() if path.exists() else ""
    text = text[:text.index(mark)].rstrip("\n") if mark in text else text.rstrip("\n")
    path.write_text(text + "\n\n" + "\n".join([mark, ""] + lines))
