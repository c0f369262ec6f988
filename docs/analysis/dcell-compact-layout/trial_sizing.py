"""Diagnostic (issue 3, docs/analysis/dcell-compact-layout.md), not a signed-off bench: the dcell benches
(gen.dcell.layout.figures: tune sweep, each sizing's 320 ps point, supply step, the 16-element chain,
mismatch at tt) on re-sized copies of dcell.sch's netlist and of its replica bias (replica widths 2x the
cell's, as dcell_bias.sch), with a wiring estimate cw per cell output. dcell.sch itself is not changed.
Writes build/trial_sizing/<name>/figures.json and prints one line per corner.

usage: .venv/bin/python docs/analysis/dcell-compact-layout/trial_sizing.py NAME WP WL WT [LL]
         [--cw 0.85f] [--per 2.56n] [--short] [--fingers] [--cell NETLIST] [--mc 20]
  WP pair width, WL load width (diode and Vctl loads), WT tail width (um), LL load length (default 0.35)
  --fingers: cell and replica as the compact layout's fingers (layout_compact.finger_true)
  --cell: an extracted cell netlist (.subckt dcell or dcell_c) instead of the re-sized schematic (cw = 0 then)
"""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from gen.dcell import layout  # noqa: E402
from gen.dcell.layout_compact import Plan, finger_true, resize  # noqa: E402
from gen.netlist import netlist  # noqa: E402
from upstream_edges import runner  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("name")
    ap.add_argument("wp", type=float)
    ap.add_argument("wl", type=float)
    ap.add_argument("wt", type=float)
    ap.add_argument("ll", type=float, nargs="?", default=0.35)
    ap.add_argument("--cw", default="0.85f")
    ap.add_argument("--per", default="2.56n")
    ap.add_argument("--short", action="store_true", help="200 mV sweep, chain at the 320 ps point, no mismatch")
    ap.add_argument("--fingers", action="store_true", help="finger-true cell and replica netlists")
    ap.add_argument("--cell", type=Path, help="extracted cell netlist (subckt dcell or dcell_c) to use, with cw = 0")
    ap.add_argument("--mc", type=int, default=layout.MC_RUNS, help="mismatch runs at tt")
    a = ap.parse_args()
    work = runner.BUILD / "trial_sizing" / a.name
    work.mkdir(parents=True, exist_ok=True)
    cell = work / "dcell.spice"
    bias = work / "dcell_bias.spice"
    cell.write_text(resize(netlist(ROOT / "gen/dcell/dcell.sch").read_text(),
                           {"M1": a.wp, "M2": a.wp, "MT": a.wt, "ML1": a.wl, "ML2": a.wl, "ML3": a.wl, "ML4": a.wl},
                           {f"ML{k}": a.ll for k in range(1, 5)}))
    bias.write_text(resize(netlist(ROOT / "gen/dcell/dcell_bias.sch").read_text(),
                           {"MR1": 2 * a.wp, "MRT": 2 * a.wt, "MRL1": 2 * a.wl, "MRL2": 2 * a.wl},
                           {"MRL1": a.ll, "MRL2": a.ll}))
    if a.fingers:
        pl = Plan(a.wp, a.wl, a.wt)
        for f in (cell, bias):
            f.write_text(finger_true(f.read_text(), pl))
    if a.cell:
        cell.write_text(a.cell.read_text().replace(".subckt dcell_c ", ".subckt dcell "))
        a.cw = "0"
    layout.MC_RUNS = a.mc
    view = re.sub(r"[^A-Za-z0-9]", "", a.name)          # a view name has no "_"
    res = layout.figures({view: (cell, bias)}, work, not a.short, a.per, a.cw)["views"][view]
    res = {"sizes": dict(wp=a.wp, wl=a.wl, wt=a.wt, ll=a.ll), "cw": a.cw, "per": a.per, "fingers": a.fingers,
           "cell": str(a.cell or cell), "corners": res}
    (work / "figures.json").write_text(json.dumps(res, indent=1) + "\n")
    for c, f in res["corners"].items():
        ch = f["chain"]
        print(f"{a.name} {c}: fast {f['tau_fast']:.0f} ps (valid {f['fast_valid']}); v320 "
              f"{layout.fmt(f['v320'], '{:.3f}')} V; I {layout.fmt(f.get('icell'), '{:.1f}')} uA; swing "
              f"{layout.fmt(f.get('swing'), '{:.3f}')} V; gain {layout.fmt(f.get('gain'))} ps/V; slow "
              f"{layout.fmt(f.get('tau_slow'))} ps; supply {layout.fmt(f.get('supply_sens'), '{:+.2f}')} ps; "
              f"sigma {layout.fmt(f.get('sigma'), '{:.1f}')} ps; chain {layout.fmt(ch['fast'])}..{layout.fmt(ch['slow'])} ps "
              + "; ".join(f"[{p['vctl']:.3f} V: {layout.fmt(p['tau'])} ps, sw {p['sw1']:.2f}/{p['sw16']:.2f}"
                          f"{'' if p['valid'] else ' invalid'}]" for p in f["chain_points"]))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
