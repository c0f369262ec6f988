"""Netlist a cell schematic with xschem (headless) into build/net/<cell>.spice as a .subckt.

xschem writes a top-level schematic's ports as a commented '**.subckt ... **.ends' pair; this
module un-comments that pair and drops the trailing '.end', so benches can .include the cell.
The .sch is the source: every driver calls netlist() before it runs a bench.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from upstream_edges import runner

NET = runner.BUILD / "net"
GEN = Path(__file__).resolve().parent


def netlist(sch: Path) -> Path:
    NET.mkdir(parents=True, exist_ok=True)
    rc = runner.pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "-o", str(NET), str(sch)]
    # every gen/<block>/ folder is on the symbol path, so a block can place another block's symbol
    libs = ":".join(str(d) for d in sorted(GEN.iterdir()) if d.is_dir() and any(d.glob("*.sym")))
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, PDK_ROOT=str(runner.pdk_root()), XSCHEM_USER_LIBRARY_PATH=libs))
    out = NET / (Path(sch).stem + ".spice")
    if p.returncode != 0 or not out.exists():
        raise runner.BenchError(f"xschem netlist of {sch} failed:\n{p.stdout}\n{p.stderr}")
    lines = []
    header = False
    for line in out.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
            header = line.startswith(".subckt")
        elif header and line.startswith("*+"):   # continuation of a long port list
            line = line[1:]
        else:
            header = False
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if ".subckt" not in text or ".ends" not in text:
        raise runner.BenchError(f"{out}: no subckt in the xschem netlist")
    out.write_text(text)
    return out
