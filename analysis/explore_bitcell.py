"""Hand-analysis exploration of the own 6T bitcell (use case 2) feeding the frozen spec table.

For a few sizings: read SNM, hold SNM and write margin at tt, ss_m20, ss_85, ff_85 (nominal models) and a
40-run fixed-seed mismatch Monte Carlo at ss_m20 and ss_85; a logic-rule area estimate per sizing; the
pick; then, for the pick, read current and bitline load per corner, a 40-run Monte Carlo of the read
current, the sense-pair threshold mismatch, FO4 per corner, and the read-timing budget at ss_m20.

    UE_JOBS=6 PYTHONPATH=/work/main /tmp/venvtest/bin/python analysis/explore_bitcell.py

Writes build/analysis/bitcell.json.  Benches: analysis/tb_bitcell_snm.spice, tb_bitcell_wm.spice,
tb_bitcell_read.spice, tb_sa_pair.spice, tb_fo4.spice; cell: analysis/bitcell.spice.
"""
from __future__ import annotations

import json
import math
import statistics as st
import sys
from pathlib import Path

from upstream_edges import runner
from upstream_edges.runner import Job

HERE = Path(__file__).resolve().parent
OUT = runner.BUILD / "analysis"
SNM, WM = HERE / "tb_bitcell_snm.spice", HERE / "tb_bitcell_wm.spice"
READ, PAIR, FO4 = HERE / "tb_bitcell_read.spice", HERE / "tb_sa_pair.spice", HERE / "tb_fo4.spice"
CORNERS = ["tt", "ss_m20", "ss_85", "ff_85"]
MC_CORNERS = ["ss_m20", "ss_85"]
MC_RUNS, MC_CHUNKS = 40, 4
SNM_LIMIT, WM_LIMIT = 0.120, 0.250          # brief use case 2, ss, 1.4 V
SNM_TARGET, WM_TARGET = 0.150, 0.300        # limit plus margin for the pick

# name: (pull-up flavour, sizing in um)
SIZINGS = {
    "A_pd84_pg42x15":  ("rvt", dict(wpd=0.84, lpd=0.15, wpg=0.42, lpg=0.15, wpu=0.42, lpu=0.15)),
    "B_pd64_pg42x18":  ("rvt", dict(wpd=0.64, lpd=0.15, wpg=0.42, lpg=0.18, wpu=0.42, lpu=0.15)),
    "C_pd55_pg42x25":  ("rvt", dict(wpd=0.55, lpd=0.15, wpg=0.42, lpg=0.25, wpu=0.42, lpu=0.15)),
    "D_pd42_pg42x30":  ("rvt", dict(wpd=0.42, lpd=0.15, wpg=0.42, lpg=0.30, wpu=0.42, lpu=0.15)),
    "E_pd42_pg42x25":  ("rvt", dict(wpd=0.42, lpd=0.15, wpg=0.42, lpg=0.25, wpu=0.42, lpu=0.15)),
    "C_lvtpu":         ("lvt", dict(wpd=0.55, lpd=0.15, wpg=0.42, lpg=0.25, wpu=0.42, lpu=0.35)),
    "C_hvtpu":         ("hvt", dict(wpd=0.55, lpd=0.15, wpg=0.42, lpg=0.25, wpu=0.42, lpu=0.15)),
}

# ---- logic-rule area estimate (sky130A.tech drc section, um) --------------------------------------
R = {
    "poly.1a": 0.15,   # poly width
    "poly.2": 0.21,    # poly spacing
    "poly.4": 0.075,   # poly (non-gate) spacing to diffusion
    "poly.8": 0.13,    # poly endcap past transistor
    "diff/tap.3": 0.27,  # diffusion spacing
    "diff/tap.8": 0.18,  # nwell enclosure of P-diffusion
    "diff/tap.9": 0.34,  # N-diffusion spacing to nwell
    "licon.1": 0.17,   # contact size
    "licon.5c": 0.06,  # diffusion overlap of contact, one direction
    "licon.8": 0.05,   # poly overlap of poly contact
    "licon.11": 0.055,  # diffusion contact to gate
    "licon.14": 0.19,  # poly contact to diffusion
}


