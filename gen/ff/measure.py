"""Flip-flop timing and clock energy at tt, ss_m20, ff_85 (skew DFF and toggle FF), and the stage-timing rows.

    python -m gen.ff.measure

Netlists gen/ff/tspc_dff.sch, tff.sch, detff.sch and gen/l2f/l2f.sch, l2fd.sch with xschem, runs tb_ff_timing
(skew DFF, full-swing clock), tb_tff_timing (rising-edge TFF clocked through the l2f converter from a Vctl..VDD tap)
and tb_detff_timing (the stage's dual-edge TFF clocked by l2fd from a half-rate tap made by dcells: tap -> q/qb
crossing for rising/falling event x q up/down, and the converter and flip-flop currents) and writes
build/gen/ff_detail.json (flop figures and the formula margins; gen.stage.measure takes the skew -> skew
margins from it: the stage.* rows are measured by gen/stage/tb_stage_timing), gen/ff/datasheet.md and
gen/ff/figures/stage_timing.png.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

from gen.netlist import netlist
from upstream_edges import runner, spec
from upstream_edges.plots import grouped_bars, save_figure

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_m20", "ff_85")
VLO = {"tt": 0.86, "ss_m20": 0.66, "ff_85": 1.03}   # delay-cell low level (Vctl) per corner
VCTL_STAGE = {"tt": 0.833, "ss_m20": 0.643, "ff_85": 1.038}   # the stage's 320 ps Vctl (gen/stage datasheet, half rate)
CURRENT_TARGET_UA = 50.0   # converter + flip-flop at every corner (lead's target; old l2f + tff at tt: 26 + 13)
T = 1280.0


def margins(d: dict, t: dict) -> dict:
    """Event-model margins (docs/hand-analysis.md sec. 6) with the measured flip-flop figures (ps).

    skew flop -> skew flop: setup T/2 - tcq_dff - tsu_dff, hold T/4 + tcq_dff - th_dff
    skew flop -> TFF (samples at its l2f clock, t_l2f later than the tap):
        setup T/2 - tcq_dff + t_l2f - tsu_tff, hold T/4 + tcq_dff - t_l2f - th_tff
    tcq_dff: the smaller of rise/fall for hold, the larger for setup; tsu/th: worst polarity.
    """
    cq_max, cq_min = max(d["tcq_r"], d["tcq_f"]), min(d["tcq_r"], d["tcq_f"])
    su_d, h_d = max(d["tsu_r"], d["tsu_f"]), max(d["th_r"], d["th_f"])
    su_t, h_t = max(t["tsu_r"], t["tsu_f"]), max(t["th_r"], t["th_f"])
    l2f = t["tcq_l2f"]
    out = {"setup_dff": T / 2 - cq_max - su_d, "hold_dff": T / 4 + cq_min - h_d,
           "setup_tff": T / 2 - cq_max + l2f - su_t, "hold_tff": T / 4 + cq_min - l2f - h_t,
           "tff_clk_q": l2f + max(t["tcq_r"], t["tcq_f"])}
    out["setup"] = min(out["setup_dff"], out["setup_tff"])
    out["hold"] = min(out["hold_dff"], out["hold_tff"])
    return out


SU_HI, TH_HI = 500.0, 400.0   # upper ends of the bisection windows: a result there means no trial passed


def check(name: str, d: dict, vdd: float) -> list[str]:
    """Reasons why a bench result is not a valid measurement (empty list: valid)."""
    bad = []
    for k, v in d.items():
        if v != v or abs(v) > 1e6:
            bad.append(f"{name} {k} = {v} (measurement missing)")
    for k in ("tcq_r", "tcq_f"):
        if not 0 < d.get(k, -1) < 1000:
            bad.append(f"{name} {k} = {d.get(k)} (nominal capture / toggle not seen)")
    for k in ("tsu_r", "tsu_f"):
        if d.get(k, SU_HI) >= SU_HI - 0.1:
            bad.append(f"{name} {k} = {d.get(k)} (no setup trial passed)")
    for k in ("th_r", "th_f"):
        if d.get(k, TH_HI) >= TH_HI - 0.1:
            bad.append(f"{name} {k} = {d.get(k)} (no hold trial passed)")
    if "tcq_l2f" in d and not 0 < d["tcq_l2f"] < 1000:
        bad.append(f"{name} tcq_l2f = {d['tcq_l2f']} (l2f clock edge not seen)")
    if "qs_a" in d and abs(d["qs_a"] - d["qs_b"]) < 0.8 * vdd:
        bad.append(f"{name} qs_a/qs_b = {d['qs_a']:.2f}/{d['qs_b']:.2f} V (the two series did not start from opposite q)")
    return bad


def by_edge(t: dict, vdd: float) -> dict:
    """TFF figures named by the q edge under test (series A or B, whichever starts with q low, is q rising)."""
    a_rises = t["qs_a"] < vdd / 2
    ra, fa = ("r", "f") if a_rises else ("f", "r")
    out = dict(t)
    for k in ("tcq", "tsu", "th"):
        out[f"{k}_qrise"] = t[f"{k}_{ra}"]
        out[f"{k}_qfall"] = t[f"{k}_{fa}"]
    return out


def main(argv=None) -> int:
    t_start = time.time()
    for s in (HERE / "tspc_dff.sch", HERE / "tff.sch", HERE / "detff.sch", HERE.parent / "l2f" / "l2f.sch",
              HERE.parent / "l2f" / "l2fd.sch", HERE.parent / "dcell" / "dcell.sch", HERE.parent / "dcell" / "dcell_bias.sch",
              HERE.parent / "xor" / "xor.sch"):
        netlist(s)
    jobs = [runner.Job(HERE / "tb_ff_timing.spice", c) for c in CORNERS]
    jobs += [runner.Job(HERE / "tb_tff_timing.spice", c, params={"vlo": VLO[c]}) for c in CORNERS]
    jobs += [runner.Job(HERE / "tb_detff_timing.spice", c, params={"vctl": VCTL_STAGE[c], "tlow": 9.3e-9})
             for c in CORNERS]
    done = runner.run_jobs(jobs)
    dff = {r.job.corner: r.runs[0] for r in done[:3]}
    tff = {r.job.corner: r.runs[0] for r in done[3:6]}
    det = {r.job.corner: detff_cases(r.runs[0]) for r in done[6:]}
    vdd = {c: float(spec.corner(c)["vdd"]) for c in CORNERS}
    bad = {c: check("dff", dff[c], vdd[c]) + check("tff", tff[c], vdd[c]) for c in CORNERS}
    ok = [c for c in CORNERS if not bad[c]]
    tff = {c: (by_edge(tff[c], vdd[c]) if c in ok else tff[c]) for c in CORNERS}
    mg = {c: margins(dff[c], tff[c]) for c in ok}
    (runner.BUILD / "gen").mkdir(parents=True, exist_ok=True)
    (runner.BUILD / "gen" / "ff_detail.json").write_text(
        json.dumps({"dff": dff, "tff": tff, "margins": mg, "failed": bad, "detff": det}, indent=1))
    write_datasheet(dff, tff, mg, ok, bad, det)
    print(f"ff: figures -> build/gen/ff_detail.json  ({time.time() - t_start:.0f} s)")
    for c in ok:
        print(c, {k: round(v, 1) for k, v in mg[c].items()})
    for c in CORNERS:
        print(f"detff {c}: " + ", ".join(f"{k} {v:.1f}" for k, v in det[c]["cases"].items())
              + f"; spread {det[c]['spread']:.1f} ps; converter {det[c]['il2f']:.1f} uA, flip-flop {det[c]['iff']:.1f} uA")
    failed = [c for c in CORNERS if bad[c]]
    failed += [f"{c} (detff: {det[c]['missing']})" for c in CORNERS if det[c]["missing"]]
    for c in failed:
        print(f"FAILED {c}: " + "; ".join(bad[c]), file=sys.stderr)
    if failed:
        print(f"ff: measurement failed at {', '.join(failed)}: no rows for that corner (exit 1)", file=sys.stderr)
        return 1
    return 0


DET_CASES = (("rising", "up"), ("rising", "down"), ("falling", "up"), ("falling", "down"))


def detff_cases(run: dict) -> dict:
    """tb_detff_timing: mean tap -> q/qb crossing per case (rising/falling event x q up/down), their spread, the
    tap -> ck/ckb crossing, the currents, and what is missing (a case not seen, or fewer than 7 toggles)."""
    got: dict = {}
    toggles = 0
    for k in range(5, 13):
        up = run.get(f"qup_{k}", 0)
        if up == 0:
            continue
        toggles += 1
        key = ("rising" if run[f"pol_{k}"] > 0 else "falling", "up" if up > 0 else "down")
        got.setdefault(key, []).append((run[f"dq_{k}"], run[f"dk_{k}"]))
    cases = {f"{e} event, q {d}": sum(v[0] for v in got[e, d]) / len(got[e, d]) for e, d in DET_CASES if (e, d) in got}
    dk = [v[1] for vs in got.values() for v in vs]
    missing = [f"{e}/{d}" for e, d in DET_CASES if (e, d) not in got] + ([f"{toggles} of 7 toggles"] if toggles != 7 else [])
    return dict(cases=cases, spread=(max(cases.values()) - min(cases.values())) if cases else float("nan"),
                tck=sum(dk) / len(dk) if dk else float("nan"), il2f=run["il2f"], iff=run["iff"], toggles=toggles,
                missing="; ".join(missing))


def write_datasheet(dff, tff, mg, ok, bad, det) -> None:
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.5, 3.6))
    keys = [("setup_dff", "setup skew->skew"), ("setup_tff", "setup skew->TFF"), ("hold_dff", "hold skew->skew"),
            ("hold_tff", "hold skew->TFF"), ("tff_clk_q", "l2f + TFF clk-to-Q")]
    w = 0.25
    for j, c in enumerate(CORNERS):
        if c in ok:
            ax.bar([k + (j - 1) * w for k in range(len(keys))], [mg[c][k] for k, _ in keys], w, label=c)
    ax.axhline(100, color="r", ls="--", lw=0.8, label="margin limit 100 ps")
    ax.axhline(250, color="k", ls=":", lw=0.8, label="tff_clk_q limit 250 ps")
    ax.set_xticks(range(len(keys)))
    ax.set_xticklabels([l for _, l in keys], fontsize=7)
    ax.set_ylabel("ps")
    ax.set_title("Stage timing at T = 1.28 ns (schematic; failed corners omitted)")
    ax.legend(fontsize=7)
    save_figure(fig, HERE / "figures" / "stage_timing.png")

    def cell(src, c, k, fmt="{:.1f}"):
        if c not in ok:
            return "FAILED"
        v = src[c][k]
        if k.startswith(("tsu", "th")) and v <= (-200 if k.startswith("tsu") else -300) + 1:
            return "<= " + fmt.format(v)          # every trial passed: the bisection window's lower end
        return fmt.format(v)

    L = ["# Flip-flops (gen/ff): skew DFF (TSPC), toggle FF, dual-edge toggle FF", "",
         "Generated by `python -m gen.ff.measure` (exits non-zero, and writes no stage rows for it, if any corner's",
         "measurement fails). Schematics `tspc_dff.sch`, `tff.sch` (made by `python -m gen.ff.mksch` from the",
         "device list in `ff.spice`; benches include the xschem netlists in build/net).",
         "tspc_dff: 9-transistor rising-edge TSPC (Yuan-Svensson) + output inverter, 11 devices, regular-vt, L = 0.15 um.",
         "tff: TSPC core (stage-2/3 nfets nfet_01v8_lvt, stage-2 n2/n3 0.84 um, clocked pfets p2/p3 0.42 um, p4 1.68 um) whose stage-3 node is the q output (one gate",
         "less from clock to q than q = inverter(stage 3)); qb = inverter(q), a static copy qbs = inverter(qb), and a",
         "transmission-gate XOR d = t ? qbs : qb that takes its data only from static nodes (the first cut fed the XOR",
         "from the floating stage-3 node: at ss_m20 the charge sharing left d at ~0.8 V and the toggle was lost).",
         "19 devices, no reset. q is dynamic while the clock is low (held by its 3 fF load + qb gate); a keeper",
         "(weak inverter from qb, L = 1 or 2 um) was tried and cost 6-8 uA of crowbar current at t = 1, so it is out.",
         "", "Bench tb_tff_timing includes 2 fF of wire on the TFF clock, as tb_l2f_delay does.", "",
         "Benches: tb_ff_timing (skew DFF, ideal full-swing clock 50 ps edges, load = a second DFF + 1 fF) and",
         "tb_tff_timing (TFF clocked by the l2f converter from a Vctl..VDD differential tap, 80 ps input edges,",
         "3 fF on q and qb). Setup/hold: bisection (10 steps) on the data offset from the 50 % clock edge until",
         "clock-to-Q grows by 10 % or the capture fails; '<= x' = every trial passed (x = the window's lower end).",
         "TFF rows are named by the q edge under test (the bench prints q before the test edge in both series).",
         "Energies: average supply current over 4 cycles at 781.25 MHz (DFF: plus the clock-source energy into its",
         "clock pins). TFF current with t = 0 depends on the stored state (which internal TSPC node toggles).", "",
         "| figure (ps / fJ / uA) | " + " | ".join(CORNERS) + " |", "|---" * 4 + "|"]
    tab = [("DFF clk-to-Q, q rising (d = 1)", dff, "tcq_r"), ("DFF clk-to-Q, q falling (d = 0)", dff, "tcq_f"),
           ("DFF setup, d rising", dff, "tsu_r"), ("DFF setup, d falling", dff, "tsu_f"),
           ("DFF hold, d rising before (d returns low)", dff, "th_r"), ("DFF hold, d falling before (d returns high)", dff, "th_f"),
           ("DFF energy/cycle, d const (fJ)", dff, "e_clk"), ("DFF avg current, d const (uA)", dff, "i_clk"),
           ("DFF energy/cycle, d toggling (fJ)", dff, "e_dat"), ("DFF avg current, d toggling (uA)", dff, "i_dat"),
           ("l2f delay in this bench (tap 0-crossing -> clk 50 %)", tff, "tcq_l2f"),
           ("TFF clk-to-Q, q rising", tff, "tcq_qrise"), ("TFF clk-to-Q, q falling", tff, "tcq_qfall"),
           ("TFF setup of t, q rising", tff, "tsu_qrise"), ("TFF setup of t, q falling", tff, "tsu_qfall"),
           ("TFF hold of t, q rising", tff, "th_qrise"), ("TFF hold of t, q falling", tff, "th_qfall"),
           ("TFF avg current, t = 0 (uA)", tff, "i_clk"), ("TFF avg current, t = 1, toggling (uA)", tff, "i_dat"),
           ("l2f avg current at 781 MHz (uA)", tff, "i_l2f")]
    for lab, src, k in tab:
        L.append(f"| {lab} | " + " | ".join(cell(src, c, k) for c in CORNERS) + " |")
    L += ["", "## Stage timing estimate from the flop benches (the stage.* rows are measured by gen/stage)", "",
          "For the rising-edge tff of the full-rate design (kept as a cell; the half-rate stage uses detff, below):", "",
          "With the event-model margins (docs/hand-analysis.md sec. 6: setup T/2 - t_dq, hold T/4 + t_dq):",
          "", "- skew -> skew: setup = T/2 - tcq_dff,max - tsu_dff; hold = T/4 + tcq_dff,min - th_dff",
          "- skew -> TFF (the TFF samples t_l2f after its tap): setup = T/2 - tcq_dff,max + t_l2f - tsu_tff;"
          " hold = T/4 + tcq_dff,min - t_l2f - th_tff",
          "- stage.setup_margin / stage.hold_margin = the smaller of the two; stage.tff_clk_q = t_l2f + TFF clk-to-Q (max).",
          "", "| ps | " + " | ".join(CORNERS) + " | limit |", "|---" * 5 + "|"]
    lim = {"setup": ">= 100", "hold": ">= 100", "tff_clk_q": "<= 250"}
    for k in ("setup_dff", "setup_tff", "hold_dff", "hold_tff", "setup", "hold", "tff_clk_q"):
        L.append(f"| {k} | " + " | ".join(cell(mg, c, k, "{:.0f}") for c in CORNERS) + f" | {lim.get(k, '')} |")
    fails = [f"{k} at {c}" for c in ok for k in ("setup", "hold") if mg[c][k] < 100]
    fails += [f"tff_clk_q at {c}" for c in ok if mg[c]["tff_clk_q"] > 250]
    L += [""]
    if fails:
        L += ["Outside the spec limit: " + ", ".join(fails) + "."]
    for c in CORNERS:
        if bad[c]:
            L += [f"Measurement FAILED at {c}: " + "; ".join(bad[c]) + "."]
    L += ["", "![stage timing](figures/stage_timing.png)", ""]
    L += detff_section(det)
    (HERE / "datasheet.md").write_text("\n".join(L))


def detff_section(det: dict) -> list[str]:
    """The dual-edge toggle flip-flop's part of the datasheet, with its figure."""
    import matplotlib.pyplot as plt
    names = [f"{e} event, q {d}" for e, d in DET_CASES]
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    grouped_bars(ax, list(CORNERS), {n: {c: det[c]["cases"][n] for c in CORNERS if n in det[c]["cases"]} for n in names})
    ax.axhline(250, color="k", ls=":", lw=0.8, label="stage.tff_clk_q limit 250 ps")
    ax.set_ylabel("tap -> b/bb crossing (ps)")
    ax.legend(fontsize=6); ax.set_title("detff clocked by l2fd: the four cases (half-rate tap)")
    save_figure(fig, HERE / "figures" / "detff_cases.png")
    L = ["## detff: dual-edge toggle flip-flop (half-rate stage)", "",
         "Schematic detff.sch (`python -m gen.ff.mksch` from ff.spice): two identical halves detff_half (one drawn cell;",
         "half xa with c1 = ck captures at ck rising and drives q/qb while ck is high, half xb with the clocks swapped)",
         "and detff_io (d = t ? qb : q through equal inverters on q and qb). C2MOS latches, tri-state output drivers",
         "(rev 2: pfets 1.26, nfets 0.84 and low-vt, as is the latch's clocked input nfet: c1 is the later, rising clock",
         "of each event; rev 1: 1.68/1.26 regular-vt): 46 devices. The q and qb drivers are identical, so the b/bb crossing is the same for",
         "q rising and falling; the halves are identical, so it is the same for both event polarities when ck/ckb are.",
         "Bench tb_detff_timing: ideal half-rate differential source -> four dcells -> tap (also loaded by the stage's",
         "clock element and 3.2 fF per side) -> l2fd -> detff -> a gen/xor select (+2 fF each); t high except at one",
         "event, so all four cases occur; Vctl = the stage's 320 ps point. Delay: tap differential 0-crossing to the",
         "q - qb crossing (the XOR select). Currents: the converter's and the flip-flop's own supplies, averaged over",
         f"8 events (t = 1 at 7). Targets from the lead (not spec rows): spread <= 5 ps per corner; converter +",
         f"flip-flop <= {CURRENT_TARGET_UA:.0f} uA at every corner (old l2f + tff: 39 uA at tt).", "",
         "| figure | " + " | ".join(CORNERS) + " |", "|---" * 4 + "|"]
    for n in names:
        L.append(f"| tap -> b/bb, {n} (ps) | " + " | ".join(f"{det[c]['cases'][n]:.1f}" if n in det[c]["cases"]
                                                            else "not seen" for c in CORNERS) + " |")
    L.append("| spread of the four (ps) | " + " | ".join(f"{det[c]['spread']:.1f}" for c in CORNERS) + " |")
    L.append("| tap -> ck/ckb crossing (ps) | " + " | ".join(f"{det[c]['tck']:.1f}" for c in CORNERS) + " |")
    L.append("| toggles (7 expected) | " + " | ".join(str(det[c]["toggles"]) for c in CORNERS) + " |")
    L.append("| converter (l2fd) supply current (uA) | " + " | ".join(f"{det[c]['il2f']:.1f}" for c in CORNERS) + " |")
    L.append("| flip-flop (detff) supply current (uA) | " + " | ".join(f"{det[c]['iff']:.1f}" for c in CORNERS) + " |")
    L.append("| converter + flip-flop (uA) | " + " | ".join(f"{det[c]['il2f'] + det[c]['iff']:.1f}" for c in CORNERS) + " |")
    miss = [f"spread {det[c]['spread']:.1f} ps at {c}" for c in CORNERS if not det[c]["spread"] <= 5]
    miss += [f"current {det[c]['il2f'] + det[c]['iff']:.1f} uA at {c}" for c in CORNERS
             if det[c]["il2f"] + det[c]["iff"] > CURRENT_TARGET_UA]
    miss += [f"tap -> b/bb {max(det[c]['cases'].values()):.0f} ps at {c}" for c in CORNERS
             if det[c]["cases"] and max(det[c]["cases"].values()) > 250]
    L += ["", "Targets not met: " + ", ".join(miss) + "." if miss else "All targets met.", "",
          "![detff cases](figures/detff_cases.png)", ""]
    return L


if __name__ == "__main__":
    raise SystemExit(main())
