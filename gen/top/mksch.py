"""Writes gen/top/top.{sch,sym}: the core (gen/core) and the DLL (gen/dll) on one supply.

    python -m gen.top.mksch
"""
from __future__ import annotations

from pathlib import Path

from gen.core import mksch as core

HERE = Path(__file__).resolve().parent


def main() -> int:
    ports = ([("ck_in", "in"), ("dll_rst", "in"), ("rst", "in"), ("gen_en", "in")]
             + [(f"trim{k}", "in") for k in range(core.TRIM_BITS)] + [(f"load_data{m}", "in") for m in range(16)]
             + [(f"load_we{k}", "in") for k in range(16)]
             + [("out_p", "out"), ("out_n", "out"), ("locked", "out"), ("vctl", "out"), ("vdd", "inout"),
                ("vss", "inout")])
    dll_dir = core.GEN / "dll"
    nets = {p: p for p, _ in ports if p not in ("dll_rst", "locked", "vctl", "vdd", "vss")}
    taps = {f"tap{k}_{s}": f"tap{k}_{s}" for k in (0, 4, 16) for s in "pn"}
    ins = [core.inst("xcore", "core", dict(nets, vctl="vctl", vdda="vdd", vddc="vdd", vddd="vdd", vddo="vdd",
                                           vss="vss", **taps), core.HERE),
           core.inst("xdll", "dll", {"vdd": "vdd", "vss": "vss", "rst": "dll_rst", "vctl": "vctl",
                                     "locked": "locked", **taps}, dll_dir)]
    texts = ["top: generator core (gen/core) with its bang-bang DLL (gen/dll): the DLL compares the core's",
             "half-rate chain taps tap16 with tap0 (and tap4 with tap0's fall for the coarse lock) and drives",
             "vctl; all core supplies on vdd"]
    core.block("top", ports, ins, texts, folder=HERE)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
