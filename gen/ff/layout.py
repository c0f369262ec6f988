"""Toggle flip-flop and TSPC D flip-flop layouts from their netlists (upstream_edges/rowcell.py),
full-deck DRC, netgen LVS.

    python -m gen.ff.layout

Writes gen/ff/layout.tcl (tff_draw, tspc_dff_draw, detff_half_draw, detff_io_draw), gen/ff/figures/layout_<cell>.png,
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


def detff_half() -> tuple[RowCell, Path]:
    """Half of the dual-edge toggle flip-flop (drawn once, used twice with the clocks swapped): the latch stack
    (input and feedback C2MOS share x), its inverter, then the q and qb drivers."""
    sch = netlist(HERE / "detff.sch")
    return RowCell("detff_half", devices(sch, "detff_half"), ["d", "c1", "c2", "q", "qb", "vdd", "vss"],
                   {"n": ["ML1N", "ML2N", "MF2N", "MF1N", "MIN", "MQ1N", "MQ2N", "MR2N", "MR1N"],
                    "p": ["ML1P", "ML2P", "MF2P", "MF1P", "MIP", "MQ1P", "MQ2P", "MR2P", "MR1P"]},
                   shifts=12), sch     # unaligned: 16.4 um against 19.2 aligned with the rev-2 sizes


def detff_io() -> tuple[RowCell, Path]:
    """Toggle input of the dual-edge flip-flop: t inverter, the equal inverters on q and qb, the d mux."""
    sch = netlist(HERE / "detff.sch")
    return RowCell("detff_io", devices(sch, "detff_io"), ["t", "q", "qb", "d", "vdd", "vss"],
                   {"n": ["MITN", "MSQN", "MSBN", "MG1N", "MG0N"],
                    "p": ["MITP", "MSQP", "MSBP", "MG1P", "MG0P"]},
                   shifts=12, align=True), sch


def main() -> int:
    return drive(HERE, [tff(), tspc_dff(), detff_half(), detff_io()])


if __name__ == "__main__":
    sys.exit(main())