def cell_area(s: dict) -> dict:
    """Thin-cell (point-symmetric) floorplan: x = [WLpc/2 | n-diff | N-P gap | p-diff | p-p/2] x 2,
    y = max(n column, p column).  See docs/analysis/sram.md for the drawn stacks."""
    wn = max(s["wpd"], s["wpg"])
    # half of a WL poly-contact column shared with the x-mirrored neighbour: pc + pc-to-diff each side
    edge = (R["licon.14"] + R["licon.1"] + R["licon.14"]) / 2
    # N-P gap: (a) well rules; (b) row with WL endcap, space, poly-B riser, poly-B spacing to p-diff;
    # (c) row with poly-B contact: pc-to-diff either side
    gap_well = R["diff/tap.9"] + R["diff/tap.8"]
    gap_riser = R["poly.8"] + R["poly.2"] + R["poly.1a"] + R["poly.4"]
    gap_pc = R["licon.14"] + R["licon.1"] + R["licon.14"]
    gap = max(gap_well, gap_riser, gap_pc)
    width = 2 * (edge + wn + gap + s["wpu"]) + R["diff/tap.3"]
    contact_row = R["licon.11"] + R["licon.1"] + R["licon.11"]      # between two gates
    half_edge_contact = R["licon.1"] / 2 + R["licon.11"]            # shared with y-mirrored neighbour
    h_n = 2 * half_edge_contact + s["lpd"] + contact_row + s["lpg"]
    # p column: VDD contact/2, PU gate, q contact, diff end, space to cross-couple poly, that poly,
    # which sits at the same height as the opposite PD gate (half_edge_contact from the edge)
    h_p = (half_edge_contact + s["lpu"] + R["licon.11"] + R["licon.1"] + R["licon.5c"] + R["poly.4"]
           + R["poly.1a"] + half_edge_contact)
    height = max(h_n, h_p)
    return dict(edge=edge, gap=gap, gap_well=gap_well, gap_riser=gap_riser, gap_pc=gap_pc,
                width=width, h_n=h_n, h_p=h_p, height=height, area=width * height)


# ---- jobs ----------------------------------------------------------------------------------------
def bench_for(bench: Path, flavour: str) -> Path:
    if flavour == "rvt":
        return bench
    d = OUT / "benches"
    d.mkdir(parents=True, exist_ok=True)
    text = bench.read_text().replace(".include bitcell.spice", f".include {HERE / 'bitcell.spice'}")
    text = text.replace("sram_half ", f"sram_half_{flavour} ").replace("sram6t ", f"sram6t_{flavour} ")
    p = d / f"{bench.stem}_{flavour}.spice"
    p.write_text(text)
    return p


def stats(vals: list[float]) -> dict:
    m, s = st.mean(vals), st.stdev(vals)
    return dict(n=len(vals), mean=m, sigma=s, min=min(vals), max=max(vals), m3s=m - 3 * s)


