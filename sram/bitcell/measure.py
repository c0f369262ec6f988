"""6T bitcell (sizing E) from its xschem schematic: read and hold SNM, write margin, read current.

    python -m sram.bitcell.measure [--mc 40]

Netlists sram/bitcell/bitcell.sch with xschem into build/netlist/bitcell.spice, runs
tb_bitcell_snm / tb_bitcell_wm at tt, ss_m20, ss_85, ff_85 (nominal models) and a fixed-seed
mismatch Monte Carlo (seed 1, ss_mm) at ss_m20 and ss_85, tb_bitcell_read nominal and MC at ss_m20.
Writes build/results/bitcell.json (sram.read_snm, sram.write_margin, sram.hold_snm,
sram.cell_read_current; view "schematic"), sram/bitcell/datasheet.md and figures/butterfly.png.
"""
from __future__ import annotations

import argparse
import json
import statistics as st
import time
from pathlib import Path

from upstream_edges import results, runner
from upstream_edges.plots import save_figure
from upstream_edges.runner import Job
from sram.netlist import netlist

HERE = Path(__file__).resolve().parent
SNM, WM, READ = (HERE / f"tb_bitcell_{b}.spice" for b in ("snm", "wm", "read"))
CORNERS = ["tt", "ss_m20", "ss_85", "ff_85"]
MC_CORNERS = ["ss_m20", "ss_85"]
NPTS = 57
MC_CHUNKS = 4


def stats(vals: list[float]) -> dict:
    m, s = st.mean(vals), st.stdev(vals)
    return dict(n=len(vals), mean=m, sigma=s, min=min(vals), max=max(vals), m3s=m - 3 * s)


def butterfly(run: dict, kind: str) -> dict:
    return {k: [run[f"bf_{kind}_{k}{i}"] for i in range(NPTS)] for k in ("xa", "ya", "xb", "yb")}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=40, help="mismatch runs per corner (fixed seed 1)")
    ap.add_argument("--long", action="store_true", help="same as the short form: the brief asks 40 runs in CI too")
    args = ap.parse_args(argv)
    t0 = time.time()
    netlist(HERE / "bitcell.sch")
    chunks = MC_CHUNKS   # fixed, so the run set does not depend on UE_JOBS
    jobs = [Job(b, c) for c in CORNERS for b in (SNM, WM, READ)]
    mc_keys = [(b, c) for c in MC_CORNERS for b in (SNM, WM)] + [(READ, "ss_m20")]
    for b, c in mc_keys:
        jobs += runner.split_mc(Job(b, c, args.mc, 1, tag="mc"), chunks)
    done = runner.run_jobs(jobs)
    nom = {(r.job.bench.stem if hasattr(r.job.bench, "stem") else Path(r.job.bench).stem, r.job.corner): r.runs[0]
           for r in done if not r.job.mc_runs}
    mc: dict = {}
    for r in done:
        if r.job.mc_runs:
            mc.setdefault((Path(r.job.bench).stem, r.job.corner), []).extend(r.runs)
    for k, v in mc.items():
        assert len(v) == args.mc, (k, len(v))

    s = {}
    for c in MC_CORNERS:
        s[c] = dict(snm_read=stats([r["snm_read"] * 1e3 for r in mc[(SNM.stem, c)]]),
                    snm_hold=stats([r["snm_hold"] * 1e3 for r in mc[(SNM.stem, c)]]),
                    wm=stats([r["wm"] * 1e3 for r in mc[(WM.stem, c)]]))
    s["ss_m20"]["iread"] = stats([r["iread"] * 1e6 for r in mc[(READ.stem, "ss_m20")]])

    m = results.measurement
    tag = f"{args.mc}-run MC seed 1 ss_mm"
    rows = []
    for c in MC_CORNERS:
        for rid, key in (("sram.read_snm", "snm_read"), ("sram.write_margin", "wm"), ("sram.hold_snm", "snm_hold")):
            x = s[c][key]
            rows.append(m(rid, c, "schematic", x["min"],
                          f"worst of {tag}; mean {x['mean']:.1f}, sigma {x['sigma']:.1f}, mean-3sigma {x['m3s']:.1f} mV"))
    x = s["ss_m20"]["iread"]
    rows.append(m("sram.cell_read_current", "ss_m20", "schematic", x["m3s"],
                  f"mean-3sigma of {tag}; mean {x['mean']:.2f}, sigma {x['sigma']:.2f}, worst {x['min']:.2f} uA"))
    out = results.write("bitcell", rows)
    wall = time.time() - t0
    (runner.BUILD / "sram").mkdir(parents=True, exist_ok=True)
    (runner.BUILD / "sram" / "bitcell_detail.json").write_text(json.dumps(
        dict(mc=s, nominal={f"{b}:{c}": {k: v for k, v in r.items() if not k.startswith("bf_")}
                            for (b, c), r in nom.items()}, wall_s=wall), indent=1))
    write_datasheet(nom, s, args.mc)
    print(f"bitcell: {len(rows)} figures -> {out.relative_to(runner.ROOT)} in {wall:.0f} s")
    for r in rows:
        print(f"  {r['id']:24s} {r['corner']:7s} {r['value']:8.2f}  {r['note']}")
    return 0


