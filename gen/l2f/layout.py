"""Low-swing to full-swing converter layout from its netlist (upstream_edges/rowcell.py), full-deck
DRC, netgen LVS.

    python -m gen.l2f.layout

Writes gen/l2f/layout.tcl (l2f_draw, l2fd_draw), gen/l2f/figures/layout_<cell>.png, build/layout/<cell>.json.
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


def l2fd() -> tuple[RowCell, Path]:
    """Dual-edge converter: kick half a | shared tail | kick half b, then the SR latch (set and reset stacks, arming
    gates, cross-coupled inverters) and the two output buffers, each pair drawn alike."""
    sch = netlist(HERE / "l2fd.sch")
    return RowCell("l2fd", devices(sch, "l2fd"), ["inp", "inn", "ck", "ckb", "vdd", "vss"],
                   {"n": ["MN1A", "MN2A", "MNT", "MN2B", "MN1B", "MS1", "MS2", "MEA3", "MR1", "MR2", "MEB3",
                          "ML1N", "ML2N", "MU1N", "MO1N", "MU2N", "MO2N"],
                    "p": ["MPMA", "MPDA", "MPDB", "MPMB", "MEA1", "MEA2", "MEB1", "MEB2",
                          "ML1P", "ML2P", "MU1P", "MO1P", "MU2P", "MO2P"]},
                   pins={"inp": "l", "inn": "l"}, shifts=12, wn=0.84, wp=1.2, align=True), sch


def main() -> int:
    return drive(HERE, [l2f(), l2fd()])


if __name__ == "__main__":
    sys.exit(main())
