"""Netlist an xschem schematic of sram/ headless into build/netlist/<name>.spice (top as a .subckt).

    python -m sram.netlist sram/bitcell/bitcell.sch
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

from upstream_edges import runner

OUT = runner.BUILD / "netlist"
SRAM = Path(__file__).resolve().parent


def netlist(sch: Path) -> Path:
    sch = Path(sch).resolve()
    OUT.mkdir(parents=True, exist_ok=True)
    rc = runner.pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
           "-o", str(OUT), sch.name]
    # every sram/<block>/ folder is on the symbol path, so a block can place another's symbol by name
    libs = ":".join(str(d) for d in sorted(SRAM.iterdir()) if d.is_dir() and any(d.glob("*.sym")))
    env = dict(os.environ, PDK_ROOT=str(runner.pdk_root()), XSCHEM_USER_LIBRARY_PATH=libs)
    subprocess.run(cmd, cwd=sch.parent, check=True, capture_output=True, text=True, timeout=300,
                   stdin=subprocess.DEVNULL, env=env)
    path = OUT / f"{sch.stem}.spice"
    text = path.read_text()
    if f".subckt {sch.stem} " not in text:
        raise RuntimeError(f"xschem netlist of {sch} has no .subckt {sch.stem}")
    # an included file must not end the deck
    path.write_text("\n".join(l for l in text.splitlines() if l.strip().lower() != ".end") + "\n")
    return path


if __name__ == "__main__":
    for a in sys.argv[1:]:
        print(netlist(Path(a)))
