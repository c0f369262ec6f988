"""Netlist an xschem schematic headless into a folder under build/, as an includable .subckt.

    python -m upstream_edges.netlist OUT_DIR cell.sch [more.sch ...]

One helper for every driver (gen/netlist.py, sram/netlist.py and gen/dll/measure.py call it).
The top cell becomes a .subckt either by xschem itself (`top_is_subckt 1`, the default) or by
un-commenting the '**.subckt ... **.ends' pair xschem writes for a top-level schematic
(top="uncomment", the form gen/netlist.py has always written). The trailing '.end' is dropped unless
keep_end, so benches can .include the cell. xschem writes into a private temporary folder and the
result is renamed into place, so drivers running side by side never read a half-written netlist.
"""
from __future__ import annotations

import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import runner


def netlist(sch: Path, out_dir: Path, *, top: str = "subckt", symbol_dirs=(), cwd: Path | None = None,
            keep_end: bool = False, timeout: float = 300) -> Path:
    """Netlist sch into out_dir/<stem>.spice and return that path.

    top: "subckt" (xschem's top_is_subckt) or "uncomment" (un-comment xschem's '**.subckt' pair).
    symbol_dirs: extra folders on XSCHEM_USER_LIBRARY_PATH. cwd: folder xschem runs in (relative
    symbol references resolve from it); the schematic is then named relative to it.
    """
    if top not in ("subckt", "uncomment"):
        raise ValueError(f"top='{top}': 'subckt' or 'uncomment'")
    sch = Path(sch).resolve()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rc = runner.pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    env = dict(os.environ, PDK_ROOT=str(runner.pdk_root()))
    if symbol_dirs:
        env["XSCHEM_USER_LIBRARY_PATH"] = ":".join(str(d) for d in symbol_dirs)
    target = sch.name if cwd is not None else str(sch)
    with tempfile.TemporaryDirectory(dir=out_dir, prefix=f".{sch.stem}.") as tmp:
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc)]
        if top == "subckt":
            cmd += ["--tcl", "set top_is_subckt 1"]
        cmd += ["-o", tmp, target]
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL, env=env)
        made = Path(tmp) / f"{sch.stem}.spice"
        if p.returncode != 0 or not made.exists():
            raise runner.BenchError(f"xschem netlist of {sch} failed (exit {p.returncode}):\n{p.stdout}\n{p.stderr}")
        lines = []
        header = False
        for line in made.read_text().splitlines():
            if top == "uncomment" and (line.startswith("**.subckt") or line.startswith("**.ends")):
                line = line[2:]
                header = line.startswith(".subckt")
            elif header and line.startswith("*+"):      # continuation of a long commented port list
                line = line[1:]
            else:
                header = False
            if not keep_end and line.strip().lower() == ".end":
                continue
            lines.append(line)
        text = "\n".join(lines) + "\n"
        if f".subckt {sch.stem} " not in text or ".ends" not in text:
            raise runner.BenchError(f"xschem netlist of {sch} has no .subckt {sch.stem}")
        made.write_text(text)
        out = out_dir / made.name
        os.replace(made, out)
    return out


if __name__ == "__main__":
    dest = Path(sys.argv[1])
    for a in sys.argv[2:]:
        print(netlist(Path(a), dest))
