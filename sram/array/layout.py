"""16x16 bitcell array and the replica column, generated from sram/bitcell/layout.tcl:

    python -m sram.array.layout

Bitcells abut as in the bitcell tile (even columns mirrored in x so the word-line contacts and the
bitline edges are shared, odd rows mirrored in y so the contact rows are shared). Above and below the
cells: a tap row (p-taps under the n columns, n-tap in the n-well) contacted to the cells' VSS and VDD
met1 tracks, and met2 vss/vdd straps across the array. Below the lower straps each bitline gets a via to
met2 where the column periphery's bitline track lands, and vss/vdd met1 stubs meet the periphery's edge
rails. Replica column (replica_col.sch): bitcells with q tied to vss (an mcon from the q strap to the
VSS track), rows 2-15 with the word line tied to vss (a via from the word-line band to the VSS track).
Full-deck DRC and netgen LVS of array16x16 and replica_col; writes build/layout/<cell>.json.
"""
from __future__ import annotations

import sys
from pathlib import Path

from sram import stack
from sram.layout_cells import Cell, cli

HERE = Path(__file__).resolve().parent
SRAM = HERE.parent
W, H = 3.91, 0.96
N = 16
TAP_GAP = 0.45              # cell edge to tap row
TAP_H = 0.42
BOT = 2.6                   # height of the region below the cells (tap row, straps, bitline vias)
TOP = 1.9                   # above the cells (tap row, straps)


def col_map(c: int, x: float, x0: float = 0.0) -> float:
    """Internal bitcell x of column c to array x (even columns mirrored)."""
    return x0 + ((c + 1) * W - x if c % 2 == 0 else c * W + x)


def place_cells(cell_of, ncol: int, x0: float = 0.0) -> str:
    t = ""
    for r in range(N):
        for c in range(ncol):
            ev = c % 2 == 0
            if r % 2 == 0:
                orient, py = ("h" if ev else "0"), r * H
            else:
                orient, py = ("180" if ev else "v"), (r + 1) * H
            px = (c + 1) * W if ev else c * W
            t += (f"box values 0 0 0 0\ngetcell {cell_of(r, c)} {orient} child 0 0 parent "
                  f"{stack.um(px + x0)} {stack.um(py)}\n")
    return t


def edge_rects(ncol: int, x0: float = 0.0) -> list:
    """Tap rows, straps, bitline vias and edge rails of ncol columns."""
    r = []
    y_cells_top = N * H

    def both(layer, a, b, y1, y2, c):
        for xa, xb in ((a, b), (W - b, W - a)):
            p, q = sorted((col_map(c, xa, x0), col_map(c, xb, x0)))
            r.append((layer, p, y1, q, y2))

    for c in range(ncol):
        for ya in (-TAP_GAP - TAP_H, y_cells_top + TAP_GAP):        # tap rows
            yb = ya + TAP_H
            both("psubdiff", 0.275, 0.80, ya, yb, c)
            both("psubdiffcont", 0.55, 0.72, ya + 0.125, yb - 0.125, c)
            both("locali", 0.5, 1.045, ya + 0.045, yb - 0.045, c)
            both("viali", 0.875, 1.045, ya + 0.125, yb - 0.125, c)
            both("nsubdiffcont", 1.30, 1.47, ya + 0.125, yb - 0.125, c)
            both("locali", 1.27, 1.50, ya + 0.045, yb - 0.045, c)
            both("viali", 1.30, 1.47, ya + 0.125, yb - 0.125, c)
            a, b = sorted((col_map(c, 1.215, x0), col_map(c, W - 1.215, x0)))
            r.append(("nsubdiff", a, ya, b, yb))
            a, b = sorted((col_map(c, 1.035, x0), col_map(c, W - 1.035, x0)))
            r.append(("nwell", a, ya - 0.18, b, -0.3 if ya < 0 else yb + 0.18))
            if ya > 0:
                r.append(("nwell", a, y_cells_top + 0.3, b, ya))
        # met1 tracks through the tap rows: BL, VSS, VDD (and mirrors)
        both("metal1", 0.37, 0.60, -BOT + 0.1, 0, c)
        both("metal1", 0.845, 1.075, -2.0, 0, c)
        both("metal1", 1.27, 1.50, -2.0, 0, c)
        both("metal1", 0.37, 0.60, y_cells_top, y_cells_top + TOP - 0.1, c)
        both("metal1", 0.845, 1.075, y_cells_top, y_cells_top + TOP - 0.1, c)
        both("metal1", 1.27, 1.50, y_cells_top, y_cells_top + TOP - 0.1, c)
        # bitline vias to the periphery's met2 tracks (centre 0.53 from the BL edge)
        for xc in (0.53, W - 0.53):
            a = col_map(c, xc, x0)
            r.append(("metal1", a - 0.16, -BOT + 0.05, a + 0.16, -BOT + 0.45))
            r.append(("via1", a - 0.13, -BOT + 0.12, a + 0.13, -BOT + 0.38))
            r.append(("metal2", a - 0.13, -BOT, a + 0.13, -BOT + 0.41))
        # vss/vdd straps (met2) with vias on the cell tracks
        for y, xs in ((-1.1, (0.96,)), (-1.6, (1.385,)), (y_cells_top + 1.05, (0.96,)),
                      (y_cells_top + 1.55, (1.385,))):
            for xc in xs:
                for xx in (xc, W - xc):
                    a = col_map(c, xx, x0)
                    r.append(("metal1", a - 0.13, y - 0.16, a + 0.13, y + 0.16))
                    r.append(("via1", a - 0.13, y - 0.13, a + 0.13, y + 0.13))
        # rails at the column edges down to the periphery: vss at the BL edge, vdd at the BLB edge
        for xe, y in ((0.0, -1.1), (W, -1.6)):
            a = col_map(c, xe, x0)
            r.append(("metal1", a - 0.23, -BOT, a + 0.23, y + 0.16))
            r.append(("via1", a - 0.13, y - 0.13, a + 0.13, y + 0.13))
    xa, xb = x0 - 0.2, x0 + ncol * W + 0.2
    for y in (-1.1, y_cells_top + 1.05):
        r.append(("metal2", xa, y - 0.16, xb, y + 0.16))
    for y in (-1.6, y_cells_top + 1.55):
        r.append(("metal2", xa, y - 0.16, xb, y + 0.16))
    return r


