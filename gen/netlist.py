"""Netlist a cell schematic with xschem (headless) into build/net/<cell>.spice as a .subckt.

xschem writes a top-level schematic's ports as a commented '**.subckt ... **.ends' pair; this
module un-comments that pair and drops the trailing '.end', so benches can .include the cell.
The .sch is the source: every driver calls netlist() before it runs a bench.
(A thin wrapper around upstream_edges.netlist, kept for the drivers that import it.)
"""
from __future__ import annotations

from pathlib import Path

from upstream_edges import runner
from upstream_edges.netlist import netlist as _netlist

NET = runner.BUILD / "net"
GEN = Path(__file__).resolve().parent


def netlist(sch: Path) -> Path:
    # gen/ and every gen/<block>/ on the symbol path: a block places another block's symbol
    # as <folder>/<cell>.sym or by its bare name
    dirs = [GEN] + [d for d in sorted(GEN.iterdir()) if d.is_dir() and any(d.glob("*.sym"))]
    return _netlist(sch, NET, top="uncomment", timeout=300, symbol_dirs=dirs)
