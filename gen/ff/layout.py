"""Toggle flip-flop and TSPC D flip-flop layouts from their netlists (upstream_edges/rowcell.py),
full-deck DRC, netgen LVS.

    python -m gen.ff.layout

Writes gen/ff/layout.tcl (tff_draw, tspc_dff_draw), gen/ff/figures/layout_<cell>.png,
build/layout/<cell>.json.
"""
from __future__ import annotations

import sys
from pathlib import Path

from gen.netlist import netlist
from upstream_edges.rowcell import RowCell, devices, drive

HERE = Path(__file__).resolve().parent


def tff() -> tuple[RowCell, Path]:
    sch = netlist(HERE / "tff.sch")
    return RowCell("tff", devices(sch, "tff"), ["t", "clk", "q", "qb", "vdd", "vss"],
                   {"n": ["MITN:f", "MQN", "MG1N", "MG0N", "MON", "MN1", "MN3", "MN2", "MN5", "MN4"],
                    "p": ["MITP", "MQP", "MG1P", "MG0P", "MOP", "MP1", "MP2", "MP3", "MP4"]},
                   shifts=12), sch


def tspc_dff() -> tuple[RowCell, Path]:
    sch = netlist(HERE / "tspc_dff.sch")
    return RowCell("tspc_dff", devices(sch, "tspc_dff"), ["d", "clk", "q", "qb", "vdd", "vss"],
                   {"n": ["MN1:f", "MN3", "MN2", "MN5", "MN4", "MON"],
                    "p": ["MP2", "MP1", "MP3", "MP4", "MOP"]},
                   shifts=12), sch


def main() -> int:
    return drive(HERE, [tff(), tspc_dff()])


if __name__ == "__main__":
    sys.exit(main())
