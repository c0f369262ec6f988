"""Low-swing to full-swing converter layout from its netlist (upstream_edges/rowcell.py), full-deck
DRC, netgen LVS.

    python -m gen.l2f.layout

Writes gen/l2f/layout.tcl (l2f_draw), gen/l2f/figures/layout_l2f.png, build/layout/l2f.json.
Rev 5 (differential amplifier, 1:3 mirror, output on the mirror side): n row pair and tail; p row mirror.
"""
from __future__ import annotations

import sys
from pathlib import Path

from gen.netlist import netlist
from upstream_edges.rowcell import RowCell, devices, drive

HERE = Path(__file__).resolve().parent


def l2f() -> tuple[RowCell, Path]:
    sch = netlist(HERE / "l2f.sch")
    return RowCell("l2f", devices(sch, "l2f"), ["inp", "inn", "out", "vdd", "vss"],
                   {"n": ["MN1:f", "MNT", "MN2"],
                    "p": ["MPM:f", "MPD"]},
                   pins={"inp": "l", "inn": "l", "out": "r"}, shifts=12, wn=0.84, wp=1.2), sch


def main() -> int:
    return drive(HERE, [l2f()])


if __name__ == "__main__":
    sys.exit(main())