def run_mc(job: Job) -> list[dict]:
    runs = []
    for r in runner.run_jobs(runner.split_mc(job, MC_CHUNKS)):
        runs += r.runs
    return runs


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    res: dict = {"limits": dict(snm=SNM_LIMIT, wm=WM_LIMIT, snm_target=SNM_TARGET, wm_target=WM_TARGET),
                 "rules": R, "sizings": {}}
    # nominal corners, all sizings at once
    jobs, keys = [], []
    for name, (fl, p) in SIZINGS.items():
        for c in CORNERS:
            for b in (SNM, WM):
                jobs.append(Job(bench_for(b, fl), c, params=p, tag=name))
                keys.append((name, c, b.stem))
    nominal = {k: r.runs[0] for k, r in zip(keys, runner.run_jobs(jobs))}
    # Monte Carlo: chunks of all jobs in one pool
    mc_jobs, mc_keys = [], []
    for name, (fl, p) in SIZINGS.items():
        for c in MC_CORNERS:
            for b in (SNM, WM):
                for j in runner.split_mc(Job(bench_for(b, fl), c, MC_RUNS, 1, p, name), MC_CHUNKS):
                    mc_jobs.append(j)
                    mc_keys.append((name, c, b.stem))
    mc: dict = {}
    for k, r in zip(mc_keys, runner.run_jobs(mc_jobs)):
        mc.setdefault(k, []).extend(r.runs)

    for name, (fl, p) in SIZINGS.items():
        e = {"pullup": fl, "sizing": p, "area": cell_area(p), "nominal": {}, "mc": {}}
        for c in CORNERS:
            a, b = nominal[(name, c, SNM.stem)], nominal[(name, c, WM.stem)]
            e["nominal"][c] = dict(snm_read=a["snm_read"], snm_hold=a["snm_hold"], wm=b["wm"])
        for c in MC_CORNERS:
            a, b = mc[(name, c, SNM.stem)], mc[(name, c, WM.stem)]
            assert len(a) == MC_RUNS and len(b) == MC_RUNS
            e["mc"][c] = dict(snm_read=stats([r["snm_read"] for r in a]),
                              snm_hold=stats([r["snm_hold"] for r in a]),
                              wm=stats([r["wm"] for r in b]))
        # guaranteed figure = min over ss temperatures of min(worst run, mean - 3 sigma)
        e["snm_read_guard"] = min(min(e["mc"][c]["snm_read"]["min"], e["mc"][c]["snm_read"]["m3s"]) for c in MC_CORNERS)
        e["wm_guard"] = min(min(e["mc"][c]["wm"]["min"], e["mc"][c]["wm"]["m3s"]) for c in MC_CORNERS)
        e["meets_limit"] = e["snm_read_guard"] >= SNM_LIMIT and e["wm_guard"] >= WM_LIMIT
        e["meets_target"] = e["snm_read_guard"] >= SNM_TARGET and e["wm_guard"] >= WM_TARGET
        res["sizings"][name] = e

    ok = [n for n, e in res["sizings"].items() if e["meets_target"]]
    if not ok:
        ok = [n for n, e in res["sizings"].items() if e["meets_limit"]]
    pick = min(ok, key=lambda n: (round(res["sizings"][n]["area"]["area"], 3),
                                  -min(res["sizings"][n]["snm_read_guard"] / SNM_LIMIT,
                                       res["sizings"][n]["wm_guard"] / WM_LIMIT))) if ok else None
    res["pick"] = pick
    print_table(res)
    if pick:
        res["sense"] = sense_and_timing(pick, *SIZINGS[pick])
    (OUT / "bitcell.json").write_text(json.dumps(res, indent=1))
    print(f"wrote {OUT / 'bitcell.json'}")
    return 0


def print_table(res: dict) -> None:
    print("sizing            pu   area um2  | read SNM mV tt ssm20 ss85 ff85 | WM mV tt ssm20 ss85 ff85 |"
          " MC ssm20/ss85 SNM min,m-3s | WM min,m-3s | hold SNM m-3s")
    for n, e in res["sizings"].items():
        nm = e["nominal"]
        mcs = " ".join(f"{e['mc'][c]['snm_read']['min']*1e3:4.0f},{e['mc'][c]['snm_read']['m3s']*1e3:4.0f}" for c in MC_CORNERS)
        mcw = " ".join(f"{e['mc'][c]['wm']['min']*1e3:4.0f},{e['mc'][c]['wm']['m3s']*1e3:4.0f}" for c in MC_CORNERS)
        hold = min(e["mc"][c]["snm_hold"]["m3s"] for c in MC_CORNERS)
        print(f"{n:17s} {e['pullup']} {e['area']['width']:.3f}x{e['area']['height']:.3f}={e['area']['area']:.2f} | "
              + " ".join(f"{nm[c]['snm_read']*1e3:4.0f}" for c in CORNERS) + " | "
              + " ".join(f"{nm[c]['wm']*1e3:4.0f}" for c in CORNERS)
              + f" | {mcs} | {mcw} | {hold*1e3:4.0f}"
              + ("  target" if e["meets_target"] else ("  limit" if e["meets_limit"] else "  FAIL")))
    print("pick:", res["pick"])


