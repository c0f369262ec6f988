"""Delay cell and its replica bias: layout from the netlists (upstream_edges/rowcell.py), full-deck
DRC, netgen LVS against the xschem netlists.

    python -m gen.dcell.layout

Writes gen/dcell/layout.tcl (Magic draw procs dcell_draw, dcell_bias_draw), gen/dcell/figures/
layout_<cell>.png, build/layout/<cell>.json; work files in build/genlayout/<cell>/.
Both chains use this one dcell, placed in the same orientation: inputs enter on the left, outputs
leave on the right, vbn/vbp run on the bottom/top track across the whole cell (gen/LAYOUT.md).
"""
from __future__ import annotations

import sys
from pathlib import Path

from gen.netlist import netlist
from upstream_edges.rowcell import RowCell, devices, drive

HERE = Path(__file__).resolve().parent
BIAS = {"vbn": "lr", "vbp": "lr"}
BIAS_TRACKS = {"vbn": 0, "vbp": -1}


def dcell() -> tuple[RowCell, Path]:
    sch = netlist(HERE / "dcell.sch")
    return RowCell("dcell", devices(sch, "dcell"), ["inp", "inn", "vbn", "vbp", "outp", "outn", "vdd", "vss"],
                   {"n": ["MT:f", "M1", "M2", "MC1", "MC2"], "p": ["ML1:f", "ML2", "ML3:f", "ML4"]},
                   pins=dict(BIAS, inp="l", inn="l", outp="r", outn="r"), fixed=BIAS_TRACKS), sch


def dcell_bias() -> tuple[RowCell, Path]:
    sch = netlist(HERE / "dcell_bias.sch")
    return RowCell("dcell_bias", devices(sch, "dcell_bias"), ["vbp", "vbn", "vdd", "vss"],
                   {"n": ["MRT:f", "MR1", "MRC", "MA3:f", "MA4", "MCB"],
                    "p": ["MRL1:f", "MRL2", "MA0", "MA1", "MA2"]},
                   pins=BIAS, fixed=BIAS_TRACKS, shifts=8), sch


def main() -> int:
    return drive(HERE, [dcell(), dcell_bias()])


if __name__ == "__main__":
    sys.exit(main())