def write_datasheet(nom, s, n_mc) -> None:
    import matplotlib.pyplot as plt

    fig, axs = plt.subplots(1, 2, figsize=(8, 4))
    for ax, kind, title in ((axs[0], "read", "read (WL, BL, BLB at VDD)"), (axs[1], "hold", "hold (WL at 0)")):
        for c, st_ in (("tt", "-"), ("ss_m20", "--"), ("ff_85", ":")):
            b = butterfly(nom[(SNM.stem, c)], kind)
            snm = nom[(SNM.stem, c)][f"snm_{kind}"] * 1e3
            l, = ax.plot(b["xa"], b["ya"], st_, label=f"{c}: SNM {snm:.0f} mV")
            ax.plot(b["xb"], b["yb"], st_, color=l.get_color())
        ax.set_xlabel("q (V)")
        ax.set_ylabel("qb (V)")
        ax.set_title(title)
        ax.set_xlim(0, 1.45)
        ax.set_ylim(0, 1.45)
        ax.set_aspect("equal")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    save_figure(fig, HERE / "figures" / "butterfly.png")

    def n(b, c, k, scale=1e3):
        return f"{nom[(b.stem, c)][k] * scale:.0f}"

    L = ["# 6T bitcell (sizing E): datasheet", "",
         "Generated by `python -m sram.bitcell.measure` (schematic view; cell netlisted by xschem from",
         "`bitcell.sch` / `sram_half.sch`, transistors only). Supply 1.4 V. Sizing (W/L um): pull-down",
         "nfet_01v8 0.42/0.15, pass gate nfet_01v8 0.42/0.25, pull-up pfet_01v8 0.42/0.15.", "",
         "Definitions: read SNM = Seevinck butterfly in rotated coordinates with WL, BL, BLB at VDD (loop broken",
         "into the two half-cells; the rotation B-sources live in the bench only), smaller lobe; hold SNM = WL at 0;",
         "write margin = bitline voltage at which q and qb cross while that bitline is swept down slowly",
         "(WL at VDD, other bitline at VDD), the smaller of the two write directions; read current = current the",
         "cell storing 0 sinks from BL with WL and both bitlines at VDD.", "",
         "## Nominal models", "",
         "| figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|",
         "| read SNM (mV) | " + " | ".join(n(SNM, c, "snm_read") for c in CORNERS) + " |",
         "| hold SNM (mV) | " + " | ".join(n(SNM, c, "snm_hold") for c in CORNERS) + " |",
         "| write margin (mV) | " + " | ".join(n(WM, c, "wm") for c in CORNERS) + " |",
         "| read current (uA) | " + " | ".join(f"{nom[(READ.stem, c)]['iread'] * 1e6:.1f}" for c in CORNERS) + " |",
         "| read disturb on q (mV) | " + " | ".join(n(READ, c, "vq_read") for c in CORNERS) + " |", "",
         f"## Mismatch Monte Carlo ({n_mc} runs, seed 1, ss_mm)", "",
         "| figure | corner | mean | sigma | worst | mean-3sigma | limit |", "|---|---|---|---|---|---|---|"]
    lim = {"snm_read": ">= 120 mV", "wm": ">= 250 mV", "snm_hold": ">= 200 mV", "iread": ">= 20 uA (mean-3sigma)"}
    lab = {"snm_read": "read SNM (mV)", "wm": "write margin (mV)", "snm_hold": "hold SNM (mV)", "iread": "read current (uA)"}
    for k in ("snm_read", "wm", "snm_hold", "iread"):
        for c in MC_CORNERS:
            if k in s[c]:
                x = s[c][k]
                L.append(f"| {lab[k]} | {c} | {x['mean']:.1f} | {x['sigma']:.2f} | {x['min']:.1f} | {x['m3s']:.1f} | {lim[k]} |")
    L += ["", "Spec rows (build/results/bitcell.json): sram.read_snm, sram.write_margin, sram.hold_snm = worst run;",
          "sram.cell_read_current = mean - 3 sigma.", "",
          "![butterfly](figures/butterfly.png)", ""]
    (HERE / "datasheet.md").write_text("\n".join(L))


if __name__ == "__main__":
    raise SystemExit(main())
