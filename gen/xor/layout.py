"""XOR layout from its netlist (upstream_edges/rowcell.py), full-deck DRC, netgen LVS.

    python -m gen.xor.layout

Writes gen/xor/layout.tcl (xor_draw), gen/xor/figures/layout_xor.png, build/layout/xor.json.
Same row, rails and bias tracks as the delay cell (gen/LAYOUT.md): vbn bottom track, vbp top track.
"""
from __future__ import annotations

import sys
from pathlib import Path

from gen.dcell.layout import BIAS, BIAS_TRACKS
from gen.netlist import netlist
from upstream_edges.rowcell import RowCell, devices, drive

HERE = Path(__file__).resolve().parent


def xor() -> tuple[RowCell, Path]:
    sch = netlist(HERE / "xor.sch")
    return RowCell("xor", devices(sch, "xor"),
                   ["ap", "an", "b", "bb", "vbn", "vbp", "outp", "outn", "vdd", "vss"],
                   {"n": ["MKA", "MFA", "MSA:f", "MSB", "MFB", "MKB:f", "MT", "MA1:f", "MA2", "MB1:f", "MB2",
                          "MC1", "MC2"],
                    "p": ["ML1:f", "ML2", "ML3:f", "ML4"]},
                   pins=BIAS, fixed=BIAS_TRACKS,
                   shifts=12), sch


def main() -> int:
    return drive(HERE, [xor()])


if __name__ == "__main__":
    sys.exit(main())
