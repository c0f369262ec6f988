"""One generator stage laid out as two rows of the leaf cells, wired above them
(upstream_edges/cellrows.py), full-deck DRC and netgen LVS against a stage netlist made here from
the cells' xschem netlists.

    python -m gen.stagerow.layout

Stage (as docs/hand-analysis.md sec. 2-4 and gen/stage of the cells issue): clock element xc1, xc2
(ckip/ckin -> ckop/ckon, bias vbn), converter xl on the stage's input tap clocking the toggle flip-flop
xt (t -> q/qb), XOR xx of the data chain (dip/din, select q/qb) and data cell xd (-> dop/don), both on
the data chain's bias vbnx; vbp = Vctl is common. Rows: 0 = xc1 xc2 | xx xd | xt (the three delay
cells in the same orientation; vbn and vbnx meet only where a gap bridges vbp), 1 (mirrored, shares
vdd) = xl. Writes gen/stagerow/layout.tcl, gen/stagerow/figures/layout_stage_row.png and
build/layout/stage_row.json; work files in build/genlayout/stage_row/.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from gen.dcell.layout import dcell
from gen.ff.layout import tff
from gen.l2f.layout import l2f
from gen.xor.layout import xor
from upstream_edges import runner
from upstream_edges.cellrows import Block
from upstream_edges.layout_flow import COLOURS, layout_png, netgen_lvs, parse_drc, run_magic

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
NAME = "stage_row"
PORTS = ["ckip", "ckin", "dip", "din", "t", "vbn", "vbnx", "vbp", "ckop", "ckon", "dop", "don", "q", "qb",
         "vdd", "vss"]
VBP_TRACK = 7
CONN = {
    "xc1": ("dcell", dict(inp="ckip", inn="ckin", vbn="vbn", vbp="vbp", outp="c1p", outn="c1n")),
    "xc2": ("dcell", dict(inp="c1p", inn="c1n", vbn="vbn", vbp="vbp", outp="ckop", outn="ckon")),
    "xl": ("l2f", dict(inp="ckip", inn="ckin", out="clk")),
    "xt": ("tff", dict(t="t", clk="clk", q="q", qb="qb")),
    "xx": ("xor", dict(ap="dip", an="din", b="q", bb="qb", vbn="vbnx", vbp="vbp", outp="xp", outn="xn")),
    "xd": ("dcell", dict(inp="xp", inn="xn", vbn="vbnx", vbp="vbp", outp="dop", outn="don")),
}


def stage_netlist(cells: dict) -> Path:
    """The stage as a .subckt of the cells' .subckt netlists (the schematic side of LVS)."""
    out = runner.BUILD / "genlayout" / f"{NAME}_schematic.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = [cells[c][1].read_text() for c in sorted(cells)]
    top = [f".subckt {NAME} {' '.join(PORTS)}"]
    for inst, (cell, conn) in CONN.items():
        order = cells[cell][0].ports
        nets = [conn.get(p, p) for p in order]
        top.append(f"{inst} {' '.join(nets)} {cell}")
    top.append(".ends")
    out.write_text("\n".join(text + top) + "\n")
    return out


def main() -> int:
    t0 = time.time()
    cells = {"dcell": dcell(), "l2f": l2f(), "tff": tff(), "xor": xor()}

    def item(inst):
        cell, conn = CONN[inst]
        return (inst, cells[cell][0], dict(conn, vdd="vdd", vss="vss"))

    block = Block(NAME, PORTS, rows=[
        [item("xc1"), item("xc2"), (0.8, {"vbp": VBP_TRACK}), item("xx"), item("xd"), 0.8, item("xt")],
        [item("xl")]], abutted={"vbn", "vbnx", "vbp"})
    sources = [ROOT / f / "layout.tcl" for f in ("dcell", "l2f", "ff", "xor")]
    tcl = HERE / "layout.tcl"
    tcl.write_text(block.tcl(sources))
    work = runner.BUILD / "genlayout" / NAME
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.mag"):
        f.unlink()
    out = run_magic(f"""\
source {tcl}
{NAME}_draw
load {NAME}
drc_report {NAME}
extract all
ext2spice lvs
ext2spice -o {NAME}_lvs.spice
gds write {NAME}.gds
quit -noprompt
""", work, timeout=600)
    drc = parse_drc(out, NAME)
    lvs = netgen_lvs(work / f"{NAME}_lvs.spice", stage_netlist(cells), NAME, work / f"{NAME}_lvs.log")
    n = sum(drc.values())
    detail = "; ".join(f"{k} x {w}" for w, k in sorted(drc.items()))
    print(f"{NAME} area: {block.W:.2f} x {block.HT:.2f} um = {block.W * block.HT:.1f} um2 ({len(block.rows)} rows)")
    print(f"DRC {NAME}: {n} errors (drc(full))" + (f" [{detail}]" if detail else ""))
    print(f"LVS {NAME}: " + ("match" if lvs.ok else "MISMATCH: " + ", ".join(lvs.problems)) + f" (report {lvs.report})")
    dest = runner.BUILD / "layout" / f"{NAME}.json"
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(json.dumps({"drc_errors": n, "lvs_match": lvs.ok, "area_um2": round(block.W * block.HT, 3),
                                "width_um": block.W, "height_um": block.HT, "wires": block.wires}, indent=1) + "\n")
    for k in ("metal3", "metal4"):
        COLOURS.setdefault(k, ("#60c060", 9) if k == "metal3" else ("#c0a000", 10))
    layout_png(work / f"{NAME}.mag", HERE / "figures" / f"layout_{NAME}.png", block.W, block.HT,
               f"{NAME} {block.W:.2f} x {block.HT:.2f} um (cells as outlines: see each cell's figure)", (12, 3.6))
    print(f"{NAME} layout ({time.time() - t0:.1f} s)")
    return 0 if n == 0 and lvs.ok else 1


if __name__ == "__main__":
    sys.exit(main())
