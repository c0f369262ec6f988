"""DLL parts: phase detector, charge pump and MOS loop capacitor, laid out from the xschem netlists
(upstream_edges/rowcell.py, sub-circuits flattened to transistors), full-deck DRC, netgen LVS.

    python -m gen.dll.layout

Writes gen/dll/layout.tcl (dll_pd_draw, dll_cp_draw, dll_loopcap_draw), gen/dll/figures/layout_<cell>.png,
build/layout/<cell>.json. The detector and pump are standard rows (gen/LAYOUT.md); each gate of the
schematic hierarchy is one aligned n/p group. The loop capacitor is a tall cell (vss rail below, vdd rail
above) with 9 um fingers: the nfet part to vss in the n row, the pfet part to vdd in the p row.
"""
from __future__ import annotations

import sys
from pathlib import Path

from gen.dll import measure
from upstream_edges import runner
from upstream_edges.rowcell import RowCell, devices, drive, place_by_instance, specialise

HERE = Path(__file__).resolve().parent


# signal flow from phi1 (left) and phi2 (right) into the two flip-flops and the logic in the middle
PD_ORDER = ["d1a", "d1b", "d1x", "e1a", "e1b", "e1c", "e1d", "fa", "fa.i1", "fa.i2", "fa.i3",
            "l.i1", "l.i2", "l.a", "l.a.i", "l.r", "l.r.i",
            "fb.i3", "fb.i2", "fb.i1", "fb", "e2d", "e2c", "e2b", "e2a", "d2x", "d2b", "d2a"]


def cell(name: str, ports: list[str], **kw) -> tuple[RowCell, Path]:
    net = measure.NETDIR / f"{name}.spice"
    devs = devices(net, name)
    rows = kw.pop("rows", None) or place_by_instance(devs, kw.pop("first", None))
    # netgen does not evaluate the mu parameter of dll_invm / dll_cpcell: give it copies with m written in
    (runner.BUILD / "genlayout").mkdir(parents=True, exist_ok=True)
    lvs_net = specialise(net, runner.BUILD / "genlayout" / f"{name}_schematic.spice")
    return RowCell(name, devs, ports, rows, align=True, **kw), lvs_net


def main() -> int:
    measure.netlist()
    specs = [
        ("dll_pd", ["phi1", "phi2", "en", "p1first", "p2first", "add", "rmv", "vdd", "vss"],
         dict(first=[[g] for g in PD_ORDER], wn=1.5)),
        ("dll_cp", ["add", "rmv", "addp", "addq", "med", "vbp", "vbn", "vctl", "vrep", "vdd", "vss"],
         dict(first=[[g] for g in ("tl", "th", "ip1", "ip2", "iac", "iac2", "c", "qa", "qa2", "ca")]
              + [["bp", "bn", "dp", "dn"]]
              + [[g] for g in ("am", "iam", "iam2", "rm", "irm1", "irm2", "irm3", "m", "ia", "ia2", "ir1", "ir2",
                               "ir3", "f")], wn=5.0, wp=5.0)),
        ("dll_loopcap", ["vctl", "vdd", "vss"], dict(rows={"n": ["n"], "p": ["c"]}, wn=9.0, wp=9.0)),
    ]
    cells, unrouted = [], []
    for name, ports, kw in specs:
        try:
            cells.append(cell(name, ports, **kw))
        except ValueError as exc:          # the row router found no track assignment: a failed check, shown
            unrouted.append(name)
            print(f"DRC {name}: not drawn ({exc})")
            print(f"LVS {name}: not drawn")
    rc = drive(HERE, cells)
    return rc or (1 if unrouted else 0)


if __name__ == "__main__":
    sys.exit(main())