def array_tcl(name: str = "array16x16") -> str:
    t = stack.clear_cell(name) + place_cells(lambda r, c: "bitcell", N)
    wl_pads = [("metal2", -0.16, r * H + 0.38, 0.2, r * H + 0.58) for r in range(N)]
    t += stack.tcl_rects(edge_rects(N) + wl_pads)
    labels, ports = [], []
    for r in range(N):
        yw = r * H + 0.48                      # the band is symmetric in the cell
        labels.append((f"wl{r}", "metal2", -0.16, yw - 0.1, 0.2, yw + 0.1))
    for c in range(N):
        for nm, xc in ((f"bl{c}", 0.53), (f"blb{c}", W - 0.53)):
            a = col_map(c, xc)
            labels.append((nm, "metal2", a - 0.13, -BOT, a + 0.13, -BOT + 0.3))
    labels.append(("vss", "metal2", 0, -1.26, 0.3, -0.94))
    labels.append(("vdd", "metal2", 0, -1.76, 0.3, -1.44))
    ports = [f"wl{r}" for r in range(N)] + [f"bl{c}" for c in range(N)] + \
            [f"blb{c}" for c in range(N)] + ["vdd", "vss"]
    t += stack.tcl_rects([], labels, ports)
    t += stack.abut_box(0, -BOT, N * W, N * H + TOP)
    return t + f"select top cell\nsave {name}\n"


def replica_cells_tcl() -> str:
    """bitcell_rq: q tied to vss; bitcell_rqw: q and the word line tied to vss."""
    t = ""
    for nm, wl_tie in (("bitcell_rq", False), ("bitcell_rqw", True)):
        r = [("viali", 0.875, 0.445, 1.045, 0.615)]                   # q strap -> VSS track
        if wl_tie:
            r += [("metal1", 0.815, 0.32, 1.105, 0.64), ("via1", 0.83, 0.35, 1.09, 0.61)]
        t += stack.clear_cell(nm) + "box values 0 0 0 0\ngetcell bitcell child 0 0 parent 0 0\n"
        t += stack.tcl_rects(r) + stack.abut_box(0, 0, W, H) + f"select top cell\nsave {nm}\n"
    return t


def replica_tcl(name: str = "replica_col") -> str:
    t = stack.clear_cell(name)
    t += place_cells(lambda r, c: "bitcell_rq" if r < 2 else "bitcell_rqw", 1)
    t += stack.tcl_rects(edge_rects(1) + [("metal2", -0.16, 0.7, 0.3, H + 0.2)])   # rows 0 and 1: rwl
    labels = [("rwl", "metal2", -0.16, 0.75, 0.2, 1.0),
              ("rbl", "metal2", W - 0.53 - 0.13, -BOT, W - 0.4, -BOT + 0.3),
              ("rblb", "metal2", 0.4, -BOT, 0.66, -BOT + 0.3),
              ("vss", "metal2", 0, -1.26, 0.3, -0.94), ("vdd", "metal2", 0, -1.76, 0.3, -1.44)]
    t += stack.tcl_rects([], labels, ["rwl", "rbl", "rblb", "vdd", "vss"])
    t += stack.abut_box(0, -BOT, W, N * H + TOP)
    return t + f"select top cell\nsave {name}\n"


def cells() -> list[Cell]:
    pre = f"source {SRAM / 'bitcell' / 'layout.tcl'}\nbitcell_draw\n"
    return [Cell("array16x16", pre + array_tcl(), HERE / "array16x16.sch"),
            Cell("replica_col", replica_cells_tcl() + replica_tcl(), HERE / "replica_col.sch")]


def main() -> int:
    return cli("array", cells)


if __name__ == "__main__":
    sys.exit(main())
