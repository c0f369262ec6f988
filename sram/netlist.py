"""Netlist an xschem schematic of sram/ headless into build/netlist/<name>.spice (top as a .subckt).

    python -m sram.netlist sram/bitcell/bitcell.sch

(A thin wrapper around upstream_edges.netlist, kept for the drivers that import it.)
"""
from __future__ import annotations

import sys
from pathlib import Path

from upstream_edges import runner
from upstream_edges.netlist import netlist as _netlist

OUT = runner.BUILD / "netlist"
SRAM = Path(__file__).resolve().parent


def netlist(sch: Path) -> Path:
    sch = Path(sch).resolve()
    # every sram/<block>/ folder is on the symbol path, so a block can place another's symbol by name
    libs = [d for d in sorted(SRAM.iterdir()) if d.is_dir() and any(d.glob("*.sym"))]
    return _netlist(sch, OUT, symbol_dirs=libs, cwd=sch.parent)


if __name__ == "__main__":
    for a in sys.argv[1:]:
        print(netlist(Path(a)))