# ---- sense amplifier and read timing for the pick ----------------------------------------------------
SA_PAIR = dict(wsa=1.0, lsa=0.3, wsp=1.0, lsp=0.3)
WIRE_F_PER_UM = 0.25e-15     # met1 0.14 wide bitline: area 25.78 aF/um2*0.14 + fringe 2*40.57 aF/um
                             # + sidewall to both neighbours at 0.14 (44 aF/um at 0.25 scaled 0.25/0.14)
                             # = 0.004 + 0.081 + 0.157 = 0.24 fF/um (sky130A.tech extract, first style)
PERIPH_F = 3e-15             # precharge/equalise pfet drains, SA input gate, write-driver drain: estimate
SENSE_MARGIN = 0.030         # V added to 3 sigma offset (precharge imbalance, coupling, leakage)
WIRE_FO4_FACTOR = 147 / 117  # flow-facts sc_hd inv_1 FO4 tt / this bench's bare FO4 tt, for layout loading


def sense_and_timing(name: str, flavour: str, p: dict) -> dict:
    read_jobs = [Job(bench_for(READ, flavour), c, params=p, tag=name) for c in CORNERS]
    fo4_jobs = [Job(FO4, c, params=dict(wp=1.26), tag="wp126") for c in CORNERS]
    mc_read = runner.split_mc(Job(bench_for(READ, flavour), "ss_m20", MC_RUNS, 1, p, name), MC_CHUNKS)
    mc_pair = runner.split_mc(Job(PAIR, "ss_m20", MC_RUNS, 1, SA_PAIR, "sa"), MC_CHUNKS)
    mc_pair_tt = runner.split_mc(Job(PAIR, "tt", MC_RUNS, 1, SA_PAIR, "sa"), MC_CHUNKS)
    allj = read_jobs + fo4_jobs + mc_read + mc_pair + mc_pair_tt
    out = runner.run_jobs(allj)
    i = 0
    read = {c: out[i + k].runs[0] for k, c in enumerate(CORNERS)}; i += len(CORNERS)
    fo4 = {c: out[i + k].value("fo4") for k, c in enumerate(CORNERS)}; i += len(CORNERS)
    rmc = sum((r.runs for r in out[i:i + len(mc_read)]), []); i += len(mc_read)
    pmc = sum((r.runs for r in out[i:i + len(mc_pair)]), []); i += len(mc_pair)
    pmc_tt = sum((r.runs for r in out[i:]), [])

    h = cell_area(p)["height"]
    wire = 16 * h * WIRE_F_PER_UM
    d = {"read": read, "fo4_bench": fo4, "wire_fF": wire * 1e15, "periph_fF": PERIPH_F * 1e15}
    d["iread_mc_ss_m20"] = stats([r["iread"] for r in rmc])
    sig = {}
    for tag, runs in (("ss_m20", pmc), ("tt", pmc_tt)):
        sn = st.stdev([r["dvth_n"] for r in runs]); sp = st.stdev([r["dvth_p"] for r in runs])
        gr = st.mean([r["gm_p"] / r["gm_n"] for r in runs])
        sos = math.sqrt(sn ** 2 + (gr * sp) ** 2)
        # the pfet loads hardly conduct at vdd/2 (|Vth| ~1 V at ss), so gm-weighting nearly drops them;
        # during regeneration they do matter: the budget uses the bound with gm_p/gm_n = 1
        sig[tag] = dict(sigma_dvth_n=sn, sigma_dvth_p=sp, gm_p_over_gm_n=gr, sigma_offset_gm=sos,
                        sigma_offset=math.sqrt(sn ** 2 + sp ** 2),
                        avt_n_mV_um=sn * 1e3 * math.sqrt(SA_PAIR["wsa"] * SA_PAIR["lsa"]),
                        avt_p_mV_um=sp * 1e3 * math.sqrt(SA_PAIR["wsp"] * SA_PAIR["lsp"]))
    d["sa_pair"] = SA_PAIR
    d["sa_mismatch"] = sig
    sos = sig["ss_m20"]["sigma_offset"]
    dv_req = 3 * sos + SENSE_MARGIN
    d["dv_required"] = dv_req
    timing = {}
    for c in CORNERS:
        cbl = read[c]["cbl_dev"] + wire + PERIPH_F
        ic = read[c]["iread"]
        if c == "ss_m20":
            ic = d["iread_mc_ss_m20"]["m3s"]          # weakest cell (mean - 3 sigma) at the timing corner
        t_bl = cbl * dv_req / ic
        timing[c] = dict(cbl_fF=cbl * 1e15, iread_uA=ic * 1e6, t_bl_ps=t_bl * 1e12,
                         swing_at_100ps_mV=ic * 100e-12 / cbl * 1e3,
                         leak_droop_1ns_mV=read[c]["ileak16"] * 1e-9 / cbl * 1e3)
    d["bitline"] = timing
    f = fo4["ss_m20"] * WIRE_FO4_FACTOR
    t_bl = timing["ss_m20"]["t_bl_ps"] * 1e-12
    budget = [
        ("address buffer + 2-4 predecode (NAND2 + inv)", 3 * f),
        ("row decode NAND2 + wordline driver (2 stages, FO4-sized into 16x2 PG gates + wire)", 3 * f),
        ("bitline development to 3 sigma offset + margin (weakest cell)", t_bl),
        ("sense-enable timing margin (delay chain)", 2 * f),
        ("latch sense amp resolve", 3 * f),
        ("output latch + buffer", 2 * f),
    ]
    d["fo4_ss_m20_loaded_ps"] = f * 1e12
    d["budget_ss_m20"] = [(k, v * 1e12) for k, v in budget]
    d["t_access_ss_m20_ps"] = sum(v for _, v in budget) * 1e12
    print(f"\npick {name}: read current (uA) " + " ".join(f"{c} {read[c]['iread']*1e6:.1f}" for c in CORNERS)
          + f"; MC ss_m20 mean {d['iread_mc_ss_m20']['mean']*1e6:.1f} sigma {d['iread_mc_ss_m20']['sigma']*1e6:.2f}"
          + f" m-3s {d['iread_mc_ss_m20']['m3s']*1e6:.1f}")
    for c in CORNERS:
        t = timing[c]
        print(f"  {c}: Cbl {t['cbl_fF']:.1f} fF (dev {read[c]['cbl_dev']*1e15:.2f}), I {t['iread_uA']:.1f} uA, "
              f"t_bl {t['t_bl_ps']:.0f} ps, swing@100ps {t['swing_at_100ps_mV']:.0f} mV, "
              f"leak 16 cells {read[c]['ileak16']*1e12:.1f} pA; FO4 bench {fo4[c]*1e12:.0f} ps")
    for tag in ("tt", "ss_m20"):
        s = sig[tag]
        print(f"  SA pair {tag}: sigma dVth n {s['sigma_dvth_n']*1e3:.1f} mV (A_VT {s['avt_n_mV_um']:.2f} mV.um), "
              f"p {s['sigma_dvth_p']*1e3:.1f} mV (A_VT {s['avt_p_mV_um']:.2f}), gm_p/gm_n {s['gm_p_over_gm_n']:.3f}, "
              f"sigma offset gm-weighted {s['sigma_offset_gm']*1e3:.1f} mV, bound used {s['sigma_offset']*1e3:.1f} mV")
    print(f"  required swing 3 sigma + {SENSE_MARGIN*1e3:.0f} mV = {dv_req*1e3:.0f} mV")
    for k, v in d["budget_ss_m20"]:
        print(f"  {v:6.0f} ps  {k}")
    print(f"  total {d['t_access_ss_m20_ps']:.0f} ps vs 5000 ps (FO4 loaded {f*1e12:.0f} ps)")
    return d


if __name__ == "__main__":
    sys.exit(main())
